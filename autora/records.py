"""Generates doc/crossings.md and doc/mismatch.md from the run folders that signoff sim leaves.

    python3 -m autora.records crossings build/crossings --command "make crossings"
    python3 -m autora.records mismatch build/mismatch --command "make mismatch"
"""

import argparse
import csv
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MAIN_CONFIG = "signoff/autora.toml"


@dataclass
class CrossingSet:
    config: str
    main: str
    figures: dict            # the figures that each bench's rows judge
    title: str
    intro: tuple


CROSSING_SETS = {
    "crossings": CrossingSet(
        "crossings/autora_crossings.toml", MAIN_CONFIG,
        {"conv": ("gain_db", "if_mhz"), "comp": ("gain_dev_db",), "stb": ("pm_deg",), "vref_stb": ("pm_deg",),
         "startup": ("settle_us",), "lo_only": ("lo_rf_iso_db", "if_offset_mv")},
        "Corner crossings",
        ("Each block's shortest bench is run once at each crossing, without mismatch, and each row that bears on it is",
         "judged with the specification's limit.")),
    "lobuf_crossings": CrossingSet(
        "crossings/autora_lobuf_crossings.toml", "signoff/autora_lobuf.toml",
        {"lobuf": ("gain_lost_db", "lo_off_swing_mv", "lo_off_rest_share")},
        "Corner crossings of the LO buffer",
        ("The LO buffer's bench is run once at each crossing, and at sf and fs, and each of its rows is judged with",
         "its limit.")),
}
MISMATCH_BENCH = "lo_only"
MISMATCH_CORNER = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class RecordError(ValueError):
    """A run folder that is missing, failed or not understood."""


class RunFailed(RecordError):
    """A run that printed no figures: the simulation or its measurement failed."""


@dataclass
class Limit:
    low: float = -math.inf
    high: float = math.inf
    unit: str = ""

    def holds(self, value):
        return self.low <= value <= self.high

    def text(self):
        parts = []
        if self.low > -math.inf:
            parts.append(f"at least {self.low:g}")
        if self.high < math.inf:
            parts.append(f"at most {self.high:g}")
        return ", ".join(parts)


def read_figures(path):
    """Every "name = number" line that the measurement module printed into a run's post.log."""
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"{path}: no post.log, so the simulation did not finish (see run.log beside it)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("error"):
            raise RunFailed(f"{path}: {line.strip()}")
        name, equals, value = (part.strip() for part in line.partition("="))
        try:
            if not equals or not name.isidentifier():
                raise ValueError
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a figure: {line.strip()!r}") from None
        if not math.isfinite(figures[name]):
            raise RecordError(f"{path}:{number}: {name} is {value}")
    if not figures:
        raise RunFailed(f"{path}: no figures at all")
    return figures


def pick(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where}: no figure {name} (it printed {', '.join(sorted(figures)) or 'nothing'})")
    return figures[name]


def read_values(path):
    """The rows of signoff's spec/values.csv: (row, where) -> (value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no values.csv, so signoff sim did not finish")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header {lines[0] if lines else 'missing'}, not {VALUES_HEADER}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            values[row, where] = (float(value), unit, netlist)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {value!r} is not a number") from None
    return values


def read_config(path, root=ROOT):
    """A signoff configuration with the files that it includes, as one list of each table."""
    path = root / path
    if not path.is_file():
        raise RecordError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    merged = {"corner": list(config.get("corner", [])), "spec": list(config.get("spec", []))}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, root)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    return merged


def limits(specs):
    """BENCH.FIGURE -> the tightest limit of the rows that judge it; stretch rows gate nothing."""
    found = {}
    for spec in specs:
        if spec.get("stretch"):
            continue
        limit = found.setdefault(spec["figure"], Limit(unit=spec.get("unit", "")))
        limit.low = max(limit.low, spec.get("min", -math.inf))
        limit.high = min(limit.high, spec.get("max", math.inf))
    return found


def check_against_values(values, specs, bench, where, figures, folder):
    """Fails where signoff's values.csv holds a row of this run with another value than its post.log."""
    netlists = set()
    for spec in specs:
        bench_name, _, figure = spec["figure"].partition(".")
        key = (spec["name"], where)
        if bench_name != bench or key not in values:
            continue
        value, _, netlist = values[key]
        netlists.add(netlist)
        if figure in figures and not math.isclose(value, figures[figure], rel_tol=1e-4, abs_tol=1e-9):
            raise RecordError(f"{folder}: {figure} is {figures[figure]:g} in post.log but {value:g} in values.csv")
    return netlists


