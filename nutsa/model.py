import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from .pattern import EDGE, FIRST_EDGE, SKEW_CONTROL, cell_separator, initial_state, pwl, trouble
from .post import BITS, edge, report, word_bits
from .waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WORDS = 16
ROW = 15
# words 0 and 15 of the read state (the checkerboard), apart in every bit
FIRST = sum(bit % 2 << bit for bit in range(BITS))
STORED = sum((ROW + bit) % 2 << bit for bit in range(BITS))

# the offset bench's drop of both bitlines below VDD, the split of its first decision and its search, as in
# benches/offset.sp
COMMON_DROP, HISTORY, SEARCH_SPAN, SEARCH_STEPS = 0.08, 0.1, 0.03, 9
# a mismatch sample's offset to 0.94 mV: eight samples give the sigma to about a quarter, and the step's 0.27 mV rms
# of rounding changes a 6 mV sigma by a thousandth (doc/notes/cpu-of-the-mask.md)
SEED_STEPS = 6
MISMATCH_SEEDS = range(1, 9)
# test current into a bitline for its capacitance, and how long
TEST_CURRENT, TEST_WIDTH = 20e-6, 0.5e-9
# Each column bench first fires its sense amplifier once with the bitlines precharged, and starts its own read
# LATER after that, because a read stream leaves the inner nodes about a threshold below VDD with the input pair
# half on, which adds its gate to the bitline. From the operating point they sit near VDD with the pair off.
PRE_FIRE = (0.1e-9, 0.6e-9)
LATER = 2.5e-9
# A read after cycles without one finds the inner nodes crept back toward VDD and decides later, so the sense bench
# also reads IDLE after its first firing, about 12 ns between firings, as in the transistor read below.
IDLE = 10.7e-9
# the sense bench's wordline enable rises OPENS after the precharge's release less 0.5 ns
OPENS = 1e-9
OPEN = LATER + OPENS
# the least time from the wordline's midpoint to SAE that the sense runs take
SIGNAL_FLOOR = 0.1e-9
# the smaller split's signal time, as a fraction of the macro's, for the regeneration time constant
SMALL = 0.25
# a regeneration time constant this far below zero is taken as zero, and further is a fault of the bench
TAU_NOISE = 2e-12
# the part of the split that the wordline start is fitted to, about the macro's split at SAE
FIT = (0.05, 0.25)
# residual difference of the bitlines that counts as restored
RESTORED = 5e-3


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDA", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdda": float(os.environ["SIGNOFF_VDDA"]),
        "period": float(os.environ.get("SIGNOFF_TCLK", "4e-9")),
        "stdcells": f"{os.environ['PDK_ROOT']}/{STDCELLS}",
    }


def includes(env, *spice, header=None):
    lines = [f".include {header or env['header']}", f".include {env['netlist']}", f".include {env['stdcells']}"]
    return lines + [f".include {ROOT}/spice/{name}.spice" for name in spice]


def simulate(folder, name, text):
    """Runs one deck with ngspice in folder and returns its log; any error stops the bench."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed_lines = trouble(output)
    if code or failed_lines:
        raise BenchError(f"ngspice failed on {name} (exit {code}): {'; '.join(failed_lines[:2])}")
    return output


def transient(name, step, stop, uic=False):
    """The control section of a deck that runs one transient and writes its saved vectors to name.dat."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"tran {step} {stop:.4e}" + (" uic" if uic else ""), f"wrdata {name}.dat all", ".endc", ".end"]


def driven_row(wires, cells, rise, fall):
    """Row 15's wordline from a wordline driver whose enable is high from rise to fall, loaded by cells more cells
    and their wire, as the columns outside the bench load it."""
    return [f"Vwlen pwlen 0 PWL(0 0 {rise:.4e} 0 {rise + EDGE:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall + EDGE:.4e} 0)",
            "XBWLEN wlen pwlen vbench 0 sg13g2_buf_1",
            f"XWD vdd vdd wlen wl{ROW} vdd vdda 0 nutsa_wldrv",
            *[f"XCELL{bit} vdd vdd wl{ROW} vdd 0 nutsa_bitcell" for bit in range(cells)],
            f"Cwire wl{ROW} 0 {cells * wires[f'WL{ROW}']:.4e}"]


