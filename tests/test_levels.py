import numpy as np
import pytest

from autora import measure, raw
from autora.measure import MeasureError

import rawfile

F_LO = measure.F_LO
VDD = 1.2


def test_lo_swing_of_a_known_wave():
    t = np.arange(0, 50e-9, 2e-12)
    y = 0.3 * np.sin(2 * np.pi * F_LO * t)
    assert measure.lo_swing(t, y, 10e-9, 50) == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("weak", [12, 61])
def test_lo_swing_takes_the_weakest_period_wherever_it_lies(weak):
    t = np.arange(0, 50e-9, 2e-12)
    period = np.floor((t - 10e-9) * F_LO)
    y = np.where(period == weak, 0.2, 0.6) * np.sin(2 * np.pi * F_LO * t)
    assert measure.lo_swing(t, y, 10e-9, 80) == pytest.approx(0.4, rel=1e-2)


def test_lo_swing_needs_points_in_every_period():
    t = np.arange(0, 50e-9, 100e-12)
    with pytest.raises(MeasureError, match="too few"):
        measure.lo_swing(t, np.sin(2 * np.pi * F_LO * t), 10e-9, 50)


def write_lo_only(folder, loa=VDD, lob=VDD, dies_at=None):
    t = np.arange(0, 200e-9, 4e-12)
    alive = np.ones_like(t) if dies_at is None else (t < dies_at).astype(float)
    wave = 0.5 * np.tanh(4 * np.sin(2 * np.pi * F_LO * t)) * alive
    vectors = {"time": t, "v(rfport)": 0.002 * np.sin(2 * np.pi * F_LO * t), "v(ifout)": np.full_like(t, 0.51),
               "v(vref)": np.full_like(t, 0.5), "v(xdut.loa)": VDD / 2 + loa * wave, "v(xdut.lob)": VDD / 2 - lob * wave}
    rawfile.write(folder / "lo_only.raw", [("Transient Analysis", vectors)])


def test_full_lo_swing_passes(tmp_path):
    write_lo_only(tmp_path)
    figures = measure.lo_only(tmp_path, VDD)
    assert figures["loa_swing_v"] == pytest.approx(VDD, rel=0.01)
    assert figures["lob_swing_v"] == pytest.approx(VDD, rel=0.01)
    assert figures["if_offset_mv"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("loa, lob, phase", [(0.5, 1.2, "LOA"), (1.2, 0.5, "LOB"), (0.9, 1.2, "LOA"), (0.5, 0.5, "LOA")])
def test_weak_lo_phase_fails(tmp_path, loa, lob, phase):
    write_lo_only(tmp_path, loa, lob)
    with pytest.raises(MeasureError, match=f"{phase} swings only"):
        measure.lo_only(tmp_path, VDD)


def test_lo_that_dies_late_in_the_run_fails(tmp_path):
    write_lo_only(tmp_path, dies_at=180e-9)
    with pytest.raises(MeasureError, match="not switched"):
        measure.lo_only(tmp_path, VDD)


def test_lo_swing_is_judged_against_this_corners_supply(tmp_path):
    write_lo_only(tmp_path, loa=1.0, lob=1.0)
    assert measure.lo_only(tmp_path, 1.08)["loa_swing_v"] == pytest.approx(1.0, rel=0.01)
    with pytest.raises(MeasureError, match="under 80%"):
        measure.lo_only(tmp_path, 1.32)


def test_lo_only_without_lob_fails(tmp_path):
    write_lo_only(tmp_path)
    plot = raw.read(tmp_path / "lo_only.raw")[0]
    vectors = {name: plot[name] for name in plot.names if name != "v(xdut.lob)"}
    rawfile.write(tmp_path / "lo_only.raw", [("Transient Analysis", vectors)])
    with pytest.raises(raw.RawError, match="no vector"):
        measure.lo_only(tmp_path, VDD)
