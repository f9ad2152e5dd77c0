import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import WaveError, read_wrdata

BITS = 16
READ_WORD = 0xA5C3

# read bench cycles: (operation, word)
READ_CYCLES = [("write", 0), ("write", 15), ("idle", 6), ("read", 0), ("read", 15), ("read", 15), ("write", 15),
               ("write", 0)]

# the masked writes, each of its word's complement: (cycle, the bits whose BWEN is high)
MASKED_WRITES = ((6, 0xAAAA), (7, 0x5555))


def expected_word(cycle, word):
    """Word 0 or 15 as the read bench's cycles leave it before cycle's edge."""
    value = READ_WORD if word == 0 else ~READ_WORD & 0xFFFF
    for masked_cycle, masked in MASKED_WRITES:
        if READ_CYCLES[masked_cycle][1] == word and cycle > masked_cycle:
            value = value & masked | ~value & ~masked & 0xFFFF
    return value


def word_bits(word):
    return [word >> bit & 1 for bit in range(BITS)]


def cell_node(bit, word, node, separator):
    return f"xdut.xcol{bit}.xr{word}{separator}{node}"


def vector(waves, name):
    """A node voltage as wrdata all names it."""
    return waves[name]


def rails(waves):
    return float(np.median(vector(waves, "vdd"))), float(np.median(vector(waves, "vdda")))


# the read bench's first edge is a settling read, before the cycles of READ_CYCLES
SETTLING = 1


def clock_rises(waves, vdd, cycles, settling=0):
    """The clock's rising edges from the first of cycles, after settling edges that take no figure."""
    rises = measure.crossings(waves.time, vector(waves, "clk"), vdd / 2, rising=True)
    if len(rises) < settling + cycles + 1:
        raise WaveError(f"the clock rose {len(rises)} times, {settling + cycles + 1} are needed")
    return rises[settling:]


def pulses(waves, names, level, start, end):
    """Rising crossings of level by the named nets inside [start, end)."""
    count = 0
    for name in names:
        times = measure.crossings(waves.time, vector(waves, name), level, rising=True)
        count += int(np.count_nonzero((times >= start) & (times < end)))
    return count


def first_after(times, start):
    later = times[times > start]
    if not later.size:
        raise WaveError(f"no edge after {start * 1e9:.3f} ns")
    return float(later[0])


def edge(waves, name, level, start, rising=None):
    """The first crossing of level by a net after start."""
    return first_after(measure.crossings(waves.time, vector(waves, name), level, rising=rising), start)


# the input pins that the read bench moves, and the cycles whose inputs arrive one setup time before their edge
INPUT_PINS = ["a0", "a1", "cen", "wen", "d0", "d1", "d2", "bwen0", "bwen1"]
SETUP_CYCLES = (1, 3, 6)


def applied_timing(waves, rises, vdd, setup_cycles=SETUP_CYCLES):
    """The longest setup given before a SETUP_CYCLES edge and the longest hold after any edge, at the pins, in ns:
    the bench gives no input more time than these. A change in a cycle's high phase is a hold after its edge, and
    one in the low phase before a SETUP_CYCLES edge is a setup to that edge."""
    changes = np.sort(np.concatenate([measure.crossings(waves.time, vector(waves, pin), vdd / 2) for pin in INPUT_PINS]))
    setups, holds = [], []
    for cycle, rise in enumerate(rises[:-1]):
        following = rises[cycle + 1]
        middle = (rise + following) / 2
        high = changes[(changes > rise) & (changes < middle)]
        low = changes[(changes >= middle) & (changes < following)]
        if high.size:
            holds.append(high.max() - rise)
        if cycle + 1 in setup_cycles:
            if not low.size:
                raise WaveError(f"no input changed in the low phase before cycle {cycle + 1}")
            setups.append(following - low.min())
    missing = [cycle for cycle in setup_cycles if cycle >= len(rises)]
    if missing:
        raise WaveError(f"the clock did not rise for cycle {missing[0]}")
    if not holds:
        raise WaveError("no input changed one hold time after any edge")
    return {"setup_applied_ns": max(setups) * 1e9, "hold_applied_ns": max(holds) * 1e9}


