import math

import numpy as np
import pytest

import rawfile
from autora import lobuf, raw
from autora.measure import F_LO, MeasureError

STEP = 4e-12
END = 60e-9
VDD = 1.2
OMEGA = 2 * math.pi * F_LO


def trapezoid(t, rise, fall, low=0.0, high=VDD):
    """A 50 % LO-rate wave whose 0-100 % ramps take rise and fall."""
    period = 1 / F_LO
    phase = np.mod(t, period)
    flat = period / 2 - (rise + fall) / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < rise + flat, 1.0,
                             np.where(phase < rise + flat + fall, 1 - (phase - rise - flat) / fall, 0.0)))
    return low + (high - low) * wave


def legs(t, mean, first, delta=lobuf.DELTA):
    """Currents of the +delta and -delta copies for a conductance mean + first cos(wt), with LO feedthrough."""
    conductance = mean + first * np.cos(OMEGA * t)
    feedthrough = 3e-3 * np.sin(OMEGA * t + 0.4)
    return -conductance * delta + feedthrough, conductance * delta + feedthrough


def supply(freq, inductance=1e-9, resistance=0.2, capacitance=10e-12, parallel=300.0):
    """Impedance of a wire feeding a capacitor with a resistor across it."""
    s = 2j * math.pi * freq
    return 1 / (1 / (s * inductance + resistance) + s * capacitance + 1 / parallel)


def bench(tmp_path, full=(4e-3, 4e-3), weak=(3e-3, 2.8e-3), edges=None, swing=VDD, ripples=(10e-3, 4e-3),
          current=-2e-3, drop=(), off=(0.0, 0.0), rest=(VDD, 0.0), front=-0.5e-3):
    """A lobuf.raw with known conductances, gate edges (rise, fall) per gate, LO swing, ripple and supply current."""
    t = np.arange(0, END + STEP / 2, STEP)
    edges = edges or {gate: (70e-12, 60e-12) for gate in lobuf.GATES}
    vectors = {"time": t}
    for level, copies in ((full, ("xu0", "xd0")), (weak, ("xu3", "xd3"))):
        up, down = legs(t, *level)
        vectors[f"i(v.{copies[0]}.vpa)"], vectors[f"i(v.{copies[1]}.vpa)"] = up, down
    vectors["i(v.xu0.vsup)"] = np.full_like(t, current)
    vectors["i(v.xu0.vdda)"] = np.full_like(t, front)
    for copy, ripple in zip(("xu0", "xu3"), ripples):
        vectors[f"v({copy}.vddlo)"] = VDD + ripple / 2 * np.sin(2 * OMEGA * t)
    vectors["v(xu0.loa)"] = trapezoid(t, 60e-12, 60e-12, high=swing)
    vectors["v(xu0.lob)"] = trapezoid(t + 0.5 / F_LO, 60e-12, 60e-12, high=swing)
    for phase, level, held in zip("ab", off, rest):
        vectors[f"v(xoff.lo{phase})"] = held + level * (np.mod(t * 340e6, 1.0) < 0.5)
    for gate, (rise, fall) in edges.items():
        vectors[f"v(xu0.xquad.{gate})"] = trapezoid(t, rise, fall, low=-0.5, high=0.6)
    for name in drop:
        del vectors[name]
    freq = np.geomspace(10e6, 20e9, 500)
    sweep = {"frequency": freq.astype(complex), "v(xu0.vddlo)": supply(freq)}
    rawfile.write(tmp_path / "lobuf.raw", [("Transient Analysis", vectors), ("AC Analysis", sweep)])
    return tmp_path


def test_known_conductances_give_known_loss(tmp_path):
    results = lobuf.figures(bench(tmp_path), VDD)
    full = 4e-3 / (1 + lobuf.R_HALF * 4e-3)
    weak = 2.8e-3 / (1 + lobuf.R_HALF * 3e-3)
    assert results["conversion_full_ms"] == pytest.approx(full * 1e3, rel=1e-3)
    assert results["conversion_weak_ms"] == pytest.approx(weak * 1e3, rel=1e-3)
    assert results["gain_lost_db"] == pytest.approx(20 * math.log10(full / weak), abs=0.01)
    assert results["gain_lost_db"] == pytest.approx(2.17, abs=0.01)


def test_stronger_weak_lo_reads_a_gain(tmp_path):
    results = lobuf.figures(bench(tmp_path, full=(3e-3, 2.8e-3), weak=(4e-3, 4e-3)), VDD)
    assert results["gain_lost_db"] == pytest.approx(-2.17, abs=0.01)


def test_swapped_copies_fail(tmp_path):
    t = np.arange(0, END, STEP)
    up, down = legs(t, 4e-3, 4e-3)
    with pytest.raises(MeasureError, match="swapped"):
        lobuf.conductance(t, down, up, END - 24 / F_LO - STEP)


