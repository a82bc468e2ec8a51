import math

import numpy as np
import pytest

from autora import measure, model, raw
from autora.measure import MeasureError

import rawfile

PARAMS = {"r_pair": 80.0, "v_on": 0.12, "v_edge": 0.09, "v_c": 10.0, "z_t": 900.0, "f_if": 1e12, "v_os": 0.0,
          "v_up": 0.6, "v_down": 0.45, "n_lim": 6.0,
          "c_rf": 0.3e-12, "r_rf": 2e3, "c_lo": 50e-15, "r_lo": 3e3, "c_leak": 0.0, "noise_white": 1e-16,
          "noise_corner": 1e5, "vref_ratio": 0.42, "r_iref": 35e3}
LO_AMPLITUDE = 0.47

R8_DECK = """r8: 1 mv at the rf terminals from ideal sources, lo at the pins
{card}
vdd vdd 0 1.2
vddlo vddlo 0 1.2
iref vdd iref 10u
vrp rfp vref dc 0 sin(0 0.5m 2.442g)
vrn vref rfn dc 0 sin(0 0.5m 2.442g)
vlp loip 0 dc 0 sin(0 {half} 2.44g)
vln 0 loin dc 0 sin(0 {half} 2.44g)
ndut rfp rfn loip loin ifout vref iref vdd vddlo 0 autora_model
cload ifout 0 1p
.control
save v(ifout) v(rfp) v(rfn)
tran 5p 650n 0 5p
write r8.raw
.endc
.end
"""


def if_amplitude(folder, params):
    deck = folder / "r8.sp"
    deck.write_text(R8_DECK.format(card=model.model_card("autora_model", params), half=LO_AMPLITUDE / 2))
    model.write_spiceinit(folder)
    model.simulate(deck)
    plot = raw.read(folder / "r8.raw")[0]
    t = plot["time"]
    start, end = measure._last_window(t, periods=1.0)
    rf = abs(measure.amplitude_at(t, plot["v(rfp)"] - plot["v(rfn)"], measure.F_RF, start, round(measure.F_RF / measure.F_IF)))
    assert rf == pytest.approx(1e-3, rel=1e-3)
    return measure.known_tone(t, plot["v(ifout)"], measure.F_IF, start, end).amplitude


def test_one_millivolt_gives_g_millivolts(tmp_path):
    gain = model.conversion_gain(PARAMS, LO_AMPLITUDE)
    assert if_amplitude(tmp_path, PARAMS) == pytest.approx(gain * 1e-3, rel=0.02)
    # the square wave's 2/pi once: k a1 / 2, not k (2/pi) a1 / 2
    k = PARAMS["z_t"] / (2 * PARAMS["r_pair"])
    assert gain == pytest.approx(k * model.switching_fundamental(LO_AMPLITUDE, PARAMS["v_on"], PARAMS["v_edge"]) / 2)


def test_gain_follows_the_transimpedance(tmp_path):
    assert if_amplitude(tmp_path, dict(PARAMS, z_t=450.0)) == pytest.approx(model.conversion_gain(PARAMS, LO_AMPLITUDE) * 0.5e-3, rel=0.02)


def test_switching_fundamental_limits():
    assert model.switching_fundamental(10.0, 0.0, 1e-3) == pytest.approx(4 / math.pi, rel=1e-3)
    assert model.switching_fundamental(1e-3, 0.0, 1.0) == pytest.approx(1e-3, rel=1e-3)
    assert model.switching_fundamental(0.47, 0.2, 0.05) < model.switching_fundamental(0.47, 0.0, 0.05)


def synthetic_legs(r_pair, v_on, v_edge, amplitude, delay=2.1, points=3072):
    theta = 2 * math.pi * np.arange(points) / 128
    return theta, model.switching(theta - delay, amplitude, v_on, v_edge) / r_pair


@pytest.mark.parametrize("v_on, v_edge", [(0.13, 0.09), (-0.05, 0.2), (0.0, 0.03)])
def test_switching_fit_recovers_known_legs(v_on, v_edge):
    theta, conductance = synthetic_legs(81.0, v_on, v_edge, LO_AMPLITUDE)
    fitted = model.fit_switching(theta, conductance, LO_AMPLITUDE)
    assert fitted["r_pair"] == pytest.approx(81.0, rel=0.01)
    assert fitted["v_on"] == pytest.approx(v_on, abs=2e-3)
    assert fitted["v_edge"] == pytest.approx(v_edge, rel=0.02)