def net_capacitance(netlist, nets):
    """Wire capacitance on each of nets inside nutsa_column, summed over every capacitor that touches it, in F."""
    text = Path(netlist).read_text(errors="replace")
    start = text.lower().find(".subckt nutsa_column ")
    if start < 0:
        raise BenchError(f"{netlist} holds no nutsa_column")
    body = text[start:text.lower().find(".ends", start)]
    total = {net: 0.0 for net in nets}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        value = parse_value(fields[3])
        for net in nets:
            if net.upper() in (fields[1].upper(), fields[2].upper()):
                total[net] += value
    return total


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise BenchError(f"capacitor value {text!r} not understood")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    unit = match.group(2).lower()[:1]
    if unit not in scale:
        raise BenchError(f"capacitor unit {text!r} not understood")
    return float(match.group(1)) * scale[unit]


# control bench: a write of word 15, then a read of it, through the clock buffer, control, chain, dummy wordline,
# input latches and row decoder, into the loads of 16 columns


def control_deck(env):
    period = env["period"]
    sequence = [(0, 0, ROW), (0, 1, ROW)]
    wires = net_capacitance(env["netlist"], ["PCHB", "WE", "SAE", f"WL{ROW}"])
    lines = ["* nutsa model, control block bench", *includes(env, "nutsa_timing", "nutsa_rowdec", "nutsa_wlwire"),
             "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}",
             "* the sense amplifiers' inputs apart, so that their decisions are quick",
             "Vsplit low 0 {vdd-0.1}",
             f"Vclk pclk 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
             "XBCLK clk pclk vbench 0 sg13g2_buf_4",
             f"Vcen pcen 0 {pwl([cen for cen, _, _ in sequence], period, SKEW_CONTROL)}", "XBCEN cen pcen vbench 0 sg13g2_buf_1",
             f"Vwen pwen 0 {pwl([wen for _, wen, _ in sequence], period, SKEW_CONTROL)}", "XBWEN wen pwen vbench 0 sg13g2_buf_1",
             "Vaddr paddr 0 {vdd}", "XBA addr paddr vbench 0 sg13g2_buf_1",
             "Vdata pdata 0 0", "XBD data pdata vbench 0 sg13g2_buf_1",
             "XTIME clk cen wen cenl wenl wenlb clki clkd wlen pchb we sae dclk vdd vdda 0 nutsa_timing",
             *[f"XLA{bit} addr clki al{bit} alb{bit} vdd 0 nutsa_inlatch" for bit in range(4)],
             "XLCEN cen clki cenl cenlb vdd 0 nutsa_inlatch", "XLWEN wen clki wenl wenlb vdd 0 nutsa_inlatch",
             *[f"XLD{bit} data clkd dl{bit} dlb{bit} vdd 0 nutsa_inlatch" for bit in range(BITS)],
             *[f"XLBW{bit} data clkd bwl{bit} bwlb{bit} vdd 0 nutsa_inlatch" for bit in range(BITS)],
             *[f"XMK{bit} dl{bit} dlb{bit} bwl{bit} dt{bit} dc{bit} vdd 0 nutsa_mask" for bit in range(BITS)],
             "XROW al0 alb0 al1 alb1 al2 alb2 al3 alb3 wlen " + " ".join(f"wl{row}" for row in range(WORDS))
             + " vdd vdda 0 nutsa_rowdec",
             "XWLW " + " ".join(f"wl{row}" for row in range(WORDS)) + " 0 nutsa_wlwire"]

    # the loads of 16 columns: their periphery, one cell each on the selected row, and their extracted wires
    for bit in range(BITS):
        lines += [f"XPRE{bit} vdd low pchb vdd nutsa_precharge",
                  f"XWD{bit} vdd low dt{bit} dc{bit} we vdd 0 nutsa_writedrv",
                  f"XSA{bit} vdd low sae so{bit} sob{bit} vdd 0 nutsa_senseamp",
                  f"XQ{bit} so{bit} sob{bit} dclk q{bit} vdd 0 nutsa_outlatch",
                  f"XLQ{bit} nq{bit} q{bit} vbench 0 sg13g2_inv_1",
                  f"XCELL{bit} vdd low wl{ROW} vdd 0 nutsa_bitcell"]
    lines += [f"Cwire{net} {net.lower()} 0 {BITS * value:.4e}" for net, value in wires.items()]
    lines += [f".ic v(xq{bit}.qi)=0 v(xq{bit}.qn)={{vdd}}" for bit in range(BITS)]
    lines += [".save v(clk) v(sae) v(dclk) v(pchb) v(wlen) v(wl15)"]
    return "\n".join(lines + transient("control", "10p", FIRST_EDGE + 2 * period + 0.2e-9)) + "\n"


