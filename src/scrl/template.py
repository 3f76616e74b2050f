"""Row template loader."""

from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scrl.files import read_text

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "row.toml"
TECH_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"

ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4")


class TemplateError(ValueError):
    """A template table that can't be used."""


@dataclass(frozen=True)
class Template:
    data: dict

    def __getitem__(self, key: str):
        return self.data[key]

    @property
    def height(self) -> float:
        return self.data["row"]["height"]

    @property
    def site_width(self) -> float:
        return self.data["row"]["site_width"]

    @property
    def grid(self) -> float:
        return self.data["row"]["grid"]

    @property
    def rules(self) -> dict:
        return self.data["rules"]

    def met1_track(self, index: int) -> float:
        tracks = self.data["tracks"]["met1"]
        return snap(tracks["offset"] + index * tracks["pitch"])

    def vertical_track(self, index: int) -> float:
        tracks = self.data["tracks"]["li1"]
        return snap(tracks["offset"] + index * tracks["pitch"])


def snap(value: float, grid: float = 0.005) -> float:
    return round(round(value / grid) * grid, 6)


def snap_down(value: float, grid: float = 0.005) -> float:
    return round(math.floor(value / grid + 1e-6) * grid, 6)


def snap_up(value: float, grid: float = 0.005) -> float:
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


# SCHEMA
# Each key and the kind of value it must hold
NUMBER = "number"
SPAN = "span"
SPANS = "spans"
TEXT = "text"
INTEGER = "integer"
DIRECTION = "direction"

SCHEMA: dict[str, dict[str, str]] = {
    "row": {"height": NUMBER, "site": TEXT, "site_width": NUMBER, "grid": NUMBER},
    "rails": {"layer": TEXT, "width": NUMBER, "bottom": TEXT, "top": TEXT},
    "clocks": {"layer": TEXT, "width": NUMBER, "pc_n_track": INTEGER, "pc_p_track": INTEGER},
    "pins": {"layer": TEXT, "gate_track": INTEGER},
    "wells": {"nwell_bottom": NUMBER},
    "bands": {"psdm": SPANS, "nsdm": SPANS, "hvntm": SPANS},
    "regions": {"nfet": SPAN, "pfet": SPAN, "ptap": SPAN, "ntap": SPAN},
    "taps": {"cell": TEXT, "tap_distance": NUMBER, "max_pitch": NUMBER},
    "devices": {"nfet": TEXT, "pfet": TEXT, "min_length": NUMBER, "min_width": NUMBER},
}
TRACK_SCHEMA = {"direction": DIRECTION, "offset": NUMBER, "pitch": NUMBER}
RULES = (
    "diff_extension poly_extension poly_space licon_size licon_space licon_diff_enclosure "
    "licon_diff_enclosure_end licon_tap_enclosure licon_tap_enclosure_end licon_gate_space licon_poly_enclosure "
    "licon_poly_enclosure_end poly_licon_diff_space npc_enclosure poly_licon_psdm_space li_width "
    "li_space li_licon_enclosure_end li_area mcon_size mcon_space met1_mcon_enclosure "
    "met1_mcon_enclosure_end met1_width met1_area via_size via_space met1_via_enclosure "
    "met1_via_enclosure_end met2_via_enclosure met2_via_enclosure_end met2_width met2_area "
    "diff_width tap_width diff_space diff_tap_space ndiff_ptap_space ndiff_nwell_space "
    "nwell_pdiff_enclosure implant_enclosure implant_width hvntm_enclosure hvi_enclosure hvntm_ptap_space "
    "hvntm_width nwell_width hv_nwell_space guard_ring_width"
).split()


def _check_value(key: str, kind: str, value, grid: float) -> None:
    def is_number(item) -> bool:
        return isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)

    def on_grid(item) -> bool:
        return abs(item / grid - round(item / grid)) < 1e-6

    if kind == NUMBER:
        if not is_number(value) or value < 0:
            raise TemplateError(f"template key {key}: expected a number of um, got {value!r}")
        if not on_grid(value):
            raise TemplateError(f"template key {key}: {value} is off the {grid} um grid")
    elif kind == INTEGER:
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise TemplateError(f"template key {key}: expected a track index, got {value!r}")
    elif kind == TEXT:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"template key {key}: expected a name, got {value!r}")
    elif kind == DIRECTION:
        if value not in ("horizontal", "vertical"):
            raise TemplateError(f"template key {key}: expected horizontal or vertical, got {value!r}")
    elif kind == SPAN:
        if not (isinstance(value, list) and len(value) == 2 and all(is_number(v) for v in value)):
            raise TemplateError(f"template key {key}: expected [bottom, top], got {value!r}")
        if value[0] >= value[1]:
            raise TemplateError(f"template key {key}: bottom {value[0]} is not below top {value[1]}")
        for item in value:
            _check_value(key, NUMBER, item, grid)
    elif kind == SPANS:
        if not isinstance(value, list) or not value:
            raise TemplateError(f"template key {key}: expected a list of [bottom, top], got {value!r}")
        for span in value:
            _check_value(key, SPAN, span, grid)


def _lookup(data: dict, section: str, key: str):
    table = data
    for part in section.split("."):
        if not isinstance(table, dict) or not isinstance(table.get(part), dict):
            raise TemplateError(f"template key {section}: missing section")
        table = table[part]
    if key not in table:
        raise TemplateError(f"template key {section}.{key}: missing")
    return table[key]


