"""The model bench: the blocks at this corner, the model's parameters fitted to them, and the model against the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure, raw
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "autora.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PIECES = (ROOT / "benches" / "ports.inc", ROOT / "benches" / "frozen_parts.inc")
TOP = ROOT / "cells" / "autora_top.sp"

DELTA = 10e-3
PAIR_LARGE_V = 0.2
LIVE_START, LIVE_PERIODS = 50e-9, 24
PHASE_POINTS = 128
LEAK_UNIT = 1e-15
NO_COMPRESSION_V = 10.0
COMP_DBM = -12.0                      # near the transistors' 1 dB point; model_knee.sp takes the same
KNEE_TRIALS = (1.5, 2.0, 3.0, 4.0, 6.0, 10.0)

# model_fit has no transistor run to fit the knee to, so its swing limit takes this sharpness, which lies
# among the fitted ones; the gain at -40 dBm moves by under 0.001 dB for any n_lim from 3 to 10
FIXED_SHARPNESS = 4.0

BLOCK_VALUES = ("req", "source_share", "pair_small", "pair_large", "tia_offset", "vref_level", "iref_level",
                "y_off_re", "y_off_im")
NOISE_VALUES = ("mean_n_on", "mean_p_on", "mean_n_off", "mean_p_off", "req_src", "req_loss")


# running ngspice

def write_spiceinit(folder, osdi=OSDI):
    """The kit's compiled models and, unless osdi is None, the project's own, for ngspice runs in folder."""
    if osdi is not None and not Path(osdi).is_file():
        raise MeasureError(f"{osdi}: the compiled model is missing (make model)")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{kit / name}'" for name in KIT_OSDI]
    if osdi is not None:
        lines.append(f"osdi '{Path(osdi).resolve()}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, deck, includes, extra=""):
    """A bench deck copied into folder with the includes (and any extra lines) after its title line."""
    title, _, body = Path(deck).read_text().partition("\n")
    lines = [title] + [f".include {Path(path).resolve()}" for path in includes]
    path = Path(folder) / Path(deck).name
    path.write_text("\n".join(lines) + "\n" + extra + body)
    return path


def parameter_cards(values):
    """.param lines for a deck's netlist and .csparam lines for its control block, one pair a value."""
    return "".join(f".param {name}={value:.9g}\n.csparam {name}={{{name}}}\n" for name, value in values.items())


def start(deck):
    """ngspice in batch mode in the deck's folder, in the background, its output in the deck's log."""
    with open(deck.parent / (deck.stem + ".log"), "w") as stream:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)


def finish(deck, process):
    """The log of a run that start began; fails on its exit status or any error line."""
    status = process.wait()
    text = (deck.parent / (deck.stem + ".log")).read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if status or errors:
        raise MeasureError(f"{deck.name}: ngspice exit {status}: {'; '.join(errors[:3]) or 'see ' + deck.stem + '.log'}")
    return text


def simulate(deck):
    """ngspice in batch mode in the deck's folder; fails on its exit status or any error line."""
    return finish(deck, start(deck))


