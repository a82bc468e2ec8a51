import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from autora import measure, raw
from autora.measure import MeasureError

import rawfile

SCRIPT = Path(__file__).parent.parent / "doc" / "plots.py"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def low_pass(freq, gain=4.0, poles=(10e6,)):
    response = np.full(len(freq), gain, complex)
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return response


def test_bandwidth_of_one_pole():
    freq = np.geomspace(1e4, 3e9, 50 * 6 + 1)
    corner, flat = measure.bandwidth_3db(freq, low_pass(freq))
    assert corner == pytest.approx(10e6 * math.sqrt(10 ** 0.3 - 1), rel=0.002)
    assert flat == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_bandwidth_of_two_equal_poles():
    freq = np.geomspace(1e4, 3e9, 301)
    corner, _ = measure.bandwidth_3db(freq, low_pass(freq, poles=(10e6, 10e6)))
    assert corner == pytest.approx(10e6 * math.sqrt(2 ** 0.5 - 1), rel=0.005)


def test_bandwidth_needs_the_fall_inside_the_sweep():
    freq = np.geomspace(1e4, 1e9, 251)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth_3db(freq, low_pass(freq, poles=(10e9,)))


@pytest.mark.parametrize("garble", ["nan", "zero", "short", "backwards"])
def test_garbled_response_fails(garble):
    freq = np.geomspace(1e4, 1e9, 251)
    gain = low_pass(freq)
    if garble == "nan":
        gain[100] = np.nan
    elif garble == "zero":
        gain[100] = 0
    elif garble == "short":
        gain = gain[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(freq, gain)


def test_bandwidth_reference_outside_the_sweep_fails():
    freq = np.geomspace(1e6, 1e9, 151)
    with pytest.raises(MeasureError, match="reference"):
        measure.bandwidth_3db(freq, low_pass(freq))


def injections(freq, a0, p2, r=0.3, p1=1e5):
    s = 2j * np.pi * freq
    a = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    ti = (a + 1) / r
    return -(a + r), np.ones_like(a), -ti / (1 + ti), a / (1 + r)


def write_stb(path, freq, loops):
    stop = [("AC Analysis", {"frequency": freq + 0j, "v(xs_x)": loops["xs"][0], "v(xs_y)": loops["xs"][1]}),
            ("AC Analysis", {"frequency": freq + 0j, "i(v.xs.vinj)": loops["xs"][2]})]
    states = [("AC Analysis", {"frequency": freq + 0j, "v(xa_x)": loops["xa"][0], "v(xa_y)": loops["xa"][1],
                               "v(xb_x)": loops["xb"][0], "v(xb_y)": loops["xb"][1]}),
              ("AC Analysis", {"frequency": freq + 0j, "i(v.xa.vinj)": loops["xa"][2], "i(v.xb.vinj)": loops["xb"][2]})]
    rawfile.write(path, stop + states)


def test_loop_gains_are_the_loops_that_margins_judges(tmp_path):
    freq = np.geomspace(1e3, 1e10, 1401)
    loops = {name: injections(freq, 1000.0, pole) for name, pole in (("xs", 30e6), ("xa", 200e6), ("xb", 400e6))}
    write_stb(tmp_path / "stb.raw", freq, loops)
    states = (("a", "xa"), ("b", "xb"), ("stop", "xs"))
    curves = measure.loop_gains(tmp_path / "stb.raw", states)
    figures = measure.margins(tmp_path / "stb.raw", states)
    for state, name in states:
        scale, gain = curves[state]
        assert np.allclose(scale, freq)
        assert np.allclose(gain, loops[name][3], rtol=1e-9)
        assert measure.phase_margin(scale, gain)[0] == pytest.approx(figures[f"pm_{state}_deg"], abs=1e-9)


def test_loop_gains_need_every_loop(tmp_path):
    freq = np.geomspace(1e3, 1e10, 201)
    loops = {name: injections(freq, 1000.0, 100e6) for name in ("xs", "xa", "xb")}
    write_stb(tmp_path / "stb.raw", freq, loops)
    with pytest.raises(MeasureError, match="xc"):
        measure.loop_gains(tmp_path / "stb.raw", (("a", "xa"), ("c", "xc")))


def test_loop_gains_of_a_truncated_file_fail(tmp_path):
    freq = np.geomspace(1e3, 1e10, 201)
    loops = {name: injections(freq, 1000.0, 100e6) for name in ("xs", "xa", "xb")}
    write_stb(tmp_path / "stb.raw", freq, loops)
    blob = (tmp_path / "stb.raw").read_bytes()
    (tmp_path / "stb.raw").write_bytes(blob[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        measure.loop_gains(tmp_path / "stb.raw", (("a", "xa"),))


EXTRACTED = "".join(f"* {cell}, extracted by the project\n" for cell in
                    ("autora_quad", "autora_rftune", "autora_lobuf", "autora_bias", "autora_tia"))


def write_ifresp_run(out, cells=EXTRACTED, poles=(10e6,)):
    folder = out / "spec" / "ifresp" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    freq = np.geomspace(1e4, 3e9, 50 * 6 + 1)
    rawfile.write(folder / "ifresp.raw", [("AC Analysis", {"frequency": freq + 0j, "v(ifout)": low_pass(freq, poles=poles)})])
    return folder


def test_if_response_figure_of_a_known_run(tmp_path, monkeypatch):
    plots = load_plots()
    write_ifresp_run(tmp_path / "run")
    monkeypatch.setattr(plots, "DOC", tmp_path)
    corner = plots.if_response(tmp_path / "run", "8edc837")
    assert corner == pytest.approx(10e6 * math.sqrt(10 ** 0.3 - 1), rel=0.002)
    picture = tmp_path / "datasheet_if_response.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100e3


def test_figures_of_a_schematic_run_fail(tmp_path, monkeypatch):
    plots = load_plots()
    write_ifresp_run(tmp_path / "run", cells=EXTRACTED.replace("* autora_tia, extracted by the project", "* autora_tia"))
    monkeypatch.setattr(plots, "DOC", tmp_path)
    with pytest.raises(plots.PlotError, match="schematic"):
        plots.if_response(tmp_path / "run", "8edc837")


def test_figures_need_a_commit(tmp_path, monkeypatch):
    plots = load_plots()
    write_ifresp_run(tmp_path / "run")
    monkeypatch.setattr(plots, "DOC", tmp_path)
    with pytest.raises(plots.PlotError, match="commit"):
        plots.if_response(tmp_path / "run", "")


def test_script_fails_on_a_missing_run(tmp_path, capsys):
    plots = load_plots()
    assert plots.main(["plots.py", str(tmp_path / "nothing"), "8edc837"]) == 1
    assert "no run of ifresp" in capsys.readouterr().err