def access_steps(waves, start, word, vdd, vdda):
    """The farthest read of column 0 split into the error budget's steps, in ns."""
    t = waves.time
    rising = {name: edge(waves, name, vdd / 2, start, rising=True) for name in ("xdut.clki", "xdut.wlen", "xdut.sae")}
    wordline = edge(waves, f"xdut.wl{word}", vdda / 2, start, rising=True)
    split = np.abs(vector(waves, "xdut.bl0") - vector(waves, "xdut.blb0"))
    signal = first_after(measure.crossings(t, split, 0.12, rising=True), wordline)
    falls = np.concatenate([measure.crossings(t, vector(waves, name), vdd / 2, rising=False) for name in ("xdut.so0", "xdut.sob0")])
    decision = first_after(np.sort(falls), rising["xdut.sae"])
    output = edge(waves, "q0", vdd / 2, decision)
    events = [start, rising["xdut.clki"], rising["xdut.wlen"], wordline, signal, rising["xdut.sae"], decision, output]
    names = ["clki", "wlen", "wordline", "split", "margin", "decision", "q"]
    steps = {f"step_{name}_ns": (after - before) * 1e9 for name, before, after in zip(names, events, events[1:])}

    # where the high phase's events fall
    dclk = edge(waves, "xdut.dclk", vdd / 2, start, rising=True)
    cut = edge(waves, f"xdut.wl{word}", vdda / 2, wordline, rising=False)
    placed = {"split120": signal, "sae": rising["xdut.sae"], "dclk": dclk, "cut": cut}
    return steps | {f"{name}_at_ns": (when - start) * 1e9 for name, when in placed.items()}


def clock_fall(waves, rise, following, vdd):
    fall = edge(waves, "clk", vdd / 2, rise, rising=False)
    if fall >= following:
        raise WaveError(f"the clock did not fall between {rise * 1e9:.3f} and {following * 1e9:.3f} ns")
    return fall


def bitline_swings(waves, rises, vdd, vdda):
    """The largest drop of a bitline by the cut, and the lowest bitline in any read's high phase."""
    t = waves.time
    lines = [(vector(waves, f"xdut.bl{bit}"), vector(waves, f"xdut.blb{bit}")) for bit in range(BITS)]
    swings, lowest = [], []
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        if operation != "read":
            continue
        wordline = vector(waves, f"xdut.wl{word}")
        if wordline_rose(waves, word, rises[cycle], rises[cycle + 1], vdda):
            swings += [measure.bitline_swing(t, bl, blb, wordline, rises[cycle], rises[cycle + 1], vdda)
                       for bl, blb in lines]
        else:
            swings.append(math.nan)
        fall = clock_fall(waves, rises[cycle], rises[cycle + 1], vdd)
        lowest.append(measure.lowest_level(t, [line for pair in lines for line in pair], rises[cycle], fall))
    swing = max(swings) * 1e3 if all(map(math.isfinite, swings)) else math.nan
    return {"swing_mv": swing, "lowest_bitline_v": min(lowest)}


def wordline_rose(waves, word, start, following, vdda):
    """Whether the word's wordline rose through half VDDA in [start, following). A planted early cut can leave it
    below, and then the read's swing has no cut to be taken at."""
    times = measure.crossings(waves.time, vector(waves, f"xdut.wl{word}"), vdda / 2, rising=True)
    return bool(np.count_nonzero((times >= start) & (times < following)))


