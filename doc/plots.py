#!/usr/bin/env python3
"""Writes the datasheet's plots (doc/*.png) from the waveforms and figures of a sign-off run of signoff/nutsa.toml.

Usage: python3 doc/plots.py [RUN]   (RUN defaults to build/signoff/nutsa, the folder that `signoff run` leaves)"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nutsa import measure
from nutsa.post import MASKED_WRITES, READ_CYCLES, SETTLING, clock_rises
from nutsa.waves import read_wrdata

CORNERS = ["typical", "slow", "fast", "sf", "fs"]
OWN_TEMPERATURE = {"typical": 27, "slow": -40, "fast": 85, "sf": 85, "fs": -40}
SIZE = (6.0, 3.4)
DPI = 90


def values(run, row):
    """{(corner, temperature): value} of a row in the run's values.csv."""
    found = {}
    with open(run / "spec" / "values.csv") as table:
        for line in csv.DictReader(table):
            if line["row"] != row:
                continue
            corner, *settings = line["where"].split()
            if any(not setting.startswith("temp=") for setting in settings):
                continue
            temperature = int(settings[0][5:]) if settings else OWN_TEMPERATURE[corner]
            found[(corner, temperature)] = float(line["value"])
    if not found:
        raise SystemExit(f"{run}: no values of row {row}")
    return found


def model_access(run):
    """The model's access time of each corner, from the model bench's log."""
    found = {}
    for corner in CORNERS:
        for folder in sorted((run / "spec" / "model").glob(f"{corner}*")):
            text = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
            match = re.search(r"^access_ns = ([-+0-9.eE]+)$", text, re.M)
            temperature = re.search(r"temp_(-?\d+)", folder.name)
            if match:
                found[(corner, int(temperature.group(1)) if temperature else OWN_TEMPERATURE[corner])] = float(match.group(1))
    return found


def access_plot(run, out):
    transistor = values(run, "access")
    model = model_access(run)
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        points = sorted((temperature, value) for (name, temperature), value in transistor.items() if name == corner)
        line, = axes.plot(*zip(*points), "o-", label=corner)
        modelled = sorted((temperature, value) for (name, temperature), value in model.items() if name == corner)
        if modelled:
            axes.plot(*zip(*modelled), "x", color=line.get_color(), markersize=9)
    axes.axhline(3.0, color="black", linewidth=0.8, linestyle="--")
    axes.text(84, 2.93, "limit 3.0 ns", va="top", ha="right", fontsize=8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("CLK to Q (ns)")
    axes.set_title("Read access time: transistors (o, extracted column), model (x)", fontsize=9)
    axes.set_ylim(0.8, 3.2)
    axes.legend(fontsize=7, ncol=5, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def split_plot(run, out, corner="sf", temperature=85):
    waves = read_wrdata(run / "spec" / "read" / f"{corner}_temp_{temperature}" / "read.dat")
    t = waves.time
    vdd = float(np.median(waves["vdd"]))
    rises = clock_rises(waves, vdd, len(READ_CYCLES), SETTLING)
    cycle = READ_CYCLES.index(("read", 15))
    start = rises[cycle]
    window = (t > start - 0.2e-9) & (t < start + 2.6e-9)
    time = (t[window] - start) * 1e9
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time, waves["xdut.bl0"][window], label="BL0")
    axes.plot(time, waves["xdut.blb0"][window], label="BLB0")
    axes.plot(time, waves["xdut.wl15"][window], label="WL15", linewidth=0.8)
    axes.plot(time, waves["xdut.sae"][window], label="SAE", linewidth=0.8)
    sae = measure.crossings(t, waves["xdut.sae"], vdd / 2, rising=True)
    sae = sae[sae > start][0]
    split = abs(measure.value_at(t, waves["xdut.bl0"], sae) - measure.value_at(t, waves["xdut.blb0"], sae))
    axes.axvline((sae - start) * 1e9, color="gray", linewidth=0.6)
    axes.text((sae - start) * 1e9 + 0.03, 0.15, f"split at SAE {split * 1e3:.0f} mV", fontsize=8)
    axes.set_xlabel("time after CLK rises (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of word 15, column 0, {corner} {temperature} C (extracted column)", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def butterfly_plot(run, out, corner="fast", temperature=85):
    folders = sorted((run / "spec" / "snm").glob(f"{corner}_temp_{temperature}_sample_*"))
    if not folders:
        raise SystemExit(f"{run}: no noise-margin samples at {corner} {temperature} C")
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    for folder in folders:
        waves = read_wrdata(folder / "snm.dat")
        sweep = waves["in"]
        axes.plot(sweep, waves["outa"], color="tab:blue", linewidth=0.5, alpha=0.5)
        axes.plot(waves["outb"], sweep, color="tab:red", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterflies, {corner} {temperature} C,\n{len(folders)} mismatch samples (schematic)", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def timing_plot(run, out, corner="typical"):
    waves = read_wrdata(run / "spec" / "read" / corner / "read.dat")
    t = waves.time
    vdd = float(np.median(waves["vdd"]))
    rises = clock_rises(waves, vdd, len(READ_CYCLES), SETTLING)
    window = t > rises[0] - 0.5e-9
    time = t[window] * 1e9
    traces = [("CLK", "clk"), ("A0", "a0"), ("CEN", "cen"), ("WEN", "wen"), ("D0", "d0"), ("BWEN1", "bwen1"),
              ("WL0", "xdut.wl0"), ("WL15", "xdut.wl15"), ("SAE", "xdut.sae"), ("Q0", "q0")]
    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    for index, (label, name) in enumerate(traces):
        level = len(traces) - 1 - index
        axes.plot(time, level * 1.6 + waves[name][window], linewidth=0.9)
        axes.text(time[0] - 0.3, level * 1.6 + 0.4, label, ha="right", fontsize=8)
    masked = {cycle for cycle, _ in MASKED_WRITES}
    for cycle, (operation, word) in enumerate(READ_CYCLES):
        label = f"masked {operation} {word}" if cycle in masked else f"{operation} {word}"
        axes.text((rises[cycle] + 1.0e-9) * 1e9, len(traces) * 1.6 - 0.1, label, ha="center", fontsize=6)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    axes.set_title("Read bench at typical, extracted column", fontsize=8)
    axes.set_xlim(time[0] - 1.5, time[-1])
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nutsa"
    access_plot(run, ROOT / "doc" / "access.png")
    split_plot(run, ROOT / "doc" / "split.png")
    butterfly_plot(run, ROOT / "doc" / "butterfly.png")
    timing_plot(run, ROOT / "doc" / "timing.png")


if __name__ == "__main__":
    main()
