"""Reader for ngspice raw files, binary or ASCII, with every plot that the file holds."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The raw file is missing, truncated or not understood."""


@dataclass
class Plot:
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot '{self.name}' has no vector {name} (has {', '.join(self.names)})")
        return self.data[key]


def read(path):
    """Every plot in the file, in order. Fails on a short file, a bad header or a count that does not add up."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, at = [], 0
    while at < len(blob):
        if not blob[at:].strip():
            break
        plot, at = _plot(blob, at, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: holds no plot")
    return plots


def _plot(blob, at, path):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            raise RawError(f"{path}: header cut off")
        line = blob[at:end].decode("latin-1").rstrip("\r")
        at = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "-1"))
            if count < 1:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", at)
                if end < 0:
                    raise RawError(f"{path}: variable list cut off")
                words = blob[at:end].decode("latin-1").split()
                at = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: unreadable variable line '{' '.join(words)}'")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            mode = line[:-1]
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    points = int(header.get("no. points", "-1"))
    if points < 0:
        raise RawError(f"{path}: no point count")
    is_complex = "complex" in header.get("flags", "")
    plot = Plot(header.get("plotname", "?"), is_complex, names)
    width = len(names) * (2 if is_complex else 1)
    if mode == "Binary":
        size = points * width * 8
        if at + size > len(blob):
            raise RawError(f"{path}: plot '{plot.name}' is truncated ({len(blob) - at} of {size} data bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * width, offset=at).reshape(points, width)
        at += size
    else:
        values, at = _ascii(blob, at, points, len(names), is_complex, path)
    for column, name in enumerate(names):
        plot.data[name] = values[:, 2 * column] + 1j * values[:, 2 * column + 1] if is_complex else values[:, column].copy()
    return plot, at


NUMBER = re.compile(rb"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _ascii(blob, at, points, count, is_complex, path):
    rows = np.empty((points, count * (2 if is_complex else 1)))
    lines = blob[at:].split(b"\n")
    used = 0
    for point in range(points):
        for column in range(count):
            while used < len(lines) and not lines[used].strip():
                used += 1
            if used >= len(lines):
                raise RawError(f"{path}: ASCII data cut off at point {point}")
            words = lines[used].split()
            used += 1
            text = words[-1]
            if column == 0 and len(words) < 2:
                raise RawError(f"{path}: point {point} has no index")
            parts = text.split(b",") if is_complex else [text]
            if not all(NUMBER.fullmatch(part) for part in parts) or len(parts) != (2 if is_complex else 1):
                raise RawError(f"{path}: unreadable value '{text.decode('latin-1')}' at point {point}")
            rows[point, column * len(parts):(column + 1) * len(parts)] = [float(part) for part in parts]
    consumed = sum(len(line) + 1 for line in lines[:used])
    return rows, at + consumed


def write(path, plots, title="autora"):
    """plots: [(plotname, {vector: array})], the first vector being the scale. Writes every plot to one binary file."""
    with open(path, "wb") as stream:
        for name, vectors in plots:
            arrays = [np.asarray(value) for value in vectors.values()]
            is_complex = any(np.iscomplexobj(array) for array in arrays)
            points = len(arrays[0])
            lines = [f"Title: {title}", "Date: none", f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
                     f"No. Variables: {len(arrays)}", f"No. Points: {points}", "Variables:"]
            lines += [f"\t{index}\t{key}\tvoltage" for index, key in enumerate(vectors)]
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            if is_complex:
                table = np.empty((points, 2 * len(arrays)))
                for column, array in enumerate(arrays):
                    table[:, 2 * column] = np.real(array)
                    table[:, 2 * column + 1] = np.imag(array)
            else:
                table = np.column_stack(arrays).astype(float)
            stream.write(table.astype("<f8").tobytes())