def test_switching_fit_fails_without_conduction():
    theta, conductance = synthetic_legs(81.0, 0.13, 0.09, LO_AMPLITUDE)
    with pytest.raises(MeasureError):
        model.fit_switching(theta, np.zeros_like(conductance), LO_AMPLITUDE)
    with pytest.raises(MeasureError):
        model.fit_switching(theta[:10], conductance[:10], LO_AMPLITUDE)
    with pytest.raises(MeasureError):
        model.fit_switching(theta, conductance, 0.0)


def test_transimpedance_of_one_pole():
    freq = np.geomspace(1e4, 1e9, 201)
    fitted = model.transimpedance(freq, 880.0 / (1 + 1j * freq / 15e6))
    assert fitted["z_t"] == pytest.approx(880.0, rel=0.01)
    assert fitted["f_if"] == pytest.approx(15e6, rel=0.01)
    with pytest.raises(MeasureError):
        model.transimpedance(freq, np.full_like(freq, 880.0))
    with pytest.raises(MeasureError):
        model.transimpedance(freq[:100], 880.0 / (1 + 1j * freq[:100] / 15e6))


def clipped(current, up=0.62, down=0.41, gain=-900.0):
    level = gain * current
    return 0.5 + np.where(level > 0, up * np.tanh(level / up), down * np.tanh(level / down))


def test_output_swing_of_a_clipped_transfer():
    current = np.linspace(-2e-3, 2e-3, 201)
    swing = model.output_swing(current, clipped(current), np.full_like(current, 0.5))
    assert swing["v_up"] == pytest.approx(0.62, rel=0.01)
    assert swing["v_down"] == pytest.approx(0.41, rel=0.01)
    swapped = model.output_swing(current, clipped(current, up=0.41, down=0.62), np.full_like(current, 0.5))
    assert swapped["v_up"] == pytest.approx(0.41, rel=0.01)
    assert swapped["v_down"] == pytest.approx(0.62, rel=0.01)
    with pytest.raises(MeasureError, match="limits"):
        model.output_swing(current / 10, clipped(current / 10), np.full_like(current, 0.5))
    with pytest.raises(MeasureError):
        model.output_swing(current[::-1], clipped(current), np.full_like(current, 0.5))


def test_compression_voltage():
    assert model.compression_voltage(80.0, 80.0 * (1 + (0.2 / 0.9) ** 2)) == pytest.approx(0.9, rel=1e-6)
    assert model.compression_voltage(80.0, 79.0) == model.NO_COMPRESSION_V
    with pytest.raises(MeasureError):
        model.compression_voltage(0.0, 80.0)


def test_printed_values():
    text = "junk\nreq = 1.39e+02\npair_small = 7.7e+01\nNo. of Data Rows : 1\n"
    assert model.printed(text, ("req", "pair_small")) == {"req": 139.0, "pair_small": 77.0}
    with pytest.raises(MeasureError, match="not printed"):
        model.printed(text, ("req", "tia_offset"))
    with pytest.raises(MeasureError):
        model.printed("req = nan\n", ("req",))
    with pytest.raises(MeasureError):
        model.printed("req = garbled\n", ("req",))
    with pytest.raises(MeasureError):
        model.printed("req = 1\nreq = 2\n", ("req",))


def noise_plot(white, corner, source):
    freq = np.geomspace(1e3, 1e8, 101)
    own = white * (1 + corner / freq)
    return ("Noise Spectral Density Curves", {"frequency": freq, "onoise_spectrum": np.sqrt(own + 4 * source),
                                              "onoise_r.xf.rqa_src": np.full_like(freq, math.sqrt(source)),
                                              "onoise_r.xf.rqb_src": np.full_like(freq, math.sqrt(source)),
                                              "onoise_r.xf.rqa_loss": np.full_like(freq, math.sqrt(source)),
                                              "onoise_r.xf.rqb_loss": np.full_like(freq, math.sqrt(source))})


def test_output_noise_takes_out_the_source(tmp_path):
    rawfile.write(tmp_path / "noise.raw", [noise_plot(2e-16, 3e5, 1e-16), noise_plot(2e-16, 3e5, 1e-16)])
    plots = raw.read(tmp_path / "noise.raw")
    fitted = model.output_noise(plots)
    assert fitted["noise_white"] == pytest.approx(2e-16 * (1 + 3e5 / 2e6), rel=0.01)
    # twice the floor, which is the median over 1 to 3 mhz
    assert fitted["noise_corner"] == pytest.approx(3e5 / (2 * (1 + 3e5 / math.sqrt(3e12)) - 1), rel=0.03)
    with pytest.raises(MeasureError):
        model.output_noise(plots[:1])


