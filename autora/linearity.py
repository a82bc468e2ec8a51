"""Generates doc/linearity.md and two datasheet curves from the behavioural model.

    python3 -m autora.linearity build/linearity --command "make linearity" --commit abc1234

The model's parameters are the ones that the model bench fitted at each corner, read from its run folders;
gain against RF power runs past the 1 dB point, and two tones give the third-order intercept.
"""

import argparse
import datetime
import math
import sys
from pathlib import Path

import numpy as np

from . import measure, model, raw, records
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
SINGLE_DBM = tuple(range(-50, -2, 2))
TWO_TONE_DBM = tuple(range(-45, -14, 5))
F_TWO = measure.F_RF + 1e6
SETTLE = 150e-9
SPAN = 1e-6
FLOOR_V = 1e-6
SUMMARY_DBM = -25

TWO_TONE_PORT = """
* two tones of dbm available power each from 50 ohm, through the rf balun
.subckt rf_two_tone port rfp rfn ct dbm=-40
vone s1 0 dc 0 sin(0 {sqrt(8*50*1e-3*10**(dbm/10))} {f_rf})
vtwo s s1 dc 0 sin(0 {sqrt(8*50*1e-3*10**(dbm/10))} {f_two})
rrf s port 50
xbal port ct rfp rfn balun n={n_rf} lp={lp_rf}
.ends rf_two_tone
"""


def fitted(folder):
    """The model's parameters from the model bench's printed figures in one run folder."""
    figures = records.read_figures(Path(folder) / "command.log")
    missing = [name for name in model.MODEL_PARAMETERS if name not in figures]
    if missing:
        raise records.RecordError(f"{folder}: the model bench printed no {', '.join(missing)}")
    return figures


def sweep_deck(header, params, powers, two_tone=False):
    lines = ["autora linearity: the behavioural model in conv's ports, one copy for each rf power",
             f".include {Path(header).resolve()}", f".include {(ROOT / 'benches' / 'ports.inc').resolve()}",
             model.model_card("autora_model", params), f".param f_two={F_TWO:.6g}", TWO_TONE_PORT,
             "vdd vdd 0 {vdd}", "vddlo vddlo 0 {vdd}"]
    port = "rf_two_tone" if two_tone else "rf_port"
    saves = []
    for k, dbm in enumerate(powers):
        lines += [f"iref{k} vdd iref{k} 10u", f"xlo{k} loip{k} loin{k} lo_port",
                  f"xrf{k} rfport{k} rfp{k} rfn{k} vref{k} {port} dbm={dbm}",
                  f"ndut{k} rfp{k} rfn{k} loip{k} loin{k} ifout{k} vref{k} iref{k} vdd vddlo 0 autora_model",
                  f"cload{k} ifout{k} 0 1p"]
        saves += [f"v(ifout{k})", f"v(rfport{k})"]
    end = SETTLE + (SPAN if two_tone else 1 / measure.F_IF) + 2e-9
    lines += [".control", "set num_threads=1", "save " + " ".join(saves), f"tran 5p {end:.4g} 0 5p",
              "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    model.write_spiceinit(folder)
    deck = folder / name
    deck.write_text(text)
    model.simulate(deck)
    return raw.read(folder / "sweep.raw")[0]


def gain_curve(plot, powers):
    """Conversion gain at each RF power: the IF fundamental over one IF period, which stays defined once the output clips."""
    t = plot["time"]
    span = 1 / measure.F_IF
    gains = []
    for k in range(len(powers)):
        out, = if_tones(t, plot[f"v(ifout{k})"], [measure.F_IF], SETTLE, span)
        port = abs(measure.amplitude_at(t, plot[f"v(rfport{k})"], measure.F_RF, SETTLE, round(measure.F_RF * span)))
        if not (out > FLOOR_V and port > 0):
            raise MeasureError(f"no IF tone ({out:.3g} V) or no RF at the port ({port:.3g} V) at {powers[k]} dBm")
        gains.append(20 * math.log10(out / port))
    return gains


def compression_point(powers, gains):
    """Input power where the gain is 1 dB under its value at the lowest power, or None if the sweep stops short."""
    gains = np.asarray(gains, float)
    if len(gains) != len(powers) or len(gains) < 2 or not np.all(np.isfinite(gains)):
        raise MeasureError(f"gains {list(gains)} for {len(powers)} powers")
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1.0)[0]
    if not len(above):
        return None
    k = above[0]
    return float(powers[k - 1] + (powers[k] - powers[k - 1]) * (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1]))