def control_figures(waves, env):
    t = waves.time
    vdd, vdda = env["vdd"], env["vdda"]
    rises = measure.crossings(t, waves["clk"], vdd / 2, rising=True)
    if len(rises) < 2:
        raise BenchError(f"control bench: the clock rose {len(rises)} times, 2 are needed")
    write, read = rises[:2]
    wordline = f"wl{ROW}"

    def after(name, start, level, rising):
        return edge(waves, name, level, start, rising) - start

    # at the fast corners the read cut comes before the wordline reaches 90 %, so its rise is taken to the midpoint
    rise_start = after(wordline, read, 0.1 * vdda, True)
    middle = after(wordline, read, vdda / 2, True)
    return {
        "t_clk_wl": middle,
        "t_wl_rise": middle - rise_start,
        "wl_peak": float(waves[wordline][t >= read].max()) / vdda,
        "t_clk_sae": after("sae", read, vdd / 2, True),
        "t_clk_dclk": after("dclk", read, vdd / 2, True),
        "t_wlen": after("wlen", after("wlen", read, vdd / 2, True) + read, vdd / 2, False),
        "t_clk_cut": after(wordline, read, vdda / 2, False),
        "t_clk_cutw": after(wordline, write, vdda / 2, False),
    }


# column benches, on the column as signoff gives it (extracted where it is drawn)


def cell_ic(separator, column="xcol", row=None, value=0):
    """Every cell of the column holds one on BL's side, except row, which holds value."""
    lines = []
    for word in range(WORDS):
        stored = value if word == row else 1
        lines.append(f".ic v({column}.xr{word}{separator}q)={{{stored}*vdd}} "
                     f"v({column}.xr{word}{separator}qb)={{{1 - stored}*vdd}}")
    return lines


def column_instance(wordline_row=None, name="XCOL", suffix=""):
    wordlines = " ".join(f"wl{row}" if row == wordline_row else "0" for row in range(WORDS))
    ports = " ".join(f"{port}{suffix}" for port in ("so", "sob", "bl", "blb"))
    return f"{name} {wordlines} pchb we dt dc sae {ports} vdd 0 nutsa_column"


def bitline_deck(env, separator):
    """After the first firing, precharge off at 0.5 ns, a test current out of BL from 1.0 ns, a write of zero into
    row 15 from 2 ns through a wordline driver that carries 15 more cells, and the precharge back at 3.2 ns, each
    LATER."""
    start = LATER + 1e-9
    wires = net_capacitance(env["netlist"], [f"WL{ROW}"])
    lines = ["* nutsa model, bitline block bench", *includes(env),
             "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}",
             f"Vpchb ppchb 0 PWL(0 0 {LATER + 0.5e-9:.4e} 0 {LATER + 0.55e-9:.4e} {{vdd}} {LATER + 3.2e-9:.4e} {{vdd}} "
             f"{LATER + 3.25e-9:.4e} 0)",
             "XBPCHB pchb ppchb vbench 0 sg13g2_buf_4",
             f"Vwe pwe 0 PWL(0 0 {LATER + 2e-9:.4e} 0 {LATER + 2.05e-9:.4e} {{vdd}} {LATER + 3e-9:.4e} {{vdd}} "
             f"{LATER + 3.05e-9:.4e} 0)",
             "XBWE we pwe vbench 0 sg13g2_buf_1",
             "Vlow plow 0 0", "XBDT dt plow vbench 0 sg13g2_buf_1", "XBDC dc plow vbench 0 sg13g2_inv_1",
             f"Vsae psae 0 {pre_fire()}", "XBSAE sae psae vbench 0 sg13g2_buf_1",
             f"Itest bl 0 PULSE(0 {TEST_CURRENT:.4e} {start:.4e} 5p 5p {TEST_WIDTH:.4e} 1)",
             *driven_row(wires, BITS - 1, LATER + 2.1e-9, LATER + 2.9e-9),
             column_instance(ROW),
             "XLOAD so sob 0 q vdd 0 nutsa_outlatch",
             *cell_ic(separator),
             f".save v(bl) v(blb) v(pchb) v(wl{ROW}) v(xcol.xr{ROW}{separator}q)",
             *transient("bitline", "5p", LATER + 4.5e-9)]
    return "\n".join(lines) + "\n"


