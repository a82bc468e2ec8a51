"""Writes the datasheet's curves, doc/datasheet_*.png, from the raw files of one signoff sim run at tt.

    python3 doc/plots.py build/plots COMMIT
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from autora import measure, raw, records  # noqa: E402

CONFIG = "signoff/autora.toml"
CORNER = "tt"
DOC = ROOT / "doc"
SIZE = (6.4, 4.0)
DPI = 100
TIA_LOOPS = (("a", "xa"), ("b", "xb"), ("stop", "xs"))
VREF_LOOPS = (("a", "xa"), ("stop", "xs"))
STATE_NAMES = {"a": "LO state A", "b": "LO state B", "stop": "LO stopped"}
COLOURS = {"a": "tab:blue", "b": "tab:orange", "stop": "tab:green"}


class PlotError(ValueError):
    """A run folder that cannot make the datasheet's curves."""


BLOCKS = frozenset({"autora_quad", "autora_rftune", "autora_lobuf", "autora_bias", "autora_tia"})


def run_folder(out, bench):
    folder = Path(out) / "spec" / bench / CORNER
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at {CORNER}")
    schematic = BLOCKS - records.extracted_cells(folder)
    if schematic:
        raise PlotError(f"{folder}: {', '.join(sorted(schematic))} ran as the schematic, not the extraction")
    return folder


def footnote(figure, bench, commit):
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
        raise PlotError(f"{commit!r} is not a commit (git describe --always --dirty)")
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    figure.text(0.01, 0.012, f"{CORNER}, every block extracted; drawn by doc/plots.py from\n"
                f"signoff sim {CONFIG} {bench} --corner {CORNER} --samples 0 at {commit}",
                fontsize=6.5, color="0.35", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def if_response(out, commit):
    plot = raw.read(run_folder(out, "ifresp") / "ifresp.raw")[0]
    freq, gain = np.real(plot["frequency"]), plot["v(ifout)"]
    corner, flat = measure.bandwidth_3db(freq, gain)
    shown = (freq >= 1e4) & (freq <= 1e9)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq[shown], 20 * np.log10(np.abs(gain[shown])), color="tab:blue",
                  label="IFOUT over the baseband source in series with R_eq")
    axis.axhline(flat - 3, color="0.6", linestyle=":", linewidth=1)
    axis.plot(corner, flat - 3, "o", color="tab:red", label=f"-3 dB at {corner / 1e6:.2f} MHz ({flat:.1f} dB at 100 kHz)")
    axis.set_xlim(1e4, 1e9)
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Closed-loop IF response, quad frozen in LO state A", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.22)
    footnote(figure, "ifresp", commit)
    save(figure, "datasheet_if_response.png")
    return corner


def output_noise(out, commit):
    plots = [plot for plot in raw.read(run_folder(out, "nf") / "nf.raw") if "onoise_spectrum" in plot.data]
    if len(plots) != 2:
        raise PlotError(f"nf.raw holds {len(plots)} noise spectra, not the two frozen states")

    figure, axis = plt.subplots(figsize=SIZE)
    corners, levels = {}, {}
    for state, plot, colour, style in zip("ab", plots, ("tab:blue", "tab:orange"), ("-", "--")):
        freq, density = np.real(plot["frequency"]), np.real(plot["onoise_spectrum"])
        corner = measure.flicker_corner(freq, density ** 2)
        corners[state] = corner
        at = levels[state] = math.exp(np.interp(math.log(corner), np.log(freq), np.log(density)))
        axis.loglog(freq, density * 1e9, style, color=colour,
                    label=f"{STATE_NAMES[state]}, flicker corner {corner / 1e3:.0f} kHz")
        axis.plot(corner, at * 1e9, "o", color=colour, markeredgecolor="black")
    axis.annotate("flicker corner: noise power twice\nits median from 1 to 3 MHz", (corners["a"], levels["a"] * 1e9),
                  xytext=(25, 25), textcoords="offset points", fontsize=7.5, arrowprops={"arrowstyle": "-", "color": "0.4"})
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("output noise density (nV/\u221aHz)")
    axis.set_title("IF output noise, estimate from .noise with the switches frozen", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.22)
    footnote(figure, "nf", commit)
    save(figure, "datasheet_output_noise.png")
    return corners


