import math
import os
import subprocess
import shutil
from pathlib import Path

import numpy as np
import pytest

from autora import measure, raw
from autora.measure import MeasureError

import rawfile

CASES = Path(__file__).parent / "cases"
F_LO, F_RF = measure.F_LO, measure.F_RF


def transient(end, step=5e-12):
    return np.arange(0, end + step / 2, step)


def write_conv(folder, if_amplitude=0.02, if_freq=2e6, port=0.003, drift=0.0, lo_ripple=0.005):
    t = transient(1.4e-6)
    out = 0.5 + if_amplitude * np.sin(2 * np.pi * if_freq * t + 0.3) + drift * t / t[-1] + lo_ripple * np.sin(2 * np.pi * F_LO * t)
    vectors = {"time": t, "v(ifout)": out, "v(vref)": np.full_like(t, 0.49),
               "v(rfport)": port * np.sin(2 * np.pi * F_RF * t) + 0.004 * np.sin(2 * np.pi * F_LO * t),
               "i(vdd)": np.full_like(t, -2.5e-3), "i(vddlo)": np.full_like(t, -1.0e-3)}
    rawfile.write(folder / "conv.raw", [("Transient Analysis", vectors)])


def test_known_tone_gives_known_gain(tmp_path):
    write_conv(tmp_path, if_amplitude=0.02, port=0.002)
    figures = measure.conv(tmp_path, 1.2)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["if_mhz"] == pytest.approx(2.0, abs=0.001)
    assert figures["if_amplitude_mv"] == pytest.approx(20.0, rel=0.005)
    assert figures["power_mw"] == pytest.approx(4.2, rel=1e-3)
    assert figures["vddlo_power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["if_offset_mv"] == pytest.approx(10.0, abs=0.2)


def test_197_mhz_tone_reads_197(tmp_path):
    write_conv(tmp_path, if_freq=1.97e6)
    assert measure.conv(tmp_path, 1.2)["if_mhz"] == pytest.approx(1.97, abs=0.001)


def test_drift_without_tone_fails(tmp_path):
    write_conv(tmp_path, if_amplitude=0.0, drift=0.05)
    with pytest.raises(MeasureError, match="no tone"):
        measure.conv(tmp_path, 1.2)


def test_exponential_drift_without_tone_fails(tmp_path):
    t = transient(1.3e-6)
    out = 0.5 - 0.05 * np.exp(-t / 0.4e-6)
    vectors = {"time": t, "v(ifout)": out, "v(vref)": np.full_like(t, 0.5), "v(rfport)": 0.003 * np.sin(2 * np.pi * F_RF * t),
               "i(vdd)": np.full_like(t, -2.5e-3), "i(vddlo)": np.full_like(t, -1.0e-3)}
    rawfile.write(tmp_path / "conv.raw", [("Transient Analysis", vectors)])
    with pytest.raises(MeasureError, match="no tone|not settled"):
        measure.conv(tmp_path, 1.2)


def test_unsettled_tone_fails():
    t = np.linspace(0, 1e-6, 4001)
    growing = (0.01 + 0.01 * t / t[-1]) * np.sin(2 * np.pi * 2e6 * t)
    with pytest.raises(MeasureError, match="not settled"):
        measure.check_settled(t, growing, 2e6)


def test_one_period_with_harmonic_and_curved_drift(tmp_path):
    # -45 dbc of second harmonic and a bending drift, as a one-period window of conv holds them
    t = transient(0.6e-6)
    out = (0.5 + 0.02 * np.sin(2 * np.pi * 2e6 * t + 0.3) + 1.1e-4 * np.sin(2 * np.pi * 4e6 * t + 1.0)
           + 2e-4 * np.exp(-t / 0.3e-6) + 0.005 * np.sin(2 * np.pi * F_LO * t))
    vectors = {"time": t, "v(ifout)": out, "v(vref)": np.full_like(t, 0.49), "v(rfport)": 0.002 * np.sin(2 * np.pi * F_RF * t),
               "i(vdd)": np.full_like(t, -2.5e-3), "i(vddlo)": np.full_like(t, -1.0e-3)}
    rawfile.write(tmp_path / "conv.raw", [("Transient Analysis", vectors)])
    figures = measure.conv(tmp_path, 1.2)
    assert figures["if_mhz"] == pytest.approx(2.0, abs=0.004)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)