def bitline_figures(waves, env, cell):
    t = waves.time
    bl, blb = waves["bl"], waves["blb"]
    start, end = LATER + 1e-9, LATER + 1e-9 + TEST_WIDTH
    drop = measure.value_at(t, bl, start) - measure.value_at(t, bl, end + 20e-12)
    if drop <= 0:
        raise BenchError("bitline bench: the test current did not lower BL")
    capacitance = TEST_CURRENT * (TEST_WIDTH + 5e-12) / drop

    # restore from the write's full swing, from PCHB's fall
    fall = measure.crossings(t, waves["pchb"], env["vdd"] / 2, rising=False)
    fall = fall[fall > LATER + 3e-9]
    if not fall.size:
        raise BenchError("bitline bench: PCHB did not fall for the restore")
    if min(measure.value_at(t, bl, fall[0]), measure.value_at(t, blb, fall[0])) > 0.2 * env["vdd"]:
        raise BenchError("bitline bench: the write did not take a bitline to ground")
    apart = np.abs(bl - blb)
    later = (t > fall[0]) & (apart > RESTORED)
    if not later.any() or t[later][-1] >= t[-1] - 1e-12:
        raise BenchError("bitline bench: the bitlines were not restored by the end")
    # the write, from the wordline's midpoint to the cell's flip
    wordline = measure.crossings(t, waves[f"wl{ROW}"], env["vdda"] / 2, rising=True)
    flip = measure.crossings(t, waves[cell], env["vdd"] / 2, rising=False)
    if not wordline.size or not flip.size or flip[0] < wordline[0]:
        raise BenchError("bitline bench: the write did not flip the cell after its wordline rose")
    return {"c_bl": capacitance, "t_restore": t[later][-1] - fall[0], "t_write": flip[0] - wordline[0]}


def pre_fire(fire=None):
    """A PWL that fires once with the bitlines precharged and again at fire."""
    low, high = PRE_FIRE
    points = f"0 0 {low:.4e} 0 {low + EDGE:.4e} {{vdd}} {high:.4e} {{vdd}} {high + EDGE:.4e} 0"
    if fire is not None:
        points += f" {fire:.4e} 0 {fire + EDGE:.4e} {{vdd}}"
    return f"PWL({points})"


# the SAE NAND, SAE driver and DCLK driver of the control block, wired for the sense bench: (device, nets)
SAE_STAGE = [("MPSA0", "saeb saet vdd vdd"), ("MPSA1", "saeb vdd vdd vdd"), ("MNSA0", "saeb saet sas1 0"),
             ("MNSA1", "sas1 vdd 0 0"), ("MPSE", "sae saeb vdd vdd"), ("MNSE", "sae saeb 0 0"),
             ("MPDC", "dclkx saeb vdd vdd"), ("MNDC", "dclkx saeb 0 0")]


def sae_stage():
    """The SAE stage's devices, sized from the control block's own device table so that the copy cannot drift."""
    spec = importlib.util.spec_from_file_location("leaves", ROOT / "xschem" / "leaves.py")
    leaves = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(leaves)
    table = {name: (kind, width, length) for name, kind, _, width, length, _ in leaves.LEAVES["nutsa_ctrl"][1]}
    lines = []
    for name, nets in SAE_STAGE:
        kind, width, length = table[name]
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        lines.append(f"X{name} {nets} {model} w={width:g}u l={length:g}u")
    return lines


