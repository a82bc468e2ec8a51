"""gm/ID tables of sg13_lv nMOS and pMOS from ngspice sweeps, and look-ups into them.

python3 sizing/gmid.py writes build/gmid/{nmos,pmos}_{corner}.npz (not committed).
"""

import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {"tt": (1.2, 27), "ss": (1.08, -20), "ff": (1.32, 85)}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH = 10.0
QUANTITIES = ["ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "vth", "vdss", "cjd", "sid", "sfl"]

DECK = """* gm/ID sweep {device} {corner} L={length}u
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {vds}
vg g 0 0
vb b 0 0
xm d g 0 b sg13_{device} w={width}u l={length}u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
dc vg 0 {vmax} {step}
wrdata {out} {vectors}
.endc
.end
"""


def sweep(device, corner, length, vds, folder):
    """One VGS sweep at fixed VDS. pMOS voltages are written with their signs flipped."""
    vdd, temp = CORNERS[corner]
    sign = -1 if device == "lv_pmos" else 1
    inner = f"@n.xm.nsg13_{device}"
    out = Path(folder) / f"{device}_{corner}_{length}_{vds}.txt"
    deck = DECK.format(device=device, corner=corner, temp=temp, length=length, width=WIDTH,
                       vds=sign * vds, vmax=sign * vdd, step=sign * 0.005, out=out,
                       vectors=" ".join(f"{inner}[{name}]" for name in QUANTITIES))
    path = out.with_suffix(".sp")
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(KIT))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=env, capture_output=True, text=True)
    if run.returncode or not out.exists():
        raise RuntimeError(f"ngspice failed for {path}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    return data


def build(vds_points=(0.05, 0.3, 0.6)):
    TABLES.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(os.cpu_count()) as pool:
        for device in ("lv_nmos", "lv_pmos"):
            for corner in CORNERS:
                jobs = {(length, vds): pool.submit(sweep, device, corner, length, vds, folder)
                        for length in LENGTHS for vds in vds_points}
                first = jobs[(LENGTHS[0], vds_points[0])].result()
                table = {"vgs": np.abs(first[:, 0]), "length": np.array(LENGTHS), "vds": np.array(vds_points), "width": WIDTH}
                for column, name in enumerate(QUANTITIES, start=1):
                    table[name] = np.array([[np.abs(jobs[(length, vds)].result()[:, column]) for vds in vds_points] for length in LENGTHS])
                np.savez(TABLES / f"{device[3:]}_{corner}.npz", **table)
                print(f"wrote {device[3:]}_{corner}.npz")


class Table:
    """Arrays indexed [length, vds, vgs], for a device width of WIDTH um."""

    def __init__(self, device, corner):
        path = TABLES / f"{device}_{corner}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run python3 sizing/gmid.py")
        self.data = dict(np.load(path))
        self.width = float(self.data["width"])

    def index(self, length, vds):
        lengths, drains = list(self.data["length"]), list(self.data["vds"])
        if length not in lengths or vds not in drains:
            raise KeyError(f"no sweep at L={length} um, VDS={vds} V (have L {lengths}, VDS {drains})")
        return lengths.index(length), drains.index(vds)

    def curve(self, name, length, vds):
        i, j = self.index(length, vds)
        if name == "gm_id":
            return self.data["gm"][i, j] / self.data["ids"][i, j]
        if name == "cgg_total":
            return self.data["cgg"][i, j] + self.data["cgsol"][i, j] + self.data["cgdol"][i, j]
        if name in ("vgs", "vds"):
            return self.data[name]
        return self.data[name][i, j]

    def at_gm_id(self, name, gm_id, length, vds):
        """A quantity where gm/ID equals gm_id, on the strong-inversion side of the peak. Per-width values are per um."""
        ratio = self.curve("gm_id", length, vds)
        start = int(np.argmax(ratio))
        x, y = ratio[start:][::-1], self.curve(name, length, vds)[start:][::-1]
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"gm/ID {gm_id} is outside {x[0]:.2f}..{x[-1]:.2f} at L={length} um")
        value = float(np.interp(gm_id, x, y))
        return value / self.width if name in ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgg_total", "cjd") else value

    def at_vgs(self, name, vgs, length, vds):
        value = float(np.interp(vgs, self.data["vgs"], self.curve(name, length, vds)))
        return value / self.width if name in ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgg_total", "cjd") else value


if __name__ == "__main__":
    build()
    sys.exit(0)