def block_values():
    return {"req": 139.0, "source_share": 0.77, "pair_small": 77.0, "pair_large": 80.0, "tia_offset": 7e-4,
            "vref_level": 0.51, "iref_level": 0.35, "y_off_re": 4.6e-4,
            "y_off_im": 0.0051}


def block_inputs(tmp_path):
    theta, conductance = synthetic_legs(81.0, 0.13, 0.09, LO_AMPLITUDE)
    live = (theta, conductance, LO_AMPLITUDE, 3.2e-4 + 7.6e-4j)
    freq = np.geomspace(1e4, 1e9, 201)
    current = np.linspace(-2e-3, 2e-3, 201)
    rawfile.write(tmp_path / "noise.raw", [noise_plot(2e-16, 3e5, 1e-16), noise_plot(2e-16, 3e5, 1e-16)])
    return live, (freq, 890.0 / (1 + 1j * freq / 15e6)), (current, clipped(current), np.full_like(current, 0.5)), \
        raw.read(tmp_path / "noise.raw")


def test_fit_from_block_results(tmp_path):
    live, sweep, swing, noise = block_inputs(tmp_path)
    params = model.fit(block_values(), live, sweep, swing, noise, 1.2)
    omega = 2 * math.pi * measure.F_LO
    assert params["r_pair"] == pytest.approx(81.0, rel=0.01)
    assert params["c_rf"] == pytest.approx(0.0051 / omega, rel=1e-6)
    assert params["c_lo"] == pytest.approx(7.6e-4 / omega, rel=1e-6)
    assert params["vref_ratio"] == pytest.approx(0.425, rel=1e-6)
    assert params["v_os"] == pytest.approx(7e-4)


@pytest.mark.parametrize("name", ["pair_small", "y_off_im", "tia_offset"])
def test_fit_fails_on_a_missing_block_result(tmp_path, name):
    live, sweep, swing, noise = block_inputs(tmp_path)
    values = block_values()
    del values[name]
    with pytest.raises(MeasureError):
        model.fit(values, live, sweep, swing, noise, 1.2)


def test_fit_fails_on_a_garbled_block_result(tmp_path):
    live, sweep, swing, noise = block_inputs(tmp_path)
    with pytest.raises(MeasureError):
        model.fit(dict(block_values(), y_off_im=-0.005), live, sweep, swing, noise, 1.2)
    with pytest.raises(MeasureError):
        model.fit(dict(block_values(), pair_small=float("nan")), live, sweep, swing, noise, 1.2)


def test_leak_capacitance_scales_the_unit(tmp_path):
    t = np.arange(0, 60e-9, 2e-12)
    lo = np.cos(2 * math.pi * measure.F_LO * t)
    rawfile.write(tmp_path / "leak.raw", [("Transient Analysis", {"time": t, "v(rfport0)": 1e-6 * lo, "v(rfport1)": 1e-6 * lo + 4e-4 * lo})])
    plot = raw.read(tmp_path / "leak.raw")[0]
    assert model.leak_capacitance(plot, 2e-3) == pytest.approx(5 * model.LEAK_UNIT, rel=1e-3)
    rawfile.write(tmp_path / "flat.raw", [("Transient Analysis", {"time": t, "v(rfport0)": 1e-6 * lo, "v(rfport1)": 1e-6 * lo})])
    with pytest.raises(MeasureError):
        model.leak_capacitance(raw.read(tmp_path / "flat.raw")[0], 2e-3)


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nxmissing a b nosuch\n.control\ntran 1n 10n\n.endc\n.end\n")
    model.write_spiceinit(tmp_path)
    with pytest.raises(MeasureError):
        model.simulate(deck)


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(MeasureError, match="compiled model"):
        model.write_spiceinit(tmp_path, tmp_path / "none.osdi")


def model_run(tmp_path, gain_db=17.0, port=3e-3, iso_port=2e-3, offset=1e-3, large_gain_db=16.8):
    t = np.arange(0, 650e-9, 4e-12)
    rf = np.sin(2 * math.pi * measure.F_RF * t)
    tone = np.cos(2 * math.pi * measure.F_IF * t + 0.7)
    vectors = {"time": t,
               "v(ifout1)": 0.5 + port * 10 ** (gain_db / 20) * tone, "v(rfport1)": port * rf,
               "v(ifout2)": 0.5 + 10 * port * 10 ** (large_gain_db / 20) * tone, "v(rfport2)": 10 * port * rf,
               "v(ifout3)": 0.5 + offset + 0 * t, "v(vref3)": np.full_like(t, 0.5),
               "v(rfport3)": iso_port * np.cos(2 * math.pi * measure.F_LO * t)}
    rawfile.write(tmp_path / "conv.raw", [("Transient Analysis", vectors)])
    freq = np.geomspace(1e3, 1e8, 101)
    rawfile.write(tmp_path / "noise.raw", [("Noise Spectral Density Curves", {"frequency": freq, "onoise_spectrum": np.full_like(freq, 15e-9)})])
    return raw.read(tmp_path / "conv.raw")[0], raw.read(tmp_path / "noise.raw")[0]