def test_run_shorter_than_one_if_period_fails(tmp_path):
    t = transient(0.45e-6)
    vectors = {"time": t, "v(ifout)": 0.5 + 0.02 * np.sin(2 * np.pi * 2e6 * t), "v(vref)": np.full_like(t, 0.49),
               "v(rfport)": 0.002 * np.sin(2 * np.pi * F_RF * t), "i(vdd)": np.full_like(t, -2.5e-3),
               "i(vddlo)": np.full_like(t, -1.0e-3)}
    rawfile.write(tmp_path / "conv.raw", [("Transient Analysis", vectors)])
    with pytest.raises(MeasureError, match="outside the data"):
        measure.conv(tmp_path, 1.2)


def test_settling_over_one_period():
    t = np.linspace(0, 0.5e-6, 4001)
    steady = 0.02 * np.sin(2 * np.pi * 2e6 * t + 0.7) + 0.001 * t / t[-1]
    measure.check_settled(t, steady, 2e6)
    growing = 0.02 * (1 + 0.1 * t / t[-1]) * np.sin(2 * np.pi * 2e6 * t + 0.7)
    with pytest.raises(MeasureError, match="not settled: tone amplitude"):
        measure.check_settled(t, growing, 2e6)
    drifting = 0.02 * np.sin(2 * np.pi * 2e6 * t + 0.7) + 0.004 * t / t[-1]
    with pytest.raises(MeasureError, match="not settled"):
        measure.check_settled(t, drifting, 2e6)
    stepped = 0.02 * np.sin(2 * np.pi * 2e6 * t + 0.7) + np.where(t < t[-1] / 2, 0.0, 0.003)
    with pytest.raises(MeasureError, match="not settled: mean level"):
        measure.check_settled(t, stepped, 2e6)


def test_one_period_is_not_enough():
    t = np.linspace(0, 0.5e-6, 2001)
    with pytest.raises(MeasureError, match="periods"):
        measure.fit_tone(t, 0.02 * np.sin(2 * np.pi * 2e6 * t))


def test_truncated_raw_fails():
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(CASES / "conv_truncated.raw")


def test_garbled_raw_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "conv_garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        measure.conv(tmp_path, 1.2)


def test_missing_vector_fails(tmp_path):
    t = transient(1.3e-6)
    rawfile.write(tmp_path / "conv.raw", [("Transient Analysis", {"time": t, "v(ifout)": np.sin(2 * np.pi * 2e6 * t)})])
    with pytest.raises(raw.RawError, match="no vector"):
        measure.conv(tmp_path, 1.2)


def test_command_line_fails_on_truncated_file(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "conv_truncated.raw", tmp_path / "conv.raw")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure", "conv", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def write_lo_only(folder, first, second, offset=0.012):
    t = transient(200e-9, 4e-12)
    half = t[-1] - measure.LO_ONLY_PERIODS / F_LO
    leak = np.where(t < half, first, second) * np.sin(2 * np.pi * F_LO * t)
    lo = 0.6 * np.tanh(4 * np.sin(2 * np.pi * F_LO * t))
    vectors = {"time": t, "v(rfport)": leak, "v(ifout)": 0.5 + offset + 0.003 * np.sin(2 * np.pi * F_LO * t),
               "v(vref)": np.full_like(t, 0.5), "v(xdut.loa)": 0.6 + lo, "v(xdut.lob)": 0.6 - lo}
    rawfile.write(folder / "lo_only.raw", [("Transient Analysis", vectors)])


@pytest.mark.parametrize("first, second", [(0.001, 0.004), (0.004, 0.001)])
def test_isolation_takes_the_worse_window_in_either_order(tmp_path, first, second):
    write_lo_only(tmp_path, first, second)
    figures = measure.lo_only(tmp_path, 1.2)
    # 4 mV peak into 50 ohm is 0.16 uW, 37.96 dB under 1 mW
    assert figures["lo_rf_iso_db"] == pytest.approx(10 * math.log10(1e-3 / (0.004 ** 2 / 100)), abs=0.05)


@pytest.mark.parametrize("values", [[31.0, 42.0], [42.0, 31.0]])
def test_worst_isolation_in_either_order(values):
    assert measure.worst(values) == 31.0


