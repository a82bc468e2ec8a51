"""Figures of the Autora benches, from the raw files that their decks write."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import raw

F_LO = 2.440e9
F_RF = 2.442e9
F_IF = F_RF - F_LO
R_SOURCE = 50.0
LO_AVAILABLE_W = 1e-3
BOLTZMANN = 1.380649e-23
T0 = 290.0
EDGE = 1e-12


class MeasureError(ValueError):
    """A figure that can't be measured from the data given."""


@dataclass
class Tone:
    freq: float
    amplitude: float
    offset: float
    slope: float
    residual_rms: float

    @property
    def snr_db(self):
        return 10 * math.log10((self.amplitude ** 2 / 2) / max(self.residual_rms ** 2, 1e-300))


def _check_window(t, t0, t1):
    if t0 < t[0] - EDGE or t1 > t[-1] + EDGE or t1 <= t0:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the data {t[0]:.4g}..{t[-1]:.4g} s")


def window(t, y, t0, t1, step):
    """y on a uniform grid over [t0, t1), by linear interpolation."""
    t, y = np.asarray(t, float), np.asarray(y)
    _check_window(t, t0, t1)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    count = int(round((t1 - t0) / step))
    grid = t0 + step * np.arange(count)
    return grid, np.interp(grid, t, y)


def lo_average(t, y, t0, t1, f_lo=F_LO, points=16):
    """y averaged over one LO period at every point, which removes the LO and its harmonics."""
    grid, values = window(t, y, t0, t1, 1 / (f_lo * points))
    kernel = np.ones(points) / points
    smooth = np.convolve(values, kernel, mode="valid")
    return grid[: len(smooth)] + (points - 1) / (2 * f_lo * points), smooth


def _fit_at(t, y, freq, harmonics=1):
    """Offset, slope, then the cosine and sine of freq and of each harmonic up to harmonics, and the rms residual."""
    middle = 0.5 * (t[0] + t[-1])
    omega = 2 * math.pi * freq
    columns = [np.ones_like(t), t - middle]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * omega * t), np.sin(k * omega * t)]
    basis = np.column_stack(columns)
    coeffs, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ coeffs
    return coeffs, float(np.sqrt(np.mean(residual ** 2)))


def fit_tone(t, y, fmin=0.2e6, fmax=20e6, min_periods=2.0, min_snr_db=20.0, min_amplitude=1e-6, harmonics=1):
    """The sine that best fits y after removing a straight line, its frequency searched in [fmin, fmax].

    With harmonics above 1 the tone's harmonics are fitted with it. Fails unless the data span at least
    min_periods of the tone, and the tone is at least min_amplitude and stands min_snr_db over the residual.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) < 16:
        raise MeasureError("too few points for a tone fit")
    span = t[-1] - t[0]
    # the search is on the fundamental alone, because with its harmonics a half frequency fits as well
    candidates = np.geomspace(fmin, fmax, 600)
    errors = [_fit_at(t, y, freq)[1] for freq in candidates]
    best = int(np.argmin(errors))
    reach = 1 if harmonics == 1 else 3
    low, high = candidates[max(best - reach, 0)], candidates[min(best + reach, len(candidates) - 1)]
    for _ in range(60):
        one, two = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if _fit_at(t, y, one, harmonics)[1] < _fit_at(t, y, two, harmonics)[1]:
            high = two
        else:
            low = one
    freq = 0.5 * (low + high)
    coeffs, residual = _fit_at(t, y, freq, harmonics)
    tone = Tone(freq, float(math.hypot(coeffs[2], coeffs[3])), float(coeffs[0]), float(coeffs[1]), residual)
    if span * freq < min_periods * 0.999:
        raise MeasureError(f"no tone: the fit found {freq / 1e6:.4g} MHz, but the data span only {span * freq:.2f} of its periods")
    if tone.amplitude < min_amplitude:
        raise MeasureError(f"no tone: the best sine is only {tone.amplitude:.3g} in amplitude")
    if tone.snr_db < min_snr_db:
        raise MeasureError(f"no tone: the best sine ({freq / 1e6:.4g} MHz, {tone.amplitude:.3g}) stands only "
                           f"{tone.snr_db:.1f} dB over the residual, under {min_snr_db:g} dB")
    return tone


def check_settled(t, y, freq, amplitude_tol=0.03, offset_tol=0.1):
    """Fails if the tone's amplitude or mean level moves between the two halves of the window.

    Each half is fitted with an offset and the tone alone: with a slope as well, half of one period is too
    short to tell the slope from the tone.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    omega = 2 * math.pi * freq
    half = len(t) // 2
    fits = []
    for part in (slice(0, half), slice(half, None)):
        basis = np.column_stack([np.ones_like(t[part]), np.cos(omega * t[part]), np.sin(omega * t[part])])
        coeffs, *_ = np.linalg.lstsq(basis, y[part], rcond=None)
        fits.append((coeffs[0], math.hypot(coeffs[1], coeffs[2])))
    (first, one), (second, two) = fits
    scale = max(one, two, 1e-30)
    if abs(one - two) > amplitude_tol * scale:
        raise MeasureError(f"not settled: tone amplitude {one:.4g} then {two:.4g}")
    if abs(first - second) > offset_tol * scale:
        raise MeasureError(f"not settled: mean level {first:.4g} then {second:.4g} against a tone of {scale:.3g}")
    return one, two