def read_cycle_figures(waves, rises, vdd, vdda):
    """Per read, the selected wordline when SAE fires, the swing at the cut against the split at SAE, the common-mode
    dip of each column's bitlines from SAE to CLK falling, and Q glitches."""
    t = waves.time
    lines = [(vector(waves, f"xdut.bl{bit}"), vector(waves, f"xdut.blb{bit}")) for bit in range(BITS)]
    q = [vector(waves, f"q{bit}") for bit in range(BITS)]
    sae = vector(waves, "xdut.sae")
    level, excess, dips, glitches = [], [], [], 0
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        if operation != "read":
            continue
        start, following = rises[cycle], rises[cycle + 1]
        wordline = vector(waves, f"xdut.wl{word}")
        fired = edge(waves, "xdut.sae", vdd / 2, start, rising=True)
        fall = clock_fall(waves, start, following, vdd)
        level.append(measure.level_when(t, wordline, sae, vdd / 2, start, following) / vdda)
        rose = wordline_rose(waves, word, start, following, vdda)
        for bl, blb in lines:
            split = measure.bitline_split(t, bl, blb, sae, start, following, vdd)
            swing = measure.bitline_swing(t, bl, blb, wordline, start, following, vdda) if rose else math.nan
            excess.append(swing - split)
            dips.append(measure.common_mode_dip(t, bl, blb, fired, fall))
        glitches += measure.glitches(t, q, start, following, vdd)
    return {
        "wl_at_sae_pct": min(level) * 100,
        "swing_excess_mv": max(excess) * 1e3 if all(map(math.isfinite, excess)) else math.nan,
        "dip_mv": max(dips) * 1e3,
        "q_glitches": glitches,
    }


def write_cut_margin(waves, rises, vdd, vdda):
    """The least time in ns from a write's wordline falling through half VDDA to CLK falling, and the latest such
    fall after CLK rises."""
    margins, ends = [], []
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        if operation != "write":
            continue
        rise = edge(waves, f"xdut.wl{word}", vdda / 2, rises[cycle], rising=True)
        cut = edge(waves, f"xdut.wl{word}", vdda / 2, rise, rising=False)
        margins.append(clock_fall(waves, rises[cycle], rises[cycle + 1], vdd) - cut)
        ends.append(cut - rises[cycle])
    return {"write_cut_margin_ns": min(margins) * 1e9, "write_end_ns": max(ends) * 1e9}


# the bitlines count as restored at this share of VDD
RESTORED = 0.9


def restore_time(waves, rises, vdd):
    """The longest time in ns from CLK falling after a read or a write until every bitline is back above RESTORED
    of VDD."""
    t = waves.time
    lines = [vector(waves, f"xdut.{side}{bit}") for bit in range(BITS) for side in ("bl", "blb")]
    longest = 0.0
    for cycle, (operation, _) in enumerate(READ_CYCLES):
        if operation == "idle":
            continue
        fall = clock_fall(waves, rises[cycle], rises[cycle + 1], vdd)
        for line in lines:
            window = (t >= fall) & (t < rises[cycle + 1])
            if measure.value_at(t, line, rises[cycle + 1]) < RESTORED * vdd:
                return {"restore_ns": math.nan}
            if line[window].min() >= RESTORED * vdd:
                continue
            times = measure.crossings(t, line, RESTORED * vdd, rising=True)
            times = times[(times > fall) & (times < rises[cycle + 1])]
            longest = max(longest, float(times[-1]) - fall)
    return {"restore_ns": longest * 1e9}


def first_q(waves, rises, vdd):
    """The earliest Q bit in ns to cross half VDD toward its new value in any read."""
    t = waves.time
    earliest = math.inf
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        if operation != "read":
            continue
        for bit, value in enumerate(word_bits(expected_word(cycle, word))):
            times = measure.crossings(t, vector(waves, f"q{bit}"), vdd / 2, rising=bool(value))
            times = times[(times > rises[cycle]) & (times < rises[cycle + 1])]
            if times.size:
                earliest = min(earliest, float(times[0]) - rises[cycle])
    return {"access_first_ns": earliest * 1e9 if math.isfinite(earliest) else math.nan}


# the precharge counts as off once PCHB is this far below VDD
PCHB_OFF = 0.3


