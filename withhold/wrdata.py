"""ngspice wrdata reader."""

from __future__ import annotations

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file that is missing, cut short or garbled."""


def read(path: Path, columns: tuple[str, ...] = (), scale: str | None = None,
         least_rows: int = 1) -> dict[str, np.ndarray]:
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale, by lower-case name.

    The first column is the analysis scale (frequency, time or v-sweep), and it must rise from
    row to row. A complex vector is written as two columns under the same name, so a repeated
    name is refused: write its real and imaginary parts as real vectors instead."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"no file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise WrdataError(f"{path} is empty")
    if not text.endswith("\n"):
        raise WrdataError(f"{path} ends inside a line, so its last row may be cut")

    # Check the header
    rows = text.splitlines()
    names = [name.lower() for name in rows[0].split()]
    if scale is not None and (not names or names[0] != scale):
        raise WrdataError(f"{path}: the header does not begin with {scale} "
                          "(write it with 'set wr_vecnames')")
    if len(set(names)) != len(names):
        raise WrdataError(f"{path}: a column name repeats ({' '.join(names)}); write real "
                          "vectors only, under 'set wr_singlescale'")
    missing = [column for column in columns if column not in names[1:]]
    if missing:
        raise WrdataError(f"{path}: the header ({' '.join(names)}) has no column {', '.join(missing)}")

    # Read the rows
    values = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(names):
            raise WrdataError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise WrdataError(f"{path}:{number}: {row.strip()!r} is not a row of numbers") from None
    if len(values) < least_rows:
        raise WrdataError(f"{path} holds {len(values)} rows, too few to read")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        row = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise WrdataError(f"{path}:{row}: {names[0]} does not rise from the row before")
    return {name: table[:, index] for index, name in enumerate(names)}