def sense_deck(env, separator, name, fire, cut, later=LATER):
    """A read of row 15 in two columns, one cell holding zero and one holding one, through a wordline driver into
    14 more cells on its wordline, cut at cut. SAE is fired at fire through a copy of the macro's SAE stage (the
    NAND3, the SAE and DCLK inverters) into the load of 16 columns, so that its edge is the macro's."""
    wires = net_capacitance(env["netlist"], [f"WL{ROW}", "SAE"])
    lines = [f"* nutsa model, sense block bench ({name})", *includes(env),
             "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}",
             f"Vpchb ppchb 0 PWL(0 0 {later + 0.5e-9:.4e} 0 {later + 0.55e-9:.4e} {{vdd}})",
             "XBPCHB pchb ppchb vbench 0 sg13g2_buf_4",
             "Vlow plow 0 0", "XBWE we plow vbench 0 sg13g2_buf_1", "XBDT dt plow vbench 0 sg13g2_buf_1", "XBDC dc plow vbench 0 sg13g2_inv_1",
             *driven_row(wires, BITS - 2, later + OPENS, cut),
             f"Vfire pfire 0 {pre_fire(fire)}",
             "XBFIRE saet pfire vbench 0 sg13g2_buf_1",
             "* the macro's SAE stage, its read enable held high",
             *sae_stage(),
             "* the other 14 columns' sense amplifiers and SAE wire",
             "Vsplit low 0 {vdd-0.1}",
             *[f"XSA{bit} vdd low sae so{bit}x sob{bit}x vdd 0 nutsa_senseamp" for bit in range(BITS - 2)],
             f"Cwiresae sae 0 {(BITS - 2) * wires['SAE']:.4e}",
             "* DCLK opens the output latch after the first firing",
             f"Vdclk pdclk 0 PWL(0 0 {later + OPENS:.4e} 0 {later + OPENS + EDGE:.4e} {{vdd}})",
             "XBDCLK dclk pdclk vbench 0 sg13g2_buf_1"]
    for value in (0, 1):
        lines += [column_instance(ROW, f"XCOL{value}", str(value)),
                  f"XQ{value} so{value} sob{value} dclk q{value} vdd 0 nutsa_outlatch",
                  f"XLQ{value} nq{value} q{value} vbench 0 sg13g2_inv_1",
                  *cell_ic(separator, f"xcol{value}", ROW, value),
                  f".ic v(xq{value}.qi)={{{1 - value}*vdd}} v(xq{value}.qn)={{{value}*vdd}}"]
    lines += [f".save v(wl{ROW}) v(sae) " + " ".join(f"v({node}{value})" for value in (0, 1)
                                                    for node in ("bl", "blb", "so", "sob", "q")),
              *transient(name, "5p", max(fire, cut) + 1.2e-9)]
    return "\n".join(lines) + "\n"


def sense_figures(waves, env, later=LATER):
    """Wordline midpoint and SAE, and for each stored value its split at SAE, decision time and latch delay."""
    t = waves.time
    vdd, vdda = env["vdd"], env["vdda"]

    def first(name, level, rising, start=0.0):
        return edge(waves, name, level, start, rising)

    figures = {"wordline": first(f"wl{ROW}", vdda / 2, True), "sae": first("sae", vdd / 2, True, later)}
    figures["gap"] = figures["sae"] - first("sae", vdd / 2, True)
    figures["cut"] = first(f"wl{ROW}", vdda / 2, False, figures["wordline"])
    for value in (0, 1):
        # a zero pulls BL down, so SO falls and Q falls; a one the other way
        falling = "sob" if value else "so"
        other = "so" if value else "sob"
        decision = first(f"{falling}{value}", vdd / 2, False, figures["sae"])
        if measure.value_at(t, waves[f"{other}{value}"], t[-1]) < vdd / 2:
            raise BenchError(f"sense bench: the amplifier did not read the {value} that its cell holds")
        output = first(f"q{value}", vdd / 2, bool(value), decision)
        figures |= {
            f"split{value}": measure.bitline_split(t, waves[f"bl{value}"], waves[f"blb{value}"], waves["sae"], later,
                                                   t[-1], vdd),
            f"decide{value}": decision - figures["sae"],
            f"latch{value}": output - decision,
        }
    figures["split"] = min(figures["split0"], figures["split1"])
    return figures


def signal_start(waves, wordline, sae):
    """Fits the split before SAE to a line and returns (slope in V/s, time where the line starts)."""
    t = waves.time
    split = np.abs(waves["bl0"] - waves["blb0"])
    window = (t > wordline) & (t < sae) & (split > FIT[0]) & (split < FIT[1])
    if window.sum() < 5:
        raise BenchError("sense bench: too few points of the split to fit")
    slope, intercept = np.polyfit(t[window], split[window], 1)
    if slope <= 0:
        raise BenchError("sense bench: the split does not grow")
    return slope, -intercept / slope


