import math

import numpy as np
import pytest

from nutsa.measure import (
    bitline_split,
    bitline_swing,
    bits,
    common_mode_dip,
    glitches,
    level_when,
    butterfly_snm,
    crossings,
    early_q_edges,
    energy,
    lowest_level,
    overlapping_wordlines,
    rail_energy,
    read_q,
    value_at,
    window_energies,
)
from nutsa.waves import WaveError

NS = 1e-9


def ramp(t, start, stop, low, high):
    return np.interp(t, [start, stop], [low, high])


def pulse(t, rise, fall, edge, high=1.0):
    return np.interp(t, [rise - edge, rise, fall, fall + edge], [0.0, high, high, 0.0])


# crossings

def test_crossing_of_a_ramp_is_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 1.0])
    np.testing.assert_allclose(crossings(t, v, 0.6), [2.0])
    np.testing.assert_allclose(crossings(t, v, 0.1), [0.5])


def test_crossing_direction():
    t = np.linspace(0.0, 10.0, 11)
    v = np.interp(t, [0, 2, 6, 10], [0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25), [0.5, 9.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, rising=True), [0.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, rising=False), [9.0])


def test_falling_edge_only():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 1.0, 0.0])
    assert crossings(t, v, 0.5, rising=True).size == 0
    np.testing.assert_allclose(crossings(t, v, 0.5, rising=False), [1.5])


@pytest.mark.parametrize("v", [[0.0, 0.5, 1.0], [0.0, 0.5, 0.5, 1.0]])
def test_sample_on_level_counts_once(v):
    t = np.arange(len(v), dtype=float)
    np.testing.assert_allclose(crossings(t, v, 0.5), [1.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, rising=True), [1.0])
    assert crossings(t, v, 0.5, rising=False).size == 0


def test_touching_the_level_is_no_crossing():
    t = np.arange(5, dtype=float)
    assert crossings(t, [0.0, 0.5, 0.0, 0.5, 0.5], 0.5).size == 0


