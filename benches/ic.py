#!/usr/bin/env python3
"""Types out the .ic files that set every bitcell and output latch of the macro before a run.

The bitcells' nodes carry the extracted column's flat names (xr0_q), which the macro's decks reach because the
sign-off configuration simulates the extracted column; signoff renames probes in the column itself, not through the
macro's own subcircuit, so a --schematic run of these decks finds no such node."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nutsa.pattern import WORDS, checkerboard, inverse
from nutsa.post import BITS, READ_WORD, cell_node


def state(name, cell, q_out):
    """cell(word, bit) gives each stored bit, q_out(bit) each output latch."""
    lines = [f"* {name}, typed out by benches/ic.py"]
    for bit in range(BITS):
        for word in range(WORDS):
            value = cell(word, bit)
            lines.append(f".ic v({cell_node(bit, word, 'q', '_')})={{{value}*vdd}} "
                         f"v({cell_node(bit, word, 'qb', '_')})={{{1 - value}*vdd}}")
    for bit in range(BITS):
        value = q_out(bit)
        lines.append(f".ic v(xdut.xq{bit}.qi)={{{value}*vdd}} v(xdut.xq{bit}.qn)={{{1 - value}*vdd}}")
    return "\n".join(lines) + "\n"


def sense_nodes():
    """The bitlines and sense outputs precharged, and the sense amplifiers' inner nodes, which have no reset, at about
    the level that they leak to with SAE low."""
    lines = ["* sense, typed out by benches/ic.py"]
    for bit in range(BITS):
        outer = [f"v(xdut.{node}{bit})={{vdd}}" for node in ("bl", "blb", "so", "sob")]
        inner = [f"v(xdut.xcol{bit}.xsa_{node})={{vdd-0.07}}" for node in ("xl", "xr", "tail")]
        lines.append(" ".join([".ic"] + outer + inner))
    return "\n".join(lines) + "\n"


def stored(image):
    return lambda word, bit: image(word) >> bit & 1


STATES = {
    # read bench: the first read of each word moves every Q bit
    "read": (stored(checkerboard), lambda bit: 1 - (READ_WORD >> bit & 1)),
    # pattern halves: each write flips every cell
    "inverse": (stored(inverse), lambda bit: 0),
    "checker": (stored(checkerboard), lambda bit: 0),
}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent / "ic")
    for name, (cell, q_out) in STATES.items():
        (folder / f"{name}.ic").write_text(state(name, cell, q_out))
    (folder / "sense.ic").write_text(sense_nodes())
