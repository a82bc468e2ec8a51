import math

import numpy as np
import pytest

from autora import linearity, measure, model, raw, records
from autora.measure import MeasureError

import rawfile


def test_compression_point_interpolates_the_1_db_drop():
    powers = [-50, -40, -30, -20, -10]
    assert linearity.compression_point(powers, [17.0, 17.0, 16.8, 16.2, 14.0]) == pytest.approx(-20 + 10 * 0.2 / 2.2)
    assert linearity.compression_point(powers, [17.0, 17.0, 16.9, 16.8, 16.7]) is None
    with pytest.raises(MeasureError):
        linearity.compression_point(powers, [17.0, float("nan"), 16.8, 16.2, 14.0])
    with pytest.raises(MeasureError):
        linearity.compression_point(powers, [17.0, 16.8])


def if_waveform(t, tones):
    y = 0.5 + 0.01 * np.sin(2 * math.pi * measure.F_LO * t)
    for freq, amplitude in tones.items():
        y = y + amplitude * np.cos(2 * math.pi * freq * t + 0.4)
    return y


def test_if_tones_read_known_amplitudes():
    t = np.arange(0, 1.2e-6, 5e-12)
    tones = {1e6: 2e-5, 2e6: 3e-2, 3e6: 2.9e-2, 4e6: 1e-5}
    found = linearity.if_tones(t, if_waveform(t, tones), list(tones))
    for value, expected in zip(found, tones.values()):
        assert value == pytest.approx(expected, rel=0.01)
    with pytest.raises(MeasureError):
        linearity.if_tones(t, if_waveform(t, tones), [2.5e5])


def test_intercept_from_known_products(tmp_path):
    t = np.arange(0, 1.2e-6, 5e-12)
    wanted, product = 3e-2, 3e-5
    vectors = {"time": t, "v(ifout0)": if_waveform(t, {1e6: product, 2e6: wanted, 3e6: wanted, 4e6: product}),
               "v(rfport0)": np.zeros_like(t)}
    rawfile.write(tmp_path / "pair.raw", [("Transient Analysis", vectors)])
    row, = linearity.intercepts(raw.read(tmp_path / "pair.raw")[0], [-30])
    assert row["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(wanted / product), abs=0.05)
    # products under the floor give no intercept
    vectors["v(ifout0)"] = if_waveform(t, {2e6: wanted, 3e6: wanted})
    rawfile.write(tmp_path / "clean.raw", [("Transient Analysis", vectors)])
    row, = linearity.intercepts(raw.read(tmp_path / "clean.raw")[0], [-30])
    assert row["iip3_dbm"] is None


def test_fitted_parameters_need_every_one(tmp_path):
    lines = [f"{name} = 1.5" for name in model.MODEL_PARAMETERS]
    (tmp_path / "command.log").write_text("\n".join(lines) + "\n")
    assert linearity.fitted(tmp_path)["r_pair"] == 1.5
    (tmp_path / "command.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(records.RecordError):
        linearity.fitted(tmp_path)
    (tmp_path / "command.log").write_text("error: model: ngspice exit 1\n")
    with pytest.raises(records.RecordError):
        linearity.fitted(tmp_path)


def test_transistor_point_from_third_order_growth():
    compression, point = linearity.transistor_point({"tran_comp_db": 0.5})
    assert compression == 0.5
    assert point == pytest.approx(-12 + 10 * math.log10(2), abs=1e-9)
    assert linearity.transistor_point({"tran_comp_db": 2.0})[1] == pytest.approx(-12 - 10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("params", [{}, {"tran_comp_db": 0.0}, {"tran_comp_db": -0.3}])
def test_transistor_point_needs_a_compression(params):
    with pytest.raises(records.RecordError):
        linearity.transistor_point(params)
