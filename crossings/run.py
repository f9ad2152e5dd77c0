#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the supply, temperature and corner ranges."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

CONFIG = "crossings/nutsa.toml"
OUT = Path("build/crossings")
WORKERS = 2

# every point is given in full, because a row's own settings would otherwise add runs at its own temperatures
# and supplies
CROSSINGS = {
    "slow_cold": ("ss, wcs, -40 C, 1.14/1.30 V", "slow", -40, 1.14, 1.30),
    "fast_hot_low": ("ff, bcs, 85 C, 1.14/1.40 V", "fast", 85, 1.14, 1.40),
    "fs_hot_low": ("fs, bcs, 85 C, 1.14/1.40 V", "fs", 85, 1.14, 1.40),
    "ff_wcs": ("ff, wcs, 85 C, 1.26/1.40 V", "ff_wcs", 85, 1.26, 1.40),
    "fs_wcs": ("fs, wcs, -40 C, 1.26/1.40 V", "fs_wcs", -40, 1.26, 1.40),
    "ss_bcs": ("ss, bcs, -40 C, 1.14/1.30 V", "ss_bcs", -40, 1.14, 1.30),
}

# longest first, so that the two workers finish together
BENCHES = ["setup", "read", "standby", "offset", "weakwrite", "snm", "wm"]

# the offset deck holds the column alone with every wordline low, and signoff refuses a vdda that a deck never
# uses, so that bench keeps the corner's own VDDA, which equals the crossing's
NO_VDDA = {"offset"}


def command(bench, crossing):
    _, corner, temp, vdd, vdda = CROSSINGS[crossing]
    line = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner,
            "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]
    if bench not in NO_VDDA:
        line += ["--at", f"vdda={vdda:g}"]
    return line + ["--out", str(OUT / f"{bench}.{crossing}")]


def run(job):
    bench, crossing = job
    line = command(bench, crossing)
    with open(OUT / f"{bench}.{crossing}.log", "w") as log:
        log.write(" ".join(line) + "\n")
        log.flush()
        code = subprocess.run(line, stdout=log, stderr=subprocess.STDOUT).returncode
    return bench, crossing, code


def table_rows(bench, crossing):
    """The rows of the run's spec/table.md as signoff judged them: (row, worst, limit, status)."""
    table = OUT / f"{bench}.{crossing}" / "spec" / "table.md"
    if not table.exists():
        return [("no table", "", "", f"not judged, see {OUT}/{bench}.{crossing}.log")]
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            return [("table not read", "", "", f"unexpected line in {table}")]
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, f"{worst} {unit}".strip(), f"{limit} {unit}".strip(), status))
    return rows or [("empty table", "", "", f"not judged, see {table}")]


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def main(benches):
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        print(f"usage: crossings/run.py [{' '.join(BENCHES)}], not {' '.join(unknown)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, crossing) for bench in BENCHES if bench in (benches or BENCHES) for crossing in CROSSINGS]
    started = datetime.now(timezone.utc)
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))

    invocation = " ".join(["crossings/run.py", *benches])
    lines = [f"Crossing runs of `{invocation}`, started {started:%Y-%m-%d %H:%M} UTC on commit {commit}, "
             f"by `signoff sim {CONFIG} BENCH -j 1 --corner CORNER --at ...`, default seeds.", "",
             "| Bench | Crossing | Where | Row | Worst | Limit | Status | Exit |", "|---|---|---|---|---|---|---|---|"]
    for bench, crossing, code in results:
        for about, worst, limit, status in table_rows(bench, crossing):
            lines.append(f"| {bench} | {crossing} | {CROSSINGS[crossing][0]} | {about} | {worst} | {limit} | {status} "
                         f"| {code} |")
    failed = sum(1 for *_, code in results if code)
    lines += ["", f"{len(results)} runs, {failed} of them exited non-zero."]
    summary = OUT / "summary.md"
    summary.write_text("\n".join(lines) + "\n")
    print(summary.read_text())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
