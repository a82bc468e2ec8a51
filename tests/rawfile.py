"""Writes ngspice-style binary raw files for the measurement tests."""

from autora import raw


def write(path, plots):
    """plots: [(plotname, {vector: array})], the first vector being the scale. Appends every plot to one file."""
    raw.write(path, plots, title="test case")
