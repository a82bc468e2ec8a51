"""Core-seconds of a sign-off run, by configuration, bench and corner, from the folders that signoff run leaves.

    python3 -m autora.cost build/signoff --commit C --cores N --wall S [--write doc/core_seconds.md]

Every simulation is one ngspice process on one core, so a deck's core-seconds are the time from its run folder's
first file to its last, and a command bench's the sum of its decks' times from each deck to its log.
"""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECKS = ("drc", "lvs", "pex")
CORNERS = ("tt", "slow", "fast")


class CostError(ValueError):
    """A run folder that is missing or not understood."""


def span(folder):
    """Seconds from the first to the last file written directly in folder."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder}: fewer than two files, so no run time")
    return max(times) - min(times)


def run_seconds(folder):
    """Core-seconds of one run folder.

    A deck's run is the span of its folder, post script included. A command bench waits on its own ngspice runs,
    some of them in subfolders beside it, so its core-seconds are the sum of each deck's span from the deck
    to its log.
    """
    folder = Path(folder)
    if not (folder / "command.log").is_file():
        return span(folder)
    decks = sorted(path for path in folder.rglob("*.sp") if path.with_suffix(".log").is_file())
    if not decks:
        raise CostError(f"{folder}: a command bench with no deck and log of its own")
    return sum(deck.with_suffix(".log").stat().st_mtime - deck.stat().st_mtime for deck in decks)


def corner_of(name):
    """tt, slow, fast or 'seeds' from a run folder's name (tt_sample_3 is a seed at tt)."""
    if re.fullmatch(r"[a-z0-9_]+_sample_\d+", name):
        return "seeds"
    return name


def spec_runs(folder):
    """{(bench, corner): core-seconds} of the spec folder of one signoff run."""
    costs = defaultdict(float)
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec}: missing, so the run simulated nothing")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            costs[bench.name, corner_of(run.name)] += run_seconds(run)
    return dict(costs)


def report(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"{path}: missing") from None
    except json.JSONDecodeError as error:
        raise CostError(f"{path}: not JSON ({error})") from None


def check_seconds(folder):
    """Seconds of the layout checks (DRC, LVS, extraction) that the run's report gives."""
    checks = report(folder).get("checks")
    if not isinstance(checks, dict):
        raise CostError(f"{folder}/report.json: no checks")
    seconds = {}
    for name in CHECKS:
        if name in checks:
            value = checks[name].get("seconds") if isinstance(checks[name], dict) else None
            if not isinstance(value, (int, float)):
                raise CostError(f"{folder}/report.json: check {name} has no seconds")
            seconds[name] = float(value)
    return seconds


def fault_runs(folder):
    """{fault: (core-seconds of its rebuild, {check: seconds}, {(bench, corner): core-seconds of its reruns})}."""
    faults = {}
    root = Path(folder) / "faults"
    if not root.is_dir():
        return faults
    for fault in sorted(path for path in root.iterdir() if path.is_dir()):
        build = 0.0
        logs = [fault / name for name in ("build.log.cmd", "build.log")]
        if all(path.is_file() for path in logs):
            build = logs[1].stat().st_mtime - logs[0].stat().st_mtime
        run = fault / "run"
        checks = check_seconds(run) if (run / "report.json").is_file() else {}
        faults[fault.name] = (build, checks, spec_runs(run) if (run / "spec").is_dir() else {})
    return faults


def configuration(folder):
    """Every cost of one configuration's run folder, as rows (what, corner, core-seconds)."""
    rows = [(f"{bench}", corner, seconds) for (bench, corner), seconds in spec_runs(folder).items()]
    rows += [(f"{name} (check)", "", seconds) for name, seconds in check_seconds(folder).items()]
    for fault, (build, checks, runs) in fault_runs(folder).items():
        rows.append((f"fault {fault}: rebuild", "", build))
        rows += [(f"fault {fault}: {name} (check)", "", seconds) for name, seconds in checks.items()]
        rows += [(f"fault {fault}: {bench}", corner, seconds) for (bench, corner), seconds in runs.items()]
    return rows


def table(out, commit, cores, wall):
    """The markdown record of every configuration's runs under out (build/signoff)."""
    out = Path(out)
    folders = sorted(path for path in out.iterdir() if (path / "report.json").is_file()) if out.is_dir() else []
    if not folders:
        raise CostError(f"{out}: no signoff run folders")
    lines = [f"| configuration | run | {' | '.join(CORNERS)} | seeds | other | total |", "|---" * (len(CORNERS) + 5) + "|"]
    grand = 0.0
    totals = []
    for folder in folders:
        grouped = defaultdict(lambda: defaultdict(float))
        for what, corner, seconds in configuration(folder):
            column = corner if corner in CORNERS or corner == "seeds" else "other"
            grouped[what][column] += seconds
        subtotal = 0.0
        for what in sorted(grouped, key=lambda name: (name.startswith("fault"), name.endswith("(check)"), name)):
            cells = grouped[what]
            row_total = sum(cells.values())
            subtotal += row_total
            values = [f"{cells[column]:.0f}" if column in cells else "" for column in (*CORNERS, "seeds", "other")]
            lines.append(f"| {folder.name} | {what} | {' | '.join(values)} | {row_total:.0f} |")
        totals.append((folder.name, subtotal))
        grand += subtotal
    summary = ["| configuration | core-seconds |", "|---|---|"]
    summary += [f"| {name} | {seconds:.0f} |" for name, seconds in totals]
    summary.append(f"| all | {grand:.0f} |")
    head = [
        "# Core-seconds of sign-off",
        "",
        f"Every configuration's `signoff run` in `.ci/run` on a clean clone of commit {commit}, on a machine of {cores} "
        f"cores, whose `.ci/run` took {wall} s of wall time. Generated by `python3 -m autora.cost` from the run folders "
        "under build/signoff: a deck's core-seconds are the span of its run folder's files (one ngspice process on "
        "one core, its post script included), and a command bench's the sum over its own ngspice runs, each from "
        "its deck to its log, since it waits idle on the runs it starts beside it. The layout checks' seconds are "
        "those that signoff's report gives. The seeds column sums the "
        "mismatch samples, and a fault's rows are its rebuild and the runs of the row that it must fail, at every "
        "corner.",
        "",
        "## Totals",
        "",
        *summary,
        "",
        "## By run",
        "",
        *lines,
        "",
    ]
    return "\n".join(head), grand


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m autora.cost")
    parser.add_argument("out", help="the folder of signoff run folders (build/signoff)")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--wall", type=int, required=True, help="wall seconds of the whole .ci/run")
    parser.add_argument("--write", help="the markdown file to write; printed when left out")
    options = parser.parse_args(argv)
    try:
        text, total = table(options.out, options.commit, options.cores, options.wall)
    except (CostError, OSError) as error:
        print(f"error: cost: {error}", file=sys.stderr)
        return 1
    if options.write:
        Path(options.write).write_text(text)
        print(f"{options.write}: {total:.0f} core-seconds")
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