def precharge_margin(waves, rises, vdd, vdda):
    """The least margin in mV of PCHB above VDD - PCHB_OFF when the selected wordline rises through half VDDA."""
    t = waves.time
    pchb = vector(waves, "xdut.pchb")
    levels = [measure.level_when(t, pchb, vector(waves, f"xdut.wl{word}"), vdda / 2, rises[cycle], rises[cycle + 1])
              if wordline_rose(waves, word, rises[cycle], rises[cycle + 1], vdda) else math.nan
              for cycle, (operation, word) in enumerate(READ_CYCLES) if operation in ("read", "write")]
    if not all(map(math.isfinite, levels)):
        return {"pchb_margin_mv": math.nan}
    return {"pchb_margin_mv": (min(levels) - (vdd - PCHB_OFF)) * 1e3}


# the low phase of a read is split this long after CLK falls
RESTORE = 1e-9


def energy_windows(waves, rises, vdd, vdda):
    """Energy of the write and read cycles that the energy row takes, by phase and by rail, and of the
    deselected cycle, in pJ. The read's high phase is split at its wordline and SAE, its low phase at RESTORE."""
    t = waves.time
    i_vdd, i_vdda = waves["vvdd#branch"], waves["vvdda#branch"]
    written = READ_CYCLES.index(("write", 15))
    idle = READ_CYCLES.index(("idle", 6))
    farthest = READ_CYCLES.index(("read", 15))

    # write
    fall = clock_fall(waves, rises[written], rises[written + 1], vdd)
    write_high, write_low = measure.window_energies(t, i_vdd, i_vdda, vdd, vdda,
                                                    [rises[written], fall, rises[written + 1]])
    write_vdda = measure.rail_energy(t, i_vdda, vdda, rises[written], rises[written + 1])

    # read, split at its own events
    start, following = rises[farthest], rises[farthest + 1]
    fall = clock_fall(waves, start, following, vdd)
    # a row that never rose leaves the high phase whole, as an early SAE does
    rose = wordline_rose(waves, 15, start, following, vdda)
    wordline = edge(waves, "xdut.wl15", vdda / 2, start, rising=True) if rose else following
    sae = edge(waves, "xdut.sae", vdd / 2, start, rising=True)
    high, restore, leakage = measure.window_energies(
        t, i_vdd, i_vdda, vdd, vdda, [start, fall, fall + RESTORE, following])
    read_vdda = measure.rail_energy(t, i_vdda, vdda, start, following)

    # a sense enable that fires before its wordline leaves the high phase whole, and the split row tells
    split = {}
    if start < wordline < sae < fall:
        decode, signal, sense = measure.window_energies(t, i_vdd, i_vdda, vdd, vdda, [start, wordline, sae, fall])
        split = {"read_decode": decode, "read_signal": signal, "read_sense": sense}

    idle_energy = measure.energy(t, i_vdd, i_vdda, vdd, vdda, rises[idle], rises[idle + 1])
    joules = {
        "write_high": write_high,
        "write_low": write_low,
        "write_vdda": write_vdda,
        "read_high": high,
        **split,
        "read_low": restore + leakage,
        "read_restore": restore,
        "read_leakage": leakage,
        "read_vdda": read_vdda,
        "idle_energy": idle_energy,
    }
    return {f"{name}_pj": value * 1e12 for name, value in joules.items()}


