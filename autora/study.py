"""Step-study decks: the project's bench decks with their own step control replaced, in a configuration of their own,
and a bench's figures from its runs' raw files cut short.

python3 -m autora.study LABEL "OPTIONS" [--samples N] [--tran "tran ..."] BENCH...
    writes build/study/LABEL/BENCH.sp and build/study/LABEL.toml, whose benches are named BENCH_LABEL;
    --tran replaces the deck's first tran line
python3 -m autora.study windows BENCH --end T[,T...] [--plot K] [--set NAME=VALUE ...] FOLDER...
    prints the bench's figures from each run folder with its transient cut at each end time
"""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import measure, raw

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUDY = ROOT / "build" / "study"
# the benches whose figures the study compares, each read by the measurement of its own name, and the rows
# that give a mismatch run its seeds
STUDIED = ("conv", "comp", "lo_only", "ifbw", "startup", "supply", "stb", "vref_stb")
SEEDED = {"lo_only": ("lo_rf_iso_db", "if_offset_mv")}


class StudyError(ValueError):
    """A deck that can't be turned into a study variant."""


def variant(text, options, folder=BENCHES, tran=None):
    """A deck with its own step-control options (in .option lines and in its control block) replaced by options
    given once at its head, its first tran line by tran if given, and its includes made absolute."""
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise StudyError("a deck starts with its title line")
    body = []
    for line in lines[1:]:
        if tran and re.match(r"\s*tran\s", line, re.I):
            line, tran = tran, None
        if re.match(r"\s*\.?options?\s.*\b(reltol|trtol|abstol|vntol|klu|sparse)\b", line, re.I):
            continue
        include = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {(Path(folder) / include.group(1)).resolve()}"
        body.append(line)
    if tran:
        raise StudyError("the deck has no tran line to replace")
    return "\n".join([lines[0], f".option {options}"] + body) + "\n"


def write(label, options, benches, samples=0, tran=None):
    """Variant decks and their configuration, which includes the project's own so that its corners and blocks hold."""
    unknown = [bench for bench in benches if bench not in STUDIED]
    if unknown or not benches:
        raise StudyError(f"no study for {unknown or 'no bench'}; known: {', '.join(STUDIED)}")
    if not re.fullmatch(r"[a-z0-9_]+", label):
        raise StudyError(f"label {label!r}: lower case, digits and underscores only")
    folder = STUDY / label
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/autora.toml"', ""]
    for bench in benches:
        deck = folder / f"{bench}.sp"
        deck.write_text(variant((BENCHES / f"{bench}.sp").read_text(), options, tran=tran))
        config += ["[[bench]]", f'name = "{bench}_{label}"', f'deck = "{deck.relative_to(ROOT)}"',
                   f'post = "python3 -m autora.measure {bench}"', "minutes = 60", ""]
        for figure in SEEDED.get(bench, ()) if samples else ():
            config += ["[[spec]]", f'name = "study_{bench}_{figure}_{label}"', f'figure = "{bench}_{label}.{figure}"',
                       "min = -1e9", 'corners = ["tt"]', 'reason = "a step-study figure over the seeds, not a limit"',
                       f"samples = {samples}", "stretch = true", ""]
    path = STUDY / f"{label}.toml"
    path.write_text("\n".join(config))
    return path


def cut(folder, scratch, end, plot_index=None):
    """Copies of folder's raw files in scratch, each transient plot (or only plot_index) ending at end."""
    for path in Path(folder).glob("*.raw"):
        plots = []
        for index, plot in enumerate(raw.read(path)):
            vectors = {name: plot[name] for name in plot.names}
            scale = plot.names[0].lower()
            if scale == "time" and plot_index in (None, index):
                keep = np.asarray(plot[scale], float) <= end * (1 + 1e-9)
                if keep.sum() < 2 or float(plot[scale][-1]) < end * (1 - 1e-6):
                    raise StudyError(f"{path}: plot {index} ends at {float(plot[scale][-1]):.4g} s, before {end:.4g} s")
                vectors = {name: value[keep] for name, value in vectors.items()}
            plots.append((plot.name, vectors))
        raw.write(Path(scratch) / path.name, plots)


def windows(bench, folders, ends, plot_index=None, settings=(), vdd=None):
    """[(folder, end, figures)] of bench from each folder's raw files cut at each end, with measure's constants set."""
    if bench not in measure.BENCHES:
        raise StudyError(f"no measurement for {bench}")
    saved = {}
    for name, value in settings:
        if not hasattr(measure, name):
            raise StudyError(f"measure has no {name}")
        saved[name] = getattr(measure, name)
        setattr(measure, name, type(saved[name])(value))
    try:
        rows = []
        for folder in folders:
            supply = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
            if math.isnan(supply):
                raise StudyError("no supply voltage: give --vdd")
            for end in ends:
                with tempfile.TemporaryDirectory() as scratch:
                    cut(folder, scratch, end, plot_index)
                    rows.append((str(folder), end, measure.BENCHES[bench](Path(scratch), supply)))
        return rows
    finally:
        for name, value in saved.items():
            setattr(measure, name, value)


def windows_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m autora.study windows")
    parser.add_argument("bench")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--end", required=True, help="end times in seconds, with commas between them")
    parser.add_argument("--plot", type=int, help="cut only this plot of each raw file")
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE of a constant of autora.measure")
    parser.add_argument("--vdd", type=float, help="the corner's supply (default $SIGNOFF_VDD)")
    parser.add_argument("--figures", help="the figures to print, with commas between them (default all)")
    options = parser.parse_args(argv)
    settings = [tuple(item.split("=", 1)) for item in options.set]
    ends = [float(value) for value in options.end.split(",")]
    try:
        rows = windows(options.bench, options.folders, ends, options.plot, settings, options.vdd)
    except (StudyError, measure.MeasureError, raw.RawError) as error:
        print(f"error: study: {error}", file=sys.stderr)
        return 1
    for folder, end, figures in rows:
        names = options.figures.split(",") if options.figures else list(figures)
        print(f"{folder} end={end:.4g} " + " ".join(f"{name}={figures[name]:.6g}" for name in names))
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "windows":
        return windows_main(argv[2:])
    parser = argparse.ArgumentParser(prog="python3 -m autora.study")
    parser.add_argument("label")
    parser.add_argument("options", help="the step control, as in an .option line")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--samples", type=int, default=0, help="seeds of the mismatch rows")
    parser.add_argument("--tran", help="the tran line in place of the deck's first one")
    args = parser.parse_args(argv[1:])
    try:
        path = write(args.label, args.options, args.benches, args.samples, args.tran)
    except (StudyError, OSError, ValueError) as error:
        print(f"error: study: {error}", file=sys.stderr)
        return 2
    print(path.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
