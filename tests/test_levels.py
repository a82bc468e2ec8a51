import math

import numpy as np
import pytest

from autora import measure, raw
from autora.measure import MeasureError

import rawfile

F_LO = measure.F_LO
VDD = 1.2
VREF = 0.51
VBN = 0.99
VBP = 0.023
ITIA_NODE = 0.763


def rise(t, level, tau):
    return level * (1 - np.exp(-t / tau))


def diode_level(current):
    """Gate level of the TIA's bias diode, or of a replica of it, at a current: a stand-in law through ITIA_NODE at 20.2 uA."""
    return ITIA_NODE - 0.06 * math.log(current / 20.2e-6)


def ramp_run(scale=1.0, **changes):
    """A supply ramp that settles correctly: VREF is slowest, within 1% after scale * 1 us * ln(100)."""
    t = np.linspace(0, 10e-6, 10001)
    vectors = {"time": t, "v(vdd)": np.minimum(t / 1e-6, 1) * VDD, "v(vref)": rise(t, VREF, scale * 1e-6),
               "v(ifout)": rise(t, VREF + 0.005, scale * 1e-6), "v(xdut.vbna)": rise(t, VBN, scale * 0.5e-6),
               "v(xdut.vbnb)": rise(t, VBN, scale * 0.5e-6), "v(xdut.vbpa)": rise(t, VBP, scale * 0.2e-6),
               "v(xdut.vbpb)": rise(t, VBP, scale * 0.2e-6), "v(xdut.itia)": rise(t, ITIA_NODE, scale * 0.1e-6)}
    vectors.update({name: rise(t, diode_level(current), 0.1e-6) for name, current in measure.ITIA_REPLICAS.items()})
    vectors.update(changes)
    return {name: value for name, value in vectors.items() if value is not None}


def square(t, start=measure.LO_START, swing=VDD):
    on = t > start
    return np.where(on, 0.5 * swing * np.tanh(4 * np.sin(2 * np.pi * F_LO * (t - start))), 0.0)


def gate_swing(t, start=measure.LO_START):
    return np.where(t > start, 0.58 * np.sin(2 * np.pi * F_LO * (t - start)), 0.0)


def lo_run(loa_swing=VDD, lob_swing=VDD, dip_n=0.017, dip_p=0.008, **changes):
    """The LO starts at LO_START: the nMOS gates dip 17 mV (tau 20 ns), the pMOS gates 8 mV (tau 40 ns).

    The nMOS gates settle within 1% (9.9 mV) after 20 ns * ln(17 / 9.9); the pMOS gates within the 1 mV floor after
    40 ns * ln(8), which is the LO-start figure.
    """
    t = np.arange(0, 300e-9, 4e-12)
    after = np.clip(t - measure.LO_START, 0, None)
    on = t > measure.LO_START
    dip_a = np.where(on, np.exp(-after / 20e-9), 0.0)
    dip_b = np.where(on, np.exp(-after / 40e-9), 0.0)
    vectors = {"time": t, "v(ifout)": np.full_like(t, VREF + 0.004), "v(vref)": np.full_like(t, VREF),
               "v(xdut.loa)": VDD / 2 + square(t, swing=loa_swing), "v(xdut.lob)": VDD / 2 - square(t, swing=lob_swing),
               "v(xdut.xquad.gna1)": VBN - dip_n * dip_a + gate_swing(t),
               "v(xdut.xquad.gnb1)": VBN - dip_n * dip_a - gate_swing(t),
               "v(xdut.xquad.gpa1)": VBP - dip_p * dip_b - gate_swing(t),
               "v(xdut.xquad.gpb1)": VBP - dip_p * dip_b + gate_swing(t)}
    vectors.update(changes)
    return {name: value for name, value in vectors.items() if value is not None}


def write_startup(folder, ramp=None, lo=None):
    rawfile.write(folder / "startup.raw", [("Transient Analysis", ramp or ramp_run()),
                                           ("Transient Analysis", lo or lo_run())])


def test_correct_start_passes_with_its_settle_times(tmp_path):
    write_startup(tmp_path)
    figures = measure.startup(tmp_path, VDD)
    assert figures["ramp_settle_us"] == pytest.approx(math.log(100), rel=0.01)
    assert figures["lo_settle_us"] == pytest.approx(0.040 * math.log(8), rel=0.02)
    assert figures["settle_us"] == figures["ramp_settle_us"]
    assert figures["itia_ua"] == pytest.approx(20.2, rel=1e-3)
    assert figures["loa_swing_v"] == pytest.approx(VDD, rel=0.01)


def test_slower_lo_start_is_the_figure(tmp_path):
    t = np.arange(0, 300e-9, 4e-12)
    slow = np.where(t > measure.LO_START, np.exp(-np.clip(t - measure.LO_START, 0, None) / 60e-9), 0.0)
    write_startup(tmp_path, ramp_run(scale=0.01), lo_run(**{"v(xdut.xquad.gpb1)": VBP - 0.008 * slow + gate_swing(t)}))
    figures = measure.startup(tmp_path, VDD)
    # the final level is the run's last 5%, where 60 ns has not quite died out
    last = t >= t[-1] - 0.05 * (t[-1] - measure.LO_START)
    left = 0.008 * np.mean(slow[last])
    assert figures["lo_settle_us"] == pytest.approx(0.060 * math.log(0.008 / (0.001 + left)), rel=0.01)
    assert figures["settle_us"] == figures["lo_settle_us"]


