import difflib
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class Waves:
    def __init__(self, names, table, source="waves"):
        self.names = list(names)
        self.source = str(source)
        self._columns = np.ascontiguousarray(np.asarray(table, dtype=np.float64).T)
        self._index = {}
        for index, name in enumerate(self.names):
            key = name.lower()
            if key in self._index:
                raise WaveError(f"{self.source}: vector {name!r} appears twice in the header")
            self._index[key] = index

    @property
    def time(self):
        return self._columns[0]

    def __contains__(self, name):
        return str(name).lower() in self._index

    def __getitem__(self, name):
        index = self._index.get(str(name).lower())
        if index is None:
            raise WaveError(f"{self.source}: no vector {name!r} ({self._suggest(str(name))})")
        return self._columns[index]

    def __len__(self):
        return self._columns.shape[1]

    def _suggest(self, name):
        lowered = [known.lower() for known in self.names]
        close = difflib.get_close_matches(name.lower(), lowered, n=5, cutoff=0.6)
        if close:
            shown = [self.names[lowered.index(match)] for match in close]
            return "closest: " + ", ".join(shown)
        shown = self.names[:6]
        more = ", ..." if len(self.names) > len(shown) else ""
        return "available: " + ", ".join(shown) + more


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _parse_rows(path, names, rows):
    try:
        return np.array([fields for _, fields in rows], dtype=np.float64)
    except ValueError:
        pass

    # slow pass to name the bad field
    table = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        for column, field in enumerate(fields):
            try:
                table[row, column] = float(field)
            except ValueError:
                raise WaveError(
                    f"{path}:{number}: field {field!r} of {names[column]} is not a number"
                ) from None
    return table


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveError(f"{path}: cannot be read ({error.strerror or error})") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise WaveError(f"{path}: file is empty")

    names = lines[0][1]
    if all(_is_number(field) for field in names):
        raise WaveError(f"{path}: no header of vector names (wrdata needs 'set wr_vecnames')")

    rows = lines[1:]
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveError(
                f"{path}:{number}: row has {len(fields)} fields but the header names {len(names)}"
            )
    table = _parse_rows(path, names, rows)

    # finite values
    if table.size and not np.isfinite(table).all():
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise WaveError(
            f"{path}:{rows[row][0]}: {names[column]} is {table[row, column]}, not a finite number"
        )

    # time order
    # ngspice can print a breakpoint twice. A repeated time row is dropped and only a
    # step backward is an error.
    if table.shape[0]:
        step = np.diff(table[:, 0])
        if (step < 0).any():
            row = int(np.flatnonzero(step < 0)[0]) + 1
            raise WaveError(
                f"{path}:{rows[row][0]}: {names[0]} goes backward "
                f"from {table[row - 1, 0]:.9g} to {table[row, 0]:.9g}"
            )
        table = table[np.concatenate(([True], step > 0))]

    if table.shape[0] < 2:
        raise WaveError(f"{path}: {table.shape[0]} time points, at least 2 are needed")

    # wrdata all writes the scale again as a vector of its own
    repeats = [column for column in range(1, len(names))
               if names[column].lower() == names[0].lower() and np.array_equal(table[:, column], table[:, 0])]
    if repeats:
        kept = [column for column in range(len(names)) if column not in repeats]
        names, table = [names[column] for column in kept], table[:, kept]

    return Waves(names, table, source=path)