def offset_deck(env, header, name, steps=SEARCH_STEPS):
    low, high = -SEARCH_SPAN, SEARCH_SPAN
    lines = [f"* nutsa model, sense offset ({name})", *includes(env, header=header),
             "Vvdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", ".param dv=0",
             "* first a decision on a split of the other sign, as in a read stream, then the searched one",
             f".param dh={-HISTORY}",
             f"Vbl pbl 0 PWL(0 {{vdd - {COMMON_DROP} + dh/2}} 1n {{vdd - {COMMON_DROP} + dh/2}} "
             f"1.1n {{vdd - {COMMON_DROP} + dv/2}})",
             f"Vblb pblb 0 PWL(0 {{vdd - {COMMON_DROP} - dh/2}} 1n {{vdd - {COMMON_DROP} - dh/2}} "
             f"1.1n {{vdd - {COMMON_DROP} - dv/2}})",
             "Rbl pbl bl 2k", "Rblb pblb blb 2k",
             "Vpchb ppchb 0 {vdd}", "Vlow plow 0 0",
             "Vsae psae 0 PWL(0 0 0.2n 0 0.25n {vdd} 0.7n {vdd} 0.75n 0 3.7n 0 3.75n {vdd})",
             "XBPCHB pchb ppchb vbench 0 sg13g2_buf_4", "XBWE we plow vbench 0 sg13g2_buf_1",
             "XBDT dt plow vbench 0 sg13g2_buf_1", "XBDC dc plow vbench 0 sg13g2_inv_1", "XBSAE sae psae vbench 0 sg13g2_buf_8",
             column_instance(), "XLOAD so sob 0 q vdd 0 nutsa_outlatch",
             ".control", f"let low = {low}", f"let high = {high}", "let step = 0", f"while step < {steps}",
             "  let middle = (low + high) / 2", "  alterparam dv = $&middle", "  reset", "  tran 10p 4.7n 0 20p",
             "  let last = length(time) - 1",
             "  if v(so)[last] > v(sob)[last]", "    let high = middle", "  else", "    let low = middle", "  end",
             "  let step = step + 1", "end", "let offset_mv = (low + high) / 2 * 1000", "print offset_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(env, folder, seed):
    """The corner's header with the kit's mismatch sections of the MOS models and a fixed seed."""
    text = Path(env["header"]).read_text()
    changed, count = re.subn(r"(cornerMOS[lh]v\.lib\s+mos_\w+?)(_mismatch)?(\s*$)", r"\1_mismatch\3", text, flags=re.M)
    changed, seeds = re.subn(r"seed=\d+", f"seed={seed}", changed)
    if count != 2 or seeds != 1:
        raise BenchError("the corner's header has no MOS model sections or seed to set for mismatch")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(changed)
    return str(path)


def searched_offset(folder, env, file, header, name, steps=SEARCH_STEPS):
    """Runs one offset search of the given steps and returns its offset in mV, which must lie inside the search."""
    output = simulate(folder, file, offset_deck(env, header, name, steps))
    match = re.search(r"offset_mv\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise BenchError(f"offset {name}: no offset printed")
    value = float(match.group(1))
    if abs(value) >= SEARCH_SPAN * 1000 * (1 - 2.0 ** -steps) - 1e-6:
        raise BenchError(f"offset {name}: the offset {value:.2f} mV reached the end of the search")
    return value


# the transistor read: the whole macro reads word 0, is deselected for two cycles, and reads word 15, every Q bit
# moving. The first read takes the sense amplifiers' inner nodes from where the decks' uic start pumps them, above
# VDD, and the gap lets them creep back toward VDD as in operation, where a read after cycles without one is the
# slowest.


def read_deck(env, separator):
    """Reads word 0, two deselected cycles, and reads word 15."""
    period = env["period"]
    state = initial_state("read", separator) + (ROOT / "benches" / "ic" / "sense.ic").read_text().splitlines()
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = ["* nutsa model, transistor reads of words 0 and 15",
             *includes(env, "nutsa_timing", "nutsa_rowdec", "nutsa_wlwire", "nutsa_macro"), *state,
             "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}",
             f"Vclk pclk 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {period / 2 - EDGE:.4e} {period:.4e})",
             "XBCLK clk pclk vbench 0 sg13g2_buf_4",
             f"Vaddr paddr 0 {pwl([0, 0, 0, 1], period)}", f"Vcen pcen 0 {pwl([0, 1, 1, 0], period, SKEW_CONTROL)}",
             "Vhigh phigh 0 {vdd}", "Vlow plow 0 0",
             "XBA addr paddr vbench 0 sg13g2_buf_1", "XBCEN cen pcen vbench 0 sg13g2_buf_1",
             "XBWEN wen phigh vbench 0 sg13g2_buf_1", "XBD data plow vbench 0 sg13g2_buf_1",
             f"XDUT clk addr addr addr addr cen wen {' '.join('data' for _ in range(2 * BITS))} {outputs} vdd vdda 0 nutsa_macro",
             *[f"XLQ{bit} nq{bit} q{bit} vbench 0 sg13g2_inv_1" for bit in range(BITS)],
             ".save v(clk) v(xdut.sae) v(xdut.bl0) v(xdut.blb0) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
             "* uic: Newton finds no operating point for the whole macro at sf and -40 C",
             *transient("read", "20p", FIRST_EDGE + 4 * period + 0.3e-9, uic=True)]
    return "\n".join(lines) + "\n"


def read_figures(waves, env):
    t = waves.time
    vdd = env["vdd"]
    rises = measure.crossings(t, waves["clk"], vdd / 2, rising=True)
    if len(rises) < 5:
        raise BenchError("transistor read: the clock did not rise five times")
    q = [waves[f"q{bit}"] for bit in range(BITS)]
    _, wrong = measure.read_q(t, q, word_bits(FIRST), rises[0], rises[1], vdd)
    access, wrong_second = measure.read_q(t, q, word_bits(STORED), rises[3], rises[4], vdd)
    split = measure.bitline_split(t, waves["xdut.bl0"], waves["xdut.blb0"], waves["xdut.sae"], rises[3], rises[4], vdd)
    return {"access": access, "split": split, "wrong": wrong + wrong_second}


# the model in Icarus


def arguments(parameters):
    """The model's plusargs in its own units: ns, uA, fF and mV."""
    units = {"i_cell": 1e6, "c_bl": 1e15, "split_ref": 1e3, "offset_mean": 1e3, "offset_sigma": 1e3}
    return {name: f"{value * units.get(name, 1e9):.6g}" for name, value in parameters.items()}


def plusargs(parameters):
    return [f"+{name}={value}" for name, value in arguments(parameters).items()]


def run_model(folder, arguments):
    binary = folder / "model_access.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches" / "model_access.sv"),
                    str(ROOT / "rtl" / "nutsa_model.sv")]
    built = subprocess.run(compile_line, capture_output=True, text=True)
    if built.returncode:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / "model_access.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"vvp failed (exit {ran.returncode})")
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", ran.stdout, flags=re.M))
    for name in ("split_mv", "violations"):
        if name not in found:
            raise BenchError(f"the model's bench printed no {name}")
    # a model that never reads the word prints its error in place of an access time
    if "access_ns" not in found and "error: Q never read" not in ran.stdout:
        raise BenchError("the model's bench printed no access_ns")
    return {name: float(value) for name, value in found.items()}


