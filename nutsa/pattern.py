import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .post import BITS, cell_node, report, vector, word_bits
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
# HOLD is the published hold time, which the hold row holds the circuit to. The clock's buffer reaches its pin
# about SKEW later than the buffers of A and D, and SKEW_CONTROL later than those of CEN and WEN, so each source
# crosses half VDD that much later, as in the read bench.
FIRST_EDGE, HOLD, EDGE, SKEW, SKEW_CONTROL = 2e-9, 0.15e-9, 50e-12, 34e-12, 12e-12


def checkerboard(word):
    return sum((word + bit) % 2 << bit for bit in range(BITS))


def inverse(word):
    return ~checkerboard(word) & 0xFFFF


# half: (image set by .ic, data written)
HALVES = {"checker": ("inverse", checkerboard), "inverse": ("checker", inverse)}


def cycles(data):
    """(cen, wen, address, d) of each cycle: every word written, then every word read."""
    return [(0, 0, word, data(word)) for word in range(WORDS)] + [(0, 1, word, 0) for word in range(WORDS)]


def pwl(levels, period, skew=SKEW):
    """A PWL source that holds each cycle's level and moves one hold time after each edge, at the pins."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = FIRST_EDGE + (cycle - 1) * period + HOLD + skew - EDGE / 2
            points += [f"{start:.4e} {{{levels[cycle - 1]}*vdd}}", f"{start + EDGE:.4e} {{{levels[cycle]}*vdd}}"]
    return "PWL(" + " ".join(points) + ")"


def trouble(log):
    """The lines of an ngspice log that tell of a failed run."""
    return [line.strip() for line in log.splitlines() if any(word in line for word in ("rror", "too small", "aborted"))]


def cell_separator(netlist):
    """'.' where the column is its schematic, '_' where it is the extracted flat netlist (x1/n becomes x1_n).

    signoff renames probes for decks but not for a command's own decks, so the names follow the netlist given."""
    text = Path(netlist).read_text(errors="replace").lower()
    start = text.find(".subckt nutsa_column ")
    if start < 0:
        raise WaveError(f"{netlist} holds no nutsa_column")
    body = text[start:text.find(".ends", start)]
    return "_" if "xr0_q" in body else "."


def initial_state(image, separator):
    """The image's .ic lines, with the bitcells' nodes named as the netlist names them."""
    text = (ROOT / "benches" / "ic" / f"{image}.ic").read_text()
    return re.sub(r"(xdut\.xcol\d+\.xr\d+)[._](qb?)\)", rf"\1{separator}\2)", text).splitlines()


