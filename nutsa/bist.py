import os
import re
import subprocess
import sys
from pathlib import Path

from .post import report

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "nutsa_model.sv", ROOT / "rtl" / "nutsa_bist.sv", ROOT / "tests" / "bist" / "nutsa_bist_tb.sv"]
FIELDS = ("failures", "violations", "unknown_outputs", "enabled_cycles", "words_tested", "done_cycle")
RESULT = re.compile(r"bist case=(\w+)((?: \w+=-?\d+)+)")

# the bench's settings of each run
CASES = {
    "clean": {},
    "reset": {"unknown_reset_edges": 2},
    "stuck0_word15": {"stuck_word": 15, "stuck_bit": 5, "stuck_value": 0},
    "stuck1_word15": {"stuck_word": 15, "stuck_bit": 10, "stuck_value": 1},
    "stuck0_word0": {"stuck_word": 0, "stuck_bit": 0, "stuck_value": 0},
    "stuck1_word0": {"stuck_word": 0, "stuck_bit": 15, "stuck_value": 1},
    "flip_checkerboard_word7": {"flip_word": 7, "flip_write": 6, "flip_bit": 3},
    "flip_last_read": {"flip_word": 15, "flip_write": 7, "flip_bit": 12},
    "unknown_cell_word7": {"flip_word": 7, "flip_write": 6, "flip_bit": 9, "flip_unknown": 1},
    "first_failure": {"stuck_word": 15, "stuck_bit": 5, "stuck_value": 0, "flip_word": 7, "flip_write": 6, "flip_bit": 3},
}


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
    arguments = [f"+case={name}"] + [f"+{key}={value}" for key, value in {**settings, **plusargs}.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{name}: vvp failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    for line in result.stdout.splitlines():
        if line.startswith("check failed:") or line.startswith("watchdog:"):
            print(line)
    return parse(name, result.stdout)


def run_benches(folder, plusargs):
    """Every case, one after another, with the model's parameters as plusargs."""
    image = compile_bench(folder)
    results = {name: run_case(folder, image, name, settings, plusargs) for name, settings in CASES.items()}
    clean = results["clean"]
    return {
        "failures": sum(result["failures"] for result in results.values()),
        "unknown_outputs": results["reset"]["unknown_outputs"],
        "cycles": clean["done_cycle"],
        "enabled_cycles": clean["enabled_cycles"],
        "words_tested": clean["words_tested"],
        "model_violations": sum(result["violations"] for result in results.values()),
        "cases": len(results),
        "cases_failed": sum(result["failures"] > 0 for result in results.values()),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    # the model's parameters at the corner in hand come from the block benches; until they do, none are passed
    # and the model keeps its typical defaults
    plusargs = {}
    try:
        figures = run_benches(folder.resolve(), plusargs)
    except (BenchError, OSError) as error:
        print(f"error: {error}")
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