def amplitude_at(t, y, freq, t0, periods, points=32):
    """Complex peak amplitude of y at freq, by a DFT over a whole number of its periods from t0."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("a DFT at an exact bin needs a whole number of periods")
    grid, values = window(t, y, t0, t0 + periods / freq, 1 / (freq * points))
    return 2 * np.mean(values * np.exp(-2j * math.pi * freq * grid))


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0))


def isolation_db(port_volts_peak, available_w=LO_AVAILABLE_W, resistance=R_SOURCE):
    """Available LO power over the LO power that reaches the 50 ohm RF source."""
    power = abs(port_volts_peak) ** 2 / (2 * resistance)
    if power <= 0:
        raise MeasureError("no LO at the RF port at all: the run is suspect")
    return 10 * math.log10(available_w / power)


def worst(values, lowest_is_worst=True):
    """The worst of several figures of one kind."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError(f"cannot pick a worst of {values}")
    return min(values) if lowest_is_worst else max(values)


def loop_gain(vx, vy, ix, injected=1.0):
    """Return ratio T from a double injection at one break (Middlebrook, in Tian's two-run form).

    Run 1 injects a voltage in series from x (forward side) to y (feedback side): vx and vy.
    Run 2 injects a current into y: ix is the current from x into the break, injected the source's current.
    """
    vx, vy, ix = (np.asarray(value, complex) for value in (vx, vy, ix))
    voltage = -vx / vy
    current = -ix / (ix + injected)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of |T|, with the phase unwrapped from the lowest frequency."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, under 1: no crossing to judge")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    angle = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(angle - 2 * math.pi * round(phase[0] / (2 * math.pi))), crossing


