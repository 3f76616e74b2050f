import math

import numpy as np
import pytest

from scrl.triode import cycle_energy, fit_triode, loglog_slopes, shape, slope, slope_error, transition_energy

C_LOAD = 4e-15
K = 20e-6
V_DR = 1.2
SWING = 1.65


def with_slopes(ramps, slopes):
    """Energies that rise or fall between neighbouring ramps at the given log-log slopes."""
    energies = [1e-15]
    for index, value in enumerate(slopes):
        energies.append(energies[-1] * (ramps[index + 1] / ramps[index]) ** value)
    return energies


# RAMP SHAPE


def test_shape_runs_from_zero_to_one_without_steps_at_the_joints():
    blend = 0.1
    assert shape(0.0, blend) == 0.0
    assert shape(1.0, blend) == 1.0
    for joint in (blend, 1 - blend):
        assert shape(joint - 1e-9, blend) == pytest.approx(shape(joint + 1e-9, blend), abs=1e-8)


def test_slope_matches_a_central_difference_of_shape():
    s = np.linspace(0.01, 0.99, 41)
    step = 1e-6
    difference = (shape(s + step, 0.2) - shape(s - step, 0.2)) / (2 * step)
    assert np.allclose(slope(s, 0.2), difference, atol=1e-5)


def test_shape_refuses_a_blend_of_one_half():
    with pytest.raises(ValueError, match="blend"):
        shape(0.5, 0.5)


# DEVICE FIT


def test_fit_recovers_the_gain_factor_and_drive_voltage():
    vds = np.linspace(0.0, 0.3, 12)
    ids = K * (V_DR * vds - vds**2 / 2)
    k, v_dr = fit_triode(vds, ids)
    assert k / K == pytest.approx(1.0, rel=1e-9)
    assert v_dr / V_DR == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize(
    "vds, ids, message",
    [
        ([0.05, 0.1], [1e-6, 2e-6], "at least 3 points"),
        ([0.05, 0.1, 0.15], [1e-6, math.nan, 3e-6], "not finite"),
        (np.linspace(0.01, 0.3, 10), np.full(10, 1e-6), "not triode-like"),
    ],
)
def test_fit_refuses_bad_data(vds, ids, message):
    with pytest.raises(ValueError, match=message):
        fit_triode(vds, ids)


# TRANSITION ENERGY

# Energies are compared as ratios because pytest.approx adds an absolute tolerance of 1e-12
# that would pass any femtojoule value.


def test_energy_matches_a_hand_evaluation_of_the_triode_root():
    # I = C_L * swing / t_r = 4e-15 * 1.65 / 100e-9 = 66 nA
    # 2 I / k = 2 * 66e-9 / 20e-6 = 6.6e-3 V^2
    # V_DS = V_dr - sqrt(V_dr^2 - 2 I / k) = 1.2 - sqrt(1.44 - 0.0066) = 2.7532 mV
    # E = I * V_DS * t_r = 66e-9 * 2.7532e-3 * 100e-9 = 1.8171e-17 J
    drop = 1.2 - math.sqrt(1.44 - 0.0066)
    hand = 66e-9 * drop * 100e-9
    energy = transition_energy(C_LOAD, K, V_DR, SWING, 100e-9, blend=1e-3)
    assert energy / hand == pytest.approx(1.0, rel=0.01)


def test_slow_ramp_approaches_the_closed_form():
    t_r = 10e-6
    closed = C_LOAD**2 * (2 * SWING) ** 2 / (4 * t_r * K * V_DR)
    energy = transition_energy(C_LOAD, K, V_DR, SWING, t_r, blend=1e-3)
    assert energy / closed == pytest.approx(1.0, rel=0.005)


def test_slow_ramp_energy_falls_as_one_over_ramp_time():
    ramps = [10e-6, 20e-6]
    energies = [transition_energy(C_LOAD, K, V_DR, SWING, t_r) for t_r in ramps]
    assert loglog_slopes(ramps, energies)[0] == pytest.approx(-1.0, abs=1e-3)


def test_energy_refuses_a_ramp_too_fast_for_the_estimate():
    with pytest.raises(ValueError, match="t_r"):
        transition_energy(C_LOAD, K, V_DR, SWING, 100e-12)


# SLOPE ERROR


def test_slope_error_leaves_out_a_point_just_past_the_window():
    high = 4e-9
    ramps = [1e-9, 2e-9, high, 1.0001 * high]
    estimated = with_slopes(ramps, [-1.0, -1.0, -1.0])
    simulated = with_slopes(ramps, [-1.1, -1.2, -5.0])
    assert slope_error(ramps, simulated, estimated, 1e-9, high) == pytest.approx(0.2)


@pytest.mark.parametrize("gaps", [(0.1, 0.3), (0.3, 0.1)])
def test_slope_error_returns_the_largest_gap(gaps):
    ramps = [1e-9, 2e-9, 4e-9]
    estimated = with_slopes(ramps, [-1.0, -1.0])
    simulated = with_slopes(ramps, [-1.0 + gap for gap in gaps])
    assert slope_error(ramps, simulated, estimated, 1e-9, 4e-9) == pytest.approx(0.3)


def test_slope_error_refuses_a_window_with_one_point():
    ramps = [1e-9, 2e-9, 4e-9]
    energies = with_slopes(ramps, [-1.0, -1.0])
    with pytest.raises(ValueError, match="window holds 1 points"):
        slope_error(ramps, energies, energies, 1.5e-9, 3e-9)


def test_cycle_takes_each_level_with_its_own_load():
    # A split and a merge through each device, each level charging its own load
    pfet = transition_energy(6e-15, 90e-6, 1.2, 1.65, 1e-7)
    nfet = transition_energy(4e-15, 200e-6, 0.9, 1.65, 1e-7)
    cycle = cycle_energy(6e-15, 90e-6, 1.2, 4e-15, 200e-6, 0.9, 1.65, 1e-7)
    assert cycle / (2 * pfet + 2 * nfet) == pytest.approx(1.0, rel=1e-12)
    swapped = cycle_energy(4e-15, 90e-6, 1.2, 6e-15, 200e-6, 0.9, 1.65, 1e-7)
    assert abs(swapped / cycle - 1) > 0.1