def read_bench(waves):
    t = waves.time
    vdd, vdda = rails(waves)
    rises = clock_rises(waves, vdd, len(READ_CYCLES), SETTLING)
    q = [vector(waves, f"q{bit}") for bit in range(BITS)]
    sae = vector(waves, "xdut.sae")

    access, wrong, split = [], 0, []
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        if operation != "read":
            continue
        stored = word_bits(expected_word(cycle, word))
        delay, missed = measure.read_q(t, q, stored, rises[cycle], rises[cycle + 1], vdd)
        wrong += missed
        access.append(delay)
        split += [measure.bitline_split(t, vector(waves, f"xdut.bl{bit}"), vector(waves, f"xdut.blb{bit}"), sae,
                                        rises[cycle], rises[cycle + 1], vdd) for bit in range(BITS)]

    # cells that the reads changed: word 0 across its read, word 15 across its two
    changed = 0
    for word, first, second in ((0, 3, 4), (15, 4, 6)):
        cells = [vector(waves, cell_node(bit, word, "q", "_")) for bit in range(BITS)]
        before = measure.bits([measure.value_at(t, cell, rises[first]) for cell in cells], vdd)
        after = measure.bits([measure.value_at(t, cell, rises[second]) for cell in cells], vdd)
        changed += sum(a != b for a, b in zip(before, after))

    # masked writes: every masked cell that a write changed and every unmasked cell that it left, from the cells
    # of the written word at the next edge
    mask_errors = 0
    for cycle, _ in MASKED_WRITES:
        word = READ_CYCLES[cycle][1]
        cells = [vector(waves, cell_node(bit, word, "q", "_")) for bit in range(BITS)]
        held = measure.bits([measure.value_at(t, cell, rises[cycle + 1]) for cell in cells], vdd)
        mask_errors += sum(a != b for a, b in zip(held, word_bits(expected_word(cycle + 1, word))))

    # misfires in the deselected cycle
    idle = READ_CYCLES.index(("idle", 6))
    strobes = ["xdut.sae", "xdut.we"] + [f"xdut.wl{row}" for row in range(16)]
    misfires = pulses(waves, strobes, vdd / 2, rises[idle], rises[idle + 1])

    i_vdd, i_vdda = waves["vvdd#branch"], waves["vvdda#branch"]
    # the energy row's write and read: the write of word 15 and the first read of the farthest word
    written = READ_CYCLES.index(("write", 15))
    farthest = READ_CYCLES.index(("read", 15))
    write = measure.energy(t, i_vdd, i_vdda, vdd, vdda, rises[written], rises[written + 1])
    read = measure.energy(t, i_vdd, i_vdda, vdd, vdda, rises[farthest], rises[farthest + 1])

    # the budget follows the first read of the farthest word
    steps = access_steps(waves, rises[farthest], 15, vdd, vdda) if wrong == 0 else {}
    cycles = read_cycle_figures(waves, rises, vdd, vdda)
    return steps | applied_timing(waves, rises, vdd) | {
        "access_ns": max(access) * 1e9 if wrong == 0 else float("nan"),
        "split_mv": min(split) * 1e3,
        "write_energy_pj": write * 1e12,
        "read_energy_pj": read * 1e12,
        "energy_pj": (write + read) / 2 * 1e12,
        "wrong_bits": wrong,
        "changed_cells": changed,
        "misfires": misfires,
        "mask_errors": mask_errors,
        "errors": wrong + changed + misfires + cycles["q_glitches"],
    } | bitline_swings(waves, rises, vdd, vdda) | cycles | write_cut_margin(waves, rises, vdd, vdda) \
        | precharge_margin(waves, rises, vdd, vdda) | energy_windows(waves, rises, vdd, vdda) \
        | restore_time(waves, rises, vdd) | first_q(waves, rises, vdd)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def snm_bench(waves):
    sweep = waves.time
    snm, lobe_a, lobe_b = measure.butterfly_snm(sweep, vector(waves, "outa"), sweep, vector(waves, "outb"))
    return {"snm_mv": snm * 1e3, "lobe_a_mv": lobe_a * 1e3, "lobe_b_mv": lobe_b * 1e3}


def write_margin_bench(waves):
    """Half-cell A is written low, so its high lobe must be gone. The margin is how far it is gone."""
    sweep = waves.time
    _, lobe_a, lobe_b = measure.butterfly_snm(sweep, vector(waves, "outa"), sweep, vector(waves, "outb"))
    return {"write_margin_mv": -lobe_a * 1e3, "kept_lobe_mv": lobe_b * 1e3}


BENCHES = {"read": ("read.dat", read_bench), "snm": ("snm.dat", snm_bench), "wm": ("wm.dat", write_margin_bench)}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nutsa.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    data, bench = BENCHES[argv[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        report(bench(read_wrdata(folder / data)))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