def printed(text, names):
    """Values that a deck printed as 'name = number', each exactly once and finite."""
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name in names:
            if name in values:
                raise MeasureError(f"{name} is printed twice")
            try:
                values[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{name} is printed as '{value.strip()}', not a number") from None
            if not math.isfinite(values[name]):
                raise MeasureError(f"{name} is printed as {values[name]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return values


# fits

def switching(theta, amplitude, v_on, v_edge):
    """Conductance share of the a legs at LO phase theta, for an LO of this amplitude at the pins."""
    return (1 + np.tanh((amplitude * np.cos(theta) - v_on) / v_edge)) / 2


def fit_switching(theta, conductance, amplitude):
    """r_pair, v_on and v_edge of the switching that best fits one phase's conductance over the LO period.

    theta is the LO phase of each sample; the fit aligns the conductance's fundamental with the LO's, since
    only its shape enters the conversion and the buffer's delay does not.
    """
    theta, conductance = np.asarray(theta, float), np.asarray(conductance, float)
    if len(theta) < 32 or len(theta) != len(conductance):
        raise MeasureError("too few conductance samples for a switching fit")
    if not amplitude > 0:
        raise MeasureError(f"LO amplitude {amplitude} at the pins")
    peak = float(conductance.max())
    if not peak > 0 or conductance.mean() < 0.05 * peak:
        raise MeasureError(f"the legs hardly conduct (peak {peak:.3g} S, mean {conductance.mean():.3g} S)")
    fundamental = np.mean(conductance * np.exp(-1j * theta))
    aligned = theta + np.angle(fundamental)

    def error(x):
        r_pair, v_on, v_edge = x
        return (switching(aligned, amplitude, v_on, v_edge) / r_pair - conductance) / peak

    duty = np.mean(conductance > 0.5 * peak)
    v_on = amplitude * math.cos(math.pi * duty)
    fit = least_squares(error, [1 / peak, v_on, 0.2 * amplitude],
                        bounds=([1e-3 / peak, -amplitude, 1e-3 * amplitude], [1e3 / peak, amplitude, 10 * amplitude]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or rms > 0.1:
        raise MeasureError(f"the switching fit leaves {rms:.1%} of the peak conductance")
    r_pair, v_on, v_edge = (float(value) for value in fit.x)
    return {"r_pair": r_pair, "v_on": v_on, "v_edge": v_edge, "switching_fit_rms": rms}


def switching_fundamental(amplitude, v_on, v_edge, points=4096):
    """a1: the LO fundamental of s = on_a - on_b, the model's switching function (4/pi when it is square)."""
    theta = 2 * math.pi * np.arange(points) / points
    s = switching(theta, amplitude, v_on, v_edge) - switching(theta + math.pi, amplitude, v_on, v_edge)
    return float(2 * np.mean(s * np.cos(theta)))


def conversion_gain(params, amplitude, f_if_hz=measure.F_IF):
    """G, IF amplitude over the RF amplitude at the quad from an ideal source: k a1 / 2 with k = z_t / (2 r_pair)."""
    k = params["z_t"] / (2 * params["r_pair"])
    a1 = switching_fundamental(amplitude, params["v_on"], params["v_edge"])
    return k * a1 / 2 / math.hypot(1, f_if_hz / params["f_if"])


def compression_voltage(pair_small, pair_large, v_large=PAIR_LARGE_V):
    """v_c from the pair resistance at a small and a large voltage: r(v) = r(0) (1 + (v / v_c)^2).

    A pair that does not rise in resistance gets NO_COMPRESSION_V, which keeps the gain flat far past the RF range.
    """
    if not (pair_small > 0 and pair_large > 0):
        raise MeasureError(f"pair resistances {pair_small:.3g} and {pair_large:.3g} ohm")
    rise = pair_large / pair_small - 1
    if rise <= (v_large / NO_COMPRESSION_V) ** 2:
        return NO_COMPRESSION_V
    return v_large / math.sqrt(rise)


def transimpedance(freq, response, at=measure.F_IF):
    """z_t and f_if of one pole that meets |z| at the IF exactly and falls 3 dB where the response does."""
    freq, magnitude = np.asarray(np.real(freq), float), np.abs(np.asarray(response))
    if len(freq) < 4 or not freq[0] < at < freq[-1]:
        raise MeasureError("the transimpedance sweep does not span the IF")
    low = magnitude[0]
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("the transimpedance has no -3 dB point in the sweep")
    k = below[0]
    target = math.log(low / math.sqrt(2))
    fraction = (math.log(magnitude[k - 1]) - target) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    f_if = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    at_if = float(np.exp(np.interp(math.log(at), np.log(freq), np.log(magnitude))))
    return {"z_t": at_if * math.hypot(1, at / f_if), "f_if": f_if}


def output_swing(current, out, reference):
    """v_up and v_down: how far IFOUT goes above and below its level at no current, once the sweep has clipped it."""
    current, level = np.asarray(np.real(current), float), np.asarray(out, float) - np.asarray(reference, float)
    if len(current) < 8 or np.any(np.diff(current) <= 0) or not current[0] < 0 < current[-1]:
        raise MeasureError("the swing sweep does not run through zero current")
    slope = np.gradient(level, current)
    middle = abs(float(np.interp(0.0, current, slope)))
    if not middle > 0 or max(abs(slope[0]), abs(slope[-1])) > 0.1 * middle:
        raise MeasureError("the swing sweep does not drive IFOUT into its limits at both ends")
    rest = float(np.interp(0.0, current, level))
    return {"v_up": float(level.max()) - rest, "v_down": rest - float(level.min())}


def output_noise(plots, sources=("rqa_src", "rqb_src", "rqa_loss", "rqb_loss")):
    """White density and 1/f corner of the circuit's own output noise, the balun and its source taken out, mean of both LO states."""
    if len(plots) != 2:
        raise MeasureError(f"{len(plots)} noise spectra, not one for each LO state")
    own = []
    for plot in plots:
        total = np.real(plot["onoise_spectrum"]) ** 2
        outside = np.real(measure._source_part(plot, list(sources))) ** 2
        own.append(total - outside)
    freq = np.real(plots[0]["frequency"])
    density = np.mean(own, axis=0)
    if np.any(density <= 0):
        raise MeasureError("the circuit's own output noise is not positive")
    white = measure._density_at(freq, np.sqrt(density), measure.F_IF) ** 2
    return {"noise_white": white, "noise_corner": measure.flicker_corner(freq, density)}


def live_conductance(plot, delta=DELTA, start=LIVE_START, periods=LIVE_PERIODS, points=PHASE_POINTS):
    """The a legs' conductance and the LO at the pins over whole LO periods of the live-legs run.

    Returns the LO phase of each sample, the conductance, the LO amplitude and the pin admittance.
    """
    t = plot["time"]
    current = (plot["i(v.xdown.vpa)"] - plot["i(v.xup.vpa)"]) / (2 * delta)
    grid, conductance = measure.window(t, current, start, start + periods / measure.F_LO, 1 / (measure.F_LO * points))
    lo = measure.amplitude_at(t, plot["v(xup.loip)"] - plot["v(xup.loin)"], measure.F_LO, start, periods)
    pin = measure.amplitude_at(t, plot["v(xup.loip)"], measure.F_LO, start, periods)
    pin_current = measure.amplitude_at(t, plot["i(v.xup.vlop)"], measure.F_LO, start, periods)
    theta = 2 * math.pi * measure.F_LO * grid + np.angle(lo)
    return theta, conductance, abs(lo), pin_current / pin


def fit(values, live, transimpedance_sweep, swing_sweep, noise_plots, vdd, omega=2 * math.pi * measure.F_LO):
    """The model's parameters from the block results: printed values, the live legs, the TIA's sweeps and its noise."""
    for name in BLOCK_VALUES:
        if name not in values or not math.isfinite(values[name]):
            raise MeasureError(f"block result {name} is missing")
    theta, conductance, amplitude, pin_admittance = live
    params = fit_switching(theta, conductance, amplitude)
    params.update(transimpedance(*transimpedance_sweep))
    params.update(output_swing(*swing_sweep))
    params.update(output_noise(noise_plots))
    params["v_c"] = compression_voltage(values["pair_small"], values["pair_large"])
    params["v_os"] = values["tia_offset"]
    if not (values["y_off_im"] > 0 and values["y_off_re"] > 0):
        raise MeasureError(f"rf terminal admittance {values['y_off_re']:.3g} + j{values['y_off_im']:.3g} S is not a lossy capacitance")
    params["c_rf"] = values["y_off_im"] / omega
    params["r_rf"] = 1 / values["y_off_re"]
    if not (pin_admittance.real > 0 and pin_admittance.imag > 0):
        raise MeasureError(f"lo pin admittance {pin_admittance:.3g} S is not a lossy capacitance")
    params["c_lo"] = pin_admittance.imag / omega
    params["r_lo"] = 1 / pin_admittance.real
    if not 0 < values["vref_level"] < vdd:
        raise MeasureError(f"vref at {values['vref_level']:.3g} V with a {vdd:g} V supply")
    params["vref_ratio"] = values["vref_level"] / vdd
    params["r_iref"] = values["iref_level"] / 10e-6
    params["lo_amplitude"] = amplitude
    return params


MODEL_PARAMETERS = ("r_pair", "v_on", "v_edge", "v_c", "z_t", "f_if", "v_os", "v_up", "v_down", "n_lim", "c_rf", "r_rf",
                    "c_lo", "r_lo", "c_leak", "noise_white", "noise_corner", "vref_ratio", "r_iref")


def model_card(name, params, **changes):
    values = dict(params, **changes)
    return f".model {name} autora " + " ".join(f"{key}={values[key]:.6g}" for key in MODEL_PARAMETERS) + "\n"


def leak_capacitance(plot, block_port, start=LIVE_START, periods=LIVE_PERIODS):
    """c_leak that puts the block's LO amplitude at the model's RF port, from the model with none and with LEAK_UNIT."""
    t = plot["time"]
    none = measure.amplitude_at(t, plot["v(rfport0)"], measure.F_LO, start, periods)
    unit = measure.amplitude_at(t, plot["v(rfport1)"], measure.F_LO, start, periods) - none
    if abs(unit) == 0:
        raise MeasureError("the model's coupling puts no LO at its RF port")
    return LEAK_UNIT * abs(block_port) / abs(unit)


def knee_sharpness(trials, compressions, target):
    """n_lim at which the model's compression at COMP_DBM equals target, interpolated in log n between trials.

    A softer limit (smaller n) compresses more, so the compressions must fall as n rises.
    """
    trials, compressions = np.asarray(trials, float), np.asarray(compressions, float)
    if len(trials) < 2 or len(trials) != len(compressions) or np.any(np.diff(trials) <= 0):
        raise MeasureError("the knee trials are not a rising list with one compression each")
    if np.any(np.diff(compressions) >= 0):
        raise MeasureError(f"the model's compression does not fall as its limit sharpens: {np.round(compressions, 3)}")
    if not compressions[-1] <= target <= compressions[0]:
        raise MeasureError(f"the transistors compress {target:.3g} dB at {COMP_DBM:g} dBm, outside the model's "
                           f"{compressions[-1]:.3g} to {compressions[0]:.3g} dB over n = {trials[0]:g} to {trials[-1]:g}")
    return float(math.exp(np.interp(-target, -compressions, np.log(trials))))


def fit_knee(folder, header, params, target):
    """The swing limit's sharpness that gives the transistors' compression at COMP_DBM, from one run of model copies."""
    cards = model_card("autora_knee0", params, n_lim=KNEE_TRIALS[-1])
    cards += "".join(model_card(f"autora_knee{k + 1}", params, n_lim=n) for k, n in enumerate(KNEE_TRIALS))
    simulate(write_deck(folder, ROOT / "benches" / "model_knee.sp", (header, PIECES[0]), cards))
    plot = raw.read(folder / "model_knee.raw")[0]
    t = plot["time"]
    small, _, _ = short_gain(t, plot["v(ifout0)"], plot["v(rfport0)"])
    compressions = [small - compressed_gain(t, plot[f"v(ifout{k + 1})"], plot[f"v(rfport{k + 1})"])
                    for k in range(len(KNEE_TRIALS))]
    return knee_sharpness(KNEE_TRIALS, compressions, target)


# gain of a short conv run

def compressed_gain(t, out, port, harmonics=20):
    """Gain at the IF over the run's last IF period with the IF's harmonics fitted too, for a run near
    compression, whose harmonics would otherwise count against the tone's signal-to-residual floor.

    The transistors' output clips at COMP_DBM, and the fit's slope term trades with any harmonic left out of it:
    with 5 harmonics the gain moved by 0.3 dB as the window slid by 50 ns, with 20 by 0.05 dB.
    """
    start, end = measure._last_window(t, periods=1.0)
    grid, smooth = measure.lo_average(t, out, start, end)
    coeffs, residual = measure.fit_tones(grid, smooth, [k * measure.F_IF for k in range(1, harmonics + 1)])
    amplitude = float(math.hypot(coeffs[2], coeffs[3]))
    if amplitude < 1e-6 or amplitude ** 2 / 2 < 100 * residual ** 2:
        raise MeasureError(f"no IF tone near compression: {amplitude:.3g} V against a residual of {residual:.3g} V")
    port_amplitude = abs(measure.amplitude_at(t, port, measure.F_RF, start, round(measure.F_RF / measure.F_IF)))
    if port_amplitude <= 0:
        raise MeasureError("no RF at the port")
    return 20 * math.log10(amplitude / port_amplitude)


def short_gain(t, out, port):
    """measure.last_period_gain, failing on a tone under 1 uV: the model's smooth output leaves no residual
    for the tone's own signal-to-residual floor to catch a dead output."""
    gain, tone, amplitude = measure.last_period_gain(t, out, port)
    if tone.amplitude < 1e-6:
        raise MeasureError(f"no IF tone: {tone.amplitude:.3g} V at {measure.F_IF / 1e6:g} MHz")
    return gain, tone, amplitude


def model_figures(plot, noise_plot, temperature, source_share):
    """Gain, compression, isolation and offset of the model's own conv run, and its noise figure estimate.

    The model's noise is the circuit's own, so the balun's loss, which the model's .noise does not convert,
    is added as its share of the frozen R_eq at the circuit's temperature, as the nf bench counts it.
    """
    if not 0 < source_share <= 1:
        raise MeasureError(f"source share {source_share:.3g} of R_eq")
    t = plot["time"]
    figures = {}
    figures["model_gain_db"], tone, port = short_gain(t, plot["v(ifout1)"], plot["v(rfport1)"])
    large, _, _ = short_gain(t, plot["v(ifout2)"], plot["v(rfport2)"])
    figures["model_comp_dev_db"] = abs(large - figures["model_gain_db"])
    start, end = measure._last_window(t, periods=1.0)
    periods = int((end - start) * measure.F_LO)
    figures["model_iso_db"] = measure.isolation_db(measure.amplitude_at(t, plot["v(rfport3)"], measure.F_LO, end - periods / measure.F_LO, periods))
    figures["model_offset_mv"] = 1e3 * measure.average(t, plot["v(ifout3)"] - plot["v(vref3)"], start, end)
    own = measure._density_at(noise_plot["frequency"], noise_plot["onoise_spectrum"], measure.F_IF) ** 2
    gain_emf = tone.amplitude / measure.emf_peak(-40)
    source = 2 * 4 * measure.BOLTZMANN * measure.T0 * measure.R_SOURCE * gain_emf ** 2
    loss = (temperature + 273.15) / measure.T0 * (1 - source_share) / source_share
    figures["model_nf_db"] = 10 * math.log10(1 + own / source + loss)
    figures["model_input_noise_nv"] = 1e9 * math.sqrt(own) / (tone.amplitude / port)
    return figures


def corner_files():
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return header, netlist


def fit_blocks(folder, header, netlist, vdd):
    """The model's parameters from the block runs and the LO coupling; the swing limit's sharpness is left to the caller."""
    benches = ROOT / "benches"

    # blocks
    text = simulate(write_deck(folder, benches / "model_blocks.sp", (header, netlist) + PIECES))
    values = printed(text, BLOCK_VALUES)
    levels = printed(text, NOISE_VALUES)
    simulate(write_deck(folder, benches / "model_noise.sp", (header, netlist) + PIECES, parameter_cards(levels)))
    lo_plot = raw.read(folder / "model_lo.raw")[0]
    live = live_conductance(lo_plot)
    zt_plot = raw.read(folder / "model_zt.raw")[0]
    swing = raw.read(folder / "model_swing.raw")[0]
    noise_plots = [plot for plot in raw.read(folder / "model_noise.raw") if "onoise_spectrum" in plot.data]
    params = fit(values, live, (zt_plot["frequency"], zt_plot["v(ifout)"]),
                 (swing["i(i-sweep)"], swing["v(ifout)"], swing["v(xf.vref)"]), noise_plots, vdd)
    block_port = measure.amplitude_at(lo_plot["time"], lo_plot["v(leakport)"], measure.F_LO, LIVE_START, LIVE_PERIODS)
    params["block_iso_db"] = measure.isolation_db(block_port)
    params["source_share"] = values["source_share"]

    # lo coupling
    # with no rf the swing limit's sharpness does not matter yet
    cards = model_card("autora_leak_none", params, c_leak=0, n_lim=KNEE_TRIALS[-1])
    cards += model_card("autora_leak_unit", params, c_leak=LEAK_UNIT, n_lim=KNEE_TRIALS[-1])
    simulate(write_deck(folder, benches / "model_leak.sp", (header, PIECES[0]), cards))
    params["c_leak"] = leak_capacitance(raw.read(folder / "model_leak.raw")[0], block_port)
    return params


def model_conv(folder, header, params, temperature):
    """The model's own figures in conv's ports, with the quad's gain that its parameters give, and the parameters."""
    simulate(write_deck(folder, ROOT / "benches" / "model_conv.sp", (header, PIECES[0]), model_card("autora_model", params)))
    figures = model_figures(raw.read(folder / "model_conv.raw")[0], raw.read(folder / "model_conv_noise.raw")[0], temperature,
                            params["source_share"])
    figures["quad_gain_db"] = 20 * math.log10(conversion_gain(params, params["lo_amplitude"]))
    figures.update(params)
    return figures


def start_transistors(folder, header, netlist):
    """conv's circuit at -40 dBm and near compression, each in a folder of its own, in the background."""
    runs = []
    for name, dbm in (("small", -40.0), ("large", COMP_DBM)):
        (Path(folder) / name).mkdir(exist_ok=True)
        write_spiceinit(Path(folder) / name)
        deck = write_deck(Path(folder) / name, ROOT / "benches" / "model_tran.sp", (header, netlist, PIECES[0], TOP),
                          f".param rf_dbm={dbm:g}\n")
        runs.append((deck, start(deck)))
    return runs


def transistor_gains(runs):
    """Gain of the transistors' runs at -40 dBm and at COMP_DBM, once both have finished."""
    gains = []
    for (deck, process), fit in zip(runs, (lambda *wave: short_gain(*wave)[0], compressed_gain)):
        finish(deck, process)
        plot = raw.read(deck.parent / "model_tran.raw")[0]
        gains.append(fit(plot["time"], plot["v(ifout)"], plot["v(rfport)"]))
    return gains


def fitted_model(folder, vdd, temperature):
    """The model alone: the block runs, then the model with its swing limit at FIXED_SHARPNESS."""
    header, netlist = corner_files()
    write_spiceinit(folder)
    params = fit_blocks(folder, header, netlist, vdd)
    params["n_lim"] = FIXED_SHARPNESS
    return model_conv(folder, header, params, temperature)


def compared_model(folder, vdd, temperature):
    """The model against the transistors: their runs beside the blocks, the knee fitted to their compression."""
    header, netlist = corner_files()
    write_spiceinit(folder)

    # the transistors' runs are the longest, so they start first
    runs = start_transistors(folder, header, netlist)
    try:
        params = fit_blocks(folder, header, netlist, vdd)
        small, large = transistor_gains(runs)
    finally:
        for _, process in runs:
            if process.poll() is None:
                process.kill()
                process.wait()

    params["n_lim"] = fit_knee(folder, header, params, small - large)
    figures = model_conv(folder, header, params, temperature)
    figures["tran_gain_db"] = small
    figures["tran_comp_db"] = small - large
    figures["gain_err_db"] = abs(figures["model_gain_db"] - small)
    return figures


BENCHES = {"fit": fitted_model, "compare": compared_model}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m autora.model {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder ({folder})", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        figures = BENCHES[argv[0]](folder, vdd, temperature)
    except KeyError as error:
        print(f"error: model: {error} is not set", file=sys.stderr)
        return 2
    except (MeasureError, raw.RawError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