def test_offset_sign_and_size(tmp_path):
    write_lo_only(tmp_path, 0.001, 0.001, offset=-0.012)
    figures = measure.lo_only(tmp_path, 1.2)
    assert figures["if_offset_mv"] == pytest.approx(12.0, abs=0.05)
    assert figures["if_offset_signed_mv"] == pytest.approx(-12.0, abs=0.05)


def test_loop_gain_and_margin_of_a_two_pole_loop():
    freq = np.geomspace(1e3, 1e10, 2001)
    a0, p1, p2, r = 1000.0, 1e5, 50e6, 0.3
    s = 2j * np.pi * freq
    a = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    vx, vy = -(a + r), np.ones_like(a)
    ti = (a + 1) / r
    ix = -ti / (1 + ti) * 1.0
    gain = measure.loop_gain(vx, vy, ix)
    assert np.allclose(gain, a / (1 + r), rtol=1e-9)
    margin, crossing = measure.phase_margin(freq, gain)
    exact = a0 / (1 + r)
    f = freq[np.argmin(abs(abs(a / (1 + r)) - 1))]
    expected = 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert exact > 1 and 20e6 < crossing < 80e6


def test_swapped_injection_sides_do_not_pass_as_the_loop():
    freq = np.geomspace(1e3, 1e10, 801)
    s = 2j * np.pi * freq
    a = 1000.0 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 50e6)))
    r = 0.3
    vx, vy = -(a + r), np.ones_like(a)
    ti = (a + 1) / r
    ix = -ti / (1 + ti)
    assert not np.allclose(measure.loop_gain(vy, vx, ix), a / (1 + r), rtol=0.1)


def test_margin_needs_a_crossing():
    freq = np.geomspace(1e3, 1e6, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, np.full(100, 0.5 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, np.full(100, 10 + 0j))


@pytest.mark.parametrize("margins", [[48.0, 61.0, 70.0], [70.0, 61.0, 48.0], [61.0, 48.0, 70.0]])
def test_worst_state_margin_in_any_order(margins):
    assert measure.worst(margins) == 48.0


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 20e-6, 20001)
    y = 0.5 * (1 - np.exp(-t / 1e-6))
    assert measure.settle_time(t, y, 0.0) == pytest.approx(1e-6 * math.log(100), rel=0.01)


@pytest.mark.parametrize("times", [[2e-6, 5e-6], [5e-6, 2e-6]])
def test_settle_takes_the_longer_in_either_order(times):
    assert measure.worst(times, lowest_is_worst=False) == 5e-6


def test_settle_fails_when_still_moving():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(t, 0.5 * (1 - np.exp(-t / 2e-6)), 0.0)


def test_noise_figure_of_a_known_ratio():
    assert measure.noise_figure_db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(1.0, 2.0)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(0.0, 0.0)