def loop(out, commit, bench, loops, title, name):
    curves = measure.loop_gains(run_folder(out, bench) / f"{bench}.raw", loops)

    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    found = {}
    for state, (freq, gain) in curves.items():
        margin, crossing = measure.phase_margin(freq, gain)
        found[state] = margin, crossing
        unwrapped = np.unwrap(np.angle(gain))
        degrees = np.degrees(unwrapped - 2 * math.pi * round(unwrapped[0] / (2 * math.pi)))
        colour = COLOURS[state]
        style = "--" if state == "b" else "-"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=colour, label=STATE_NAMES[state])
        phase.semilogx(freq, degrees, style, color=colour)
        phase.plot(crossing, margin - 180, "o", color=colour, markeredgecolor="black",
                   label=f"{STATE_NAMES[state]}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(title, fontsize=10)
    magnitude.legend(fontsize=7.5, loc="lower left")
    phase.legend(fontsize=7.5, loc="lower left", title="phase margin at |T| = 1", title_fontsize=7.5)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    phase.set_xlim(freq[0], freq[-1])
    figure.subplots_adjust(left=0.12, right=0.97, top=0.93, bottom=0.2, hspace=0.12)
    footnote(figure, bench, commit)
    save(figure, name)
    return found


def startup(out, commit):
    folder = run_folder(out, "startup")
    corner = next(corner for corner in records.read_config(CONFIG)["corner"] if corner["name"] == CORNER)
    figures = measure.startup(folder, corner["vdd"])
    ramp, lo_start = raw.read(folder / "startup.raw")[:2]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4))
    t = ramp["time"] * 1e6
    for vector, label, style in (("v(vdd)", "VDD", "-"), ("v(vref)", "VREF", "-"), ("v(ifout)", "IFOUT", "--"),
                                 ("v(xdut.vbna)", "VBNA, nMOS gate bias", "-")):
        top.plot(t, ramp[vector], style, label=label)
    settled = figures["ramp_settle_us"]
    top.axvline(settled, color="0.4", linestyle=":", linewidth=1)
    top.text(settled, 0.08, f"every node within 1% (or 1 mV) from {settled:.2f} us ", fontsize=7.5, ha="right")
    top.set_xlim(0, t[-1])
    top.set_ylim(-0.05, 1.3)
    top.set_xlabel("time from the start of the supply ramp (us), LO off")
    top.set_ylabel("voltage (V)")
    top.set_title("Start-up: supply ramp in 1 us, then the LO starting from the settled state", fontsize=10)

    t = lo_start["time"]
    for vector, label in (("v(ifout)", "IFOUT"), ("v(xdut.xquad.gna1)", "nMOS gate, phase A"),
                          ("v(xdut.xquad.gpa1)", "pMOS gate, phase A"), ("v(xdut.xquad.gpb1)", "pMOS gate, phase B")):
        grid, level = measure.lo_average(t, lo_start[vector], t[0], float(t[-1]))
        bottom.plot(grid * 1e9, 1e3 * (level - measure.final_value(grid, level, measure.LO_START)), label=label)
    settled = (measure.LO_START + figures["lo_settle_us"] * 1e-6) * 1e9
    bottom.axvline(measure.LO_START * 1e9, color="0.4", linestyle="--", linewidth=1)
    bottom.text(measure.LO_START * 1e9, 22, " LO starts", fontsize=7.5)
    bottom.axvline(settled, color="0.4", linestyle=":", linewidth=1)
    bottom.text(settled, -27, f" within 1% (or 1 mV) {figures['lo_settle_us'] * 1e3:.0f} ns after the LO starts",
                fontsize=7.5)
    bottom.set_xlim(0, t[-1] * 1e9)
    # the first lo period after the start is only the averaging window passing the lo's first edges: off this scale
    bottom.set_ylim(-30, 30)
    bottom.set_xlabel("time (ns), each level averaged over one LO period")
    bottom.set_ylabel("from final (mV)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="center right")
    figure.subplots_adjust(left=0.1, right=0.97, top=0.93, bottom=0.2, hspace=0.55)
    footnote(figure, "startup", commit)
    save(figure, "datasheet_startup.png")
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 doc/plots.py RUN_FOLDER COMMIT", file=sys.stderr)
        return 2
    out, commit = Path(argv[1]), argv[2]
    try:
        bandwidth = if_response(out, commit)
        corners = output_noise(out, commit)
        tia = loop(out, commit, "stb", TIA_LOOPS, "TIA loop gain, broken at the op-amp output", "datasheet_tia_loop.png")
        vref = loop(out, commit, "vref_stb", VREF_LOOPS, "VREF buffer loop gain, broken at its output",
                    "datasheet_vref_loop.png")
        settle = startup(out, commit)
    except (PlotError, measure.MeasureError, raw.RawError, records.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"if -3 dB bandwidth {bandwidth / 1e6:.3f} MHz")
    print(f"flicker corner {corners['a'] / 1e3:.1f} kHz (A), {corners['b'] / 1e3:.1f} kHz (B)")
    for name, found in (("tia", tia), ("vref", vref)):
        for state, (margin, crossing) in found.items():
            print(f"{name} {state}: phase margin {margin:.2f} deg at {crossing / 1e6:.3f} MHz")
    print(f"settle {settle['ramp_settle_us']:.3f} us (ramp), {settle['lo_settle_us'] * 1e3:.1f} ns (lo start)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