def final_value(t, y, start, final_span=None):
    """Mean of y over its last final_span, by default the last 5% of the run after start."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    final_span = final_span or 0.05 * (t[-1] - start)
    return float(np.mean(y[t >= t[-1] - final_span]))


def settle_time(t, y, start, tolerance=0.01, final_span=None, floor=1e-3):
    """Time from start until y stays within tolerance of its final value (the mean of its last final_span).

    The band is never narrower than floor volts, for a node that settles near 0 V.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    final_span = final_span or 0.05 * (t[-1] - start)
    final = final_value(t, y, start, final_span)
    band = max(tolerance * abs(final), floor)
    outside = np.nonzero((t >= start) & (np.abs(y - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if t[last] >= t[-1] - final_span:
        raise MeasureError(f"not settled within {tolerance:.0%} by the end of the run ({t[-1]:.3g} s)")
    return float(t[last + 1] - start)


def noise_figure_db(total, from_source):
    """Noise figure from the output noise density and the part of it that the source resistors make."""
    total, from_source = float(total), float(from_source)
    if not (total > 0 and from_source > 0) or from_source > total * (1 + 1e-9):
        raise MeasureError(f"noise densities {total:.3g} (all) and {from_source:.3g} (source) make no noise figure")
    return 10 * math.log10(total / from_source)


def flicker_corner(freq, density, white_band=(1e6, 3e6)):
    """Highest frequency under the white band where the output noise power density is twice its white floor.

    The floor is the median over white_band, which lies above the flicker region and below the IF roll-off.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    inside = (freq >= white_band[0]) & (freq <= white_band[1])
    if not inside.any() or freq[0] >= white_band[0]:
        raise MeasureError(f"the noise sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz does not reach below and into the white band")
    floor = float(np.median(density[inside]))
    above = np.nonzero((density > 2 * floor) & (freq < white_band[0]))[0]
    if not len(above):
        return float(freq[0])
    k = above[-1]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    y0, y1 = math.log(density[k] / (2 * floor)), math.log(density[k + 1] / (2 * floor))
    return float(math.exp(x0 + (x1 - x0) * y0 / (y0 - y1)))


def bandwidth_3db(freq, gain, reference=100e3):
    """Frequency of the first fall of |gain| 3 dB under its level at reference, and that level in dB.

    The crossing that the ifbw deck's own measure finds, interpolated in log frequency.
    """
    freq, magnitude = np.asarray(np.real(freq), float), np.abs(np.asarray(gain))
    if len(freq) < 2 or len(freq) != len(magnitude):
        raise MeasureError(f"{len(freq)} frequencies and {len(magnitude)} gains make no response")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise MeasureError("the response holds a value that is not a finite, non-zero number")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not increase")
    if not freq[0] <= reference <= freq[-1]:
        raise MeasureError(f"the reference {reference:.3g} Hz lies outside the sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz")
    level = 20 * np.log10(magnitude)
    flat = float(np.interp(math.log(reference), np.log(freq), level))
    below = level - (flat - 3.0)
    falls = np.nonzero((below[:-1] > 0) & (below[1:] <= 0))[0]
    if not len(falls):
        raise MeasureError(f"the gain never falls 3 dB under its {flat:.3g} dB at {reference:.3g} Hz up to {freq[-1]:.3g} Hz")
    k = falls[0]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    return float(math.exp(x0 + (x1 - x0) * below[k] / (below[k] - below[k + 1]))), flat


# the benches

def _last_window(t, periods=2.0):
    end = float(t[-1])
    start = end - periods / F_IF
    if start <= t[0]:
        raise MeasureError(f"the run ({t[-1]:.3g} s) is shorter than {periods} IF periods")
    return start, end


FIT_PERIODS = 1
# the if's second harmonic, about 45 db down, otherwise pulls a one-period fit's frequency by up to 0.7 %
IF_HARMONICS = 2


def tone_gain(t, out, port, end, periods=FIT_PERIODS, harmonics=IF_HARMONICS):
    """IF tone over whole IF periods before end, and its gain over the RF port voltage's DFT over the same window.

    Returns the fitted tone, whose frequency is measured, the tone at the known IF, whose amplitude sets the gain
    (over one period a free frequency trades against the drift), the gain in dB and the port's amplitude.
    """
    start = end - periods / F_IF
    grid, smooth = lo_average(t, out, start, end)
    # the lo average trims one lo period off the window, which must not reject a tone a little under 2 mhz
    tone = fit_tone(grid, smooth, min_periods=0.95 * periods, harmonics=harmonics)
    coeffs, residual = _fit_at(grid, smooth, F_IF, harmonics)
    known = Tone(F_IF, float(math.hypot(coeffs[2], coeffs[3])), float(coeffs[0]), float(coeffs[1]), residual)
    check_settled(grid, smooth, F_IF)
    amplitude = abs(amplitude_at(t, port, F_RF, start, round(periods * F_RF / F_IF)))
    if amplitude <= 0:
        raise MeasureError("no RF at the port")
    return tone, known, 20 * math.log10(known.amplitude / amplitude), amplitude


def conv(folder, vdd):
    """Gain, IF frequency, power and offset from conv.raw."""
    plot = raw.read(folder / "conv.raw")[0]
    t = plot["time"]
    end = float(t[-1])
    tone, known, gain, port = tone_gain(t, plot["v(ifout)"], plot["v(rfport)"], end)
    start = end - FIT_PERIODS / F_IF
    figures = {"if_mhz": tone.freq / 1e6, "gain_db": gain, "if_amplitude_mv": known.amplitude * 1e3,
               "rf_port_mv": port * 1e3, "tone_snr_db": known.snr_db}
    # the lo buffer's own pin; its class a front draws from vdd
    figures["vddlo_power_mw"] = -vdd * average(t, plot["i(vddlo)"], start, end) * 1e3
    figures["power_mw"] = -vdd * average(t, plot["i(vdd)"], start, end) * 1e3 + figures["vddlo_power_mw"]
    figures["vref_v"] = average(t, plot["v(vref)"], start, end)
    figures["if_offset_mv"] = 1e3 * (known.offset - figures["vref_v"])
    return figures


COMP_STEP = 1465 / F_RF


def comp(folder, vdd):
    """Gain at -40 dBm, then at -20 dBm in the same run, how far it moved, and the VREF ripple at each."""
    plot = raw.read(folder / "comp.raw")[0]
    t = plot["time"]
    figures = {}
    for name, end in (("small", COMP_STEP), ("large", float(t[-1]))):
        _, _, figures[f"gain_{name}_db"], _ = tone_gain(t, plot["v(ifout)"], plot["v(rfport)"], end)
        _, ref = lo_average(t, plot["v(vref)"], end - FIT_PERIODS / F_IF, end)
        figures[f"vref_ripple_{name}_mv"] = 1e3 * (ref.max() - ref.min())
    figures["gain_dev_db"] = abs(figures["gain_large_db"] - figures["gain_small_db"])
    return figures


LO_SWING_SHARE = 0.8


def lo_swing(t, y, t0, periods, f_lo=F_LO, min_points=8):
    """Smallest peak-to-peak of y in any of the whole LO periods from t0, on the simulator's own points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("an LO swing needs a whole number of LO periods")
    _check_window(t, t0, t0 + periods / f_lo)
    edges = np.searchsorted(t, t0 + np.arange(int(periods) + 1) / f_lo)
    fewest = int(np.diff(edges).min())
    if fewest < min_points:
        raise MeasureError(f"only {fewest} points in an LO period, too few to read its swing")
    held = y[: edges[-1]]
    return float(np.min(np.maximum.reduceat(held, edges[:-1]) - np.minimum.reduceat(held, edges[:-1])))


def lo_swings(plot, vdd, t0, periods):
    """Swing at LOA and LOB; fails unless both reach LO_SWING_SHARE of VDD in every period, which proves the quad switched."""
    if not vdd > 0:
        raise MeasureError(f"no supply voltage to judge the LO swing against ({vdd})")
    figures = {}
    for phase in "ab":
        swing = lo_swing(plot["time"], plot[f"v(xdut.lo{phase})"], t0, periods)
        if swing < LO_SWING_SHARE * vdd:
            raise MeasureError(f"LO{phase.upper()} swings only {swing:.3g} V peak to peak, under {LO_SWING_SHARE:.0%} "
                               f"of VDD ({vdd:g} V): the quad is not switched")
        figures[f"lo{phase}_swing_v"] = swing
    return figures


LO_ONLY_PERIODS = 100


def lo_only(folder, vdd):
    """LO-to-RF isolation (worse of two halves of the window) and IF offset, over whole LO periods, with the LO swing proved."""
    plot = raw.read(folder / "lo_only.raw")[0]
    t = plot["time"]
    periods = LO_ONLY_PERIODS
    span = periods / F_LO
    end = float(t[-1])
    first, second = end - 2 * span, end - span
    if first <= t[0]:
        raise MeasureError(f"lo_only run too short for two windows of {periods} LO periods")
    figures = lo_swings(plot, vdd, first, 2 * periods)
    isolations = [isolation_db(amplitude_at(t, plot["v(rfport)"], F_LO, begin, periods)) for begin in (first, second)]
    offset = average(t, plot["v(ifout)"] - plot["v(vref)"], second, end)
    figures.update({"lo_rf_iso_db": worst(isolations), "if_offset_mv": abs(offset) * 1e3, "if_offset_signed_mv": offset * 1e3})
    # the lo at rf in phase with loa: its sign tells an over-neutralised quad from an under-neutralised one
    port = amplitude_at(t, plot["v(rfport)"], F_LO, second, periods)
    drive = amplitude_at(t, plot["v(xdut.loa)"], F_LO, second, periods)
    figures["lo_rf_inphase_mv"] = 1e3 * float((port * np.conj(drive) / abs(drive)).real)
    return figures


def loop_gains(path, states):
    """Frequency and loop gain of each broken loop in a double-injection raw file.

    The file holds pairs of AC plots, a voltage-injection run then a current-injection run; a loop's
    vectors may sit in any one pair.
    """
    plots = raw.read(path)
    if len(plots) % 2:
        raise MeasureError(f"{path} holds {len(plots)} plots, not pairs of injection runs")
    pairs = list(zip(plots[0::2], plots[1::2]))
    curves = {}
    for state, name in states:
        holding = [pair for pair in pairs if f"v({name}_x)" in pair[0].data]
        if len(holding) != 1:
            raise MeasureError(f"{path}: the loop {name} is in {len(holding)} injection pairs, not one")
        voltage_run, current_run = holding[0]
        freq = np.real(voltage_run["frequency"])
        curves[state] = freq, loop_gain(voltage_run[f"v({name}_x)"], voltage_run[f"v({name}_y)"],
                                        current_run[f"i(v.{name}.vinj)"])
    return curves


def margins(path, states):
    """Phase margin and crossover of each broken loop in a double-injection raw file, and the worst margin."""
    figures, found = {}, []
    for state, (freq, gain) in loop_gains(path, states).items():
        margin, crossing = phase_margin(freq, gain)
        figures[f"pm_{state}_deg"], figures[f"fc_{state}_mhz"] = margin, crossing / 1e6
        figures[f"t0_{state}_db"] = 20 * math.log10(abs(gain[0]))
        found.append(margin)
    figures["pm_deg"] = worst(found)
    return figures


def stb(folder, vdd):
    """TIA loop, quad frozen in A, in B, and with the LO stopped."""
    return margins(folder / "stb.raw", (("a", "xa"), ("b", "xb"), ("stop", "xs")))


def vref_stb(folder, vdd):
    """VREF buffer loop, quad frozen in A and with the LO stopped."""
    return margins(folder / "vref_stb.raw", (("a", "xa"), ("stop", "xs")))


def _density_at(freq, density, at):
    """Noise density at one frequency, by log-log interpolation."""
    freq, density = np.asarray(np.real(freq), float), np.asarray(np.real(density), float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:.3g} Hz lies outside the noise sweep {freq[0]:.3g}..{freq[-1]:.3g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(density))))


def _source_part(plot, names):
    found = [name for name in plot.names if name.startswith("onoise_") and any(name.endswith(tail) for tail in names)]
    if len(found) != len(names):
        raise MeasureError(f"noise plot has {found} for the source resistors {names}")
    return np.sqrt(sum(np.real(plot[name]) ** 2 for name in found))


def corrected_noise_figure_db(total, from_source, temperature, gain_ratio):
    """Noise figure with the source's noise referred to T0 and scaled by gain_ratio squared.

    total and from_source are output noise densities from .noise at temperature (C); gain_ratio is the
    switching circuit's conversion gain over the frozen network's, taken as 1 where the frozen gain is lower.
    """
    if not gain_ratio > 0:
        raise MeasureError(f"gain ratio {gain_ratio:.3g} makes no noise figure")
    noise_figure_db(total, from_source)
    reference = from_source * T0 / (temperature + 273.15) * min(gain_ratio, 1.0) ** 2
    return 10 * math.log10(1 + (total - from_source) / reference)


def emf_peak(dbm, resistance=R_SOURCE):
    """Peak EMF of a source of this available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def known_tone(t, y, freq, start, end, min_snr_db=20.0):
    """Amplitude of a tone of known frequency over [start, end], fitted with an offset and a slope."""
    grid, smooth = lo_average(t, y, start, end)
    coeffs, residual = _fit_at(grid, smooth, freq)
    tone = Tone(freq, float(math.hypot(coeffs[2], coeffs[3])), float(coeffs[0]), float(coeffs[1]), residual)
    if tone.snr_db < min_snr_db:
        raise MeasureError(f"no tone at {freq / 1e6:.4g} MHz: {tone.amplitude:.3g} stands only {tone.snr_db:.1f} dB "
                           f"over the residual")
    return tone


def last_period_gain(t, out, port):
    """Gain of the IF tone over the RF port amplitude, both over the run's last IF period, at the known IF.

    Returns the gain in dB, the IF tone and the port's amplitude.
    """
    start, end = _last_window(t, periods=1.0)
    tone = known_tone(t, out, F_IF, start, end)
    amplitude = abs(amplitude_at(t, port, F_RF, start, round(F_RF / F_IF)))
    if amplitude <= 0:
        raise MeasureError("no RF at the port")
    return 20 * math.log10(tone.amplitude / amplitude), tone, amplitude


F_RF2 = 2.450e9


def fit_tones(grid, y, freqs):
    """Least-squares offset, slope and cosine and sine of each frequency in y; the coefficients and the rms residual."""
    middle = 0.5 * (grid[0] + grid[-1])
    columns = [np.ones_like(grid), grid - middle]
    for freq in freqs:
        columns += [np.cos(2 * math.pi * freq * grid), np.sin(2 * math.pi * freq * grid)]
    basis = np.column_stack(columns)
    coeffs, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return coeffs, float(np.sqrt(np.mean((y - basis @ coeffs) ** 2)))


def two_tone_gains(t, out, port, freqs=(F_RF, F_RF2)):
    """Gain at each RF tone's IF over the run's last period of the lowest IF, both IF tones fitted together.

    Every RF and IF tone must fill a whole number of its periods in that window, so that the fits do not mix.
    """
    ifs = [freq - F_LO for freq in freqs]
    span = 1 / min(ifs)
    for freq in list(freqs) + ifs:
        if abs(freq * span - round(freq * span)) > 1e-6:
            raise MeasureError(f"{freq / 1e6:.6g} MHz does not fill whole periods of the {span * 1e9:.4g} ns window")
    end = float(t[-1])
    start = end - span
    _check_window(t, start, end)
    grid, smooth = lo_average(t, out, start, end)
    coeffs, residual = fit_tones(grid, smooth, ifs)
    gains = []
    for k, freq in enumerate(freqs):
        tone = Tone(ifs[k], float(math.hypot(coeffs[2 + 2 * k], coeffs[3 + 2 * k])), float(coeffs[0]), float(coeffs[1]),
                    residual)
        if tone.snr_db < 20.0:
            raise MeasureError(f"no tone at {ifs[k] / 1e6:.4g} MHz: {tone.amplitude:.3g} stands only {tone.snr_db:.1f} dB "
                               f"over the residual")
        amplitude = abs(amplitude_at(t, port, freq, start, round(freq * span)))
        if amplitude <= 0:
            raise MeasureError(f"no RF at the port at {freq / 1e9:.6g} GHz")
        gains.append(20 * math.log10(tone.amplitude / amplitude))
    return gains


def one_pole_bandwidth(f_low, gain_low_db, f_high, gain_high_db):
    """-3 dB frequency of the one-pole response that passes through both gains."""
    ratio = 10 ** ((gain_high_db - gain_low_db) / 10)
    if ratio >= 1:
        raise MeasureError(f"the gain does not fall from {f_low / 1e6:.3g} to {f_high / 1e6:.3g} MHz, "
                           "so a one-pole fit gives no bandwidth")
    if ratio * f_high ** 2 <= f_low ** 2:
        raise MeasureError(f"the gain falls {10 * math.log10(1 / ratio):.3g} dB from {f_low / 1e6:.3g} to "
                           f"{f_high / 1e6:.3g} MHz, faster than one pole can")
    return math.sqrt((ratio * f_high ** 2 - f_low ** 2) / (1 - ratio))


def ifbw(folder, vdd):
    """The switching circuit's gain at 2 and 10 MHz of IF, and the -3 dB bandwidth of a one-pole fit through them."""
    plot = raw.read(folder / "ifbw.raw")[0]
    low, high = two_tone_gains(plot["time"], plot["v(ifout)"], plot["v(rfport)"])
    bandwidth = one_pole_bandwidth(F_RF - F_LO, low, F_RF2 - F_LO, high)
    return {"gain_2mhz_db": low, "gain_10mhz_db": high, "drop_10mhz_db": low - high, "bw_mhz": bandwidth / 1e6}


SUPPLY_WINDOW = 40e-9


def supply(folder, vdd):
    """Peak-to-peak of each on-chip supply against the chip's own ground over the run's last SUPPLY_WINDOW."""
    plot = raw.read(folder / "supply.raw")[0]
    t = np.asarray(plot["time"], float)
    start = float(t[-1]) - SUPPLY_WINDOW
    _check_window(t, start, float(t[-1]))
    ground = np.asarray(plot["v(vss)"], float)
    figures = {}
    for name in ("vdd", "vddlo"):
        values = (np.asarray(plot[f"v({name})"], float) - ground)[t >= start]
        if len(values) < 100:
            raise MeasureError(f"only {len(values)} points of {name} in the last {SUPPLY_WINDOW * 1e9:.3g} ns")
        figures[f"{name}_pp_mv"] = 1e3 * float(values.max() - values.min())
        figures[f"{name}_mean_v"] = float(values.mean())
    figures["ripple_mv"] = worst([figures["vdd_pp_mv"], figures["vddlo_pp_mv"]], lowest_is_worst=False)
    return figures


NF_RF_DBM = -40.0


def nf(folder, vdd, temperature=None):
    """DSB noise figure estimate at the IF from the two frozen states, checked against the switching circuit's gain.

    The frozen network's conversion gain from the source EMF follows from its source noise (both sidebands reach
    the IF); the switching circuit's comes from one IF period of a transient in the same deck. Where the frozen
    gain is the higher, the source term is scaled down by the square of their ratio.
    """
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise MeasureError("SIGNOFF_TEMP is not set: the noise figure needs the simulated temperature")
        temperature = float(os.environ["SIGNOFF_TEMP"])
    plots = [plot for plot in raw.read(folder / "nf.raw") if "onoise_spectrum" in plot.data]
    if len(plots) != 2:
        raise MeasureError(f"nf.raw holds {len(plots)} noise spectra, not the two frozen states")
    total = source = 0.0
    figures = {}
    for state, plot in zip("ab", plots):
        freq = plot["frequency"]
        all_noise = _density_at(freq, plot["onoise_spectrum"], F_IF) ** 2
        from_source = _density_at(freq, _source_part(plot, ["rqa_src", "rqb_src"]), F_IF) ** 2
        figures[f"nf_{state}_db"] = noise_figure_db(all_noise, from_source)
        figures[f"out_noise_{state}_nv"] = math.sqrt(all_noise) * 1e9
        total, source = total + all_noise, source + from_source
    figures["nf_frozen_db"] = noise_figure_db(total, source)
    kelvin = temperature + 273.15
    frozen_gain = math.sqrt(source / 2 / (2 * 4 * BOLTZMANN * kelvin * R_SOURCE))

    tran = raw.read(folder / "nf_tran.raw")[0]
    figures["gain_tran_db"], tone, _ = last_period_gain(tran["time"], tran["v(ifout)"], tran["v(rfport)"])
    switching_gain = tone.amplitude / emf_peak(NF_RF_DBM)
    figures["gain_tran_emf_db"] = 20 * math.log10(switching_gain)
    figures["gain_frozen_emf_db"] = 20 * math.log10(frozen_gain)
    figures["gain_gap_db"] = figures["gain_frozen_emf_db"] - figures["gain_tran_emf_db"]
    figures["nf_dsb_db"] = corrected_noise_figure_db(total, source, temperature, switching_gain / frozen_gain)
    figures["fc_khz"] = flicker_corner(np.real(plots[0]["frequency"]), np.real(plots[0]["onoise_spectrum"]) ** 2) / 1e3
    return figures


LO_START = 5e-9
OFFSET_LIMIT = 0.060
# replicas of the tia's bias diode in the bench, each at its current: the diode's own has no probe in an
# extracted netlist, so it is read from the diode's gate level against theirs
ITIA_REPLICAS = {"v(itia_14u)": 14e-6, "v(itia_17u)": 17e-6, "v(itia_20u)": 20e-6, "v(itia_23u)": 23e-6,
                 "v(itia_26u)": 26e-6}
# 20 ua within 3% over the corners, and the mirror's mismatch (2.5% sigma at tt) three times over
ITIA_WINDOW = (17e-6, 23e-6)
RAMP_NODES = ("v(vref)", "v(ifout)", "v(xdut.vbna)", "v(xdut.vbnb)", "v(xdut.vbpa)", "v(xdut.vbpb)", "v(xdut.itia)")
GATES = {"v(xdut.xquad.gna1)": "v(xdut.vbna)", "v(xdut.xquad.gnb1)": "v(xdut.vbnb)",
         "v(xdut.xquad.gpa1)": "v(xdut.vbpa)", "v(xdut.xquad.gpb1)": "v(xdut.vbpb)"}


def operating_windows(vdd, vref):
    """Window (low, high) in volts of each node once started, from VDD and the settled VREF.

    Set from the tt, slow and fast runs. VREF is the divider's 0.42 VDD (0.423 to 0.426 VDD measured). The
    nMOS gate biases sit 0.40 to 0.54 V above VREF and at least 77 mV under VDD. The pMOS gate biases sit
    0.44 to 0.49 V under VREF, or at 0 V where their replica clamps (slow), so 0 V passes for them. The
    TIA's diode gate sits 0.37 to 0.51 V under VDD, and IFOUT stays within the offset limit of VREF.
    """
    nmos, pmos = (vref + 0.30, vdd - 0.03), (-0.02, vref - 0.30)
    return {"v(vref)": (0.40 * vdd, 0.45 * vdd), "v(ifout)": (vref - OFFSET_LIMIT, vref + OFFSET_LIMIT),
            "v(xdut.vbna)": nmos, "v(xdut.vbnb)": nmos, "v(xdut.vbpa)": pmos, "v(xdut.vbpb)": pmos,
            "v(xdut.itia)": (vdd - 0.65, vdd - 0.25)}


def replica_current(level, replicas):
    """Current of a diode-connected device at a source-gate voltage, from replicas {current: source-gate voltage}.

    Linear between the two nearest replicas, and along the outer pair beyond the ends.
    """
    currents = np.array(sorted(replicas), float)
    levels = np.array([replicas[current] for current in sorted(replicas)], float)
    if len(currents) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"the diode replicas' levels {np.round(levels, 4).tolist()} V do not rise with their currents")
    k = int(np.clip(np.searchsorted(levels, level) - 1, 0, len(levels) - 2))
    return float(currents[k] + (currents[k + 1] - currents[k]) * (level - levels[k]) / (levels[k + 1] - levels[k]))