def test_compression_of_a_known_step(tmp_path):
    t = transient(2.8e-6)
    step = measure.COMP_STEP
    small = t < step
    port = np.where(small, 0.002, 0.02) * np.sin(2 * np.pi * F_RF * t)
    out = 0.5 + np.where(small, 0.02, 0.18) * np.sin(2 * np.pi * 2e6 * t)
    ref = 0.5 + np.where(small, 0.0005, 0.004) * np.sin(2 * np.pi * 2e6 * t)
    rawfile.write(tmp_path / "comp.raw", [("Transient Analysis", {"time": t, "v(ifout)": out, "v(rfport)": port, "v(vref)": ref})])
    figures = measure.comp(tmp_path, 1.2)
    assert figures["gain_small_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["gain_large_db"] == pytest.approx(20 * math.log10(9), abs=0.05)
    assert figures["gain_dev_db"] == pytest.approx(20 - 20 * math.log10(9), abs=0.05)
    assert figures["vref_ripple_large_mv"] == pytest.approx(8.0, rel=0.02)


def test_flicker_corner_of_a_known_spectrum():
    freq = np.geomspace(1e3, 100e6, 201)
    white = 1e-17
    power = white * (1 + 50e3 / freq) / (1 + (freq / 10e6) ** 2)
    assert measure.flicker_corner(freq, power) == pytest.approx(50e3, rel=0.05)


def test_flicker_corner_needs_the_white_band():
    freq = np.geomspace(2e6, 100e6, 50)
    with pytest.raises(MeasureError):
        measure.flicker_corner(freq, np.ones(50))


def run_divider(folder):
    shutil.copy(CASES / "nf_divider.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "nf_divider.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert run.returncode == 0, run.stdout + run.stderr


def write_nf_tran(folder, if_amplitude, port=0.004, drift=0.0):
    t = transient(650e-9, 4e-12)
    out = 0.5 + if_amplitude * np.sin(2 * np.pi * 2e6 * t + 0.7) + drift * t / t[-1] + 0.004 * np.sin(2 * np.pi * F_LO * t)
    rawfile.write(folder / "nf_tran.raw", [("Transient Analysis", {"time": t, "v(ifout)": out,
                                                                  "v(rfport)": port * np.sin(2 * np.pi * F_RF * t)})])


# divider: two source branches of 50 + 25 ohm and a 100 ohm load
DIVIDER_BRANCH, DIVIDER_LOAD = 75.0, 100.0
DIVIDER_OTHERS = DIVIDER_BRANCH * DIVIDER_LOAD / (DIVIDER_BRANCH + DIVIDER_LOAD)
DIVIDER_WHOLE = 1 / (2 / DIVIDER_BRANCH + 1 / DIVIDER_LOAD)
DIVIDER_SOURCES = 2 * 50.0 * (DIVIDER_OTHERS / (DIVIDER_BRANCH + DIVIDER_OTHERS)) ** 2


def divider_frozen_gain(celsius):
    """EMF-referred gain that the divider's source noise implies: both sidebands make the source part."""
    kelvin = celsius + 273.15
    source_density = 4 * measure.BOLTZMANN * kelvin * DIVIDER_SOURCES
    return math.sqrt(source_density / (2 * 4 * measure.BOLTZMANN * kelvin * 50.0))


def test_noise_figure_of_a_resistor_network(tmp_path):
    """ngspice's .noise on resistors alone: the source branches' share is known in closed form."""
    run_divider(tmp_path)
    gain = divider_frozen_gain(27.0)
    write_nf_tran(tmp_path, gain * measure.emf_peak(measure.NF_RF_DBM))
    figures = measure.nf(tmp_path, 1.2, temperature=27.0)
    frozen = DIVIDER_WHOLE / DIVIDER_SOURCES
    assert figures["nf_frozen_db"] == pytest.approx(10 * math.log10(frozen), abs=0.01)
    assert figures["nf_a_db"] == figures["nf_b_db"]
    assert figures["gain_gap_db"] == pytest.approx(0.0, abs=0.02)
    # equal gains: only the source's noise is referred from 300.15 K to 290 K
    expected = 1 + (frozen - 1) * 300.15 / 290.0
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(expected), abs=0.01)


@pytest.mark.parametrize("gap_db", [2.5, -2.5])
def test_noise_figure_takes_the_gain_gap(tmp_path, gap_db):
    """A switching gain 2.5 dB under the frozen one multiplies F - 1 by 1.78; one above it changes nothing."""
    run_divider(tmp_path)
    gain = divider_frozen_gain(27.0)
    write_nf_tran(tmp_path, gain * 10 ** (-gap_db / 20) * measure.emf_peak(measure.NF_RF_DBM))
    figures = measure.nf(tmp_path, 1.2, temperature=27.0)
    assert figures["gain_gap_db"] == pytest.approx(gap_db, abs=0.02)
    frozen = DIVIDER_WHOLE / DIVIDER_SOURCES
    factor = 1.778 if gap_db > 0 else 1.0
    expected = 1 + (frozen - 1) * 300.15 / 290.0 * factor
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(expected), abs=0.01)


