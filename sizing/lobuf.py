"""Sizes of autora_lobuf: input level, self-biased gain stages, taper and the power budget."""

import numpy as np

from gmid import Table

F_LO = 2.44e9
LOAD = 0.15e-12
BUDGET = 2.3e-3
STAGES = [(6, 12), (3, 6), (4.5, 9), (10.5, 21)]
C_IN = 1.5e-15 * 14 * 14


def input_level():
    available = 1e-3
    vpeak = np.sqrt(2 * available * 50)
    print(f"0 dBm into a matched 50 ohm: {vpeak*1e3:.0f} mV peak differential, {vpeak/2*1e3:.0f} mV a side, before balun loss")
    print(f"  open secondary (no termination): twice that, {2*vpeak*1e3:.0f} mV peak differential, {vpeak*1e3:.0f} mV a side, before balun loss")
    cg = gate_cap("ss", 1.08, *STAGES[0])
    print(f"  input coupling {C_IN*1e15:.0f} fF against {cg*1e15:.0f} fF of first-stage gate: {C_IN/(C_IN+cg)*100:.0f} % reaches the gate")


def stage_gain(corner, vdd, wn, wp, load):
    """Small-signal gain at f_lo of a self-biased inverter: both devices at VGS = VDD/2."""
    nmos, pmos = Table("nmos", corner), Table("pmos", corner)
    half = vdd / 2
    gm = nmos.at_vgs("gm", half, 0.13, 0.6) * wn + pmos.at_vgs("gm", half, 0.13, 0.6) * wp
    ids = nmos.at_vgs("ids", half, 0.13, 0.6) * wn
    own = (nmos.at_vgs("cjd", half, 0.13, 0.6) + nmos.at_vgs("cgdol", half, 0.13, 0.6) * 2) * wn \
        + (pmos.at_vgs("cjd", half, 0.13, 0.6) + pmos.at_vgs("cgdol", half, 0.13, 0.6) * 2) * wp
    gain = gm / (2 * np.pi * F_LO * (own + load))
    return gain, ids, gm


def gate_cap(corner, vdd, wn, wp):
    nmos, pmos = Table("nmos", corner), Table("pmos", corner)
    return nmos.at_vgs("cgg_total", vdd / 2, 0.13, 0.6) * wn + pmos.at_vgs("cgg_total", vdd / 2, 0.13, 0.6) * wp


def chain():
    stages = STAGES
    for corner, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32)):
        print(f"{corner} at {vdd} V")
        standing = 0.0
        total_gain = 1.0
        for index, (wn, wp) in enumerate(stages[:3]):
            nxt = stages[index + 1]
            load = gate_cap(corner, vdd, *nxt)
            gain, ids, gm = stage_gain(corner, vdd, wn, wp, load)
            if index < 2:
                standing += ids
                total_gain *= gain
            print(f"  stage {index+1} n {wn} um / p {wp} um, fanout {(nxt[0]+nxt[1])/(wn+wp):.1f}: gm {gm*1e3:.2f} mS, load {load*1e15:.0f} fF, gain at 2.44 GHz {gain:.2f}, trip-point current {ids*1e6:.0f} uA")
        print(f"  two self-biased stages: gain {total_gain:.1f}, standing current {standing*1e6:.0f} uA a phase")


def power():
    nmos, pmos = Table("nmos", "tt"), Table("pmos", "tt")
    stages = STAGES
    cgg = sum(nmos.at_vgs("cgg_total", 0.6, 0.13, 0.6) * wn + pmos.at_vgs("cgg_total", 0.6, 0.13, 0.6) * wp for wn, wp in stages[1:])
    cjd = sum(nmos.at_vgs("cjd", 0.6, 0.13, 0.6) * wn + pmos.at_vgs("cjd", 0.6, 0.13, 0.6) * wp for wn, wp in stages)
    plates = 2 * 15e-15
    switched = LOAD + cgg + cjd + plates
    dynamic = 2 * F_LO * 1.2 ** 2 * switched
    print(f"power at tt: load {LOAD*1e15:.0f} fF + gates {cgg*1e15:.0f} fF + drains {cjd*1e15:.0f} fF + plates {plates*1e15:.0f} fF = {switched*1e15:.0f} fF a phase")
    print(f"  2 f VDD^2 C = {dynamic*1e3:.2f} mW of the {BUDGET*1e3:.1f} mW budget, before standing current")
    drive = LOAD * 0.8 * 1.2 / 40e-12
    print(f"  40 ps 10-90 % on {LOAD*1e15:.0f} fF needs {drive*1e3:.1f} mA average from the last stage")


if __name__ == "__main__":
    input_level()
    chain()
    power()
