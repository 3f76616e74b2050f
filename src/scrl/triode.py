"""Slow-ramp energy of an SCRL transition, after "Reversibility for Efficient Computing", section 6.6.2."""

from __future__ import annotations

import math

import numpy as np

FIT_RESIDUAL_LIMIT = 0.05  # relative rms residual of a triode fit
GAUSS_POINTS = 16  # nodes on each piece of the ramp


# CHECKS


def _check_positive(**values: float) -> None:
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value}")


def _paired(first, second, what: str, first_name: str, second_name: str, least: int):
    """Two equal-length finite float arrays of at least least points."""
    first = np.asarray(first, dtype=float).ravel()
    second = np.asarray(second, dtype=float).ravel()
    if first.size != second.size:
        raise ValueError(f"{what} needs as many {second_name} as {first_name}, got {second.size} and {first.size}")
    if first.size < least:
        raise ValueError(f"{what} needs at least {least} points, got {first.size}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{what}: a value of the {first_name} or {second_name} is not finite")
    return first, second


def _check_blend(blend: float) -> None:
    if not 0 < blend < 0.5:
        raise ValueError(f"ramp blend must lie between 0 and 0.5, got {blend}")


# RAMP SHAPE


def shape(s, blend: float = 0.1):
    """Normalised power clock level at s = t/t_r, held at 0 before the ramp and 1 after it."""
    _check_blend(blend)
    s = np.clip(np.asarray(s, dtype=float), 0.0, 1.0)
    scale = 2 * blend * (1 - blend)
    return np.where(
        s < blend,
        s**2 / scale,
        np.where(s > 1 - blend, 1 - (1 - s) ** 2 / scale, (s - blend / 2) / (1 - blend)),
    )


def slope(s, blend: float = 0.1):
    """Derivative of shape with respect to s, zero outside the ramp."""
    _check_blend(blend)
    s = np.asarray(s, dtype=float)
    scale = blend * (1 - blend)
    inside = np.where(
        s < blend,
        s / scale,
        np.where(s > 1 - blend, (1 - s) / scale, 1 / (1 - blend)),
    )
    return np.where((s < 0) | (s > 1), 0.0, inside)


# DEVICE


def fit_triode(vds, ids) -> tuple[float, float]:
    """Gain factor k and drive voltage V_dr from DC points of an on device at small V_DS.

    The law I = k (V_dr V_DS - V_DS^2 / 2) is linear in k V_dr and k / 2, so it is fitted by
    linear least squares without an intercept. Give magnitudes for a pfet.
    """
    vds, ids = _paired(vds, ids, "triode fit", "voltages", "currents", 3)

    design = np.column_stack([vds, -(vds**2)])
    coefficients, *_ = np.linalg.lstsq(design, ids, rcond=None)
    scale = math.sqrt(float(np.mean(ids**2)))
    if scale == 0:
        raise ValueError("triode fit data carries no current")
    residual = math.sqrt(float(np.mean((design @ coefficients - ids) ** 2))) / scale
    if residual > FIT_RESIDUAL_LIMIT:
        raise ValueError(
            f"data is not triode-like: relative rms residual {residual:.1%} "
            f"is over {FIT_RESIDUAL_LIMIT:.0%}"
        )

    linear, half_k = (float(value) for value in coefficients)
    k = 2 * half_k
    if k <= 0:
        raise ValueError(f"triode fit gives a gain factor k = {k:.4g} A/V^2 that is not positive")
    v_dr = linear / k
    if v_dr <= 0:
        raise ValueError(f"triode fit gives a drive voltage V_dr = {v_dr:.4g} V that is not positive")
    return k, v_dr


def rc_time(c_load: float, k: float, v_dr: float) -> float:
    """Load capacitance times the small-signal on resistance 1/(k V_dr)."""
    _check_positive(c_load=c_load, k=k, v_dr=v_dr)
    return c_load / (k * v_dr)


# ENERGY