def test_crossing_inputs_are_checked():
    with pytest.raises(WaveError, match="points"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(WaveError, match="finite"):
        crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(WaveError, match="at least 2"):
        crossings([0.0], [0.0], 0.5)
    with pytest.raises(WaveError, match="increasing"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(WaveError):
        crossings([0.0, 1.0], [0.0, 1.0], math.inf)


# value_at

def test_value_at_interpolates():
    t = np.array([0.0, 1.0, 4.0])
    v = np.array([0.0, 1.0, -2.0])
    assert value_at(t, v, 0.25) == pytest.approx(0.25)
    assert value_at(t, v, 2.0) == pytest.approx(0.0)
    assert value_at(t, v, 4.0) == pytest.approx(-2.0)
    assert value_at(t, v, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("when", [-1e-12, 4.0 + 1e-9])
def test_value_at_outside_record(when):
    with pytest.raises(WaveError, match="outside"):
        value_at([0.0, 1.0, 4.0], [0.0, 1.0, 2.0], when)


def test_value_at_unequal_lengths():
    with pytest.raises(WaveError):
        value_at([0.0, 1.0, 4.0], [0.0, 1.0], 0.5)


# read_q

T_READ = np.linspace(0.0, 10.0, 1001) * NS
CLK = 1.0 * NS
STROBE = 8.0 * NS


def test_access_from_the_latest_bit():
    rise = ramp(T_READ, 2.0 * NS, 4.0 * NS, 0.0, 1.0)
    fall = ramp(T_READ, 4.0 * NS, 6.0 * NS, 1.0, 0.0)
    access, wrong = read_q(T_READ, [rise, fall], [1, 0], CLK, STROBE, 1.0)
    assert wrong == 0
    assert access == pytest.approx(4.0 * NS)

    rise = ramp(T_READ, 4.0 * NS, 6.0 * NS, 0.0, 1.0)
    fall = ramp(T_READ, 2.0 * NS, 4.0 * NS, 1.0, 0.0)
    access, wrong = read_q(T_READ, [rise, fall], [1, 0], CLK, STROBE, 1.0)
    assert wrong == 0
    assert access == pytest.approx(4.0 * NS)


def test_access_uses_midrail_of_vdd():
    rise = ramp(T_READ, 2.0 * NS, 6.0 * NS, 0.0, 1.8)
    access, _ = read_q(T_READ, [rise], [1], CLK, STROBE, 1.8)
    assert access == pytest.approx(3.0 * NS)


def test_access_uses_the_last_of_several_edges():
    # the bit passes midrail upward at 2.5 ns and again at 5.5 ns
    twice = np.interp(T_READ, np.array([0, 2, 3, 4, 5, 6, 10]) * NS, [0, 0, 1, 0, 0, 1, 1])
    access, wrong = read_q(T_READ, [twice], [1], CLK, STROBE, 1.0)
    assert wrong == 0
    assert access == pytest.approx(4.5 * NS)


def test_access_uses_the_last_edge_toward_the_bit():
    # the bit dips through midrail at 2.5 ns and recovers at 5.5 ns
    dip = np.interp(T_READ, np.array([0, 2, 3, 5, 6, 10]) * NS, [1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    access, wrong = read_q(T_READ, [dip], [1], CLK, STROBE, 1.0)
    assert wrong == 0
    assert access == pytest.approx(4.5 * NS)


def test_quiet_correct_bit_counts_zero():
    high = np.full(T_READ.size, 1.0)
    low = np.zeros(T_READ.size)
    access, wrong = read_q(T_READ, [high, low], [1, 0], CLK, STROBE, 1.0)
    assert (access, wrong) == (0.0, 0)


def test_edge_before_clock_counts_zero():
    early = ramp(T_READ, 0.0, 0.5 * NS, 0.0, 1.0)
    late = ramp(T_READ, 2.0 * NS, 3.0 * NS, 1.0, 0.0)
    access, wrong = read_q(T_READ, [early, late], [1, 0], CLK, STROBE, 1.0)
    assert wrong == 0
    assert access == pytest.approx(1.5 * NS)


def test_wrong_bits_are_counted_and_left_out_of_access():
    good = ramp(T_READ, 2.0 * NS, 3.0 * NS, 0.0, 1.0)
    stuck = np.zeros(T_READ.size)
    flipped = ramp(T_READ, 6.0 * NS, 7.0 * NS, 0.0, 1.0)
    late = ramp(T_READ, 8.5 * NS, 9.0 * NS, 0.0, 1.0)
    access, wrong = read_q(T_READ, [good, stuck, flipped, late], [1, 1, 0, 1], CLK, STROBE, 1.0)
    assert wrong == 3
    assert access == pytest.approx(1.5 * NS)


def test_every_bit_wrong_gives_nan():
    low = np.zeros(T_READ.size)
    access, wrong = read_q(T_READ, [low, low], [1, 1], CLK, STROBE, 1.0)
    assert math.isnan(access)
    assert wrong == 2


def test_read_q_inputs_are_checked():
    low = np.zeros(T_READ.size)
    with pytest.raises(WaveError, match="before"):
        read_q(T_READ, [low], [0], STROBE, CLK, 1.0)
    with pytest.raises(WaveError, match="before"):
        read_q(T_READ, [low], [0], CLK, CLK, 1.0)
    with pytest.raises(WaveError, match="expected bits"):
        read_q(T_READ, [low, low], [0], CLK, STROBE, 1.0)
    with pytest.raises(WaveError, match="q_list\\[1\\]"):
        read_q(T_READ, [low, low[:-1]], [0, 0], CLK, STROBE, 1.0)
    with pytest.raises(WaveError):
        read_q(T_READ, [low], [2], CLK, STROBE, 1.0)
    with pytest.raises(WaveError, match="outside"):
        read_q(T_READ, [low], [0], CLK, 11.0 * NS, 1.0)
    with pytest.raises(WaveError):
        read_q(T_READ, [], [], CLK, STROBE, 1.0)


# bitline_split

T_BL = np.linspace(0.0, 10.0, 201) * NS
BL = np.full(T_BL.size, 1.0)
BLB = ramp(T_BL, 1.0 * NS, 9.0 * NS, 1.0, 0.2)


def test_split_at_the_sense_enable_edge():
    sae = ramp(T_BL, 4.0 * NS, 6.0 * NS, 0.0, 1.0)
    assert bitline_split(T_BL, BL, BLB, sae, 0.0, 10.0 * NS, 1.0) == pytest.approx(0.4)
    assert bitline_split(T_BL, BLB, BL, sae, 0.0, 10.0 * NS, 1.0) == pytest.approx(0.4)


def test_split_ignores_falling_sense_enable():
    sae = np.interp(T_BL, np.array([0, 2, 3, 6, 7, 10]) * NS, [1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert bitline_split(T_BL, BL, BLB, sae, 0.0, 10.0 * NS, 1.0) == pytest.approx(0.55)


def test_split_takes_the_first_edge_in_the_window():
    sae = np.interp(T_BL, np.array([0, 2, 3, 4, 5, 6, 7, 10]) * NS, [0, 0, 1, 1, 0, 0, 1, 1])
    assert bitline_split(T_BL, BL, BLB, sae, 0.0, 10.0 * NS, 1.0) == pytest.approx(0.15)
    assert bitline_split(T_BL, BL, BLB, sae, 3.0 * NS, 10.0 * NS, 1.0) == pytest.approx(0.55)


def test_split_without_sense_enable_edge():
    sae = ramp(T_BL, 4.0 * NS, 6.0 * NS, 0.0, 1.0)
    with pytest.raises(WaveError, match="sae"):
        bitline_split(T_BL, BL, BLB, sae, 6.0 * NS, 10.0 * NS, 1.0)
    with pytest.raises(WaveError, match="sae"):
        bitline_split(T_BL, BL, BLB, np.zeros(T_BL.size), 0.0, 10.0 * NS, 1.0)


def test_split_inputs_are_checked():
    sae = ramp(T_BL, 4.0 * NS, 6.0 * NS, 0.0, 1.0)
    with pytest.raises(WaveError, match="blb"):
        bitline_split(T_BL, BL, BLB[:-1], sae, 0.0, 10.0 * NS, 1.0)
    with pytest.raises(WaveError, match="before"):
        bitline_split(T_BL, BL, BLB, sae, 10.0 * NS, 0.0, 1.0)


# energy

def test_energy_of_constant_draw():
    t = np.array([0.0, 0.3, 2.0]) * NS
    i_vdd = np.full(3, -1e-3)
    i_vdda = np.full(3, -2e-3)
    joules = energy(t, i_vdd, i_vdda, 1.0, 1.8, 0.0, 2.0 * NS)
    assert joules == pytest.approx((1.0e-3 + 3.6e-3) * 2.0 * NS)


def test_energy_counts_each_rail_at_its_own_voltage():
    t = np.array([0.0, 1.0]) * NS
    drawn = np.full(2, -1e-3)
    idle = np.zeros(2)
    assert energy(t, drawn, idle, 1.0, 2.0, 0.0, NS) == pytest.approx(1e-12)
    assert energy(t, idle, drawn, 1.0, 2.0, 0.0, NS) == pytest.approx(2e-12)


def test_current_into_the_source_is_negative_energy():
    t = np.array([0.0, 1.0]) * NS
    charging = np.full(2, 1e-3)
    assert energy(t, charging, np.zeros(2), 1.0, 1.0, 0.0, NS) == pytest.approx(-1e-12)


def test_energy_ends_are_interpolated():
    # current ramps from 0 to -1 A over 10 s on a coarse grid, so power is t/10 W
    t = np.array([0.0, 1.0, 4.0, 9.0, 10.0])
    i_vdd = -t / 10.0
    joules = energy(t, i_vdd, np.zeros(t.size), 1.0, 1.0, 2.5, 7.5)
    assert joules == pytest.approx((7.5**2 - 2.5**2) / 20.0)


def test_energy_inside_one_interval():
    t = np.array([0.0, 10.0])
    i_vdd = np.array([0.0, -1.0])
    assert energy(t, i_vdd, np.zeros(2), 2.0, 1.0, 4.0, 6.0) == pytest.approx(2.0)


def test_energy_inputs_are_checked():
    t = np.array([0.0, 1.0, 2.0])
    current = np.zeros(3)
    with pytest.raises(WaveError, match="i_vdda"):
        energy(t, current, current[:2], 1.0, 1.0, 0.0, 1.0)
    with pytest.raises(WaveError, match="i_vdd\\["):
        energy(t, [0.0, math.nan, 0.0], current, 1.0, 1.0, 0.0, 1.0)
    with pytest.raises(WaveError, match="before"):
        energy(t, current, current, 1.0, 1.0, 1.0, 1.0)
    with pytest.raises(WaveError, match="outside"):
        energy(t, current, current, 1.0, 1.0, 0.0, 3.0)


# butterfly_snm

STEEP = 1e-4


def step_inverter(trip, high=1.0, low=0.0, top=1.0):
    x = np.union1d(np.linspace(0.0, top, 41), [trip - STEEP, trip + STEEP])
    return x, np.where(x < trip, high, low)


def smooth_inverter(x, trip, low=0.0, high=1.0, width=0.04):
    return low + (high - low) / (1.0 + np.exp((x - trip) / width))


def test_ideal_inverters_give_half_supply_square():
    snm, lobe_a, lobe_b = butterfly_snm(*step_inverter(0.5), *step_inverter(0.5))
    assert snm == pytest.approx(0.5, abs=1e-3)
    assert lobe_a == pytest.approx(0.5, abs=1e-3)
    assert lobe_b == pytest.approx(0.5, abs=1e-3)


def test_square_scales_with_supply():
    snm, _, _ = butterfly_snm(*step_inverter(0.9, high=1.8, top=1.8), *step_inverter(0.9, high=1.8, top=1.8))
    assert snm == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize(
    "trip_a, trip_b, lobe_a, lobe_b",
    [(0.4, 0.55, 0.4, 0.55), (0.6, 0.45, 0.55, 0.4), (0.3, 0.5, 0.3, 0.5), (0.5, 0.3, 0.5, 0.3)],
)
def test_asymmetric_trip_points(trip_a, trip_b, lobe_a, lobe_b):
    # lobe A spans [0, trip_a] x [trip_b, 1] and lobe B spans [trip_a, 1] x [0, trip_b]
    snm, found_a, found_b = butterfly_snm(*step_inverter(trip_a), *step_inverter(trip_b))
    assert found_a == pytest.approx(lobe_a, abs=1e-3)
    assert found_b == pytest.approx(lobe_b, abs=1e-3)
    assert snm == pytest.approx(min(lobe_a, lobe_b), abs=1e-3)


def test_swapping_the_half_cells_swaps_the_lobes():
    one = butterfly_snm(*step_inverter(0.4), *step_inverter(0.55))
    other = butterfly_snm(*step_inverter(0.55), *step_inverter(0.4))
    assert other[1] == pytest.approx(one[2], abs=1e-6)
    assert other[2] == pytest.approx(one[1], abs=1e-6)
    assert other[0] == pytest.approx(one[0], abs=1e-6)


def test_read_bump_shrinks_square():
    # lobe B is bounded by the low level 0.2 of half-cell A, so its square is 0.5 - 0.2
    snm, lobe_a, lobe_b = butterfly_snm(*step_inverter(0.5, low=0.2), *step_inverter(0.5))
    assert lobe_a == pytest.approx(0.5, abs=1e-3)
    assert lobe_b == pytest.approx(0.3, abs=1e-3)
    assert snm == pytest.approx(0.3, abs=1e-3)


def test_collapsed_lobe_is_negative():
    # half-cell A cannot drive above 0.4, under the 0.5 trip point of half-cell B
    snm, lobe_a, lobe_b = butterfly_snm(*step_inverter(0.5, high=0.4), *step_inverter(0.5))
    assert lobe_a == pytest.approx(-0.1, abs=1e-3)
    assert lobe_b == pytest.approx(0.5, abs=1e-3)
    assert snm == pytest.approx(-0.1, abs=1e-3)


def test_collapsed_lobe_ignores_sliver_past_stable_point():
    # curves A and B cross at (0.95, 0.1), which leaves a sliver of the wrong sign
    # between there and the end of curve A at (1.0, 0.1)
    snm, lobe_a, lobe_b = butterfly_snm(
        *step_inverter(0.5, high=0.4, low=0.1), *step_inverter(0.5, high=0.95)
    )
    assert lobe_a == pytest.approx(-0.1, abs=1e-3)
    assert lobe_b == pytest.approx(0.4, abs=1e-3)
    assert snm == pytest.approx(-0.1, abs=1e-3)


def test_collapsed_lobe_b_in_either_order():
    snm, lobe_a, lobe_b = butterfly_snm(
        *step_inverter(0.5, high=0.95), *step_inverter(0.5, high=0.4, low=0.1)
    )
    assert lobe_a == pytest.approx(0.4, abs=1e-3)
    assert lobe_b == pytest.approx(-0.1, abs=1e-3)
    assert snm == pytest.approx(-0.1, abs=1e-3)


def test_lobe_passes_through_zero_linearly():
    curve_b = step_inverter(0.5, high=0.95)
    for high in np.linspace(0.3, 0.8, 26):
        _, lobe_a, lobe_b = butterfly_snm(*step_inverter(0.5, high=high, low=0.1), *curve_b)
        assert lobe_a == pytest.approx(high - 0.5, abs=2e-3)
        assert lobe_b == pytest.approx(0.4, abs=1e-3)


def count_stable_points(trip_a, trip_b, bump):
    # fixed points of u -> B(A(u)), found independently of butterfly_snm
    u = np.linspace(0.0, 1.0, 200001)
    loop = smooth_inverter(smooth_inverter(u, trip_a), trip_b, low=bump)
    side = np.sign(u - loop)
    side = side[side != 0]
    return int(np.count_nonzero(side[1:] != side[:-1]))


def test_smooth_collapse_is_continuous_and_signed():
    x = np.linspace(0.0, 1.0, 801)
    curve_a = (x, smooth_inverter(x, 0.5))
    bumps = np.linspace(0.0, 0.7, 71)
    lobes = []
    for bump in bumps:
        _, lobe_a, lobe_b = butterfly_snm(*curve_a, x, smooth_inverter(x, 0.5, low=bump))
        lobes.append(lobe_a)
        assert lobe_b > 0.3
        if abs(lobe_a) > 0.005:
            assert (lobe_a > 0) == (count_stable_points(0.5, 0.5, bump) == 3)
    steps = np.diff(lobes)
    assert (steps < 0).all()
    assert np.abs(steps).max() < 0.01
    assert lobes[0] > 0.3 and lobes[-1] < -0.1


def test_grids_may_differ():
    generator = np.random.default_rng(7)
    fine = np.linspace(0.0, 1.0, 20001)
    reference = butterfly_snm(
        fine, smooth_inverter(fine, 0.45, low=0.1), fine, smooth_inverter(fine, 0.55, low=0.05)
    )
    grid_a = np.sort(np.concatenate(([0.0, 1.0], generator.uniform(0.0, 1.0, 600))))
    grid_b = np.sort(np.concatenate(([0.0, 1.0], generator.uniform(0.0, 1.0, 450))))
    found = butterfly_snm(
        grid_a, smooth_inverter(grid_a, 0.45, low=0.1), grid_b, smooth_inverter(grid_b, 0.55, low=0.05)
    )
    np.testing.assert_allclose(found, reference, atol=2e-3)
    assert found[1] < found[2]


def test_symmetric_smooth_cell_has_equal_lobes():
    x = np.linspace(0.0, 1.0, 1001)
    y = smooth_inverter(x, 0.5, low=0.1)
    snm, lobe_a, lobe_b = butterfly_snm(x, y, x, y)
    assert lobe_a == pytest.approx(lobe_b, abs=1e-6)
    assert 0.0 < snm < 0.4


def test_descending_sweep_is_accepted():
    x, y = step_inverter(0.4)
    forward = butterfly_snm(x, y, *step_inverter(0.55))
    backward = butterfly_snm(x[::-1], y[::-1], *step_inverter(0.55))
    np.testing.assert_allclose(backward, forward)


def test_noisy_output_is_tolerated():
    generator = np.random.default_rng(3)
    x = np.linspace(0.0, 1.0, 1001)
    clean = butterfly_snm(x, smooth_inverter(x, 0.5), x, smooth_inverter(x, 0.5))
    noisy = butterfly_snm(
        x, smooth_inverter(x, 0.5) + generator.normal(0.0, 1e-4, x.size),
        x, smooth_inverter(x, 0.5) + generator.normal(0.0, 1e-4, x.size),
    )
    np.testing.assert_allclose(noisy, clean, atol=2e-3)


def test_snm_inputs_are_checked():
    x, y = step_inverter(0.5)
    with pytest.raises(WaveError, match="curve A"):
        butterfly_snm(x, y[:-1], x, y)
    with pytest.raises(WaveError, match="curve B"):
        butterfly_snm(x, y, x, np.where(y > 0.5, math.nan, y))
    with pytest.raises(WaveError, match="repeats"):
        butterfly_snm([0.0, 0.5, 0.5, 1.0], [1.0, 1.0, 0.0, 0.0], x, y)
    with pytest.raises(WaveError, match="span"):
        butterfly_snm([0.0, 0.1], [0.0, 0.1], [0.9, 1.0], [0.0, 0.1])


# overlapping_wordlines

T_WL = np.linspace(0.0, 20.0, 201)


def test_overlaps_are_counted_as_intervals():
    wordlines = [
        pulse(T_WL, 1.0, 3.0, 0.1),
        pulse(T_WL, 2.5, 4.0, 0.1),
        pulse(T_WL, 6.0, 7.0, 0.1),
        pulse(T_WL, 10.0, 12.0, 0.1),
        pulse(T_WL, 11.0, 13.0, 0.1),
    ]
    assert overlapping_wordlines(T_WL, wordlines, 0.5) == 2


def test_three_way_overlap_is_one_interval():
    wordlines = [pulse(T_WL, 1.0, 4.0, 0.1), pulse(T_WL, 2.0, 5.0, 0.1), pulse(T_WL, 3.0, 6.0, 0.1)]
    assert overlapping_wordlines(T_WL, wordlines, 0.5) == 1


def test_separate_pulses_do_not_overlap():
    wordlines = [pulse(T_WL, 1.0, 3.0, 0.1), pulse(T_WL, 4.0, 6.0, 0.1), pulse(T_WL, 7.0, 9.0, 0.1)]
    assert overlapping_wordlines(T_WL, wordlines, 0.5) == 0
    assert overlapping_wordlines(T_WL, wordlines[:1], 0.5) == 0


def test_overlap_between_samples():
    # the rising wordline passes 0.5 at 3.5 and the falling one at 4.0, both off the samples
    t = np.arange(8, dtype=float)
    falling = np.array([1.0, 1.0, 1.0, 1.0, 0.5, 0.0, 0.0, 0.0])
    rising = np.array([0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0])
    assert overlapping_wordlines(t, [falling, rising], 0.5) == 1


def test_handover_at_one_instant_is_not_overlap():
    t = np.arange(6, dtype=float)
    falling = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    rising = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert overlapping_wordlines(t, [falling, rising], 0.5) == 0


def test_overlap_from_the_first_sample():
    t = np.arange(6, dtype=float)
    first = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    second = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert overlapping_wordlines(t, [first, second], 0.5) == 2


def test_wordline_inputs_are_checked():
    with pytest.raises(WaveError, match="wl_list\\[1\\]"):
        overlapping_wordlines(T_WL, [np.zeros(T_WL.size), np.zeros(5)], 0.5)


# early_q_edges

T_CYCLE = np.linspace(0.0, 30.0, 3001)
CLK_RISES = [2.0, 10.0, 20.0]


def edges(t, times, start):
    # square wave toggling at the given times, with 0.02 wide edges
    levels = [start]
    knots = [t[0]]
    value = start
    for when in times:
        knots += [when - 0.01, when + 0.01]
        levels += [value, 1.0 - value]
        value = 1.0 - value
    knots.append(t[-1])
    levels.append(value)
    return np.interp(t, knots, levels)


def test_early_edges_per_cycle():
    # sense enable rises at 5 and 15 and falls at 8 and 18, never in the third cycle
    sae = edges(T_CYCLE, [5.0, 8.0, 15.0, 18.0], 0.0)
    q0 = edges(T_CYCLE, [1.0, 3.0, 7.0, 12.0, 16.0, 22.0, 27.0], 0.0)
    q1 = edges(T_CYCLE, [13.0], 1.0)
    assert early_q_edges(T_CYCLE, [q0], sae, CLK_RISES, 1.0) == 4
    assert early_q_edges(T_CYCLE, [q1], sae, CLK_RISES, 1.0) == 1
    assert early_q_edges(T_CYCLE, [q0, q1], sae, CLK_RISES, 1.0) == 5


def test_cycle_without_sense_enable_counts_every_edge():
    sae = np.zeros(T_CYCLE.size)
    q = edges(T_CYCLE, [4.0, 11.0, 19.0, 25.0], 0.0)
    assert early_q_edges(T_CYCLE, [q], sae, CLK_RISES, 1.0) == 4


def test_sense_enable_edge_does_not_carry_into_next_cycle():
    sae = edges(T_CYCLE, [5.0, 9.0], 0.0)
    q = edges(T_CYCLE, [6.0, 12.0], 0.0)
    assert early_q_edges(T_CYCLE, [q], sae, CLK_RISES, 1.0) == 1


def test_midrail_follows_vdd():
    sae = edges(T_CYCLE, [5.0], 0.0) * 1.8
    q = 0.3 + 0.5 * edges(T_CYCLE, [4.0], 0.0)
    assert early_q_edges(T_CYCLE, [q], sae, CLK_RISES, 1.8) == 0
    assert early_q_edges(T_CYCLE, [q], sae, CLK_RISES, 1.0) == 1


def test_early_edge_inputs_are_checked():
    sae = np.zeros(T_CYCLE.size)
    q = np.zeros(T_CYCLE.size)
    with pytest.raises(WaveError, match="clk_rises"):
        early_q_edges(T_CYCLE, [q], sae, [10.0, 2.0], 1.0)
    with pytest.raises(WaveError, match="clk_rises"):
        early_q_edges(T_CYCLE, [q], sae, [], 1.0)
    with pytest.raises(WaveError, match="sae"):
        early_q_edges(T_CYCLE, [q], sae[:-1], CLK_RISES, 1.0)


# bits

def test_bits_split_at_midrail():
    assert bits([0.0, 0.89, 0.91, 1.8, 0.9], 1.8) == [0, 0, 1, 1, 0]
    assert bits(np.array([0.6, 0.4]), 1.0) == [1, 0]


def test_bits_inputs_are_checked():
    with pytest.raises(WaveError):
        bits([0.0, math.nan], 1.0)
    with pytest.raises(WaveError):
        bits(["high"], 1.0)
    with pytest.raises(WaveError):
        bits([0.0], -1.0)


# bitline_swing

T_SWING = np.linspace(0.0, 10.0, 1001) * NS
WL = pulse(T_SWING, 2.0 * NS, 5.0 * NS, 0.02 * NS, high=1.4)


def falling(level, start, rate):
    """A bitline at level that falls by rate in V/ns from start."""
    return level - np.clip(T_SWING - start, 0.0, None) / NS * rate


def test_swing_is_the_drop_of_the_lower_bitline_at_the_cut():
    # the wordline falls through 0.7 V at 5.01 ns, so the falling bitline has dropped 0.1 V/ns for 3.01 ns
    bl, blb = falling(1.2, 2.0 * NS, 0.1), np.full(T_SWING.size, 1.2)
    assert bitline_swing(T_SWING, bl, blb, WL, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.301, abs=1e-3)
    assert bitline_swing(T_SWING, blb, bl, WL, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.301, abs=1e-3)


def test_swing_is_taken_from_the_level_at_the_clock_edge():
    # the bitline already sits 0.05 V low at the edge and falls 0.2 V more by the cut
    bl = falling(1.15, 2.01 * NS, 0.2 / 3.0)
    blb = np.full(T_SWING.size, 1.2)
    assert bitline_swing(T_SWING, bl, blb, WL, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_swing_follows_the_lower_bitline_not_the_larger_drop(swap):
    # BL starts high and drops 0.15 V to 1.05 V; BLB drops 0.05 V to 0.95 V and is the lower one at the cut
    bl = falling(1.2, 2.01 * NS, 0.05)
    blb = falling(1.0, 2.01 * NS, 0.05 / 3.0)
    pair = (blb, bl) if swap else (bl, blb)
    assert bitline_swing(T_SWING, *pair, WL, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.05, abs=1e-3)


def test_swing_cut_is_at_half_vdda():
    # a slow wordline fall passes 0.7 V at 6 ns, and 0.5 V (half of a 1.0 V rail) only at 6.29 ns
    wordline = np.interp(T_SWING, np.array([0, 1.9, 2.0, 5.0, 7.0, 10]) * NS, [0, 0, 1.4, 1.4, 0, 0])
    bl, blb = falling(1.2, 2.0 * NS, 0.1), np.full(T_SWING.size, 1.2)
    assert bitline_swing(T_SWING, bl, blb, wordline, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.4, abs=1e-3)
    assert bitline_swing(T_SWING, bl, blb, wordline, 1.0 * NS, 9.0 * NS, 1.0) == pytest.approx(0.4286, abs=1e-3)


def test_swing_takes_the_first_cut_after_the_rise():
    # a fall before the window and a second pulse inside it are both ignored
    wordline = (pulse(T_SWING, 0.2 * NS, 0.5 * NS, 0.02 * NS, high=1.4) + WL
                + pulse(T_SWING, 7.0 * NS, 8.0 * NS, 0.02 * NS, high=1.4))
    bl, blb = falling(1.2, 2.0 * NS, 0.1), np.full(T_SWING.size, 1.2)
    assert bitline_swing(T_SWING, bl, blb, wordline, 1.0 * NS, 9.0 * NS, 1.4) == pytest.approx(0.301, abs=1e-3)


def test_swing_without_a_wordline_pulse_fails():
    level = np.full(T_SWING.size, 1.2)
    with pytest.raises(WaveError, match="does not rise"):
        bitline_swing(T_SWING, level, level, np.zeros(T_SWING.size), 1.0 * NS, 9.0 * NS, 1.4)
    with pytest.raises(WaveError, match="does not rise"):
        bitline_swing(T_SWING, level, level, WL, 6.0 * NS, 9.0 * NS, 1.4)
    held = np.interp(T_SWING, np.array([0, 1.9, 2.0, 10]) * NS, [0, 0, 1.4, 1.4])
    with pytest.raises(WaveError, match="does not fall back"):
        bitline_swing(T_SWING, level, level, held, 1.0 * NS, 9.0 * NS, 1.4)


def test_swing_inputs_are_checked():
    level = np.full(T_SWING.size, 1.2)
    with pytest.raises(WaveError, match="blb"):
        bitline_swing(T_SWING, level, level[:-1], WL, 1.0 * NS, 9.0 * NS, 1.4)
    with pytest.raises(WaveError, match="bl\\["):
        bitline_swing(T_SWING, np.where(T_SWING > 3 * NS, math.nan, level), level, WL, 1.0 * NS, 9.0 * NS, 1.4)
    with pytest.raises(WaveError, match="before"):
        bitline_swing(T_SWING, level, level, WL, 9.0 * NS, 1.0 * NS, 1.4)
    with pytest.raises(WaveError, match="outside"):
        bitline_swing(T_SWING, level, level, WL, 1.0 * NS, 11.0 * NS, 1.4)
    with pytest.raises(WaveError, match="positive"):
        bitline_swing(T_SWING, level, level, WL, 1.0 * NS, 9.0 * NS, -1.4)


# lowest_level

def test_lowest_level_of_several_traces():
    # one trace dips to 0.6 V at 4 ns, the other to 0.8 V at 6 ns
    first = np.interp(T_SWING, np.array([0, 3, 4, 5, 10]) * NS, [1.2, 1.2, 0.6, 1.2, 1.2])
    second = np.interp(T_SWING, np.array([0, 5, 6, 7, 10]) * NS, [1.2, 1.2, 0.8, 1.2, 1.2])
    assert lowest_level(T_SWING, [first, second], 1.0 * NS, 9.0 * NS) == pytest.approx(0.6)
    assert lowest_level(T_SWING, [second, first], 1.0 * NS, 9.0 * NS) == pytest.approx(0.6)
    assert lowest_level(T_SWING, [second, first], 4.5 * NS, 9.0 * NS) == pytest.approx(0.8)


def test_lowest_level_interpolates_the_window_ends():
    # the trace falls 0.1 V/ns, and a deeper dip after the window is left out
    trace = np.interp(T_SWING, np.array([0, 8, 9, 10]) * NS, [1.2, 0.4, 0.0, 1.2])
    assert lowest_level(T_SWING[::100], [trace[::100]], 1.0 * NS, 5.5 * NS) == pytest.approx(0.65)


def test_lowest_level_inputs_are_checked():
    level = np.full(T_SWING.size, 1.2)
    with pytest.raises(WaveError, match="empty"):
        lowest_level(T_SWING, [], 1.0 * NS, 9.0 * NS)
    with pytest.raises(WaveError, match="traces\\[1\\]"):
        lowest_level(T_SWING, [level, level[:-1]], 1.0 * NS, 9.0 * NS)
    with pytest.raises(WaveError, match="before"):
        lowest_level(T_SWING, [level], 5.0 * NS, 5.0 * NS)
    with pytest.raises(WaveError, match="outside"):
        lowest_level(T_SWING, [level], -1.0 * NS, 5.0 * NS)


# rail_energy and window_energies

def test_rail_energy_of_one_rail():
    t = np.array([0.0, 0.7, 2.0]) * NS
    assert rail_energy(t, np.full(3, -1e-3), 1.2, 0.0, 2.0 * NS) == pytest.approx(2.4e-12)
    assert rail_energy(t, np.full(3, 1e-3), 1.2, 0.0, 2.0 * NS) == pytest.approx(-2.4e-12)
    assert rail_energy(t, np.full(3, -1e-3), 1.2, 0.5 * NS, 1.0 * NS) == pytest.approx(0.6e-12)


def test_rail_energy_inputs_are_checked():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveError, match="current"):
        rail_energy(t, [0.0, 0.0], 1.0, 0.0, 1.0)
    with pytest.raises(WaveError, match="volts"):
        rail_energy(t, np.zeros(3), "high", 0.0, 1.0)
    with pytest.raises(WaveError, match="before"):
        rail_energy(t, np.zeros(3), 1.0, 1.0, 0.5)


# power rises as t / 10 on VDD, and VDDA at 2 V delivers a steady 1 W
T_POWER = np.array([0.0, 1.0, 4.0, 9.0, 10.0])
I_VDD = -T_POWER / 10.0
I_VDDA = np.full(T_POWER.size, -0.5)


def test_window_energies_between_edges():
    found = window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [2.5, 5.0, 7.5])
    expected = [(5.0**2 - 2.5**2) / 20 + 2.5, (7.5**2 - 5.0**2) / 20 + 2.5]
    np.testing.assert_allclose(found, expected)
    whole = energy(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, 2.5, 7.5)
    assert sum(found) == pytest.approx(whole)


def test_window_energies_count_each_rail_at_its_own_voltage():
    idle = np.zeros(T_POWER.size)
    assert window_energies(T_POWER, idle, I_VDDA, 1.0, 2.0, [0.0, 10.0]) == pytest.approx([10.0])
    assert window_energies(T_POWER, idle, I_VDDA, 2.0, 1.0, [0.0, 10.0]) == pytest.approx([5.0])


def test_window_energies_need_edges_in_order():
    with pytest.raises(WaveError, match="edges\\[2\\]"):
        window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [1.0, 5.0, 3.0])
    with pytest.raises(WaveError, match="edges\\[1\\]"):
        window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [1.0, 1.0])
    with pytest.raises(WaveError, match="at least 2"):
        window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [1.0])
    with pytest.raises(WaveError, match="outside"):
        window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [1.0, 11.0])
    with pytest.raises(WaveError, match="edges\\[1\\]"):
        window_energies(T_POWER, I_VDD, I_VDDA, 1.0, 2.0, [1.0, math.nan])
    with pytest.raises(WaveError, match="i_vdda"):
        window_energies(T_POWER, I_VDD, I_VDDA[:-1], 1.0, 2.0, [1.0, 2.0])


# level when another trace fires

def test_level_when_the_trigger_rises():
    t = np.linspace(0, 4 * NS, 4001)
    wordline = ramp(t, 1 * NS, 2 * NS, 0.0, 1.35)
    sae = pulse(t, 1.6 * NS, 3 * NS, 0.05 * NS, 1.2)
    # sae crosses 0.6 V at 1.575 ns, where the wordline stands at 0.575 of 1.35 V
    assert level_when(t, wordline, sae, 0.6, 0, 4 * NS) == pytest.approx(0.575 * 1.35, abs=2e-3)


def test_level_when_takes_the_first_rise_in_the_window():
    t = np.linspace(0, 8 * NS, 8001)
    wordline = ramp(t, 0, 8 * NS, 0.0, 8.0)
    sae = pulse(t, 2 * NS, 3 * NS, 0.1 * NS) + pulse(t, 6 * NS, 7 * NS, 0.1 * NS)
    assert level_when(t, wordline, sae, 0.5, 0, 8 * NS) == pytest.approx(1.95, abs=2e-3)
    assert level_when(t, wordline, sae, 0.5, 4 * NS, 8 * NS) == pytest.approx(5.95, abs=2e-3)


def test_level_when_without_a_rise_fails():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(WaveError, match="does not rise"):
        level_when(t, t, np.zeros_like(t), 0.6, 0, 4 * NS)
    with pytest.raises(WaveError, match="points"):
        level_when(t, t[:-1], t, 0.6, 0, 4 * NS)


# common-mode dip

def test_dip_of_the_mean_from_its_level_at_the_start():
    t = np.linspace(0, 4 * NS, 4001)
    bl = np.interp(t, [0, 1 * NS, 1.5 * NS, 3 * NS], [1.2, 1.1, 0.5, 0.9])
    blb = np.interp(t, [0, 1 * NS, 1.5 * NS, 3 * NS], [1.2, 1.2, 0.7, 1.0])
    # mean 1.15 V at 1 ns, lowest 0.6 V at 1.5 ns
    assert common_mode_dip(t, bl, blb, 1 * NS, 3 * NS) == pytest.approx(0.55, abs=1e-3)
    assert common_mode_dip(t, blb, bl, 1 * NS, 3 * NS) == pytest.approx(0.55, abs=1e-3)


def test_dip_ignores_what_comes_after_the_window():
    t = np.linspace(0, 4 * NS, 4001)
    line = np.interp(t, [0, 1 * NS, 2 * NS, 3 * NS], [1.2, 1.2, 1.0, 0.2])
    assert common_mode_dip(t, line, line, 1 * NS, 2 * NS) == pytest.approx(0.2, abs=1e-3)


def test_dip_window_is_checked():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(WaveError, match="not before"):
        common_mode_dip(t, t, t, 2 * NS, 1 * NS)
    with pytest.raises(WaveError, match="outside the record"):
        common_mode_dip(t, t, t, 1 * NS, 5 * NS)


# glitches

def test_a_bit_that_leaves_and_returns_is_one_glitch():
    t = np.linspace(0, 4 * NS, 4001)
    kept = 1.2 - pulse(t, 1 * NS, 1.2 * NS, 0.05 * NS, 1.0)
    moved = ramp(t, 1 * NS, 1.1 * NS, 0.0, 1.2)
    quiet = np.full_like(t, 1.2)
    assert glitches(t, [kept, moved, quiet], 0, 4 * NS, 1.2) == 1
    assert glitches(t, [quiet, moved, kept], 0, 4 * NS, 1.2) == 1


def test_a_change_with_a_bounce_is_one_glitch():
    t = np.linspace(0, 4 * NS, 4001)
    bounced = np.interp(t, [0, 1 * NS, 1.1 * NS, 1.3 * NS, 1.4 * NS, 1.6 * NS], [0, 0, 1.2, 1.2, 0, 1.2])
    assert glitches(t, [bounced], 0, 4 * NS, 1.2) == 1
    assert glitches(t, [bounced], 1.5 * NS, 4 * NS, 1.2) == 0


def test_a_dip_short_of_midrail_is_no_glitch():
    t = np.linspace(0, 4 * NS, 4001)
    dipped = 1.2 - pulse(t, 1 * NS, 1.2 * NS, 0.05 * NS, 0.5)
    assert glitches(t, [dipped], 0, 4 * NS, 1.2) == 0
    assert glitches(t, [dipped], 0, 4 * NS, 2.0) == 1


def test_glitch_inputs_are_checked():
    t = np.linspace(0, 4 * NS, 401)
    with pytest.raises(WaveError, match="empty"):
        glitches(t, [], 0, 4 * NS, 1.2)
    with pytest.raises(WaveError, match="positive"):
        glitches(t, [t], 0, 4 * NS, 0)
