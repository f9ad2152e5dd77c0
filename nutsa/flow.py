import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .post import report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "nutsa_bist.sdc"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
DESIGN, PLATFORM = "nutsa_bist", "ihp-sg13g2"


class FlowError(Exception):
    pass


def orfs(work, rtl, *targets, log=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"VERILOG_FILES={rtl}", *targets]
    # the flow leaves scratch files in its working folder, so it runs in ours
    if log is None:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if result.returncode:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()[-400:]}")
        return result.stdout
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make {' '.join(targets)} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))
    return None


def library_files(work, rtl):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    text = orfs(work, rtl, *(f"print-{name}" for name in names))
    files = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: (.*)$", text, re.MULTILINE)
        if not match or not match.group(1).split():
            raise FlowError(f"the flow names no {name}")
        files[corner] = match.group(1).split()
    return files


def route_drc_count(reports, logs):
    """Violations left by the detailed router, as its last iteration counts them and its report lists them."""
    log = logs / "5_2_route.log"
    if not log.exists():
        raise FlowError(f"{log} is missing")
    totals = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not totals:
        raise FlowError(f"{log} gives no violation count")
    total = int(totals[-1])
    drc = reports / "5_route_drc.rpt"
    listed = drc.read_text(errors="replace").count("violation type:") if drc.exists() else 0
    if listed != total:
        raise FlowError(f"the detailed router's log counts {total} violations and {drc} lists {listed}")
    return total


def unannotated(text):
    """Driver pins that the SPEF leaves without parasitics, less the clock tree's dummy loads, whose outputs are open."""
    if "unannotated drivers" not in text:
        raise FlowError("the parasitic annotation report is empty")
    pins = [line.strip() for line in text.splitlines() if line.startswith(" ")]
    return [pin for pin in pins if not re.fullmatch(r"clkload\d+/\w+", pin)]


def time_corner(work, results, corner, liberty, layout):
    prefix = work / f"sta_{corner}"
    log = prefix.with_suffix(".log")
    environment = os.environ | {
        "STA_LIBERTY": " ".join(liberty), "STA_ODB": str(results / "6_final.odb"), "STA_SDC": str(SDC),
        "STA_SPEF": str(results / "6_final.spef"), "STA_PREFIX": str(prefix), "STA_LAYOUT": "1" if layout else "0"}
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA)], cwd=work, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode or re.search(r"^(\[ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see {log}")
    figures = {name: float(value) for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.MULTILINE)}
    needed = ["clock_latency", "setup_slack", "hold_slack", "slew_violations", "capacitance_violations",
              "fanout_violations"]
    if layout:
        needed += ["antenna_nets", "cells", "cell_area", "core_area"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"timing at {corner} printed no {', '.join(missing)}, see {log}")

    reports = {}
    for name in ("checks", "annotation"):
        path = Path(f"{prefix}_{name}.txt")
        if not path.exists():
            raise FlowError(f"timing at {corner} wrote no {path.name}")
        reports[name] = path.read_text(errors="replace").strip()
    # an unconstrained endpoint would leave its path out of the slack
    if reports["checks"]:
        raise FlowError(f"constraint check at {corner}:\n{reports['checks']}")
    bare = unannotated(reports["annotation"])
    if bare:
        raise FlowError(f"6_final.spef leaves {len(bare)} drivers without parasitics at {corner}: {', '.join(bare[:5])}")
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e6:
            raise FlowError(f"timing at {corner} found no {name.split('_')[0]} path")
    return figures


def main():
    parser = argparse.ArgumentParser(description="the BIST through the kit's OpenROAD flow, timed at slow and fast")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "nutsa_bist.sv")
    arguments = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    # make would keep an earlier run's stages, so each run starts empty
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for path in [*work.glob("sta_*"), work / "flow.log"]:
        path.unlink(missing_ok=True)
    rtl = arguments.rtl.resolve()

    try:
        if not rtl.exists():
            raise FlowError(f"{rtl} is missing")
        liberty = library_files(work, rtl)
        orfs(work, rtl, "finish", log=work / "flow.log")

        results = work / "results" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
            if not (results / name).exists():
                raise FlowError(f"the flow wrote no {name}")
        drc = route_drc_count(work / "reports" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base")

        timing = {corner: time_corner(work, results, corner, liberty[corner], corner == CORNERS[0]) for corner in CORNERS}
    except FlowError as error:
        print(f"error: {error}")
        return 1

    layout = timing[CORNERS[0]]
    limits = ("slew_violations", "capacitance_violations", "fanout_violations")
    electrical = {corner: int(sum(values[name] for name in limits)) for corner, values in timing.items()}
    figures = {
        "violations": drc + int(layout["antenna_nets"]) + sum(electrical.values()),
        "setup_slack_ns": min(values["setup_slack"] for values in timing.values()),
        "hold_slack_ns": min(values["hold_slack"] for values in timing.values()),
        "route_drc": drc,
        "antenna_nets": int(layout["antenna_nets"]),
    }
    for corner, values in timing.items():
        figures |= {f"setup_slack_{corner}_ns": values["setup_slack"], f"hold_slack_{corner}_ns": values["hold_slack"],
                    f"clock_latency_{corner}_ns": values["clock_latency"], f"electrical_{corner}": electrical[corner]}
    figures |= {"cells": int(layout["cells"]), "cell_area_um2": layout["cell_area"], "core_area_um2": layout["core_area"]}
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
