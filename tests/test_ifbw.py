import math

import numpy as np
import pytest

from autora import measure
from autora.measure import MeasureError

import rawfile

F_LO, F_RF, F_RF2 = measure.F_LO, measure.F_RF, measure.F_RF2


def two_tones(gain_low_db, gain_high_db, port=3e-3, end=650e-9, step=8e-12, drop_high=False):
    t = np.arange(0, end + step / 2, step)
    rf = port * np.sin(2 * np.pi * F_RF * t) + 0.7 * port * np.sin(2 * np.pi * F_RF2 * t + 0.4)
    low = port * 10 ** (gain_low_db / 20) * np.sin(2 * np.pi * (F_RF - F_LO) * t + 0.3)
    high = 0.0 if drop_high else 0.7 * port * 10 ** (gain_high_db / 20) * np.cos(2 * np.pi * (F_RF2 - F_LO) * t + 1.1)
    out = 0.5 + low + high + 2e-3 * np.sin(2 * np.pi * F_LO * t) + 1e-3 * t / end
    return t, out, rf


def test_two_tone_gains_known_answer():
    t, out, rf = two_tones(17.0, 15.5)
    low, high = measure.two_tone_gains(t, out, rf)
    assert low == pytest.approx(17.0, abs=0.02)
    assert high == pytest.approx(15.5, abs=0.02)


def test_two_tone_gains_keep_their_order():
    t, out, rf = two_tones(14.0, 17.0)
    low, high = measure.two_tone_gains(t, out, rf)
    assert (low, high) == (pytest.approx(14.0, abs=0.02), pytest.approx(17.0, abs=0.02))


def test_missing_high_tone_fails():
    t, out, rf = two_tones(17.0, 15.5, drop_high=True)
    with pytest.raises(MeasureError):
        measure.two_tone_gains(t, out, rf)


def test_short_run_fails():
    t, out, rf = two_tones(17.0, 15.5, end=300e-9)
    with pytest.raises(MeasureError):
        measure.two_tone_gains(t, out, rf)


def one_pole_db(freq, pole):
    return -10 * math.log10(1 + (freq / pole) ** 2)


@pytest.mark.parametrize("pole", [6e6, 13e6, 26e6])
def test_one_pole_bandwidth_known_answer(pole):
    found = measure.one_pole_bandwidth(2e6, 17 + one_pole_db(2e6, pole), 10e6, 17 + one_pole_db(10e6, pole))
    assert found == pytest.approx(pole, rel=1e-6)


def test_rising_gain_gives_no_bandwidth():
    with pytest.raises(MeasureError):
        measure.one_pole_bandwidth(2e6, 15.0, 10e6, 15.5)


def test_steeper_than_one_pole_fails():
    with pytest.raises(MeasureError):
        measure.one_pole_bandwidth(2e6, 17.0, 10e6, 2.0)


def test_bench_reads_its_raw_file(tmp_path):
    t, out, rf = two_tones(16.0, 14.2)
    rawfile.write(tmp_path / "ifbw.raw", [("Transient Analysis", {"time": t, "v(ifout)": out, "v(rfport)": rf})])
    figures = measure.ifbw(tmp_path, 1.2)
    assert figures["drop_10mhz_db"] == pytest.approx(1.8, abs=0.03)
    assert figures["bw_mhz"] == pytest.approx(
        math.sqrt((10 ** -0.18 * 100 - 4) / (1 - 10 ** -0.18)), rel=0.01)


def test_bench_without_its_raw_file_fails(tmp_path):
    with pytest.raises(Exception):
        measure.ifbw(tmp_path, 1.2)


def test_supply_ripple_known_answer(tmp_path):
    t = np.arange(0, 150e-9 + 2e-12, 4e-12)
    vdd = 1.2 + 0.004 * np.sin(2 * np.pi * measure.F_LO * t)
    vddlo = 1.2 - 0.25 * np.exp(-t / 5e-9) + 0.011 * np.sin(4 * np.pi * measure.F_LO * t)
    ground = 0.003 * np.sin(2 * np.pi * measure.F_LO * t)
    rawfile.write(tmp_path / "supply.raw", [("Transient Analysis", {"time": t, "v(vdd)": vdd + ground,
                                                                    "v(vddlo)": vddlo + ground, "v(vss)": ground})])
    figures = measure.supply(tmp_path, 1.2)
    assert figures["vdd_pp_mv"] == pytest.approx(8.0, abs=0.1)
    assert figures["vddlo_pp_mv"] == pytest.approx(22.0, abs=0.2)
    assert figures["ripple_mv"] == figures["vddlo_pp_mv"]
    rawfile.write(tmp_path / "supply.raw", [("Transient Analysis", {"time": t, "v(vdd)": vddlo, "v(vddlo)": vdd,
                                                                    "v(vss)": 0 * t})])
    assert measure.supply(tmp_path, 1.2)["ripple_mv"] == pytest.approx(22.0, abs=0.2)


def test_supply_short_run_fails(tmp_path):
    t = np.arange(0, 30e-9, 4e-12)
    rawfile.write(tmp_path / "supply.raw", [("Transient Analysis", {"time": t, "v(vdd)": 1.2 + 0 * t, "v(vddlo)": 1.2 + 0 * t,
                                                                    "v(vss)": 0 * t})])
    with pytest.raises(MeasureError):
        measure.supply(tmp_path, 1.2)
