import os
import re
import subprocess
import sys
from pathlib import Path

from . import model
from .post import report
from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "nutsa_model.sv", ROOT / "rtl" / "nutsa_bist.sv", ROOT / "tests" / "bist" / "nutsa_bist_tb.sv"]
FIELDS = ("failures", "violations", "unknown_outputs", "enabled_cycles", "words_tested", "done_cycle", "caught",
          "fail_address")
RESULT = re.compile(r"bist case=(\w+)((?: \w+=-?\d+)+)")

# the bench's settings of each run
CASES = {
    "clean": {},
    "reset": {"unknown_reset_edges": 2},
    "zero_delay": {"nutsa_zero_delay": None},
    "stuck0_word15": {"stuck_word": 15, "stuck_bit": 5, "stuck_value": 0},
    "stuck1_word15": {"stuck_word": 15, "stuck_bit": 10, "stuck_value": 1},
    "stuck0_word0": {"stuck_word": 0, "stuck_bit": 0, "stuck_value": 0},
    "stuck1_word0": {"stuck_word": 0, "stuck_bit": 15, "stuck_value": 1},
    "flip_checkerboard_word7": {"flip_word": 7, "flip_write": 6, "flip_bit": 3},
    "flip_last_read": {"flip_word": 15, "flip_write": 10, "flip_bit": 12},
    "unknown_cell_word7": {"flip_word": 7, "flip_write": 6, "flip_bit": 9, "flip_unknown": 1},
    "first_failure": {"stuck_word": 15, "stuck_bit": 5, "stuck_value": 0, "flip_word": 7, "flip_write": 6, "flip_bit": 3},
}


def cell(fault, word, bit, level=0):
    """A fault of one cell, sensitised by the level that it reaches or is read at."""
    return {"fault": fault, "fault_word": word, "fault_bit": bit, "fault_value": level}


def coupling(word, bit, level, victim_word, victim_bit, victim_level):
    """The aggressor's change to level sets the victim to victim_level."""
    return {**cell("coupling", word, bit, level), "victim_word": victim_word, "victim_bit": victim_bit,
            "victim_value": victim_level}


# injected faults: type, bench settings, and the reason where the algorithm cannot catch the fault
FAULTS = {
    "transition_rise_word3": ("transition", cell("transition", 3, 4, 1)),
    "transition_fall_word12": ("transition", cell("transition", 12, 11, 0)),
    "inter_rise_sets0_up": ("coupling_inter", coupling(4, 2, 1, 9, 2, 0)),
    "inter_fall_sets1_up": ("coupling_inter", coupling(4, 7, 0, 11, 7, 1)),
    "inter_rise_sets1_down": ("coupling_inter", coupling(10, 0, 1, 2, 0, 1)),
    "inter_fall_sets0_down": ("coupling_inter", coupling(13, 15, 0, 6, 15, 0)),
    "inter_other_column": ("coupling_inter", coupling(1, 3, 1, 14, 8, 0)),
    # the aggressor of the first two is 0 in its word's checkerboard, which version 1's BIST missed
    "intra_fall_sets0_word6": ("coupling_intra", coupling(6, 4, 0, 6, 5, 0)),
    "intra_fall_sets0_word7": ("coupling_intra", coupling(7, 9, 0, 7, 8, 0)),
    "intra_fall_sets0_word2": ("coupling_intra", coupling(2, 13, 0, 2, 12, 0)),
    "intra_fall_sets1": ("coupling_intra", coupling(8, 0, 0, 8, 1, 1)),
    "intra_rise_sets0": ("coupling_intra", coupling(5, 10, 1, 5, 11, 0)),
    "intra_rise_sets1": ("coupling_intra", coupling(2, 3, 1, 2, 4, 1)),
    "intra_two_apart": ("coupling_intra", coupling(6, 2, 0, 6, 4, 0),
                        "every background sets bits of the same parity alike, so a falling aggressor never leaves "
                        "a victim two bits away at 1"),
    "decoder_also": ("decoder", {"fault": "decoder_also", "fault_word": 5, "victim_word": 10}),
    "decoder_moved": ("decoder", {"fault": "decoder_moved", "fault_word": 12, "victim_word": 3}),
    "destructive_read0": ("destructive_read", cell("destructive_read", 0, 0, 0)),
    "destructive_read1": ("destructive_read", cell("destructive_read", 15, 15, 1)),
    "deceptive_read0": ("deceptive_read", cell("deceptive_read", 7, 6, 0)),
    "deceptive_read1": ("deceptive_read", cell("deceptive_read", 9, 13, 1)),
    "masked_write_even": ("masked_write", cell("masked_write", 4, 2)),
    "masked_write_odd": ("masked_write", cell("masked_write", 11, 9)),
}
STUCK = ("stuck0_word15", "stuck1_word15", "stuck0_word0", "stuck1_word0")


