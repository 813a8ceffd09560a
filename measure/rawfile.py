"""Reader for ngspice binary raw files."""

from dataclasses import dataclass, field

import numpy as np


class RawError(ValueError):
    """The file is not a complete ngspice raw file."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: np.ndarray  # one column per vector
    units: list = field(default_factory=list)

    def __getitem__(self, name):
        # ngspice writes a vector made by let as v(name) when its type is voltage
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            for index, vector in enumerate(self.names):
                if vector.lower() == key:
                    return self.data[:, index]
        raise KeyError(f"no vector {name!r} in plot {self.name!r}; it holds {', '.join(self.names)}")

    def __contains__(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True


def _header(blob, offset):
    """Header lines up to 'Binary:' or 'Values:', and the offset just past that line."""
    fields, variables = {}, []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError("the header ends before its data section")
        line = blob[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, variables, line.split(":")[0], offset
        if line.startswith("\t") or line.startswith(" "):
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                variables.append((words[1], words[2]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Every plot in the file, in order. A truncated or garbled file raises RawError."""
    with open(path, "rb") as stream:
        blob = stream.read()
    if not blob:
        raise RawError(f"{path} is empty")
    plots, offset = [], 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        fields, variables, kind, offset = _header(blob, offset)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: the header lacks the variable or point count") from None
        if count != len(variables) or count == 0:
            raise RawError(f"{path}: the header announces {count} variables and lists {len(variables)}")
        is_complex = "complex" in fields.get("flags", "").lower()
        width = 2 if is_complex else 1
        if kind != "Binary":
            raise RawError(f"{path} is an ASCII raw file; write it with filetype=binary")
        size = points * count * width * 8
        if offset + size > len(blob):
            raise RawError(f"{path} is truncated: {len(blob) - offset} of {size} data bytes")
        flat = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=offset)
        offset += size
        if not np.all(np.isfinite(flat)):
            raise RawError(f"{path} holds values that are not finite")
        if is_complex:
            table = flat.reshape(points, count, 2)
            data = table[:, :, 0] + 1j * table[:, :, 1]
        else:
            data = flat.reshape(points, count)
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), is_complex,
                          [name for name, _ in variables], data, [unit for _, unit in variables]))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def last(path, name=None):
    """The last plot, or the last one whose name contains the given text."""
    plots = read(path)
    chosen = [plot for plot in plots if name is None or name.lower() in plot.name.lower()]
    if not chosen:
        raise RawError(f"{path} holds no plot named like {name!r}")
    return chosen[-1]
