import numpy as np
import pytest

from autora import study
from autora.study import StudyError

import rawfile

DECK = """autora x: a bench
.include ports.inc
.param vdd=1.2
.option reltol=1e-3 klu
.control
set num_threads=1
option reltol=1e-3
tran 4p 182n 0 4p
option reltol=1e-4
.endc
.end
"""


def test_variant_sets_the_step_control_once(tmp_path):
    text = study.variant(DECK, "reltol=1e-4", folder=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "autora x: a bench"
    assert lines[1] == ".option reltol=1e-4"
    assert not [line for line in lines[2:] if "reltol" in line or "klu" in line]
    assert f".include {(tmp_path / 'ports.inc').resolve()}" in lines
    assert "tran 4p 182n 0 4p" in lines


def test_variant_replaces_the_tran_line():
    text = study.variant(DECK, "reltol=1e-4 klu", tran="tran 20p 600n 0 20p")
    assert "tran 20p 600n 0 20p" in text.splitlines() and "tran 4p 182n 0 4p" not in text


def test_variant_needs_a_title_and_a_tran_line():
    with pytest.raises(StudyError, match="title"):
        study.variant(".param vdd=1.2\n", "reltol=1e-4")
    with pytest.raises(StudyError, match="no tran line"):
        study.variant("autora x\n.end\n", "reltol=1e-4", tran="tran 20p 600n")


def test_unknown_bench_fails():
    with pytest.raises(StudyError, match="no study"):
        study.write("ref", "reltol=1e-4", ["nobench"])


def write_conv(folder, end):
    t = np.arange(0, end + 2.5e-12, 5e-12)
    vectors = {"time": t, "v(ifout)": 0.5 + 0.02 * np.sin(2 * np.pi * 2e6 * t) + 0.3 * np.exp(-t / 10e-9),
               "v(vref)": np.full_like(t, 0.49), "v(rfport)": 0.002 * np.sin(2 * np.pi * 2.442e9 * t),
               "i(vdd)": np.full_like(t, -2.5e-3), "i(vddlo)": np.full_like(t, -1.0e-3)}
    rawfile.write(folder / "conv.raw", [("Transient Analysis", vectors)])


def test_windows_cut_the_run_short(tmp_path):
    write_conv(tmp_path, 1.2e-6)
    rows = study.windows("conv", [tmp_path], [1.2e-6, 0.7e-6], vdd=1.2)
    assert [end for _, end, _ in rows] == [1.2e-6, 0.7e-6]
    for _, _, figures in rows:
        assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    # a window that reaches into the exponential's first 100 ns is not settled
    with pytest.raises(Exception, match="not settled|no tone"):
        study.windows("conv", [tmp_path], [0.52e-6], vdd=1.2)


def test_windows_past_the_run_fail(tmp_path):
    write_conv(tmp_path, 0.8e-6)
    with pytest.raises(StudyError, match="before"):
        study.windows("conv", [tmp_path], [1.0e-6], vdd=1.2)


def test_windows_restore_the_constants(tmp_path):
    write_conv(tmp_path, 1.2e-6)
    before = study.measure.FIT_PERIODS
    study.windows("conv", [tmp_path], [1.2e-6], settings=[("FIT_PERIODS", "2")], vdd=1.2)
    assert study.measure.FIT_PERIODS == before
    with pytest.raises(StudyError, match="has no"):
        study.windows("conv", [tmp_path], [1.2e-6], settings=[("NO_SUCH_CONSTANT", "2")], vdd=1.2)
