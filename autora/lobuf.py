"""Figures of the LO buffer's bench (benches/lobuf.sp) from lobuf.raw.

python3 -m autora.lobuf [FOLDER]   (FOLDER: $SIGNOFF_DIR; supply: $SIGNOFF_VDD)
"""

import math
import sys

import numpy as np

from . import measure, raw
from .measure import F_LO, LO_SWING_SHARE, MeasureError, lo_swing, window

DELTA = 10e-3
R_HALF = 170.0
PERIODS = 24
POINTS = 128
GATES = ("gna1", "gpa1", "gnb1", "gpb1")


def conductance(t, i_up, i_down, start, periods=PERIODS, delta=DELTA, points=POINTS):
    """The legs' conductance on a uniform grid of whole LO periods from start, from the copies at +delta and -delta."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the legs' conductance needs a whole number of LO periods")
    current = (np.asarray(i_down, float) - np.asarray(i_up, float)) / (2 * delta)
    grid, values = window(t, current, start, start + periods / F_LO, 1 / (F_LO * points))
    if values.mean() < 0:
        raise MeasureError(f"the legs' mean conductance is negative ({values.mean():.3g} S): the copies are swapped")
    peak = float(values.max())
    if not peak > 0 or values.mean() < 0.05 * peak:
        raise MeasureError(f"the legs hardly conduct (peak {peak:.3g} S, mean {values.mean():.3g} S)")
    return grid, values


def conversion(grid, values, source=R_HALF):
    """The legs' conductance at the LO over one plus the source resistance times its mean, over whole LO periods.

    The tuned RF terminal holds a sine, so the source resistance carries the legs' current at the RF, which the
    mean conductance sets, while the LO fundamental converts the terminal's voltage to the IF.
    """
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    periods = (grid[-1] - grid[0] + (grid[1] - grid[0])) * F_LO
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the grid spans {periods:.4g} LO periods, not a whole number")
    first = 2 * abs(np.mean(values * np.exp(-2j * math.pi * F_LO * grid)))
    return float(first / (1 + source * np.mean(values)))


def gain_lost_db(full, weak):
    """Conversion gain lost, in dB, when the conversion conductance falls from full to weak."""
    if not (full > 0 and weak > 0):
        raise MeasureError(f"conversions {full:.3g} and {weak:.3g} S make no gain ratio")
    return 20 * math.log10(full / weak)


def _crossings(t, y, level, rising):
    above = y >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == rising]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def edges(t, y, start, periods=PERIODS, low=0.2, high=0.8):
    """Mean rise and fall times between the low and high shares of y's own swing over whole LO periods from start."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    end = start + periods / F_LO
    if start < t[0] or end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g}..{end:.4g} s lies outside the data {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t >= start) & (t <= end)
    t, y = t[inside], y[inside]
    bottom, top = float(y.min()), float(y.max())
    if not top - bottom > 0:
        raise MeasureError("a flat node has no edges")
    levels = bottom + low * (top - bottom), bottom + high * (top - bottom)
    up_low, up_high = _crossings(t, y, levels[0], True), _crossings(t, y, levels[1], True)
    down_high, down_low = _crossings(t, y, levels[1], False), _crossings(t, y, levels[0], False)
    rises = [h - up_low[up_low < h].max() for h in up_high if np.any(up_low < h)]
    falls = [f - down_high[down_high < f].max() for f in down_low if np.any(down_high < f)]
    if len(rises) < periods - 1 or len(falls) < periods - 1:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges in {periods} LO periods")
    return float(np.mean(rises)), float(np.mean(falls))


def worst(values):
    """The largest of several figures of one kind."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError(f"cannot pick a worst of {values}")
    return max(values)


def ripple(t, y, start):
    """Peak to peak of y from start to the end, on the simulator's own points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if start < t[0] or start >= t[-1]:
        raise MeasureError(f"the ripple window from {start:.4g} s lies outside the data")
    held = y[t >= start]
    return float(held.max() - held.min())


def rest_share(t, loa, lob, start, vdd):
    """How far apart LOA and LOB rest from start to the end, as a share of VDD: near 1 when the latch holds them
    at opposite rails, near 0 when both sit mid-rail."""
    t = np.asarray(t, float)
    if start < t[0] or start >= t[-1]:
        raise MeasureError(f"the rest window from {start:.4g} s lies outside the data")
    held = t >= start
    return float(abs(np.mean(np.asarray(loa, float)[held]) - np.mean(np.asarray(lob, float)[held])) / vdd)


