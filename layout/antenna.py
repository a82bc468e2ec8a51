"""The kit's KLayout antenna deck on each drawn block; signoff runs no antenna rules, so this is the project's own check.

python3 layout/antenna.py autora_quad autora_tia ...   (each build/gds/CELL.gds; reports in build/antenna/CELL)
Exits non-zero on any violation, and on a report that is missing, unreadable or for another cell.
"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class AntennaError(RuntimeError):
    """The deck did not run, or its report cannot be read."""


def violations(report, cell):
    """{rule: count} of the items in a KLayout report database of the antenna deck, for cell."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{report}: {error}") from None
    if root.tag != "report-database" or root.findtext("top-cell") != cell:
        raise AntennaError(f"{report}: not an antenna report of {cell}")
    rules = [name.text for name in root.findall("categories/category/name")]
    if not any(rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{report}: no antenna rule was run")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{report}: no items section")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise AntennaError(f"{report}: an item of an unknown rule '{rule}'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def check(cell):
    folder = Path("build/antenna") / cell
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    gds = Path("build/gds") / f"{cell}.gds"
    if not gds.is_file():
        raise AntennaError(f"{gds} is missing")
    run = subprocess.run([sys.executable, str(DECK), f"--path={gds}", f"--topcell={cell}", "--antenna_only",
                          "--mp=1", f"--run_dir={folder}"], capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    reports = list(folder.glob("*antenna*.lyrdb"))
    if run.returncode != 0 or len(reports) != 1:
        raise AntennaError(f"antenna deck on {cell}: exit {run.returncode}, {len(reports)} reports (log in {folder})")
    return violations(reports[0], cell)


def main(cells):
    if not cells:
        raise SystemExit("usage: antenna.py CELL [CELL ...]")
    failed = False
    for cell in cells:
        try:
            counts = check(cell)
        except AntennaError as error:
            print(f"antenna {cell}: FAIL, {error}")
            failed = True
            continue
        found = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        print(f"antenna {cell}: {sum(counts.values())} violations" + (f" ({found})" if found else ""))
        failed |= bool(counts)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
