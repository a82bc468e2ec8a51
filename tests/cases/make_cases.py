"""Generator of the committed raw test cases in this folder: python3 tests/cases/make_cases.py."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import rawfile  # noqa: E402


def main():
    t = np.linspace(0, 1.3e-6, 401)
    vectors = {"time": t, "v(ifout)": 0.5 + 0.02 * np.sin(2 * np.pi * 2e6 * t), "v(vref)": np.full_like(t, 0.5),
               "v(rfport)": 0.003 * np.sin(2 * np.pi * 2.442e9 * t), "i(vdd)": np.full_like(t, -3e-3),
               "i(vddlo)": np.full_like(t, -1e-3)}
    whole = HERE / "conv_whole.raw"
    rawfile.write(whole, [("Transient Analysis", vectors)])
    blob = whole.read_bytes()
    (HERE / "conv_truncated.raw").write_bytes(blob[: len(blob) - 1000])
    whole.unlink()
    (HERE / "conv_garbled.raw").write_bytes(b"Title: test case\nPlotname: Transient Analysis\nFlags: real\nBinary:\n" + bytes(64))


if __name__ == "__main__":
    main()
