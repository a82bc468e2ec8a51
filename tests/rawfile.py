"""Writes ngspice-style binary raw files for the measurement tests."""

import numpy as np


def write(path, plots):
    """plots: [(plotname, {vector: array})], the first vector being the scale. Appends every plot to one file."""
    with open(path, "wb") as stream:
        for name, vectors in plots:
            arrays = [np.asarray(value) for value in vectors.values()]
            is_complex = any(np.iscomplexobj(array) for array in arrays)
            points = len(arrays[0])
            lines = ["Title: test case", "Date: none", f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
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