def transition_energy(
    c_load: float,
    k: float,
    v_dr: float,
    swing: float,
    t_r: float,
    blend: float = 0.1,
    points: int = GAUSS_POINTS,
) -> float:
    """Energy lost in the device over one ramp of the power clock, in joules.

    The load is taken to follow the clock, so I = C_L swing f'(t/t_r) / t_r, and V_DS is the
    exact root of the triode law at each instant rather than the linear I/(k V_dr). The
    estimate only holds for t_r well above rc_time.
    """
    _check_positive(c_load=c_load, k=k, v_dr=v_dr, swing=swing, t_r=t_r)
    _check_blend(blend)
    if points < 1:
        raise ValueError(f"quadrature needs at least 1 point, got {points}")

    # Peak current is on the straight part of the ramp
    peak = c_load * swing / ((1 - blend) * t_r)
    if v_dr**2 < 2 * peak / k:
        shortest = 2 * c_load * swing / ((1 - blend) * k * v_dr**2)
        raise ValueError(
            f"t_r = {t_r:.4g} s is too fast for the slow-ramp estimate, "
            f"the triode law has no root above {peak:.4g} A (t_r must be at least {shortest:.4g} s)"
        )

    # Gauss-Legendre on each piece because f' has a kink at both joints
    nodes, weights = np.polynomial.legendre.leggauss(points)
    total = 0.0
    for low, high in ((0.0, blend), (blend, 1 - blend), (1 - blend, 1.0)):
        s = low + (high - low) * (nodes + 1) / 2
        current = c_load * swing * slope(s, blend) / t_r
        # Clamp for rounding when t_r sits exactly at the limit
        drop = v_dr - np.sqrt(np.maximum(v_dr**2 - 2 * current / k, 0.0))
        total += (high - low) / 2 * float(np.sum(weights * current * drop))
    return total * t_r


def cycle_energy(
    c_p: float,
    k_p: float,
    v_dr_p: float,
    c_n: float,
    k_n: float,
    v_dr_n: float,
    swing: float,
    t_r: float,
    blend: float = 0.1,
    points: int = GAUSS_POINTS,
) -> float:
    """Energy of one E1 + E0 cycle, a split and a merge through each of the pfet and the nfet.

    The load of each level is its own, because the clock of each level charges a different
    share of the capacitance that hangs on the output and on the clock net.
    """
    pfet = transition_energy(c_p, k_p, v_dr_p, swing, t_r, blend, points)
    nfet = transition_energy(c_n, k_n, v_dr_n, swing, t_r, blend, points)
    return 2 * pfet + 2 * nfet


# LOG-LOG SLOPES


def loglog_slopes(ramps, energies) -> np.ndarray:
    """d ln E / d ln t_r between neighbouring points, in order of rising ramp time."""
    ramps, energies = _paired(ramps, energies, "slopes", "ramps", "energies", 2)
    if np.any(ramps <= 0) or np.any(energies <= 0):
        raise ValueError("ramps and energies must be positive")
    order = np.argsort(ramps, kind="stable")
    ramps, energies = ramps[order], energies[order]
    if np.any(np.diff(ramps) == 0):
        raise ValueError(f"ramp times repeat: {sorted(set(ramps[1:][np.diff(ramps) == 0]))}")
    return np.diff(np.log(energies)) / np.diff(np.log(ramps))


def slope_error(ramps, simulated, estimated, low: float, high: float) -> float:
    """Largest gap between simulated and estimated log-log slopes with both ramps in [low, high]."""
    if not low <= high:
        raise ValueError(f"window low {low} is above high {high}")
    ramps = np.asarray(ramps, dtype=float).ravel()
    simulated = np.asarray(simulated, dtype=float).ravel()
    estimated = np.asarray(estimated, dtype=float).ravel()
    if not ramps.size == simulated.size == estimated.size:
        raise ValueError(
            f"need one simulated and one estimated energy per ramp, got {ramps.size} ramps, "
            f"{simulated.size} simulated and {estimated.size} estimated"
        )

    inside = (ramps >= low) & (ramps <= high)
    count = int(np.count_nonzero(inside))
    if count < 2:
        raise ValueError(f"window holds {count} points in [{low:.4g}, {high:.4g}], slopes need at least 2")
    gaps = loglog_slopes(ramps[inside], simulated[inside]) - loglog_slopes(ramps[inside], estimated[inside])
    return float(np.max(np.abs(gaps)))
