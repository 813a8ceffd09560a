"""Reader of the real-number model's output file, as a transient plot."""

from pathlib import Path

import numpy as np

from measure.rawfile import Plot, RawError

TITLE = "tansy-model-output"
COLUMNS = ("time", "vrf", "vif", "vd1", "vd2", "vifp", "vifn")


def parse(text, path="model output"):
    """The plot held in the text of a model output file. A truncated or garbled file raises RawError."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != TITLE:
        raise RawError(f"{path} does not begin with '{TITLE}'")
    if len(lines) < 3 or lines[1].split() != ["columns", *COLUMNS]:
        raise RawError(f"{path}: the second line must be 'columns {' '.join(COLUMNS)}'")
    last = lines[-1].split()
    if len(last) != 2 or last[0] != "end":
        raise RawError(f"{path} is truncated: its last line is not 'end ROWS'")
    try:
        count = int(last[1])
    except ValueError:
        raise RawError(f"{path}: the row count '{last[1]}' is not a whole number") from None
    rows = lines[2:-1]
    if len(rows) != count:
        raise RawError(f"{path} announces {count} rows and holds {len(rows)}")
    if count < 2:
        raise RawError(f"{path} holds fewer than two rows")
    words = [row.split() for row in rows]
    for number, row in enumerate(words, start=3):
        if len(row) != len(COLUMNS):
            raise RawError(f"{path} line {number} holds {len(row)} values, not {len(COLUMNS)}")
    try:
        data = np.array(words, dtype=float)
    except ValueError:
        raise RawError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path} holds values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise RawError(f"{path}: time does not rise from row to row")
    return Plot(TITLE, "transient", False, list(COLUMNS), data, ["time"] + ["voltage"] * (len(COLUMNS) - 1))


def read(path):
    return parse(Path(path).read_bytes().decode("latin-1"), path)