class BenchError(Exception):
    pass


def compile_bench(folder):
    image = folder / "bist.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    trouble = [line for line in result.stderr.splitlines() if re.search(r"error|sorry", line, re.IGNORECASE)]
    if result.returncode or trouble or not image.exists():
        raise BenchError(f"iverilog failed (exit {result.returncode}): {'; '.join(trouble[:3]) or result.stderr.strip()[-300:]}")
    return image


def parse(name, text):
    """The figures of a run's one result line."""
    lines = [line for line in text.splitlines() if line.startswith("bist ")]
    if not lines:
        watchdog = any(line.startswith("watchdog:") for line in text.splitlines())
        raise BenchError(f"{name}: no result line" + (", the watchdog fired" if watchdog else ""))
    if len(lines) > 1:
        raise BenchError(f"{name}: {len(lines)} result lines")
    match = RESULT.fullmatch(lines[0].strip())
    if not match or match.group(1) != name:
        raise BenchError(f"{name}: garbled result line: {lines[0].strip()}")
    figures = dict(field.split("=") for field in match.group(2).split())
    if sorted(figures) != sorted(FIELDS):
        raise BenchError(f"{name}: result line has {', '.join(sorted(figures))}")
    return {field: int(value) for field, value in figures.items()}


def run_case(folder, image, name, settings, plusargs):
    arguments = [f"+case={name}"] + [f"+{key}" if value is None else f"+{key}={value}"
                                     for key, value in {**settings, **plusargs}.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{name}: vvp failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    for line in result.stdout.splitlines():
        if line.startswith("check failed:") or line.startswith("watchdog:"):
            print(line)
    return parse(name, result.stdout)


def fault_cases():
    """Each fault case's name, type, bench settings and the reason for a listed miss, or None."""
    cases = [(name, "stuck", CASES[name], None) for name in STUCK]
    for name, (kind, settings, *reason) in FAULTS.items():
        reason = reason[0] if reason else None
        cases.append((name, kind, settings | ({"listed_miss": 1} if reason else {}), reason))
    return cases


def run_benches(folder, plusargs):
    """Every case, one after another, with the model's parameters as plusargs."""
    image = compile_bench(folder)
    results = {name: run_case(folder, image, name, settings, plusargs) for name, settings in CASES.items()}
    faults = fault_cases()
    for name, _, settings, _ in faults:
        if name not in results:
            results[name] = run_case(folder, image, name, settings, plusargs)
    clean = results["clean"]
    figures = {
        "failures": sum(result["failures"] for result in results.values()),
        "unknown_outputs": results["reset"]["unknown_outputs"],
        "cycles": clean["done_cycle"],
        "enabled_cycles": clean["enabled_cycles"],
        "words_tested": clean["words_tested"],
        "model_violations": sum(result["violations"] for result in results.values()),
        "cases": len(results),
        "cases_failed": sum(result["failures"] > 0 for result in results.values()),
        "zero_delay_failures": results["zero_delay"]["failures"],
    }

    # caught faults by type; a listed miss is printed and fails nothing
    for kind in dict.fromkeys(kind for _, kind, _, _ in faults):
        names = [name for name, other, _, _ in faults if other == kind]
        figures[f"caught_{kind}"] = sum(results[name]["caught"] for name in names)
        figures[f"cases_{kind}"] = len(names)
    misses = [(name, reason) for name, _, _, reason in faults if not results[name]["caught"]]
    for name, reason in misses:
        print(f"miss: {name}: {reason or 'not a listed miss'}")
    for name, _, _, reason in faults:
        if reason and results[name]["caught"]:
            print(f"note: {name} is listed as a miss and was caught")
    figures["misses"] = len(misses)
    figures["listed_misses"] = sum(reason is not None for _, _, _, reason in faults)
    return figures


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters, _ = model.measure_parameters(folder.resolve(), model.environment())
        figures = run_benches(folder.resolve(), model.arguments(parameters))
    except (BenchError, model.BenchError, WaveError, OSError) as error:
        print(f"error: {error}")
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
