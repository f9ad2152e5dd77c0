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
    figures = post.applied_timing(waves, RISES, VDD, (1, 3))
    assert figures["setup_applied_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.16, abs=1e-3)


def test_longest_setup_and_hold_count_in_either_order():
    for first, second in ((0.10e-9, 0.13e-9), (0.13e-9, 0.10e-9)):
        waves = pins({"a0": [6e-9 - first], "d2": [14e-9 - second], "cen": [2.15e-9, 10.2e-9]})
        figures = post.applied_timing(waves, RISES, VDD, (1, 3))
        assert figures["setup_applied_ns"] == pytest.approx(0.13, abs=1e-3)
        assert figures["hold_applied_ns"] == pytest.approx(0.20, abs=1e-3)


def test_pins_apart_report_the_longest_times():
    # before edge 3, a0 changes 0.12 ns and d0 0.10 ns ahead; after edge 2, cen 0.15 ns and wen 0.17 ns late
    waves = pins({"a0": [5.9e-9, 13.88e-9], "d0": [13.9e-9], "cen": [10.15e-9], "wen": [10.17e-9]})
    figures = post.applied_timing(waves, RISES, VDD, (1, 3))
    assert figures["setup_applied_ns"] == pytest.approx(0.12, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.17, abs=1e-3)


def test_too_few_edges_fail():
    waves = pins({"a0": [5.9e-9, 6.15e-9]})
    with pytest.raises(WaveError, match="did not rise for cycle 3"):
        post.applied_timing(waves, RISES[:3], VDD, (1, 3))


def test_latest_change_before_an_edge_is_its_setup():
    # a toggle after edge 2 and the change at setup before edge 3: the toggle is a hold, not a setup
    waves = pins({"a0": [5.9e-9, 10.15e-9, 13.9e-9]})
    figures = post.applied_timing(waves, RISES, VDD, (1, 3))
    assert figures["setup_applied_ns"] == pytest.approx(0.10, abs=1e-3)
    assert figures["hold_applied_ns"] == pytest.approx(0.15, abs=1e-3)


def test_no_change_before_a_setup_edge_fails():
    waves = pins({"a0": [5.9e-9, 6.15e-9]})
    with pytest.raises(WaveError, match="no input changed in the low phase before cycle 3"):
        post.applied_timing(waves, RISES, VDD, (1, 3))


def test_no_change_after_any_edge_fails():
    waves = pins({"a0": [5.9e-9], "a1": [13.9e-9]})
    with pytest.raises(WaveError, match="no input changed one hold time after any edge"):
        post.applied_timing(waves, RISES, VDD, (1, 3))


def test_missing_pin_fails():
    waves = Waves(["time", "a0"], np.column_stack([T, steps(5.9e-9, 13.9e-9)]))
    with pytest.raises(WaveError, match="no vector 'a1'"):
        post.applied_timing(waves, RISES, VDD, (1, 3))


# the read bench's eight cycles, with CLK high for the first 2 ns of each
T_BENCH = np.linspace(0, 35e-9, 35001)
BENCH_RISES = 2e-9 + 4e-9 * np.arange(9)
VDDA = 1.4


def level(times, levels):
    return np.interp(T_BENCH, times, levels)


def high_phases(rises, start, stop, high):
    """A net at high from rise + start to rise + stop of each given rise, with 10 ps edges."""
    times, levels = [0.0], [0.0]
    for rise in rises:
        times += [rise + start - 5e-12, rise + start + 5e-12, rise + stop - 5e-12, rise + stop + 5e-12]
        levels += [0.0, high, high, 0.0]
    return level(times + [T_BENCH[-1]], levels + [0.0])


def bench(columns):
    names = list(columns)
    return Waves(["time"] + names, np.column_stack([T_BENCH] + [columns[name] for name in names]))


def read_rises(word):
    return [BENCH_RISES[cycle] for cycle, (operation, read) in enumerate(post.READ_CYCLES)
            if operation == "read" and read == word]


def bitlines(dips):
    """Every bitline at VDD, except those given as name: (cycle, rate). Such a bitline falls at rate in V/ns from
    0.5 ns after its cycle's edge until CLK falls, and is restored 0.2 ns later."""
    columns = {"clk": high_phases(BENCH_RISES, 0.0, 2e-9, VDD),
               "xdut.wl0": high_phases(read_rises(0), 0.5e-9, 1.5e-9, VDDA),
               "xdut.wl15": high_phases(read_rises(15), 0.5e-9, 1.5e-9, VDDA)}
    for bit in range(post.BITS):
        for name in (f"xdut.bl{bit}", f"xdut.blb{bit}"):
            columns[name] = np.full(T_BENCH.size, VDD)
    for name, (cycle, rate) in dips.items():
        rise = BENCH_RISES[cycle]
        low = VDD - rate * 1.5
        columns[name] = level([0, rise + 0.5e-9, rise + 2e-9, rise + 2.2e-9, T_BENCH[-1]], [VDD, VDD, low, VDD, VDD])
    return columns


def test_swing_at_the_cut_and_lowest_bitline_in_the_high_phase():
    # cut 1.5 ns after the edge: 0.25 V/ns for 1 ns; by CLK fall 1.5 ns, down to 0.825 V
    figures = post.bitline_swings(bench(bitlines({"xdut.blb7": (5, 0.25), "xdut.bl2": (3, 0.15)})),
                                  BENCH_RISES, VDD, VDDA)
    assert figures["swing_mv"] == pytest.approx(250, abs=1)
    assert figures["lowest_bitline_v"] == pytest.approx(0.825, abs=1e-3)


def test_largest_swing_counts_in_either_order():
    for first, second in ((0.25, 0.15), (0.15, 0.25)):
        figures = post.bitline_swings(bench(bitlines({"xdut.bl0": (3, first), "xdut.blb15": (5, second)})),
                                      BENCH_RISES, VDD, VDDA)
        assert figures["swing_mv"] == pytest.approx(250, abs=1)
        assert figures["lowest_bitline_v"] == pytest.approx(0.825, abs=1e-3)


def test_writes_and_low_phases_are_not_a_read_swing():
    columns = bitlines({"xdut.bl4": (4, 0.1)})
    # a write cycle's bitline at ground and a read's bitline low after CLK falls
    columns["xdut.bl0"] = level([0, 6.5e-9, 7e-9, 9e-9, 9.2e-9, T_BENCH[-1]], [VDD, VDD, 0, 0, VDD, VDD])
    columns["xdut.blb9"] = level([0, 16.2e-9, 16.8e-9, 17.4e-9, T_BENCH[-1]], [VDD, VDD, 0.3, VDD, VDD])
    figures = post.bitline_swings(bench(columns), BENCH_RISES, VDD, VDDA)
    assert figures["swing_mv"] == pytest.approx(100, abs=1)
    assert figures["lowest_bitline_v"] == pytest.approx(1.05, abs=1e-3)


def test_swing_needs_every_bitline_and_a_cut():
    columns = bitlines({})
    del columns["xdut.blb9"]
    with pytest.raises(WaveError, match="no vector 'xdut.blb9'"):
        post.bitline_swings(bench(columns), BENCH_RISES, VDD, VDDA)
    columns = bitlines({})
    columns["xdut.wl15"] = level([0, 22.4e-9, 22.6e-9, T_BENCH[-1]], [0, 0, VDDA, VDDA])
    with pytest.raises(WaveError, match="does not fall back"):
        post.bitline_swings(bench(columns), BENCH_RISES, VDD, VDDA)


def supplies(wordline=0.3e-9, sae=1.0e-9):
    """Each rail draws a steady current, and VDD 2 mA more in the first 1 ns of every low phase: 1 mA from VDD
    at 1.2 V and 0.5 mA from VDDA at 1.4 V give 1.9 pJ/ns, and 4.3 pJ/ns with the extra draw. The write cycle
    draws 1 mA more from VDDA in its high phase, and the deselected cycle 1 mA more from VDD throughout."""
    restore = high_phases(BENCH_RISES, 2e-9, 3e-9, 2e-3)
    written = high_phases(BENCH_RISES[1:2], 0.0, 2e-9, 1e-3)
    idle = high_phases(BENCH_RISES[2:3], 0.0, 4e-9, 1e-3)
    return {"clk": high_phases(BENCH_RISES, 0.0, 2e-9, VDD),
            "xdut.wl15": high_phases(read_rises(15), wordline, 1.5e-9, VDDA),
            "xdut.sae": high_phases(read_rises(15), sae, sae + 0.8e-9, VDD),
            "vvdd#branch": -(1e-3 + restore + idle),
            "vvdda#branch": -(0.5e-3 + written)}


def test_energy_by_phase_and_rail():
    figures = post.energy_windows(bench(supplies()), BENCH_RISES, VDD, VDDA)
    expected = {
        "write_high_pj": 6.6, "write_low_pj": 6.2, "write_vdda_pj": 5.6,
        "read_high_pj": 3.8, "read_decode_pj": 0.57, "read_signal_pj": 1.33, "read_sense_pj": 1.9,
        "read_low_pj": 6.2, "read_restore_pj": 4.3, "read_leakage_pj": 1.9, "read_vdda_pj": 2.8,
        "idle_energy_pj": 14.8,
    }
    assert figures == pytest.approx(expected, abs=0.01)


def test_read_high_phase_splits_at_its_own_events():
    figures = post.energy_windows(bench(supplies(wordline=0.7e-9, sae=0.9e-9)), BENCH_RISES, VDD, VDDA)
    assert figures["read_decode_pj"] == pytest.approx(1.33, abs=0.01)
    assert figures["read_signal_pj"] == pytest.approx(0.38, abs=0.01)
    assert figures["read_sense_pj"] == pytest.approx(2.09, abs=0.01)


def test_energy_windows_keep_the_high_phase_whole_when_sae_is_out_of_place():
    # SAE before its wordline, and SAE after CLK falls: the split row judges such a read, so the high phase
    # stays whole and only the three windows that need the order are left out
    whole = post.energy_windows(bench(supplies()), BENCH_RISES, VDD, VDDA)
    for sae, wordline in ((0.7e-9, 0.9e-9), (2.5e-9, 0.6e-9)):
        figures = post.energy_windows(bench(supplies(wordline=wordline, sae=sae)), BENCH_RISES, VDD, VDDA)
        assert not {"read_decode_pj", "read_signal_pj", "read_sense_pj"} & figures.keys()
        assert figures["read_high_pj"] == pytest.approx(3.8, rel=0.01) == whole["read_high_pj"]
        assert figures["read_low_pj"] == pytest.approx(whole["read_low_pj"], rel=1e-6)


def test_energy_windows_need_their_waveforms():
    columns = supplies()
    columns["xdut.sae"] = np.zeros(T_BENCH.size)
    with pytest.raises(WaveError, match="no edge"):
        post.energy_windows(bench(columns), BENCH_RISES, VDD, VDDA)
    columns = supplies()
    del columns["vvdda#branch"]
    with pytest.raises(WaveError, match="vvdda#branch"):
        post.energy_windows(bench(columns), BENCH_RISES, VDD, VDDA)


def access(falling="xdut.bl0"):
    """The farthest read at 6 ns: CLKI, WLEN and the wordline at 0.1, 0.4 and 0.6 ns, one bitline falling 0.5 V/ns
    from 0.6 ns, SAE at 1.0 ns, SO at 1.2 ns, DCLK at 1.3 ns, Q at 1.4 ns and the cut at 1.5 ns."""
    start = 6e-9
    rises = np.array([start])
    columns = {"xdut.clki": high_phases(rises, 0.1e-9, 1.9e-9, VDD),
               "xdut.wlen": high_phases(rises, 0.4e-9, 1.45e-9, VDD),
               "xdut.wl15": high_phases(rises, 0.6e-9, 1.5e-9, VDDA),
               "xdut.sae": high_phases(rises, 1.0e-9, 1.9e-9, VDD),
               "xdut.dclk": high_phases(rises, 1.3e-9, 1.9e-9, VDD),
               "xdut.so0": VDD - high_phases(rises, 1.2e-9, 1.9e-9, VDD),
               "xdut.sob0": np.full(T_BENCH.size, VDD),
               "q0": high_phases(rises, 1.4e-9, 5e-9, VDD),
               "xdut.bl0": np.full(T_BENCH.size, VDD),
               "xdut.blb0": np.full(T_BENCH.size, VDD)}
    columns[falling] = level([0, start + 0.6e-9, start + 1.9e-9, start + 2.1e-9, T_BENCH[-1]],
                             [VDD, VDD, VDD - 0.65, VDD, VDD])
    return bench(columns), start


@pytest.mark.parametrize("falling", ["xdut.bl0", "xdut.blb0"])
def test_split_of_120_mv_is_placed_from_the_edge(falling):
    waves, start = access(falling)
    figures = post.access_steps(waves, start, 15, VDD, VDDA)
    assert figures["split120_at_ns"] == pytest.approx(0.84, abs=2e-3)
    assert figures["step_split_ns"] == pytest.approx(0.24, abs=2e-3)
    assert figures["sae_at_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["cut_at_ns"] == pytest.approx(1.5, abs=2e-3)


def test_split_that_never_reaches_120_mv_fails():
    waves, start = access()
    columns = {name: waves[name] for name in waves.names[1:]}
    columns["xdut.bl0"] = np.full(T_BENCH.size, VDD - 0.05)
    with pytest.raises(WaveError, match="no edge"):
        post.access_steps(bench(columns), start, 15, VDD, VDDA)


def clock(times):
    edges = np.zeros_like(T)
    for rise in times:
        edges = np.maximum(edges, np.where((T >= rise) & (T < rise + 2e-9), VDD, 0.0))
    return Waves(["time", "clk"], np.column_stack([T, edges]))


def test_settling_edges_are_dropped_from_the_front():
    rises = post.clock_rises(clock(RISES), VDD, 3, settling=1)
    assert rises == pytest.approx(RISES[1:], abs=1e-12)


def test_too_few_edges_after_settling_fail():
    with pytest.raises(WaveError, match="rose 5 times, 6 are needed"):
        post.clock_rises(clock(RISES), VDD, 4, settling=1)


def test_a_read_whose_wordline_never_rose_has_no_swing():
    columns = bitlines({"xdut.bl2": (3, 0.15)})
    # the second read of word 15 is cut before its wordline gets to half VDDA
    late = read_rises(15)
    columns["xdut.wl15"] = np.maximum(high_phases(late[:1], 0.5e-9, 1.5e-9, VDDA),
                                      high_phases(late[1:], 0.5e-9, 0.52e-9, VDDA / 3))
    waves = bench(columns)
    assert not post.wordline_rose(waves, 15, late[1], late[1] + 4e-9, VDDA)
    assert post.wordline_rose(waves, 15, late[0], late[0] + 4e-9, VDDA)
    figures = post.bitline_swings(waves, BENCH_RISES, VDD, VDDA)
    assert np.isnan(figures["swing_mv"])
    assert figures["lowest_bitline_v"] == pytest.approx(0.975, abs=1e-3)


def test_masked_writes_flip_only_the_unmasked_bits():
    for cycle, masked in post.MASKED_WRITES:
        word = post.READ_CYCLES[cycle][1]
        before, after = post.expected_word(cycle, word), post.expected_word(cycle + 1, word)
        assert after & masked == before & masked
        assert after & ~masked & 0xFFFF == ~before & ~masked & 0xFFFF
    # the two masks together cover every bit
    assert post.MASKED_WRITES[0][1] ^ post.MASKED_WRITES[1][1] == 0xFFFF
    # the reads before the masked writes see the words as written
    assert post.expected_word(3, 0) == post.READ_WORD and post.expected_word(4, 15) == ~post.READ_WORD & 0xFFFF