def if_tones(t, y, freqs, start=SETTLE, span=SPAN):
    """Amplitudes at the given IF frequencies over span from start, after the LO average, each a whole number of periods."""
    grid, smooth = measure.lo_average(t, y, start - 1 / measure.F_LO, start + span + 1 / measure.F_LO)
    inside = (grid >= start) & (grid < start + span)
    grid, smooth = grid[inside], smooth[inside]
    amplitudes = []
    for freq in freqs:
        if abs(freq * span - round(freq * span)) > 1e-6:
            raise MeasureError(f"{freq:.4g} Hz is not a whole number of periods in {span:.3g} s")
        amplitudes.append(float(abs(2 * np.mean((smooth - smooth.mean()) * np.exp(-2j * math.pi * freq * grid)))))
    return amplitudes


def intercepts(plot, powers):
    """Per tone power: the wanted IF tones, the third-order products and the input intercept they give."""
    t = plot["time"]
    low, high = F_TWO - measure.F_LO, measure.F_IF
    freqs = (2 * high - low, high, low, 2 * low - high)
    rows = []
    for k, dbm in enumerate(powers):
        im_low, one, two, im_high = if_tones(t, plot[f"v(ifout{k})"], freqs)
        wanted, product = math.sqrt(one * two), math.sqrt(im_low * im_high)
        iip3 = dbm + 10 * math.log10(wanted / product) if product > FLOOR_V else None
        rows.append({"dbm": dbm, "wanted_mv": wanted * 1e3, "im3_uv": product * 1e6, "iip3_dbm": iip3})
    return rows


def spectrum(plot, index, start=SETTLE, span=SPAN, top=10e6):
    """IF output spectrum of one copy, in dBV, on the window's own bins up to top."""
    t = plot["time"]
    freqs = np.arange(1, int(top * span) + 1) / span
    return freqs, 20 * np.log10(np.maximum(if_tones(t, plot[f"v(ifout{index})"], freqs, start, span), 1e-12))