def measure_parameters(folder, env):
    """Simulates the block benches of the corner in hand and returns the model's parameters in SI units."""
    separator = cell_separator(env["netlist"])
    control = control_figures(read_wrdata_after(folder, "control", control_deck(env)), env)
    bitline = bitline_figures(read_wrdata_after(folder, "bitline", bitline_deck(env, separator)), env,
                              f"xcol.xr{ROW}{separator}q")

    # a first read fires and cuts late, for the wordline's timing, the split's slope and the drivers' delays
    late, later = OPEN + 1.5e-9, OPEN + 2.2e-9
    probe = read_wrdata_after(folder, "sense_probe", sense_deck(env, separator, "sense_probe", late, later))
    probe_figures = sense_figures(probe, env)
    slope, start = signal_start(probe, probe_figures["wordline"], probe_figures["sae"])
    driver = probe_figures["sae"] - late
    cutter = probe_figures["cut"] - later

    # then SAE where the macro fires it, with the macro's wordline enable window, which starts the wordline's fall
    # before SAE, so the cell current falls off before the split is sensed
    # an SAE at or before its wordline leaves nothing to decide on, so the sense runs keep a floor and the model
    # itself shows that read failing
    signal = max(control["t_clk_sae"] - control["t_clk_wl"], SIGNAL_FLOOR)
    full = sense_figures(read_wrdata_after(folder, "sense_full", sense_deck(
        env, separator, "sense_full", probe_figures["wordline"] + signal - driver, OPEN + control["t_wlen"])), env)

    # and with a small split, cut just after SAE (but not before the wordline's midpoint), since a wordline left on
    # would widen the split as the amplifier decides
    sae = probe_figures["wordline"] + SMALL * signal
    cut = max(sae + control["t_clk_cut"] - control["t_clk_sae"] - cutter, probe_figures["wordline"])
    small = sense_figures(read_wrdata_after(folder, "sense_small", sense_deck(
        env, separator, "sense_small", sae - driver, cut)), env)
    if not full["split"] > small["split"] > 0:
        raise BenchError("sense bench: the later SAE did not see the larger split")
    # the cell's mean current over the sensed window, from the split at SAE, which the linear fit overstates
    wl_start = start - probe_figures["wordline"]
    window = full["sae"] - full["wordline"] - wl_start
    if window <= 0:
        raise BenchError("sense bench: SAE fired before the cell current's start")
    current = bitline["c_bl"] * full["split"] / window

    # the same read after a long gap without one
    idle = sense_figures(read_wrdata_after(folder, "sense_idle", sense_deck(
        env, separator, "sense_idle", probe_figures["wordline"] - OPEN + IDLE + OPENS + signal - driver,
        IDLE + OPENS + control["t_wlen"], IDLE)), env, IDLE)

    slower = [small[f"decide{value}"] - full[f"decide{value}"] for value in (0, 1)]
    tau = max(slower) / math.log(full["split"] / small["split"])
    if tau < -TAU_NOISE:
        raise BenchError(f"sense bench: the smaller split decided {-tau * 1e12:.1f} ps a neper sooner")

    nominal = searched_offset(folder, env, "offset", env["header"], "nominal")
    samples = [searched_offset(folder, env, f"offset_seed{seed}", mismatch_header(env, folder, seed), f"seed {seed}",
                               SEED_STEPS)
               for seed in MISMATCH_SEEDS]

    return {
        "t_clk_wl": control["t_clk_wl"],
        "wl_start": wl_start,
        "i_cell": current,
        "c_bl": bitline["c_bl"],
        "t_clk_sae": control["t_clk_sae"],
        "t_clk_dclk": control["t_clk_dclk"],
        "t_clk_cut": control["t_clk_cut"],
        "t_clk_cutw": control["t_clk_cutw"],
        "t_decide0": full["decide0"],
        "t_decide1": full["decide1"],
        "t_decide_idle0": idle["decide0"],
        "t_decide_idle1": idle["decide1"],
        "gap_stream": full["gap"],
        "gap_idle": idle["gap"],
        "split_ref": full["split"],
        # at these splits the decision is set by SAE's edge, and a few tenths of a picosecond either way is noise
        "tau": max(tau, 0.0),
        "t_latch0": full["latch0"],
        "t_latch1": full["latch1"],
        "offset_mean": nominal * 1e-3,
        "offset_sigma": float(np.std(samples, ddof=1)) * 1e-3,
        "t_restore": bitline["t_restore"],
        "t_write": bitline["t_write"],
    }, {"t_wl_rise_ns": control["t_wl_rise"] * 1e9, "wl_peak_pct": control["wl_peak"] * 100,
        "i_cell_fit_ua": slope * bitline["c_bl"] * 1e6, "t_wlen_ns": control["t_wlen"] * 1e9,
        "offset_samples": len(samples)}