def resonance(freq, impedance):
    """Peak |Z| of the supply and its frequency, which must lie inside the sweep."""
    freq, magnitude = np.asarray(np.real(freq), float), np.abs(np.asarray(impedance))
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the supply sweep holds too few points or its frequency does not increase")
    k = int(np.argmax(magnitude))
    if k == 0 or k == len(freq) - 1:
        raise MeasureError(f"the supply's impedance peaks at the sweep's end ({freq[k]:.3g} Hz)")
    return float(magnitude[k]), float(freq[k])


def figures(folder, vdd):
    """Every figure of one run of benches/lobuf.sp; the swing, edges and power are the 0 dBm copy's."""
    plots = raw.read(folder / "lobuf.raw")
    tran = [plot for plot in plots if "time" in plot.data]
    sweep = [plot for plot in plots if "frequency" in plot.data]
    if len(tran) != 1 or len(sweep) != 1:
        raise MeasureError(f"lobuf.raw holds {len(tran)} transients and {len(sweep)} sweeps, not one of each")
    plot = tran[0]
    t = plot["time"]
    start = float(t[-1]) - PERIODS / F_LO
    if not vdd > 0:
        raise MeasureError(f"no supply voltage to judge the LO swing against ({vdd})")

    results = {}
    conversions = {}
    for level, copies in (("full", ("xu0", "xd0")), ("weak", ("xu3", "xd3"))):
        up, down = (plot[f"i(v.{copy}.vpa)"] for copy in copies)
        grid, values = conductance(t, up, down, start)
        conversions[level] = conversion(grid, values)
    results["gain_lost_db"] = gain_lost_db(conversions["full"], conversions["weak"])
    results["conversion_full_ms"] = conversions["full"] * 1e3
    results["conversion_weak_ms"] = conversions["weak"] * 1e3

    for phase in "ab":
        swing = lo_swing(t, plot[f"v(xu0.lo{phase})"], start, PERIODS)
        if swing < LO_SWING_SHARE * vdd:
            raise MeasureError(f"LO{phase.upper()} swings only {swing:.3g} V peak to peak at 0 dBm, under "
                               f"{LO_SWING_SHARE:.0%} of VDD ({vdd:g} V)")
        results[f"lo{phase}_swing_v"] = swing
    swings, fast, slow = [], [], []
    for gate in GATES:
        node = plot[f"v(xu0.xquad.{gate})"]
        swings.append(lo_swing(t, node, start, PERIODS))
        fast.extend(edges(t, node, start))
        slow.extend(edges(t, node, start, low=0.1, high=0.9))
    results["gate_swing_v"] = -worst([-swing for swing in swings])
    results["edge_ps"] = worst(fast) * 1e12
    results["edge_1090_ps"] = worst(slow) * 1e12

    currents = [float(np.mean(window(t, plot[f"i(v.xu0.{source})"], start, start + PERIODS / F_LO,
                                      1 / (F_LO * POINTS))[1])) for source in ("vsup", "vdda")]
    results["front_power_mw"] = -vdd * currents[1] * 1e3
    results["power_mw"] = -vdd * sum(currents) * 1e3
    results["lo_off_swing_mv"] = worst([ripple(t, plot[f"v(xoff.lo{phase})"], start) for phase in "ab"]) * 1e3
    results["lo_off_rest_share"] = rest_share(t, plot["v(xoff.loa)"], plot["v(xoff.lob)"], start, vdd)
    results["ripple_mv"] = worst([ripple(t, plot[f"v({copy}.vddlo)"], start) for copy in ("xu0", "xu3")]) * 1e3
    peak, freq = resonance(sweep[0]["frequency"], sweep[0]["v(xu0.vddlo)"])
    results["supply_peak_ohm"], results["supply_res_mhz"] = peak, freq / 1e6
    return results


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m autora.lobuf [FOLDER]  (FOLDER: $SIGNOFF_DIR; supply: $SIGNOFF_VDD)", file=sys.stderr)
        return 2
    return measure.run_post("lobuf", figures, argv[1] if len(argv) == 2 else None)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