def statistics(values):
    """Mean and 3 sigma (sample standard deviation) of a list of figures."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise RecordError(f"no statistics from {len(values)} values")
    return float(np.mean(values)), 3 * float(np.std(values, ddof=1))


def run_record(command, out, commit):
    """The command, its date (that of values.csv) and the commit that it ran on."""
    stamp = datetime.datetime.fromtimestamp((Path(out) / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc)
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit or ""):
        raise RecordError(f"{commit!r} is not a commit (git describe --always --dirty)")
    if commit.endswith("-dirty"):
        commit = commit.removesuffix("-dirty") + " with uncommitted changes"
    return f"`{command}`, run on {stamp:%Y-%m-%d} (UTC) at commit {commit}"


def extracted_cells(folder):
    """The cells that a run simulated from their extracted layout, as signoff names them in its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RecordError(f"{path}: no cells.spice, so the netlist that ran is not known")
    return frozenset(re.findall(r"^\* (\S+), extracted by ", path.read_text(), re.MULTILINE))


def netlist_word(netlists):
    """One kind of netlist for all the runs: (signoff's netlist word, the cells simulated from their layout)."""
    if len(netlists) != 1:
        raise RecordError(f"the runs simulated {sorted(netlists) or 'no netlist that values.csv names'}, not one kind")
    netlist, extracted = netlists.pop()
    if not extracted or netlist not in ("schematic", "configured", "layout"):
        return netlist
    layout = f"extracted layout of {', '.join(sorted(extracted))} (capacitance only)"
    # signoff calls a run configured when every cell it lists has its layout, and a block's own run layout
    return layout if netlist in ("configured", "layout") else f"{layout}, with the other blocks as schematics"


def corner_text(corner):
    passives = sorted({corner.get(key, "typ") for key in ("res", "cap", "hbt")})
    return f"{corner['process']} MOS, {corner['vdd']:g} V, {corner['temp']:g} C, {'/'.join(passives)} passives (res, cap, hbt)"