def test_model_figures_from_known_waves(tmp_path):
    plot, noise = model_run(tmp_path)
    figures = model.model_figures(plot, noise, 27.0, 0.77)
    assert figures["model_gain_db"] == pytest.approx(17.0, abs=0.02)
    assert figures["model_comp_dev_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["model_iso_db"] == pytest.approx(measure.isolation_db(2e-3), abs=0.05)
    assert figures["model_offset_mv"] == pytest.approx(1.0, abs=1e-3)
    gain_emf = 3e-3 * 10 ** (17.0 / 20) / measure.emf_peak(-40)
    source = 2 * 4 * measure.BOLTZMANN * measure.T0 * 50 * gain_emf ** 2
    loss = 300.15 / measure.T0 * 0.23 / 0.77
    assert figures["model_nf_db"] == pytest.approx(10 * math.log10(1 + (15e-9) ** 2 / source + loss), abs=0.01)


def test_model_figures_fail_on_a_dead_output(tmp_path):
    plot, noise = model_run(tmp_path, gain_db=-200.0)
    with pytest.raises(MeasureError):
        model.model_figures(plot, noise, 27.0, 0.77)
    plot, noise = model_run(tmp_path)
    with pytest.raises(MeasureError):
        model.model_figures(plot, noise, 27.0, 0.0)


def test_knee_sharpness_interpolates_in_log_n():
    trials = (2.0, 4.0, 8.0)
    assert model.knee_sharpness(trials, (2.0, 1.0, 0.5), 1.0) == pytest.approx(4.0)
    assert model.knee_sharpness(trials, (2.0, 1.0, 0.5), 0.75) == pytest.approx(math.sqrt(32.0))


def test_knee_sharpness_out_of_reach_fails():
    with pytest.raises(MeasureError):
        model.knee_sharpness((2.0, 4.0, 8.0), (2.0, 1.0, 0.5), 2.5)
    with pytest.raises(MeasureError):
        model.knee_sharpness((2.0, 4.0, 8.0), (2.0, 1.0, 0.5), 0.2)


def test_knee_sharpness_needs_falling_compression():
    with pytest.raises(MeasureError):
        model.knee_sharpness((2.0, 4.0, 8.0), (0.5, 1.0, 2.0), 1.0)


def test_compressed_gain_fits_through_harmonics():
    t = np.arange(0, 650e-9, 8e-12)
    port = 0.1 * np.sin(2 * np.pi * measure.F_RF * t)
    phase = 2 * np.pi * measure.F_IF * t
    out = 0.5 + 0.4 * np.sin(phase) - 0.05 * np.sin(3 * phase) + 0.01 * np.sin(5 * phase)
    assert model.compressed_gain(t, out, port) == pytest.approx(20 * math.log10(4.0), abs=0.03)
    with pytest.raises(MeasureError):
        model.short_gain(t, out, port)


def test_compressed_gain_fails_with_no_tone():
    t = np.arange(0, 650e-9, 8e-12)
    port = 0.1 * np.sin(2 * np.pi * measure.F_RF * t)
    noise = np.random.default_rng(3).normal(0, 0.01, len(t))
    with pytest.raises(MeasureError):
        model.compressed_gain(t, 0.5 + noise, port)


def test_compressed_gain_holds_still_on_a_clipped_wave():
    # a clipped tone has harmonics far past the fifth, which a fit with a slope term must take in
    t = np.arange(0, 700e-9, 4e-12)
    port = 0.1 * np.sin(2 * np.pi * measure.F_RF * t)
    out = 0.5 + 0.45 * np.clip(1.3 * np.sin(2 * np.pi * measure.F_IF * t), -1, 1)
    fundamental = 0.45 * 2 / math.pi * (2.6 * math.asin(1 / 1.3) + 2 * math.sqrt(1 - 1 / 1.69)) / 2
    gains = [model.compressed_gain(t[t <= end], out[t <= end], port[t <= end]) for end in (600e-9, 630e-9, 660e-9, 690e-9)]
    assert max(gains) - min(gains) < 0.02
    assert gains[0] == pytest.approx(20 * math.log10(fundamental / 0.1), abs=0.03)


def test_main_needs_a_known_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model.main([]) == 2
    assert model.main(["conv"]) == 2
    assert "usage" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert model.main(["fit"]) == 2