def read_wrdata_after(folder, name, text):
    simulate(folder, name, text)
    try:
        return read_wrdata(folder / f"{name}.dat")
    except WaveError as error:
        raise BenchError(str(error)) from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        env = environment()
        separator = cell_separator(env["netlist"])
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistor = pool.submit(lambda: read_figures(read_wrdata_after(folder, "read", read_deck(env, separator)), env))
            parameters, extra = measure_parameters(folder, env)
            transistor = transistor.result()

        # the nominal circuit has no mismatch, so neither has the model that it is held to
        arguments = plusargs(parameters | {"offset_sigma": 0.0})
        (folder / "model.args").write_text("\n".join(plusargs(parameters)) + "\n")
        model = run_model(folder, arguments)
    except (BenchError, WaveError) as error:
        print(f"error: {error}")
        return 1

    # a read that fails in the model or in the transistors has no access time to compare
    if "access_ns" not in model or transistor["wrong"]:
        reading = "no word" if "access_ns" not in model else f"in {model['access_ns']:.3f} ns"
        print(f"error: the model read {reading} with {model['split_mv']:.1f} mV at SAE "
              f"(CLK to SAE {parameters['t_clk_sae'] * 1e9:.3f} ns, to the wordline {parameters['t_clk_wl'] * 1e9:.3f} ns), "
              f"and the transistors read {transistor['wrong']} wrong Q bits with {transistor['split'] * 1e3:.1f} mV")
        return 1

    access = transistor["access"] * 1e9
    split = transistor["split"] * 1e3
    figures = {
        "error_pct": abs(model["access_ns"] - access) / access * 100,
        "access_ns": model["access_ns"],
        "access_transistor_ns": access,
        "split_error_pct": abs(model["split_mv"] - split) / split * 100,
        "split_mv": model["split_mv"],
        "split_transistor_mv": split,
        "violations": int(model["violations"]),
    }
    units = {"i_cell": ("ua", 1e6), "c_bl": ("ff", 1e15), "split_ref": ("mv", 1e3), "offset_mean": ("mv", 1e3),
             "offset_sigma": ("mv", 1e3)}
    for name, value in parameters.items():
        unit, scale = units.get(name, ("ns", 1e9))
        figures[f"{name}_{unit}"] = value * scale
    report(figures | extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
