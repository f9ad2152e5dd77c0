#!/usr/bin/env python3
"""Types out the leaf schematics of Nutsa from the device tables below."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VERSION = "v {xschem version=3.4.5 file_version=1.2}\n"

# name: ports, then devices as (name, kind, "drain gate source bulk", w, l, reason)
# kind n and p are sg13_lv MOS; a cell name instances that leaf
LEAVES = {
    "nutsa_halfcell": ("BL IN OUT WL VDD VSS", [
        ("MPU", "p", "OUT IN VDD VDD", 0.15, 0.13, "minimum, so the smallest boost still writes"),
        ("MPD", "n", "OUT IN VSS VSS", 0.60, 0.13, "cell ratio 4 against the boosted access"),
        ("MAX", "n", "BL WL OUT VSS", 0.15, 0.13, "minimum, read current set by the boost"),
    ]),
    "nutsa_bitcell": ("BL BLB WL VDD VSS", [
        ("XA", "nutsa_halfcell", "BL QB Q WL VDD VSS", 0, 0, "true side, Q high stores a one"),
        ("XB", "nutsa_halfcell", "BLB Q QB WL VDD VSS", 0, 0, "complement side"),
    ]),
    "nutsa_precharge": ("BL BLB PCHB VDD", [
        ("MPBL", "p", "BL PCHB VDD VDD", 0.80, 0.13, "restores a written bitline within the low phase"),
        ("MPBLB", "p", "BLB PCHB VDD VDD", 0.80, 0.13, "as MPBL"),
        ("MEQ", "p", "BL PCHB BLB VDD", 0.40, 0.13, "equalize, half the precharge width"),
    ]),
    "nutsa_writedrv": ("BL BLB DT DC WE VDD VSS", [
        ("MNWL", "n", "BL WE NL VSS", 1.00, 0.13, "stack of two beats the boosted access"),
        ("MNDL", "n", "NL DC VSS VSS", 1.00, 0.13, "pulls BL low to write a zero"),
        ("MNWR", "n", "BLB WE NR VSS", 1.00, 0.13, "as MNWL"),
        ("MNDR", "n", "NR DT VSS VSS", 1.00, 0.13, "pulls BLB low to write a one"),
    ]),
    "nutsa_senseamp": ("BL BLB SAE SO SOB VDD VSS", [
        ("MTAIL", "n", "TAIL SAE VSS VSS", 0.70, 0.13, "narrow, so the pair stays saturated and gains before the latch turns"),
        ("MINL", "n", "XL BL TAIL VSS", 4.00, 0.50, "input pair, 2 um2, its gate charge is the bitlines' dip"),
        ("MINR", "n", "XR BLB TAIL VSS", 4.00, 0.50, "input pair, 2 um2"),
        ("MNL", "n", "SOB SO XL VSS", 3.00, 0.50, "latch NMOS, 1.5 um2, the largest offset term"),
        ("MNR", "n", "SO SOB XR VSS", 3.00, 0.50, "latch NMOS, 1.5 um2"),
        ("MPL", "p", "SOB SO VDD VDD", 1.00, 0.50, "latch PMOS, small offset weight, light on SO"),
        ("MPR", "p", "SO SOB VDD VDD", 1.00, 0.50, "latch PMOS, light on SOB"),
        ("MRSO", "p", "SO SAE VDD VDD", 1.00, 0.26, "reset, 32 of them load SAE, long for matching"),
        ("MRSOB", "p", "SOB SAE VDD VDD", 1.00, 0.26, "reset"),
    ]),
    "nutsa_outlatch": ("SO SOB DCLK Q VDD VSS", [
        ("MPS", "p", "SET SOB VDD VDD", 0.15, 0.13, "low threshold ignores the common-mode dip"),
        ("MNS", "n", "SET SOB VSS VSS", 0.35, 0.13, "skewed low: the loser's dip moves SET by 26 mV at sf and 85 C, and a lighter NMOS is faster"),
        ("MPR", "p", "RST SO VDD VDD", 0.15, 0.13, "as MPS"),
        ("MNR", "n", "RST SO VSS VSS", 0.35, 0.13, "as MNS"),
        ("MPSA", "p", "SETB SET VDD VDD", 0.15, 0.13, "set gate, holds SETB high while SET is low"),
        ("MPSB", "p", "SETB DCLK VDD VDD", 0.15, 0.13, "set gate, restores SETB when DCLK falls"),
        ("MNSA", "n", "SETB SET NS VSS", 0.15, 0.13, "set gate, minimum to keep SET light, on the set stack's foot"),
        ("MPRA", "p", "RSTB RST VDD VDD", 0.15, 0.13, "as MPSA"),
        ("MPRB", "p", "RSTB DCLK VDD VDD", 0.15, 0.13, "as MPSB"),
        ("MNRA", "n", "RSTB RST NR VSS", 0.15, 0.13, "as MNSA"),
        ("MNSC", "n", "QN SET NS VSS", 0.15, 0.13, "set stack, SET nearest QN, light on SET"),
        ("MNSD", "n", "NS DCLK VSS VSS", 1.00, 0.13, "foot of the set stack and gate, wide so the SET devices set the delay; one a side keeps DCLK light"),
        ("MNRC", "n", "QI RST NR VSS", 0.15, 0.13, "as MNSC"),
        ("MNRD", "n", "NR DCLK VSS VSS", 1.00, 0.13, "as MNSD"),
        ("MPUI", "p", "QI SETB VDD VDD", 0.80, 0.15, "raises QI on a set, which turns MPKN off; 0.15 um halves its standby leakage"),
        ("MPUN", "p", "QN RSTB VDD VDD", 0.80, 0.15, "raises QN on a reset, the path that pulls Q down; as MPUI"),
        ("MPKI", "p", "QI QN VDD VDD", 0.15, 0.20, "keeper, long so the writes win at once and it leaks less"),
        ("MNKI", "n", "QI QN VSS VSS", 0.15, 0.13, "keeper"),
        ("MPKN", "p", "QN QI VDD VDD", 0.15, 0.20, "as MPKI"),
        ("MNKN", "n", "QN QI VSS VSS", 0.15, 0.13, "keeper"),
        ("MPQ", "p", "Q QN VDD VDD", 0.80, 0.13, "drives the user's gate and wire"),
        ("MNQ", "n", "Q QN VSS VSS", 0.50, 0.13, "drives the user's gate and wire"),
        ("MPQD", "p", "VDD QI VDD VDD", 0.80, 0.13, "gate of MPQ's size on QI, so QI carries QN's load with no leakage path"),
        ("MNQD", "n", "VSS QI VSS VSS", 0.50, 0.13, "as MPQD, for MNQ"),
    ]),
    "nutsa_inlatch": ("D CLKI Q QB VDD VSS", [
        ("MPCK", "p", "CKB CLKI VDD VDD", 0.30, 0.13, "local clock inverter"),
        ("MNCK", "n", "CKB CLKI VSS VSS", 0.15, 0.13, "local clock inverter"),
        ("MNT", "n", "N1 CKB D VSS", 0.30, 0.13, "input gate, open while CLKI is low"),
        ("MPT", "p", "N1 CLKI D VDD", 0.30, 0.13, "input gate"),
        ("MPB", "p", "QB N1 VDD VDD", 0.60, 0.13, "drives two predecoder gates"),
        ("MNB", "n", "QB N1 VSS VSS", 0.30, 0.13, "drives two predecoder gates"),
        ("MPQ", "p", "Q QB VDD VDD", 0.60, 0.13, "drives two predecoder gates"),
        ("MNQ", "n", "Q QB VSS VSS", 0.30, 0.13, "drives two predecoder gates"),
        ("MNF", "n", "N1 CLKI Q VSS", 0.15, 0.13, "feedback gate, closed while CLKI is high"),
        ("MPF", "p", "N1 CKB Q VDD", 0.15, 0.13, "feedback gate"),
    ]),
    "nutsa_mask": ("DL DLB BWL DT DC VDD VSS", []),
    "nutsa_predec": ("A1 A1B A0 A0B P0 P1 P2 P3 VDD VSS", [
        *(device for index, (high, low) in enumerate((("A1", "A0"), ("A1", "A0B"), ("A1B", "A0"), ("A1B", "A0B")))
          for device in (
              (f"MPH{index}", "p", f"S{index} {high} VDD VDD", 1.20, 0.13, "series pair, drives four NAND3 inputs"),
              (f"MPL{index}", "p", f"P{index} {low} S{index} VDD", 1.20, 0.13, "series pair"),
              (f"MNH{index}", "n", f"P{index} {high} VSS VSS", 0.30, 0.13, "parallel pull-down"),
              (f"MNL{index}", "n", f"P{index} {low} VSS VSS", 0.30, 0.13, "parallel pull-down"),
          )),
    ]),
    "nutsa_wldrv": ("PL PH WLEN WL VDD VDDA VSS", [
        ("MPA", "p", "NB PL VDD VDD", 0.40, 0.13, "NAND3 pull-up"),
        ("MPB", "p", "NB PH VDD VDD", 0.40, 0.13, "NAND3 pull-up"),
        ("MPC", "p", "NB WLEN VDD VDD", 1.00, 0.13, "NAND3 pull-up, raises NB fast at the cut"),
        ("MNA", "n", "NB WLEN NA VSS", 0.90, 0.13, "stack of three, WLEN nearest the output"),
        ("MNB", "n", "NA PH NC VSS", 0.90, 0.13, "stack of three"),
        ("MNC", "n", "NC PL VSS VSS", 0.90, 0.13, "stack of three"),
        ("MPI", "p", "SEL NB VDD VDD", 0.40, 0.13, "complement for the level shifter"),
        ("MNI", "n", "SEL NB VSS VSS", 0.20, 0.13, "complement for the level shifter"),
        ("MNX", "n", "X NB VSS VSS", 1.00, 0.13, "shifter pull-down, twice its PMOS"),
        ("MNY", "n", "Y SEL VSS VSS", 1.60, 0.13, "shifter pull-down, twice its PMOS"),
        ("MPX", "p", "X Y VDDA VDDA", 0.50, 0.13, "cross-coupled on VDDA, gate on a VDDA node"),
        ("MPY", "p", "Y X VDDA VDDA", 0.80, 0.13, "cross-coupled on VDDA, turns MPD off fast at the cut"),
        ("MPD", "p", "WL Y VDDA VDDA", 4.00, 0.15, "row within 5 % of VDDA when SAE fires at fs too; long, so 17 drivers leak less than at 2.5/0.13 um"),
        ("MND", "n", "WL Y VSS VSS", 1.20, 0.13, "pulls the row down at the cut"),
    ]),
    "nutsa_delaychain": ("PCHB CUTWB VDD VSS", []),
    "nutsa_ctrl": ("CLK CEN WEN CENL WENL WENLB RY DWL CUTWB CLKI CLKD WSTART WLEN PCHB WE SAE DCLK VDD VSS", []),
}


OUTPUTS = {
    "nutsa_halfcell": "", "nutsa_bitcell": "", "nutsa_precharge": "", "nutsa_writedrv": "", "nutsa_mask": "DT DC", "nutsa_senseamp": "SO SOB",
    "nutsa_outlatch": "Q", "nutsa_inlatch": "Q QB", "nutsa_predec": "P0 P1 P2 P3", "nutsa_wldrv": "WL", "nutsa_rowrep": "WL Y",
    "nutsa_delaychain": "CUTWB", "nutsa_ctrl": "CLKI CLKD WSTART WLEN PCHB WE SAE DCLK",
}


def inverter(name, out, inp, wp, wn, reason, length=0.13):
    return [(f"MP{name}", "p", f"{out} {inp} VDD VDD", wp, length, reason),
            (f"MN{name}", "n", f"{out} {inp} VSS VSS", wn, length, reason)]


def nand(name, out, inputs, wp, wn, reason):
    """Parallel PMOS and an NMOS stack, the first input nearest the output."""
    devices = [(f"MP{name}{index}", "p", f"{out} {net} VDD VDD", wp, 0.13, reason) for index, net in enumerate(inputs)]
    nodes = [out] + [f"{name}S{index}" for index in range(1, len(inputs))] + ["VSS"]
    devices += [(f"MN{name}{index}", "n", f"{nodes[index]} {net} {nodes[index + 1]} VSS", wn, 0.13, reason)
                for index, net in enumerate(inputs)]
    return devices


def nor(name, out, inputs, wp, wn, reason):
    """A PMOS stack, the first input nearest the output, and parallel NMOS."""
    nodes = [out] + [f"{name}S{index}" for index in range(1, len(inputs))] + ["VDD"]
    devices = [(f"MP{name}{index}", "p", f"{nodes[index]} {net} {nodes[index + 1]} VDD", wp, 0.13, reason)
               for index, net in enumerate(inputs)]
    devices += [(f"MN{name}{index}", "n", f"{out} {net} VSS VSS", wn, 0.13, reason) for index, net in enumerate(inputs)]
    return devices


def aoi21(name, out, first, second, alone, wp, wn, reason):
    """out = not (first and second, or alone)."""
    return [(f"MP{name}A", "p", f"{name}S {first} VDD VDD", wp, 0.13, reason),
            (f"MP{name}B", "p", f"{name}S {second} VDD VDD", wp, 0.13, reason),
            (f"MP{name}C", "p", f"{out} {alone} {name}S VDD", wp, 0.13, reason),
            (f"MN{name}A", "n", f"{out} {first} {name}N VSS", wn, 0.13, reason),
            (f"MN{name}B", "n", f"{name}N {second} VSS VSS", wn, 0.13, reason),
            (f"MN{name}C", "n", f"{out} {alone} VSS VSS", wn / 2, 0.13, reason)]


# the write cut, an odd count of inverters from PCHB: (source, stages, L, wp, wn). Each stage is slow (channel L) on
# the edge that carries the cut and short on the one that resets it, so the chain is ready again within a 1 ns low
# phase. It ends a write's window at 250 MHz; at 500 MHz the enable ends it as CLK falls.
CHAINS = {
    "CUTWB": ("PCHB", 3, 0.35, 0.30, 0.15),
}


def _chain_nets():
    devices = []
    for tap, (source, stages, length, wp, wn) in CHAINS.items():
        for stage in range(1, stages + 1):
            target = tap if stage == stages else f"{tap}{stage}"
            # odd stages fall on the cut through the long NMOS, even stages rise through the long PMOS
            slow_n = stage % 2 == 1
            lengths = {"p": 0.13 if slow_n else length, "n": length if slow_n else 0.13}
            for kind, width, rail in (("p", wp, "VDD"), ("n", wn, "VSS")):
                reason = "long channel sets the cut's delay" if lengths[kind] > 0.13 else "short, resets the chain"
                devices.append((f"M{kind.upper()}{tap}{stage}", kind, f"{target} {source} {rail} {rail}", width,
                                lengths[kind], reason))
            source = target
    return devices


LEAVES["nutsa_delaychain"] = (LEAVES["nutsa_delaychain"][0], _chain_nets())

# the replica row's driver is the row driver's own table, with its output stage's gate brought out for the read cut
LEAVES["nutsa_rowrep"] = ("PL PH WLEN WL Y VDD VDDA VSS", LEAVES["nutsa_wldrv"][1])


# both data gates low on a masked bit, so neither bitline is pulled and the cell keeps its value
LEAVES["nutsa_mask"] = (LEAVES["nutsa_mask"][0], [
    *nor("T", "DT", ["BWL", "DLB"], 0.60, 0.30, "one write driver gate and the wire down the column"),
    *nor("C", "DC", ["BWL", "DL"], 0.60, 0.30, "as DT"),
])


LEAVES["nutsa_ctrl"] = (LEAVES["nutsa_ctrl"][0], [
    *inverter("CB", "CLKB", "CLK", 2.00, 1.00, "first clock stage, drives the enable NOR"),
    *inverter("CI", "CLKI", "CLKB", 1.20, 0.60, "six address and control latches, each edge about as with 22 before"),
    # The 32 data and mask latches have a clock of their own that rises only on an enabled write, so they stay open
    # through reads, which would otherwise spend about 0.17 pJ on their clocks. The write enable GEN comes from the
    # pins in one gate, which CLKDB holds high once it has fallen, so it settles within the 0.10 ns setup; a gate fed
    # from latched copies rose 0.1 ns late at slow and 85 C, and the latches took D after its hold.
    ("MPGEW", "p", "GEP WEN VDD VDD", 2.40, 0.13, "write enable, series pair, settles GEN before the edge"),
    ("MPGEC", "p", "GEN CEN GEP VDD", 2.40, 0.13, "series pair"),
    ("MPGEH", "p", "GEN CLKDB VDD VDD", 1.20, 0.13, "holds GEN high through the high phase"),
    ("MNGEW", "n", "GEN WEN GES VSS", 1.20, 0.13, "a read or a deselected cycle"),
    ("MNGEC", "n", "GEN CEN GES VSS", 1.20, 0.13, "a read or a deselected cycle"),
    ("MNGEH", "n", "GES CLKDB VSS VSS", 1.20, 0.13, "released as CLKDB falls"),
    # the devices that are off while the clock is stopped are 0.15 um long, so that they leak less
    ("MPDG0", "p", "CLKDB CLK VDD VDD", 2.50, 0.13, "gated data clock"),
    ("MPDG1", "p", "CLKDB GEN VDD VDD", 2.50, 0.13, "gated data clock"),
    ("MNDG0", "n", "CLKDB CLK DGS1 VSS", 5.00, 0.15, "CLK nearest the output"),
    ("MNDG1", "n", "DGS1 GEN VSS VSS", 5.00, 0.15, "off in standby with CLK high"),
    ("MPDI", "p", "CLKD CLKDB VDD VDD", 10.00, 0.15, "32 data and mask latch clocks, closing them within D's hold"),
    ("MNDI", "n", "CLKD CLKDB VSS VSS", 5.00, 0.13, "opens the latches after a write"),
    # CENL nearest the output, so a late CENL still raises EN promptly
    *nor("EN", "EN", ["CENL", "CLKB"], 3.20, 1.20, "enabled high phase, 15 um of gate; CLKB sized for it"),
    *inverter("WB", "WENB", "WENL", 0.60, 0.30, "write select, settled before the precharge is off"),
    # a read's window starts at the enable and must see WEN by then, so WEN comes from the latch's complement, one
    # stage ahead of WENL
    *inverter("WF", "WENLF", "WENLB", 2.40, 1.20, "WEN into the window and cut gates, 11 um of gate"),
    *inverter("CR", "CUTR", "RY", 2.00, 1.00, "read cut from the replica's driver gate, a stage ahead of its row"),
    # window from the enable on reads; a write's row waits for the precharge to be off, as WE does, so the drivers
    # lead it, and ends at the write cut, which reaches the gate on writes only
    ("MPWL0", "p", "WLENB EN VDD VDD", 2.40, 0.13, "window gate, EN last on a read"),
    ("MPWL2", "p", "WLENB WENLF WLP VDD", 2.40, 0.13, "window gate, a write's end"),
    ("MPWL1", "p", "WLP CUTWB VDD VDD", 2.40, 0.13, "window gate, write cut"),
    ("MPWL3", "p", "WLP PCHB VDD VDD", 2.40, 0.13, "window gate, precharge on again"),
    ("MNWL0", "n", "WLENB EN WLS1 VSS", 2.40, 0.13, "window gate, EN nearest the output"),
    ("MNWL2", "n", "WLS1 WENLF VSS VSS", 2.00, 0.13, "window gate, a read, as fast as version 1's stack of three"),
    ("MNWL3", "n", "WLS1 PCHB WLS2 VSS", 2.40, 0.13, "window gate, a write waits for the precharge to be off"),
    ("MNWL1", "n", "WLS2 CUTWB VSS VSS", 2.40, 0.13, "window gate, write cut, settled high before PCHB rises"),
    *aoi21("WL", "WLEN", "CUTR", "WENLF", "WLENB", 5.00, 4.00, "16 NAND3 inputs, read cut in one stage"),
    *nand("WS", "WSTARTB", ["EN", "VDD", "VDD"], 0.40, 0.45, "twin of the window's gate, never cut, as fast from EN as WLENB"),
    *inverter("WS", "WSTART", "WSTARTB", 0.45, 0.22, "the replica's NAND3, near the fan-out of WLEN's stage"),
    ("MPWE0", "p", "WEB PCHB VDD VDD", 0.60, 0.13, "write drivers only while the precharge is off"),
    ("MPWE1", "p", "WEB WENB VDD VDD", 0.60, 0.13, "write select"),
    ("MPWE2", "p", "WEB EN VDD VDD", 1.00, 0.13, "ends WE soon after CLK falls, so the precharge starts early"),
    ("MNWE0", "n", "WEB PCHB WES1 VSS", 2.00, 0.13, "PCHB last, nearest the output, so WE leads the row"),
    ("MNWE1", "n", "WES1 WENB WES2 VSS", 2.00, 0.13, "write select"),
    ("MNWE2", "n", "WES2 EN VSS VSS", 1.20, 0.13, "EN settled long before"),
    *inverter("WE", "WE", "WEB", 5.00, 2.50, "32 write driver gates, ahead of the row"),
    # EN nearest the output, so the rest of the stack is cut off from PCB as the high phase starts
    ("MPPC0", "p", "PCB EN PCS1 VDD", 2.40, 0.13, "precharge starts with the low phase"),
    ("MPPC1", "p", "PCS1 SAE PCS2 VDD", 2.40, 0.13, "once the sense amplifiers have reset"),
    ("MPPC2", "p", "PCS2 WE PCS3 VDD", 2.40, 0.13, "and WE is low"),
    ("MPPC3", "p", "PCS3 WLEN VDD VDD", 2.40, 0.13, "and the window is closed"),
    ("MNPC0", "n", "PCB EN VSS VSS", 1.60, 0.13, "precharge off early, so WE leads a write's row"),
    ("MNPC1", "n", "PCB SAE VSS VSS", 0.80, 0.13, "precharge ends last"),
    ("MNPC2", "n", "PCB WE VSS VSS", 0.80, 0.13, "precharge ends last"),
    ("MNPC3", "n", "PCB WLEN VSS VSS", 0.80, 0.13, "precharge ends last"),
    *inverter("PC", "PCHB", "PCB", 8.00, 4.00, "48 precharge and equalize gates"),
    # SAE and DCLK end with the enable as CLK falls, not with the replica row, which falls late through its driver
    *nand("RD", "RDB", ["EN", "WENL"], 1.20, 1.20, "read enable, ends with the enable"),
    *inverter("RD", "RD", "RDB", 0.60, 1.20, "read enable, falls fast into SAE's gate"),
    *nand("SA", "SAEB", ["DWL", "RD"], 4.00, 6.00, "reads only, on the replica row, ends with the enable"),
    *inverter("SE", "SAE", "SAEB", 10.40, 5.20, "16 narrow tails and 32 small resets; sized between the split's ceiling at fs and -40 C and the row at VDDA when SAE fires at fs and 85 C"),
    *inverter("DC", "DCLK", "SAEB", 4.00, 2.00, "16 output latches, rises with SAE"),
])


def mos_pins(kind):
    """Pin offsets (drain, gate, source, bulk) of the kit's sg13_lv symbols."""
    return ((20, -30), (-20, 0), (20, 30), (20, 0)) if kind == "n" else ((20, 30), (-20, 0), (20, -30), (20, 0))


