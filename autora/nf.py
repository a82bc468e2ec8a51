"""The nf bench: the switching circuit's transient on KLU, then the frozen network's noise on the default solver,
since ngspice runs no .noise on KLU and keeps one solver for a circuit's whole session."""

import sys

from . import measure
from .model import ROOT, PIECES, TOP, corner_files, parameter_cards, printed, simulate, write_deck, write_spiceinit

LEVELS = ("on_n", "on_p", "off_n", "off_p")


def figures(folder, vdd):
    header, netlist = corner_files()
    write_spiceinit(folder, osdi=None)
    benches = ROOT / "benches"
    text = simulate(write_deck(folder, benches / "nf_tran.sp", (header, netlist, PIECES[0], TOP)))
    levels = printed(text, LEVELS)
    simulate(write_deck(folder, benches / "nf_noise.sp", (header, netlist) + PIECES, parameter_cards(levels)))
    return measure.nf(folder, vdd)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m autora.nf  (run folder: $SIGNOFF_DIR; supply and temperature: $SIGNOFF_VDD, $SIGNOFF_TEMP)",
              file=sys.stderr)
        return 2
    return measure.run_post("nf", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
