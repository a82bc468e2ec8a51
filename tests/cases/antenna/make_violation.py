"""Draws the layout behind violation.lyrdb: an nmos whose gate poly runs onto a 20 um field plate (Ant.a).

python3 tests/cases/antenna/make_violation.py, then the kit's run_drc.py --antenna_only on /tmp/antbad/antbad.gds;
clean.lyrdb is the same deck's report on the quad as drawn at the time, truncated.lyrdb its first 2000 bytes.
"""
import sys

sys.path.insert(0, "layout")
from kit import Drawing  # noqa: E402

drawing = Drawing("antbad", {"n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"})})
drawing.place("n", 0, 0)
drawing.box("GatPoly", 0.34, 0.63, 20.34, 20.68)
drawing.write("/tmp/antbad/antbad.gds")