def deck(half, period, separator):
    image, data = HALVES[half]
    sequence = cycles(data)
    pins = {"cen": [cen for cen, _, _, _ in sequence], "wen": [wen for _, wen, _, _ in sequence]}
    pins |= {f"a{bit}": [address >> bit & 1 for _, _, address, _ in sequence] for bit in range(4)}
    pins |= {f"d{bit}": [value >> bit & 1 for _, _, _, value in sequence] for bit in range(BITS)}
    stop = FIRST_EDGE + len(sequence) * period + 0.2e-9

    lines = [f"* nutsa pattern, {half} half",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".include {ROOT}/spice/nutsa_timing.spice", f".include {ROOT}/spice/nutsa_rowdec.spice", f".include {ROOT}/spice/nutsa_wlwire.spice",
             f".include {ROOT}/spice/nutsa_macro.spice",
             *initial_state(image, separator),
             "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}",
             f"Vclk pclk 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
             "XBCLK clk pclk vbench 0 sg13g2_buf_4"]
    for pin, levels in pins.items():
        skew = SKEW_CONTROL if pin in ("cen", "wen") else SKEW
        lines += [f"V{pin} p{pin} 0 {pwl(levels, period, skew)}", f"XB{pin} {pin} p{pin} vbench 0 sg13g2_buf_1"]
    # whole words: every BWEN low
    lines += ["Vbwen pbwen 0 0", "XBbwen bwen pbwen vbench 0 sg13g2_buf_1"]
    data_pins = " ".join([f"d{bit}" for bit in range(BITS)] + ["bwen"] * BITS)
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines.append(f"XDUT clk a0 a1 a2 a3 cen wen {data_pins} {outputs} vdd vdda 0 nutsa_macro")
    lines += [f"XLQ{bit} nq{bit} q{bit} vbench 0 sg13g2_inv_1" for bit in range(BITS)]

    saved = ["v(clk)", "v(vdd)", "v(xdut.sae)"] + [f"v(q{bit})" for bit in range(BITS)]
    saved += [f"v(xdut.wl{row})" for row in range(WORDS)]
    saved += [f"v({cell_node(bit, word, 'q', separator)})" for bit in range(BITS) for word in range(WORDS)]
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    # the pattern counts errors and times nothing, so its solver may take a looser relative tolerance than the timing
    # benches' (doc/notes/pattern-step.md), and looser absolute ones, which left its waveforms within a millivolt and
    # saved 3 % of the iterations (doc/notes/cpu-of-the-mask.md)
    lines += [".option reltol=3e-3 abstol=1e-9 vntol=1e-5"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 50p {stop:.4e} uic", f"wrdata {half}.dat all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def counts(waves, half, separator):
    """Wrong Q bits, wrong cells at the end, double wordlines and early Q edges of one half."""
    t = waves.time
    vdd = float(np.median(vector(waves, "vdd")))
    _, data = HALVES[half]
    sequence = cycles(data)
    rises = measure.crossings(t, vector(waves, "clk"), vdd / 2, rising=True)
    if len(rises) < len(sequence) + 1:
        raise WaveError(f"{half}: the clock rose {len(rises)} times, {len(sequence) + 1} are needed")

    q = [vector(waves, f"q{bit}") for bit in range(BITS)]
    wrong_bits = 0
    for cycle, (_, wen, address, _) in enumerate(sequence):
        if wen:
            _, missed = measure.read_q(t, q, word_bits(data(address)), rises[cycle], rises[cycle + 1], vdd)
            wrong_bits += missed

    wrong_cells = 0
    for word in range(WORDS):
        cells = [measure.value_at(t, vector(waves, cell_node(bit, word, "q", separator)), t[-1]) for bit in range(BITS)]
        wrong_cells += sum(a != b for a, b in zip(measure.bits(cells, vdd), word_bits(data(word))))

    # counting starts at the first rising edge
    after = t >= rises[0]
    wordlines = [vector(waves, f"xdut.wl{row}")[after] for row in range(WORDS)]
    double = measure.overlapping_wordlines(t[after], wordlines, vdd / 2)
    early = measure.early_q_edges(t, q, vector(waves, "xdut.sae"), rises, vdd)
    return np.array([wrong_bits, wrong_cells, double, early])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    period = float(os.environ.get("SIGNOFF_TCLK", "4e-9"))
    try:
        separator = cell_separator(os.environ["SIGNOFF_NETLIST"])
    except WaveError as error:
        print(f"error: {error}")
        return 1
    runs = {}
    for half in HALVES:
        (folder / f"{half}.sp").write_text(deck(half, period, separator))
        log = open(folder / f"{half}.log", "w")
        runs[half] = (subprocess.Popen(["ngspice", "-b", f"{half}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)

    failed = False
    for half, (process, log) in runs.items():
        process.wait()
        log.close()
        text = (folder / f"{half}.log").read_text(errors="replace")
        failed_lines = trouble(text)
        if process.returncode or failed_lines:
            print(f"error: ngspice failed on the {half} half (exit {process.returncode}): {'; '.join(failed_lines[:2])}")
            failed = True
    if failed:
        return 1

    try:
        total = sum(counts(read_wrdata(folder / f"{half}.dat"), half, separator) for half in HALVES)
    except WaveError as error:
        print(f"error: {error}")
        return 1
    names = ["wrong_bits", "wrong_cells", "double_wordlines", "early_q_edges"]
    report({name: int(value) for name, value in zip(names, total)} | {"errors": int(total.sum())})
    return 0


if __name__ == "__main__":
    sys.exit(main())
