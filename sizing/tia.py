"""Sizes of autora_tia (pMOS-input two-stage Miller op-amp in shunt feedback) from the gm/ID tables.

python3 sizing/tia.py prints each size and the table numbers behind it; cells/autora_tia.sp holds the result.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

KT = {"tt": 1.380649e-23 * 300.15, "ss": 1.380649e-23 * 253.15, "ff": 1.380649e-23 * 358.15}
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
VREF = {"tt": 0.50, "ss": 0.45, "ff": 0.55}
AVT_P = 2.2e-3  # V um, pMOS threshold mismatch of the kit
RSHEET = 260.0  # ohm per square, rppd at typ (bench: w=2u l=8u reads 1069 ohm)
CMIM = 1.5e-15  # F per um^2

I_UNIT = 20e-6  # ITIA, sunk by the bias block
PMOS_L, PMOS_FINGER = 0.5, 14.0  # current sources: one 14 um finger carries 10 uA
N_TAIL, N_OUT = 100, 54  # fingers: tail 50x, output 27x the 2-finger diode
PAIR_W, PAIR_L = 2400.0, 0.5
MIR_W, MIR_L = 200.0, 1.0
OUT_W, OUT_L = 108.0, 0.5
RF, CF, CIF, CC, RZ_L = 1100.0, 4.0e-12, 4.0e-12, 13.1e-12, 6.3
R_BIAS = 28 * RSHEET  # cascode bias resistor, w=1u l=28u


def density(table, current, width, length, vds):
    """gm/ID and VGS of a device at a current, from the table's ids(vgs) curve."""
    j = current / width * table.width
    vgs = float(np.interp(j, table.curve("ids", length, vds), table.data["vgs"]))
    gm_id = float(np.interp(vgs, table.data["vgs"], table.curve("gm_id", length, vds)))
    return vgs, gm_id


def pick(table, name, vgs, length, vds, width):
    """A quantity of a device of the given width; sid and sfl (A^2/Hz, sfl at 1 Hz) are stored for the table's width."""
    value = table.at_vgs(name, vgs, length, vds)
    return value * width / table.width if name in ("sid", "sfl") else value * width