def check_level(name, value, window, unit="V"):
    low, high = window
    if not low <= value <= high:
        raise MeasureError(f"{name} settles at {value:.4g} {unit}, outside its operating window {low:.4g} to {high:.4g} {unit}")


def startup(folder, vdd):
    """Worse of the supply-ramp settle time (LO off) and the LO-start settle time; fails on a node that settles off its level."""
    plots = raw.read(folder / "startup.raw")
    if len(plots) < 2:
        raise MeasureError("startup.raw needs the supply-ramp run and the LO-start run")
    if not vdd > 0:
        raise MeasureError(f"no supply voltage to judge the levels against ({vdd})")
    ramp, lo_start = plots[:2]

    # supply ramp, lo off
    t = ramp["time"]
    supply = ramp["v(vdd)"]
    if abs(supply[0]) > 0.05 * vdd or abs(final_value(t, supply, 0.0) - vdd) > 0.01 * vdd:
        raise MeasureError(f"the supply runs from {supply[0]:.3g} V to {supply[-1]:.3g} V, not from 0 V to VDD ({vdd:g} V)")
    finals = {name: final_value(t, ramp[name], 0.0) for name in RAMP_NODES}
    windows = operating_windows(vdd, finals["v(vref)"])
    for name in RAMP_NODES:
        check_level(name, finals[name], windows[name])
    supply_final = final_value(t, supply, 0.0)
    replicas = {current: supply_final - final_value(t, ramp[name], 0.0) for name, current in ITIA_REPLICAS.items()}
    itia = replica_current(supply_final - finals["v(xdut.itia)"], replicas)
    check_level("the TIA's bias current", itia * 1e6, tuple(1e6 * limit for limit in ITIA_WINDOW), "uA")
    times = [settle_time(t, ramp[name], 0.0) for name in RAMP_NODES]
    figures = {"ramp_settle_us": worst(times, lowest_is_worst=False) * 1e6, "vref_v": finals["v(vref)"],
               "itia_ua": itia * 1e6}

    # lo start: gate levels averaged over lo periods
    t = lo_start["time"]
    end = float(t[-1])
    figures.update(lo_swings(lo_start, vdd, end - 100 / F_LO, 100))
    levels, times = {}, []
    for name in ("v(vref)", "v(ifout)", *GATES):
        grid, level = lo_average(t, lo_start[name], t[0], end)
        levels[name] = final_value(grid, level, LO_START)
        times.append(settle_time(grid, level, LO_START))
    windows = operating_windows(vdd, levels["v(vref)"])
    check_level("VREF with the LO running", levels["v(vref)"], windows["v(vref)"])
    check_level("IFOUT with the LO running", levels["v(ifout)"], windows["v(ifout)"])
    for gate, port in GATES.items():
        check_level(gate, levels[gate], windows[port])
    # under ten lo periods is only the averaging window passing the lo's first edges, not a response of the bias
    if max(times) < 10 / F_LO:
        raise MeasureError(f"the LO start moved no gate bias or IFOUT out of its band for ten LO periods, so no settle "
                           f"time can be read (longest {max(times) * 1e9:.3g} ns)")
    figures["lo_settle_us"] = worst(times, lowest_is_worst=False) * 1e6
    figures["settle_us"] = worst([figures["ramp_settle_us"], figures["lo_settle_us"]], lowest_is_worst=False)
    return figures


BENCHES = {"conv": conv, "comp": comp, "lo_only": lo_only, "nf": nf, "stb": stb, "vref_stb": vref_stb, "startup": startup,
           "ifbw": ifbw, "supply": supply}


def run_post(name, function, folder_text=None):
    """A post script's whole run: the run folder and supply from signoff's environment, the figures printed.

    Returns the exit status: 2 for a missing folder or supply, 1 for a figure that can't be measured.
    """
    folder = Path(folder_text if folder_text is not None else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder ({folder})", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if math.isnan(vdd):
        print("error: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        figures = function(folder, vdd)
    except (MeasureError, raw.RawError) as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m autora.measure {{{'|'.join(BENCHES)}}} [FOLDER]  (FOLDER: $SIGNOFF_DIR; supply: $SIGNOFF_VDD)",
              file=sys.stderr)
        return 2
    return run_post(argv[1], BENCHES[argv[1]], argv[2] if len(argv) == 3 else None)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