def test_corrected_noise_figure_of_known_values():
    # F - 1 = 12.4 at T0; a 2.5 dB gap multiplies it by 1.778
    assert measure.corrected_noise_figure_db(13.4, 1.0, 16.85, 1.0) == pytest.approx(10 * math.log10(13.4), abs=1e-6)
    assert measure.corrected_noise_figure_db(13.4, 1.0, 16.85, 10 ** (-2.5 / 20)) == \
        pytest.approx(10 * math.log10(1 + 12.4 * 1.7783), abs=1e-3)
    assert measure.corrected_noise_figure_db(13.4, 1.0, 16.85, 10 ** (2.5 / 20)) == \
        pytest.approx(10 * math.log10(13.4), abs=1e-6)
    # .noise at 27 C counts the source 3.5 % high against T0
    assert measure.corrected_noise_figure_db(13.4, 1.0, 27.0, 1.0) == \
        pytest.approx(10 * math.log10(1 + 12.4 * 300.15 / 290), abs=1e-6)
    with pytest.raises(MeasureError):
        measure.corrected_noise_figure_db(13.4, 1.0, 27.0, 0.0)


def test_noise_figure_needs_the_transient(tmp_path):
    run_divider(tmp_path)
    with pytest.raises(raw.RawError, match="no such raw file"):
        measure.nf(tmp_path, 1.2, temperature=27.0)


def test_noise_figure_fails_without_an_if_tone(tmp_path):
    run_divider(tmp_path)
    write_nf_tran(tmp_path, 0.0, drift=0.01)
    with pytest.raises(MeasureError, match="no tone"):
        measure.nf(tmp_path, 1.2, temperature=27.0)


def test_noise_figure_needs_the_temperature(tmp_path, monkeypatch):
    run_divider(tmp_path)
    write_nf_tran(tmp_path, 0.01)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        measure.nf(tmp_path, 1.2)


def injections(freq, a0, p2, r=0.3, p1=1e5):
    """Voltage- and current-injection vectors of a two-pole loop a0/((1+s/p1)(1+s/p2)) with loading r."""
    s = 2j * np.pi * freq
    a = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    ti = (a + 1) / r
    return -(a + r), np.ones_like(a), -ti / (1 + ti), a / (1 + r)


@pytest.mark.parametrize("poles", [(30e6, 200e6, 400e6), (400e6, 30e6, 200e6), (200e6, 400e6, 30e6)])
def test_stb_file_takes_the_worst_state_wherever_it_lies(tmp_path, poles):
    freq = np.geomspace(1e3, 1e10, 1401)
    loops = {name: injections(freq, 1000.0, pole) for name, pole in zip(("xs", "xa", "xb"), poles)}
    stop = [("AC Analysis", {"frequency": freq + 0j, "v(xs_x)": loops["xs"][0], "v(xs_y)": loops["xs"][1]}),
            ("AC Analysis", {"frequency": freq + 0j, "i(v.xs.vinj)": loops["xs"][2]})]
    states = [("AC Analysis", {"frequency": freq + 0j, "v(xa_x)": loops["xa"][0], "v(xa_y)": loops["xa"][1],
                               "v(xb_x)": loops["xb"][0], "v(xb_y)": loops["xb"][1]}),
              ("AC Analysis", {"frequency": freq + 0j, "i(v.xa.vinj)": loops["xa"][2], "i(v.xb.vinj)": loops["xb"][2]})]
    rawfile.write(tmp_path / "stb.raw", stop + states)
    figures = measure.stb(tmp_path, 1.2)
    expected = {}
    for name, (_, _, _, gain) in loops.items():
        expected[name] = measure.phase_margin(freq, gain)[0]
    assert figures["pm_deg"] == pytest.approx(min(expected.values()), abs=1e-6)
    assert figures["pm_stop_deg"] == pytest.approx(expected["xs"], abs=1e-6)
    assert figures["pm_a_deg"] == pytest.approx(expected["xa"], abs=1e-6)
    assert max(expected.values()) - min(expected.values()) > 20


def test_stb_file_with_an_odd_plot_count_fails(tmp_path):
    freq = np.geomspace(1e3, 1e9, 10)
    rawfile.write(tmp_path / "stb.raw", [("AC Analysis", {"frequency": freq + 0j, "v(xs_x)": freq + 0j})])
    with pytest.raises(MeasureError, match="pairs"):
        measure.stb(tmp_path, 1.2)


@pytest.mark.parametrize("leak", [0.004, -0.0025])
def test_lo_at_rf_in_phase_with_loa_keeps_its_sign(tmp_path, leak):
    write_lo_only(tmp_path, leak, leak)
    assert measure.lo_only(tmp_path, 1.2)["lo_rf_inphase_mv"] == pytest.approx(leak * 1e3, rel=0.01)