def main():
    i_tail = I_UNIT * N_TAIL / 2
    i_half = i_tail / 2
    i_out = I_UNIT * N_OUT / 2
    print(f"bias: diode xm8 2 x {PMOS_FINGER} um / {PMOS_L} um at {I_UNIT*1e6:.0f} uA; tail xm5 {N_TAIL} fingers "
          f"= {i_tail*1e3:.2f} mA; output source xm7 {N_OUT} fingers = {i_out*1e6:.0f} uA; cascode bias xm10 20 uA")
    supply = I_UNIT * 2 + i_tail + i_out
    print(f"supply current {supply*1e3:.2f} mA -> {supply*VDD['tt']*1e3:.2f} mW at tt by the finger ratios "
          f"(limit 2.5 mW; the tail's lower VDS makes it 72x in simulation: 2.46 mW)")
    for corner in ("tt", "ss", "ff"):
        p, n = Table("pmos", corner), Table("nmos", corner)
        kt = KT[corner]
        print(f"\n== {corner}: VDD {VDD[corner]} V, VREF {VREF[corner]} V")
        # current sources: unit finger density
        vgs_s, gi_s = density(p, I_UNIT / 2, PMOS_FINGER, PMOS_L, 0.3)
        vdss_s = p.at_vgs("vdss", vgs_s, PMOS_L, 0.3)
        print(f"pmos sources L={PMOS_L}: J={I_UNIT/2/PMOS_FINGER*1e6:.2f} uA/um gm/ID={gi_s:.1f} |VGS|={vgs_s:.3f} V vdsat={vdss_s:.3f} V")
        # input pair
        vgs1, gi1 = density(p, i_half, PAIR_W, PAIR_L, 0.3)
        gm1 = gi1 * i_half
        cgg1 = pick(p, "cgg_total", vgs1, PAIR_L, 0.3, PAIR_W)
        sid1 = pick(p, "sid", vgs1, PAIR_L, 0.3, PAIR_W)
        sfl1 = pick(p, "sfl", vgs1, PAIR_L, 0.3, PAIR_W)
        tail_vds = VDD[corner] - VREF[corner] - vgs1
        print(f"pair xm1/xm2 W={PAIR_W:.0f} L={PAIR_L}: J={i_half/PAIR_W*1e6:.3f} uA/um gm/ID={gi1:.1f} gm={gm1*1e3:.1f} mS "
              f"|VGS|={vgs1:.3f} V (bulk at source) cgg={cgg1*1e12:.1f} pF")
        print(f"  headroom: tail VDS = VDD - VREF - |VGS1| = {tail_vds:.3f} V against vdsat {vdss_s:.3f} V")
        # mirror
        vgs3, gi3 = density(n, i_half, MIR_W, MIR_L, 0.3)
        gm3 = gi3 * i_half
        sid3 = pick(n, "sid", vgs3, MIR_L, 0.3, MIR_W)
        sfl3 = pick(n, "sfl", vgs3, MIR_L, 0.3, MIR_W)
        dv = I_UNIT * R_BIAS
        print(f"mirror xm3/xm4 (+ cascodes xm3c/xm4c) W={MIR_W:.0f} L={MIR_L}: J={i_half/MIR_W*1e6:.2f} uA/um gm/ID={gi3:.1f} "
              f"gm={gm3*1e3:.1f} mS VGS={vgs3:.3f} V; cascode gate = VGS(xm9, same J) + 20 uA x {R_BIAS/1e3:.1f} k = VGS + {dv:.3f} V")
        # output stage
        vgs6, gi6 = density(n, i_out, OUT_W, OUT_L, 0.3)
        gm6 = gi6 * i_out
        print(f"output xm6 W={OUT_W:.0f} L={OUT_L}: J={i_out/OUT_W*1e6:.2f} uA/um gm/ID={gi6:.1f} gm6={gm6*1e3:.1f} mS "
              f"VGS6={vgs6:.3f} V (first-stage output level; above mirror VGS by {vgs6-vgs3:+.3f} V for cascode room)")
        # noise, input referred at 2 MHz: both pair devices and both mirror devices
        en_white = np.sqrt(2 * (sid1 + sid3) / gm1**2)
        en_2m = np.sqrt(2 * (sid1 + sid3 + (sfl1 + sfl3) / 2e6) / gm1**2)
        fc = (sfl1 + sfl3) / (sid1 + sid3)
        print(f"noise: en white {en_white*1e9:.2f} nV/rtHz, at 2 MHz with flicker {en_2m*1e9:.2f} nV/rtHz, "
              f"flicker corner {fc/1e3:.0f} kHz (gamma pair {sid1/(4*kt*gm1):.2f})")
        # compensation
        gbw = gm1 / (2 * np.pi * CC)
        rz = RZ_L / 4 * RSHEET
        beta = 85 / (85 + RF)
        print(f"Cc {CC*1e12:.1f} pF: GBW {gbw/1e6:.0f} MHz; loop gain at 2 MHz, 85 ohm source ~ {gbw*beta/2e6:.1f}; "
              f"Rz ~ {rz:.0f} ohm vs 1/gm6 {1/gm6:.0f} ohm: LHP zero ~ {1/(2*np.pi*CC*(rz-1/gm6))/1e6:.0f} MHz")
        print(f"p2 ~ gm6 / (1 pF + Cf.C_IF/(Cf+C_IF)) = {gm6/(2*np.pi*(1e-12 + CF*(CIF+cgg1/2)/(CF+CIF+cgg1/2)))/1e6:.0f} MHz")
    sigma = np.sqrt(2) * AVT_P / np.sqrt(PAIR_W * PAIR_L)
    print(f"\noffset: pair sqrt(2) A_VT / sqrt(W L) = {sigma*1e3:.3f} mV (limit 1 mV)")
    print(f"Rf {RF:.0f} ohm: rppd w=2u, l = {(RF-29)/RSHEET*2:.1f} um; Cf {CF*1e12:.1f} pF = {np.sqrt(CF/CMIM):.1f} um square; "
          f"C_IF cap {CIF*1e12:.1f} pF = {np.sqrt(CIF/CMIM):.1f} um square; Cc two {CC/2*1e12:.2f} pF = {np.sqrt(CC/2/CMIM):.1f} um squares")


if __name__ == "__main__":
    main()