def test_dead_legs_fail(tmp_path):
    t = np.arange(0, END, STEP)
    up, down = legs(t, 0.0, 0.0)
    with pytest.raises(MeasureError, match="hardly conduct"):
        lobuf.conductance(t, up, down, END - 24 / F_LO - STEP)


def test_known_edges_and_their_order():
    t = np.arange(0, END, STEP)
    rise, fall = lobuf.edges(t, trapezoid(t, 100e-12, 50e-12), END - 24 / F_LO - STEP)
    assert rise == pytest.approx(60e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)
    rise, fall = lobuf.edges(t, trapezoid(t, 100e-12, 50e-12), END - 24 / F_LO - STEP, low=0.1, high=0.9)
    assert rise == pytest.approx(80e-12, abs=0.5e-12)
    assert fall == pytest.approx(40e-12, abs=0.5e-12)


@pytest.mark.parametrize("slow", lobuf.GATES)
def test_slowest_gate_edge_in_any_position(tmp_path, slow):
    edges = {gate: (70e-12, 60e-12) for gate in lobuf.GATES}
    edges[slow] = (70e-12, 110e-12)
    results = lobuf.figures(bench(tmp_path, edges=edges), VDD)
    assert results["edge_ps"] == pytest.approx(66.0, abs=0.5)
    assert results["edge_1090_ps"] == pytest.approx(88.0, abs=0.5)


@pytest.mark.parametrize("ripples", [(10e-3, 4e-3), (4e-3, 10e-3)])
def test_larger_ripple_in_either_copy(tmp_path, ripples):
    results = lobuf.figures(bench(tmp_path, ripples=ripples), VDD)
    assert results["ripple_mv"] == pytest.approx(10.0, abs=0.05)


def test_quiet_buffer_with_no_lo(tmp_path):
    assert lobuf.figures(bench(tmp_path), VDD)["lo_off_swing_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("off", [(1.2, 0.6), (0.6, 1.2)])
def test_oscillation_with_no_lo_in_either_phase(tmp_path, off):
    assert lobuf.figures(bench(tmp_path, off=off), VDD)["lo_off_swing_mv"] == pytest.approx(1200.0, rel=1e-6)


@pytest.mark.parametrize("rest", [(VDD, 0.0), (0.0, VDD)])
def test_latched_phases_at_rest_in_either_order(tmp_path, rest):
    assert lobuf.figures(bench(tmp_path, rest=rest), VDD)["lo_off_rest_share"] == pytest.approx(1.0, abs=1e-9)


def test_phases_resting_mid_rail(tmp_path):
    results = lobuf.figures(bench(tmp_path, rest=(VDD / 2, VDD / 2 + 0.012)), VDD)
    assert results["lo_off_rest_share"] == pytest.approx(0.01, abs=1e-9)


def test_power_of_both_rails_and_supply_resonance(tmp_path):
    results = lobuf.figures(bench(tmp_path), VDD)
    assert results["power_mw"] == pytest.approx(3.0, rel=1e-6)
    assert results["front_power_mw"] == pytest.approx(0.6, rel=1e-6)
    assert results["supply_res_mhz"] == pytest.approx(1e-6 / (2 * math.pi * math.sqrt(1e-9 * 10e-12)), rel=0.01)
    assert results["supply_peak_ohm"] > 50


def test_weak_lo_at_the_pins_fails(tmp_path):
    with pytest.raises(MeasureError, match="swings only"):
        lobuf.figures(bench(tmp_path, swing=0.5 * VDD), VDD)


@pytest.mark.parametrize("name", ["i(v.xd3.vpa)", "v(xu0.xquad.gpb1)", "v(xu3.vddlo)", "v(xoff.lob)", "i(v.xu0.vdda)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(raw.RawError):
        lobuf.figures(bench(tmp_path, drop=(name,)), VDD)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        lobuf.figures(tmp_path, VDD)


def test_truncated_raw_fails(tmp_path):
    path = bench(tmp_path) / "lobuf.raw"
    path.write_bytes(path.read_bytes()[:-5000])
    with pytest.raises(raw.RawError):
        lobuf.figures(tmp_path, VDD)


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "lobuf.raw").write_bytes(b"Title: x\nNo. Variables: two\n")
    with pytest.raises(raw.RawError):
        lobuf.figures(tmp_path, VDD)


def test_run_without_the_supply_sweep_fails(tmp_path):
    path = bench(tmp_path) / "lobuf.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[:blob.index(b"Title: test case", 10)])
    with pytest.raises(MeasureError, match="sweeps"):
        lobuf.figures(tmp_path, VDD)


def test_command_line_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert lobuf.main(["lobuf", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