def draw(curves, two_tone, run_text, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, (powers, gains, p1db) in curves.items():
        line, = axis.plot(powers, gains, marker=".", label=corner)
        if p1db is not None:
            axis.axvline(p1db, color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("RF available power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain against RF power, behavioural model")
    axis.grid(True, alpha=0.3)
    axis.legend(title="corner (dotted: 1 dB point)")
    figure.text(0.01, 0.01, run_text, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(folder / "datasheet_gain_vs_rf_power.png")
    plt.close(figure)

    freqs, levels, dbm = two_tone
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.stem(freqs / 1e6, levels, bottom=-200, basefmt=" ")
    axis.set_ylim(max(-160, levels.min() - 10), levels.max() + 10)
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("IFOUT (dBV, peak)")
    axis.set_title(f"IF spectrum, two tones of {dbm} dBm at 2.442 and 2.443 GHz (model, tt)", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, run_text, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(folder / "datasheet_two_tone.png")
    plt.close(figure)


def record(out, command, commit, doc=ROOT / "doc"):
    out = Path(out)
    curves, tables, failures, two_tone = {}, {}, [], None
    for corner in CORNERS:
        folder = out / "spec" / "model" / corner
        try:
            params = fitted(folder)
            header = folder / "header.spice"
            single = simulate(out / "records" / corner / "single", "sweep.sp", sweep_deck(header, params, SINGLE_DBM))
            gains = gain_curve(single, SINGLE_DBM)
            p1db = compression_point(SINGLE_DBM, gains)
            pair = simulate(out / "records" / corner / "two_tone", "sweep.sp", sweep_deck(header, params, TWO_TONE_DBM, True))
            tables[corner] = (gains, p1db, intercepts(pair, TWO_TONE_DBM), params)
            curves[corner] = (SINGLE_DBM, gains, p1db)
            if corner == "tt":
                index = TWO_TONE_DBM.index(-25)
                two_tone = (*spectrum(pair, index), TWO_TONE_DBM[index])
        except (MeasureError, raw.RawError, records.RecordError) as error:
            failures.append(f"{corner}: {error}")
    run_text = f"from the behavioural model; parameters from `{command}` at {commit}"
    if curves and two_tone:
        draw(curves, two_tone, run_text.replace("`", ""), doc)
    (doc / "linearity.md").write_text(markdown(tables, failures, command, commit))
    return not failures


def transistor_point(params):
    """The transistors' compression at COMP_DBM and the 1 dB point that a third-order growth from it gives."""
    compression = params.get("tran_comp_db")
    if compression is None or not compression > 0:
        raise records.RecordError(f"the model bench printed no positive tran_comp_db ({compression})")
    return compression, model.COMP_DBM - 10 * math.log10(compression)


def number(value, digits=2):
    return "not reached" if value is None else f"{value:.{digits}f}"


def markdown(tables, failures, command, commit):
    date = datetime.date.today().isoformat()
    lines = ["# Linearity from the behavioural model", "",
             "Every figure here comes from the Verilog-A model (`model/autora.va`), not from the transistors. Its",
             "parameters are the ones that the model bench fitted to the block runs at each corner, and the model runs",
             "in the conv bench's ports (the 1:3 RF balun, 0 dBm LO). Gain is IFOUT over the RF port voltage, as",
             "`conv` takes it; power is the source's available power. The model bench itself compares the model's",
             "gain at -40 dBm with the transistors' at every corner (`model.gain_err_db`).", "",
             f"Run: `{command}` at commit {commit}, then `python3 -m autora.linearity` on its folders ({date}).",
             "`doc/datasheet_gain_vs_rf_power.png` and `doc/datasheet_two_tone.png` are drawn by the same script.", ""]
    if failures:
        lines += ["## Failures", ""] + [f"- {text}" for text in failures] + [""]
    if tables:
        lines += ["## Summary", "",
                  "The model's two-tone products understate the transistors', which read higher IM3 at tt, slow and fast, so",
                  "none is given in the datasheet. The IM3 and IIP3 figures here are the model's alone.", "",
                  f"| corner | gain at {SINGLE_DBM[0]} dBm (dB) | input 1 dB point (dBm) | compression at {model.COMP_DBM:g} dBm, "
                  f"model / transistors (dB) | transistors' 1 dB point, estimate (dBm) | IM3 at {SUMMARY_DBM} dBm a tone (dBc) "
                  f"| IIP3 read there (dBm) | TIA swing up / down (V) |", "|---|---|---|---|---|---|---|---|"]
        for corner, (gains, p1db, rows, params) in tables.items():
            row = next(row for row in rows if row["dbm"] == SUMMARY_DBM)
            im3 = 20 * math.log10(row["im3_uv"] * 1e-3 / row["wanted_mv"])
            model_comp = gains[0] - gains[SINGLE_DBM.index(int(model.COMP_DBM))]
            tran = transistor_point(params)
            lines.append(f"| {corner} | {gains[0]:.2f} | {number(p1db, 1)} | {model_comp:.2f} / {tran[0]:.2f} | "
                         f"{number(tran[1], 1)} | {im3:.1f} | {number(row['iip3_dbm'], 1)} | "
                         f"{params['v_up']:.3f} / {params['v_down']:.3f} |")
        lines += ["", f"The transistors' compression at {model.COMP_DBM:g} dBm is the model bench's own run of the whole circuit",
                  "(`model.tran_comp_db`), to which the model's swing limit is fitted (`n_lim`). Their 1 dB point is",
                  "estimated from that one run, taking the compression in dB to grow in proportion to the power, as a",
                  "third-order term makes it; no transistor sweep through the 1 dB point was run.", "",
                  "The model's distortion comes from the TIA's swing, which it limits softly, and from the legs' v_c, so",
                  "its third-order products rise faster than 3 dB for each dB of tone power once they leave the numerical",
                  "floor (about 1 uV), and an intercept read from them falls with the power at which it is read. The table",
                  "of two tones gives every power.", ""]
        lines += ["## Gain against RF power", "", "| RF power (dBm) | " + " | ".join(tables) + " |",
                  "|---|" + "---|" * len(tables)]
        for k, dbm in enumerate(SINGLE_DBM):
            lines.append(f"| {dbm} | " + " | ".join(f"{tables[c][0][k]:.3f}" for c in tables) + " |")
        lines += ["", "## Two tones", "",
                  "Tones at 2.442 and 2.443 GHz of equal power (the IF at 2 and 3 MHz, third-order products at 1 and 4 MHz).", "",
                  "| corner | tone power (dBm) | wanted IF (mV) | IM3 (uV) | IIP3 (dBm) |", "|---|---|---|---|---|"]
        for corner, (_, _, rows, _) in tables.items():
            for row in rows:
                lines.append(f"| {corner} | {row['dbm']} | {row['wanted_mv']:.3f} | {row['im3_uv']:.3f} | {number(row['iip3_dbm'], 1)} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="linearity records from the behavioural model")
    parser.add_argument("out", help="signoff sim's --out folder of the model bench at tt, slow and fast")
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        ok = record(args.out, args.command, args.commit)
    except (MeasureError, records.RecordError) as error:
        print(f"error: linearity: {error}", file=sys.stderr)
        return 1
    print("wrote doc/linearity.md" + ("" if ok else ", with failures"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