def number(value):
    """About five significant digits, at most four decimals."""
    decimals = 4 if value == 0 else min(4, max(1, 4 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def crossings(out, command, commit, root=ROOT, kind="crossings"):
    """doc/crossings.md, or the LO buffer's doc/lobuf_crossings.md, as text, and the failed runs."""
    out = Path(out)
    chosen = CROSSING_SETS[kind]
    config = read_config(chosen.config, root)
    main_corners = {corner["name"] for corner in read_config(chosen.main, root)["corner"]}
    corners = [corner for corner in config["corner"] if corner["name"] not in main_corners]
    if not corners:
        raise RecordError(f"{chosen.config} adds no corner")
    bounds = limits(config["spec"])
    values = read_values(out / "spec" / "values.csv")
    netlists, failed, sections = set(), [], []
    for corner in corners:
        lines = [f"### {corner['name']}", "", f"{corner_text(corner)}.", "",
                 "| bench | figure | value | limit | result |", "|---|---|---|---|---|"]
        for bench, names in chosen.figures.items():
            folder = out / "spec" / bench / corner["name"]
            try:
                figures = read_figures(folder / "post.log")
            except RunFailed as error:
                failed.append(f"{bench} at {corner['name']}: {error}")
                lines += [f"| {bench} | {name} | run failed | {bounds[f'{bench}.{name}'].text()} | missed |"
                          for name in names]
                continue
            netlists |= {(netlist, extracted_cells(folder))
                         for netlist in check_against_values(values, config["spec"], bench, corner["name"], figures, folder)}
            for name in names:
                key = f"{bench}.{name}"
                if key not in bounds:
                    raise RecordError(f"no row judges {key}")
                value = pick(figures, name, folder)
                result = "met" if bounds[key].holds(value) else "missed"
                if result == "missed":
                    failed.append(f"{bench} at {corner['name']}: {name} = {number(value)} {bounds[key].unit} "
                                  f"({bounds[key].text()}), {folder}")
                lines.append(f"| {bench} | {name} | {number(value)} {bounds[key].unit} | {bounds[key].text()} | {result} |")
        sections.append("\n".join(lines))
    word = netlist_word(netlists)
    head = [
        f"# {chosen.title}",
        "",
        f"<!-- generated by autora/records.py (make {kind.replace('_', '-')}); edit the script, not this file -->",
        "",
        "The corners that CI runs pair slow MOS with the low supply, the cold end and wcs passives, and fast MOS with",
        "the high supply, the hot end and bcs passives. The crossings below pair them the other ways that the",
        "specification's ranges (1.08 to 1.32 V, -20 to 85 C) allow, and set the passives against the MOS.",
        *chosen.intro,
        f"Every figure is from the {word}.",
        "",
        f"Run: {run_record(command, out, commit)}. The run folders are {out}/spec/BENCH/CROSSING.",
        "",
        "## Results",
        "",
        "",
    ]
    tail = ["", "## Misses", ""]
    tail += [f"- {item}" for item in failed] if failed else ["Every figure met its limit at every crossing."]
    return "\n".join(head[:-1]) + "\n" + "\n\n".join(sections) + "\n" + "\n".join(tail) + "\n", failed


MISMATCH_FIGURES = (
    ("if_offset_signed_mv", "IF offset, signed", "mV", None),
    ("if_offset_mv", "IF offset, absolute", "mV", False),
    ("lo_rf_iso_db", "LO-to-RF isolation", "dB", True),
)


def read_samples(out):
    """(seed, figures) of every sample run of the mismatch bench, and the kind of netlist simulated."""
    out = Path(out)
    runs = sorted((out / "spec" / MISMATCH_BENCH).glob(f"{MISMATCH_CORNER}_sample_*"),
                  key=lambda folder: int(folder.name.rpartition("_")[2]))
    if len(runs) < 2:
        raise RecordError(f"{out}/spec/{MISMATCH_BENCH}: {len(runs)} sample runs, too few for a spread")
    values = read_values(out / "spec" / "values.csv")
    specs = read_config(MAIN_CONFIG)["spec"]
    samples, netlists = [], set()
    for folder in runs:
        figures = read_figures(folder / "post.log")
        deck = folder / "run.sp"
        seed = re.search(r"^\.option\s+seed=(\d+)", deck.read_text() if deck.is_file() else "", re.MULTILINE | re.IGNORECASE)
        if not seed:
            raise RecordError(f"{deck}: no seed")
        where = f"{MISMATCH_CORNER} sample {folder.name.rpartition('_')[2]}"
        netlists |= {(netlist, extracted_cells(folder))
                     for netlist in check_against_values(values, specs, MISMATCH_BENCH, where, figures, folder)}
        samples.append((int(seed.group(1)), {name: pick(figures, name, folder) for name, *_ in MISMATCH_FIGURES}))
    return samples, netlist_word(netlists)


def spread(samples):
    """Figure name -> (mean, 3 sigma, worst value, its seed) over the samples."""
    found = {}
    for name, _, _, lowest_is_worst in MISMATCH_FIGURES:
        mean, sigma3 = statistics([figures[name] for _, figures in samples])
        if lowest_is_worst is None:
            seed, figures = max(samples, key=lambda sample: abs(sample[1][name]))
        else:
            seed, figures = (min if lowest_is_worst else max)(samples, key=lambda sample: sample[1][name])
        found[name] = (mean, sigma3, figures[name], seed)
    return found


def mismatch(out, command, commit):
    """doc/mismatch.md as text. Fails on any failed run or missing figure."""
    samples, word = read_samples(out)
    bounds = limits(read_config(MAIN_CONFIG)["spec"])
    figures = spread(samples)
    rows = []
    for name, label, unit, _ in MISMATCH_FIGURES:
        mean, sigma3, worst, seed = figures[name]
        limit = bounds.get(f"{MISMATCH_BENCH}.{name}")
        rows.append(f"| {label} ({unit}) | {number(mean)} | {number(sigma3)} | {number(worst)} | {seed} | "
                    f"{limit.text() if limit else 'none'} |")
    return "\n".join([
        "# Mismatch",
        "",
        "<!-- generated by autora/records.py (make mismatch); edit the script, not this file -->",
        "",
        "The IF offset follows the TIA's input offset and the quad's self-mixing, and the LO at the RF port follows the",
        "balance of the quad's gate capacitances against its neutralisers, so both are set by device mismatch. They are",
        f"measured by `lo_only` (LO running, RF port terminated) at typical over {len(samples)} fixed seeds of the PDK's",
        f"mismatch models. The offset is the IF output minus VREF. Every figure is from the {word}.",
        "",
        f"Run: {run_record(command, out, commit)}.",
        "",
        "| figure | mean | 3 sigma | worst | worst seed | limit |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        "Sigma is the sample standard deviation over the seeds. The worst signed offset is the one furthest from zero.",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m autora.records")
    parser.add_argument("record", choices=(*CROSSING_SETS, "mismatch"))
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--commit", required=True, help="git describe --always --dirty when the runs started")
    parser.add_argument("--doc", help="where to write (default doc/RECORD.md)")
    options = parser.parse_args(argv)
    doc = Path(options.doc) if options.doc else ROOT / "doc" / f"{options.record}.md"
    try:
        if options.record in CROSSING_SETS:
            text, failed = crossings(options.out, options.command, options.commit, kind=options.record)
        else:
            text, failed = mismatch(options.out, options.command, options.commit), []
    except (RecordError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {options.record}: {error}", file=sys.stderr)
        return 1
    doc.write_text(text)
    print(f"wrote {doc}")
    for item in failed:
        print(f"missed: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