def _refuse_unknown(data: dict) -> None:
    known = {section: set(keys) for section, keys in SCHEMA.items()}
    known["rules"] = set(RULES)
    for section, table in data.items():
        if section == "tracks":
            for layer, keys in table.items():
                if layer not in ROUTING_LAYERS:
                    raise TemplateError(f"template key tracks.{layer}: unknown layer")
                extra = set(keys) - set(TRACK_SCHEMA) - ({"count"} if layer == "met1" else set())
                if extra:
                    raise TemplateError(f"template key tracks.{layer}.{sorted(extra)[0]}: unknown key")
            continue
        if section not in known:
            raise TemplateError(f"template key {section}: unknown section")
        extra = set(table) - known[section]
        if extra:
            raise TemplateError(f"template key {section}.{sorted(extra)[0]}: unknown key")


# TECHNOLOGY LEF
def tech_lef_path() -> Path:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise TemplateError("FLOW_HOME is not set, so the technology LEF can't be read")
    return Path(flow_home) / TECH_LEF


def read_layer_rules(lef: Path) -> dict[str, tuple[float, float]]:
    """Width and least spacing of each routing layer."""
    text = read_text(lef, "technology LEF", TemplateError)
    rules = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.S | re.M):
        name, body = match.group(1), match.group(2)
        if name not in ROUTING_LAYERS:
            continue
        width = re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M)
        table = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+[\d.\s]*?WIDTH\s+0\s+([\d.]+)", body)
        plain = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)
        spacing = table or plain
        if not width or not spacing:
            raise TemplateError(f"technology LEF {lef}: no width or spacing for layer {name}")
        rules[name] = (float(width.group(1)), float(spacing.group(1)))
    missing = [name for name in ROUTING_LAYERS if name not in rules]
    if missing:
        raise TemplateError(f"technology LEF {lef}: no layer {', '.join(missing)}")
    return rules


# LOADER
def load(path: Path | str = TEMPLATE, tech_lef: Path | str | None = None) -> Template:
    path = Path(path)
    text = read_text(path, "template", TemplateError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"template {path} is not valid TOML: {error}") from error

    grid = _lookup(data, "row", "grid")
    _check_value("row.grid", NUMBER, grid, 0.001)
    if grid <= 0:
        raise TemplateError(f"template key row.grid: {grid} is not a positive grid")
    for section, keys in SCHEMA.items():
        for key, kind in keys.items():
            _check_value(f"{section}.{key}", kind, _lookup(data, section, key), grid)
    for layer in ROUTING_LAYERS:
        for key, kind in TRACK_SCHEMA.items():
            _check_value(f"tracks.{layer}.{key}", kind, _lookup(data, f"tracks.{layer}", key), grid)
    _check_value("tracks.met1.count", INTEGER, _lookup(data, "tracks.met1", "count"), grid)
    for key in RULES:
        _check_value(f"rules.{key}", NUMBER, _lookup(data, "rules", key), 0.0001)

    _refuse_unknown(data)

    layer_rules = read_layer_rules(Path(tech_lef) if tech_lef else tech_lef_path())
    for layer in ROUTING_LAYERS:
        width, spacing = layer_rules[layer]
        pitch = data["tracks"][layer]["pitch"]
        if pitch < width + spacing - 1e-9:
            raise TemplateError(
                f"template key tracks.{layer}.pitch: {pitch} um is below the layer's width "
                f"{width} plus spacing {spacing} um in the technology LEF"
            )
    _check_row(data)
    return Template(data)


def _check_row(data: dict) -> None:
    row = data["row"]
    met1 = data["tracks"]["met1"]
    height = met1["count"] * met1["pitch"]
    if abs(height - row["height"]) > 1e-9:
        raise TemplateError(
            f"template key row.height: {row['height']} um is not {met1['count']} met1 pitches "
            f"of {met1['pitch']} um"
        )
    for key in ("pc_n_track", "pc_p_track"):
        if data["clocks"][key] >= met1["count"]:
            raise TemplateError(f"template key clocks.{key}: track {data['clocks'][key]} is outside the row")
    if data["pins"]["gate_track"] >= met1["count"]:
        raise TemplateError(f"template key pins.gate_track: track {data['pins']['gate_track']} is outside the row")
    for section in ("bands", "regions"):
        for key, value in data[section].items():
            spans = value if section == "bands" else [value]
            for bottom, top in spans:
                if bottom < 0 or top > row["height"] + 1e-9:
                    raise TemplateError(f"template key {section}.{key}: [{bottom}, {top}] leaves the row")
    nwell = data["wells"]["nwell_bottom"]
    if not 0 < nwell < row["height"]:
        raise TemplateError(f"template key wells.nwell_bottom: {nwell} um is outside the row")
    devices = data["devices"]
    if devices["min_length"] < 0.5 or devices["min_width"] < 0.42:
        raise TemplateError(
            "template key devices.min_length or devices.min_width: below the g5v0d10v5 limits "
            "of L 0.5 um and W 0.42 um"
        )


_cache: Template | None = None


def get() -> Template:
    global _cache
    if _cache is None:
        _cache = load()
    return _cache