def direction(cell, port):
    """(xschem pin symbol, symbol pin dir) of a port. Storage nodes and bitlines are both ways."""
    if port in ("BL", "BLB", "OUT", "VDD", "VDDA", "VSS"):
        return "iopin", "inout"
    return ("opin", "out") if port in OUTPUTS[cell].split() else ("ipin", "in")


def ports_of(cell):
    return LEAVES[cell][0].split()


def schematic(cell):
    ports, devices = LEAVES[cell]
    lines = [VERSION, "G {}\nK {}\nV {}\nS {}\nE {}\n",
             f"T {{typed out by xschem/leaves.py, edit the table there}} -360 -300 0 0 0.3 0.3 {{}}\n"]
    for index, port in enumerate(ports.split()):
        lines.append(f"C {{{direction(cell, port)[0]}.sym}} -340 {index * 30 - 240} 0 0 {{name=p{index} lab={port}}}\n")
    for index, (name, kind, nets, width, length, reason) in enumerate(devices):
        x, y = 240 * (index % 8), 260 * (index // 8)
        nets = nets.split()
        if kind in ("n", "p"):
            model = f"sg13_lv_{'nmos' if kind == 'n' else 'pmos'}"
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={length:g}u w={width:g}u ng=1 m=1 "
                         f"model={model} spiceprefix=X}}\n")
            pins = mos_pins(kind)
        else:
            lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name}}}\n")
            pins = [(-60, 30 * row - 60) for row in range(len(nets))]
        for pin, ((dx, dy), net) in enumerate(zip(pins, nets)):
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index}_{pin} lab={net}}}\n")
        lines.append(f"T {{{reason}}} {x - 40} {y + 50} 0 0 0.15 0.15 {{}}\n")
    return "".join(lines)


def symbol(cell):
    """A box with the ports down its left side, in port order."""
    ports = ports_of(cell)
    height = 30 * len(ports)
    lines = [VERSION, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n',
             "V {}\nS {}\nE {}\n",
             f"B 4 -40 -70 40 {height - 50} {{}}\n", f"T {{@symname}} -35 -90 0 0 0.2 0.2 {{}}\n",
             f"T {{@name}} -35 {height - 45} 0 0 0.2 0.2 {{}}\n"]
    for row, port in enumerate(ports):
        y = 30 * row - 60
        lines.append(f"L 4 -60 {y} -40 {y} {{}}\n")
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={port} dir={direction(cell, port)[1]}}}\n")
        lines.append(f"T {{{port}}} -35 {y - 6} 0 0 0.12 0.12 {{}}\n")
    return "".join(lines)


def main(folder):
    folder = Path(folder)
    for cell in LEAVES:
        (folder / f"{cell}.sch").write_text(schematic(cell))
    (folder / "nutsa_halfcell.sym").write_text(symbol("nutsa_halfcell"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
