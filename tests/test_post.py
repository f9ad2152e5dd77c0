import numpy as np
import pytest

from nutsa import post
from nutsa.waves import WaveError, Waves

VDD = 1.2
T = np.linspace(0, 20e-9, 20001)
RISES = np.array([2e-9, 6e-9, 10e-9, 14e-9, 18e-9])


def steps(*times):
    """A pin that moves (20 ps ramps) across VDD/2 at each given time, first upward."""
    level = np.zeros_like(T)
    for count, at in enumerate(sorted(times)):
        ramp = np.clip((T - at) / 20e-12 + 0.5, 0, 1) * VDD
        level = level + ramp if count % 2 == 0 else level - ramp
    return level


def pins(changes):
    """Every input pin still, except those given as name: crossing times."""
    columns = {pin: np.zeros_like(T) for pin in post.INPUT_PINS}
    for pin, times in changes.items():
        columns[pin] = steps(*times)
    return Waves(["time"] + list(columns), np.column_stack([T] + list(columns.values())))


def test_setup_and_hold_at_the_pins():
    # setup 0.12 ns before edge 1 and 0.10 ns before edge 3; hold 0.15 ns after edge 2 and 0.16 ns after edge 3
    waves = pins({"a0": [5.88e-9, 14.16e-9], "wen": [13.90e-9], "cen": [10.15e-9]})
    figures = post.applied_timing(waves, RISES, VDD)
    assert figures["setup_applied_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.16, abs=1e-3)


def test_longest_setup_and_hold_count_in_either_order():
    for first, second in ((0.10e-9, 0.13e-9), (0.13e-9, 0.10e-9)):
        waves = pins({"a0": [6e-9 - first], "d2": [14e-9 - second], "cen": [2.15e-9, 10.2e-9]})
        figures = post.applied_timing(waves, RISES, VDD)
        assert figures["setup_applied_ns"] == pytest.approx(0.13, abs=1e-3)
        assert figures["hold_applied_ns"] == pytest.approx(0.20, abs=1e-3)


def test_pins_apart_report_the_longest_times():
    # before edge 3, a0 changes 0.12 ns and d0 0.10 ns ahead; after edge 2, cen 0.15 ns and wen 0.17 ns late
    waves = pins({"a0": [5.9e-9, 13.88e-9], "d0": [13.9e-9], "cen": [10.15e-9], "wen": [10.17e-9]})
    figures = post.applied_timing(waves, RISES, VDD)
    assert figures["setup_applied_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.17, abs=1e-3)


def test_too_few_edges_fail():
    waves = pins({"a0": [5.9e-9, 6.15e-9]})
    with pytest.raises(WaveError, match="did not rise for cycle 3"):
        post.applied_timing(waves, RISES[:3], VDD)


def test_latest_change_before_an_edge_is_its_setup():
    # a toggle after edge 2 and the change at setup before edge 3: the toggle is a hold, not a setup
    waves = pins({"a0": [5.9e-9, 10.15e-9, 13.9e-9]})
    figures = post.applied_timing(waves, RISES, VDD)
    assert figures["setup_applied_ns"] == pytest.approx(0.10, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.15, abs=1e-3)


def test_no_change_before_a_setup_edge_fails():
    waves = pins({"a0": [5.9e-9, 6.15e-9]})
    with pytest.raises(WaveError, match="no input changed in the low phase before cycle 3"):
        post.applied_timing(waves, RISES, VDD)


def test_no_change_after_any_edge_fails():
    waves = pins({"a0": [5.9e-9], "a1": [13.9e-9]})
    with pytest.raises(WaveError, match="no input changed one hold time after any edge"):
        post.applied_timing(waves, RISES, VDD)


def test_missing_pin_fails():
    waves = Waves(["time", "a0"], np.column_stack([T, steps(5.9e-9, 13.9e-9)]))
    with pytest.raises(WaveError, match="no vector 'a1'"):
        post.applied_timing(waves, RISES, VDD)