def test_everything_flat_at_zero_fails(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    flat = {name: np.zeros_like(t) for name in measure.RAMP_NODES}
    write_startup(tmp_path, ramp_run(**flat))
    with pytest.raises(MeasureError, match="outside its operating window"):
        measure.startup(tmp_path, VDD)


@pytest.mark.parametrize("node", ["v(vref)", "v(ifout)", "v(xdut.vbna)", "v(xdut.vbnb)", "v(xdut.itia)"])
def test_one_node_flat_at_zero_fails(tmp_path, node):
    t = np.linspace(0, 10e-6, 10001)
    write_startup(tmp_path, ramp_run(**{node: np.zeros_like(t)}))
    with pytest.raises(MeasureError, match="outside its operating window"):
        measure.startup(tmp_path, VDD)


@pytest.mark.parametrize("node", measure.RAMP_NODES)
def test_node_latched_to_the_supply_fails(tmp_path, node):
    ramp = ramp_run()
    ramp[node] = ramp["v(vdd)"].copy()
    write_startup(tmp_path, ramp)
    with pytest.raises(MeasureError, match="outside its operating window"):
        measure.startup(tmp_path, VDD)


@pytest.mark.parametrize("current", [23.7e-6, 16.5e-6, 10.1e-6, 40e-6])
def test_tia_bias_current_off_its_level_fails(tmp_path, current):
    t = np.linspace(0, 10e-6, 10001)
    write_startup(tmp_path, ramp_run(**{"v(xdut.itia)": rise(t, diode_level(current), 0.1e-6)}))
    with pytest.raises(MeasureError, match="bias current"):
        measure.startup(tmp_path, VDD)


def test_dead_diode_replicas_fail(tmp_path):
    t = np.linspace(0, 10e-6, 10001)
    write_startup(tmp_path, ramp_run(**{name: np.zeros_like(t) for name in measure.ITIA_REPLICAS}))
    with pytest.raises(MeasureError, match="do not rise"):
        measure.startup(tmp_path, VDD)


def test_replica_current_between_and_beyond_the_replicas():
    replicas = {10e-6: 0.40, 20e-6: 0.45, 30e-6: 0.48}
    assert measure.replica_current(0.425, replicas) == pytest.approx(15e-6)
    assert measure.replica_current(0.47, replicas) == pytest.approx(20e-6 + 10e-6 * 0.02 / 0.03)
    assert measure.replica_current(0.35, replicas) == pytest.approx(0.0, abs=1e-12)
    assert measure.replica_current(0.51, replicas) == pytest.approx(40e-6)


def test_supply_that_does_not_start_at_zero_fails(tmp_path):
    write_startup(tmp_path, ramp_run(**{"v(vdd)": np.full(10001, VDD)}))
    with pytest.raises(MeasureError, match="not from 0 V"):
        measure.startup(tmp_path, VDD)


@pytest.mark.parametrize("gate", list(measure.GATES))
def test_gate_off_its_bias_after_the_lo_start_fails(tmp_path, gate):
    lo = lo_run()
    lo[gate] = lo[gate] + 0.35
    write_startup(tmp_path, lo=lo)
    with pytest.raises(MeasureError, match="outside its operating window"):
        measure.startup(tmp_path, VDD)


def test_lo_start_that_moves_nothing_fails(tmp_path):
    write_startup(tmp_path, lo=lo_run(dip_n=0.0, dip_p=0.0))
    with pytest.raises(MeasureError, match="no settle time"):
        measure.startup(tmp_path, VDD)


def test_lo_that_never_starts_fails(tmp_path):
    write_startup(tmp_path, lo=lo_run(loa_swing=0.0, lob_swing=0.0))
    with pytest.raises(MeasureError, match="not switched"):
        measure.startup(tmp_path, VDD)


@pytest.mark.parametrize("plot, node", [("ramp", "v(xdut.vbnb)"), ("ramp", "v(itia_20u)"), ("ramp", "v(vdd)"),
                                        ("lo", "v(xdut.xquad.gpa1)"), ("lo", "v(xdut.lob)")])
def test_missing_vector_fails(tmp_path, plot, node):
    ramp, lo = ramp_run(), lo_run()
    del (ramp if plot == "ramp" else lo)[node]
    write_startup(tmp_path, ramp, lo)
    with pytest.raises(raw.RawError, match="no vector"):
        measure.startup(tmp_path, VDD)


def test_single_run_fails(tmp_path):
    rawfile.write(tmp_path / "startup.raw", [("Transient Analysis", ramp_run())])
    with pytest.raises(MeasureError, match="LO-start run"):
        measure.startup(tmp_path, VDD)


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
