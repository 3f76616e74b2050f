"""Layer map, cross-sections and the gdsfactory PDK of the SCRL library."""

from __future__ import annotations

from functools import partial

import gdsfactory as gf
from gdsfactory.cross_section import CrossSection
from gdsfactory.technology import LayerMap
from gdsfactory.typings import Layer

from scrl import template


class LAYER(LayerMap):
    NWELL: Layer = (64, 20)
    DIFF: Layer = (65, 20)
    TAP: Layer = (65, 44)
    POLY: Layer = (66, 20)
    LICON1: Layer = (66, 44)
    NPC: Layer = (95, 20)
    NSDM: Layer = (93, 44)
    PSDM: Layer = (94, 20)
    HVI: Layer = (75, 20)
    HVNTM: Layer = (125, 20)
    LI1: Layer = (67, 20)
    LI1_LABEL: Layer = (67, 5)
    LI1_PIN: Layer = (67, 16)
    MCON: Layer = (67, 44)
    MET1: Layer = (68, 20)
    MET1_LABEL: Layer = (68, 5)
    MET1_PIN: Layer = (68, 16)
    VIA: Layer = (68, 44)
    MET2: Layer = (69, 20)
    MET2_LABEL: Layer = (69, 5)
    MET2_PIN: Layer = (69, 16)
    MET3: Layer = (70, 20)
    MET4: Layer = (71, 20)
    PR_BOUNDARY: Layer = (235, 4)


# Pin and label purposes of each routing layer
PIN_LAYERS = {"li1": (LAYER.LI1, LAYER.LI1_PIN, LAYER.LI1_LABEL),
              "met1": (LAYER.MET1, LAYER.MET1_PIN, LAYER.MET1_LABEL),
              "met2": (LAYER.MET2, LAYER.MET2_PIN, LAYER.MET2_LABEL)}


# CROSS-SECTIONS
def _cross_section(layer: Layer, width: float) -> CrossSection:
    return gf.cross_section.cross_section(
        width=width, layer=layer, port_names=("e1", "e2"), port_types=("electrical", "electrical"),
        radius=None, radius_min=None,
    )


def xs_li1(width: float | None = None) -> CrossSection:
    return _cross_section(LAYER.LI1, width or template.get().rules["li_width"])


def xs_met1(width: float | None = None) -> CrossSection:
    return _cross_section(LAYER.MET1, width or template.get().rules["met1_width"])


def xs_rail() -> CrossSection:
    return _cross_section(LAYER.MET1, template.get()["rails"]["width"])


def xs_clock() -> CrossSection:
    return _cross_section(LAYER.MET2, template.get()["clocks"]["width"])


CROSS_SECTIONS = {"li1": xs_li1, "met1": xs_met1, "rail": xs_rail, "clock": xs_clock}


def get_pdk() -> gf.Pdk:
    return gf.Pdk(name="scrl", layers=LAYER, cross_sections=CROSS_SECTIONS,
                  cross_section_default_names={"li1": "li1", "met1": "met1"})


PDK = get_pdk()
PDK.activate()
straight = partial(gf.components.straight, npoints=2)
