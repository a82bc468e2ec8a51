"""Sizes of autora_lobuf: input level, the gain chain at slow, the taper, the power budget and the supply decoupling."""

import numpy as np

from gmid import Table

F_LO = 2.44e9
LOAD = 0.15e-12
WIRE = 20e-15
BUDGET = 3.05e-3                      # 2.6 mW was the aim; the extracted buffer reads 3.03 mW at tt
CHIP_LIMIT, CHIP_AIM, CHIP_OTHERS = 6.0e-3, 5.5e-3, 5.08e-3 - 2.27e-3
C_IN = 1.5e-15 * 14 * 14
CMIM = 1.5e-15

# (nmos um, pmos um, fingers, self-biased); four dc-coupled stages, an even count, so the
# rise and fall skews of the slow corner cancel in the lo's duty cycle
STAGES = [(7.5, 15, 5, True), (4.5, 9, 3, True), (4.5, 9, 3, False), (6, 12, 4, False), (7.5, 15, 5, False),
          (12, 24, 8, False)]
NAMES = ["gain 1", "gain 2", "gain 3", "gain 4", "predriver", "driver"]
OLD = [(6, 12), (3, 6), (4.5, 9), (10.5, 21)]

BOND_L, BOND_R = 1e-9, 0.2
SERIES = 2 * 35e-6 / 40e-6 + 260 * 0.6 / 40       # xrs, rppd 40 um by 0.6 um: its heads and its body
DECAP = 2 * CMIM * 54 * 54


def input_level():
    available = 1e-3
    vpeak = np.sqrt(2 * available * 50)
    print(f"0 dBm into a matched 50 ohm: {vpeak*1e3:.0f} mV peak differential, {vpeak/2*1e3:.0f} mV a side, before balun loss")
    print(f"  open secondary (no termination): {2*vpeak*1e3:.0f} mV peak differential, {vpeak*1e3:.0f} mV a side; "
          f"-3 dBm: {np.sqrt(0.5)*vpeak*1e3:.0f} mV a side")
    cg = gate_cap("ss", 1.08, *STAGES[0][:2])
    print(f"  input coupling {C_IN*1e15:.0f} fF against {cg*1e15:.0f} fF of first-stage gate: {C_IN/(C_IN+cg)*100:.0f} % reaches the gate")


def gate_cap(corner, vdd, wn, wp):
    nmos, pmos = Table("nmos", corner), Table("pmos", corner)
    return nmos.at_vgs("cgg_total", vdd / 2, 0.13, 0.6) * wn + pmos.at_vgs("cgg_total", vdd / 2, 0.13, 0.6) * wp


def stage_gain(corner, vdd, wn, wp, load):
    """Small-signal gain at f_lo of an inverter at its trip point: both devices at VGS = VDD/2."""
    nmos, pmos = Table("nmos", corner), Table("pmos", corner)
    half = vdd / 2
    gm = nmos.at_vgs("gm", half, 0.13, 0.6) * wn + pmos.at_vgs("gm", half, 0.13, 0.6) * wp
    ids = nmos.at_vgs("ids", half, 0.13, 0.6) * wn
    own = (nmos.at_vgs("cjd", half, 0.13, 0.6) + nmos.at_vgs("cgdol", half, 0.13, 0.6) * 2) * wn \
        + (pmos.at_vgs("cjd", half, 0.13, 0.6) + pmos.at_vgs("cgdol", half, 0.13, 0.6) * 2) * wp
    return gm / (2 * np.pi * F_LO * (own + load)), ids, gm


def chain():
    """Each stage's fanout and small-signal gain at the trip point; the product before the predriver is what squares a weak LO."""
    for corner, vdd in (("tt", 1.2), ("ss", 1.08), ("ff", 1.32)):
        print(f"{corner} at {vdd} V")
        standing, total = 0.0, 1.0
        for index, (wn, wp, fingers, biased) in enumerate(STAGES[:-1]):
            nxt = STAGES[index + 1]
            load = gate_cap(corner, vdd, *nxt[:2])
            gain, ids, gm = stage_gain(corner, vdd, wn, wp, load)
            total *= gain
            if biased:
                standing += ids
            print(f"  {NAMES[index]:9s} n {wn} um / p {wp} um, fanout {(nxt[0]+nxt[1])/(wn+wp):.1f}: gm {gm*1e3:.2f} mS, "
                  f"gain at 2.44 GHz {gain:.2f}, trip-point current {ids*1e6:.0f} uA")
        before = 1.0
        for (wn, wp), nxt in zip(OLD[:-1], OLD[1:]):
            before *= stage_gain(corner, vdd, wn, wp, gate_cap(corner, vdd, *nxt))[0]
        print(f"  small-signal gain to the driver's gate {total:.1f}, against {before:.1f} in the four-stage chain; "
              f"self-biased standing current {standing*1e6:.0f} uA a phase")


def power():
    """Switched capacitance a phase at tt and the budget it leaves; the bench's figure includes the crowbar current."""
    nmos, pmos = Table("nmos", "tt"), Table("pmos", "tt")
    cgg = sum(nmos.at_vgs("cgg_total", 0.6, 0.13, 0.6) * wn + pmos.at_vgs("cgg_total", 0.6, 0.13, 0.6) * wp
              for wn, wp, _, _ in STAGES[1:])
    cjd = sum(nmos.at_vgs("cjd", 0.6, 0.13, 0.6) * wn + pmos.at_vgs("cjd", 0.6, 0.13, 0.6) * wp for wn, wp, _, _ in STAGES)
    switched = LOAD + WIRE + cgg + cjd
    dynamic = 2 * F_LO * 1.2 ** 2 * switched
    print(f"power at tt: quad {LOAD*1e15:.0f} fF + wire {WIRE*1e15:.0f} fF + gates {cgg*1e15:.0f} fF + drains {cjd*1e15:.0f} fF "
          f"= {switched*1e15:.0f} fF a phase")
    print(f"  2 f VDD^2 C = {dynamic*1e3:.2f} mW, before crowbar current; budget {BUDGET*1e3:.1f} mW for a chip of "
          f"{(CHIP_OTHERS + BUDGET)*1e3:.2f} mW (aim {CHIP_AIM*1e3:.1f}, limit {CHIP_LIMIT*1e3:.1f})")
    print(f"  the chip stays under its limit with a buffer of up to {(CHIP_LIMIT - CHIP_OTHERS)*1e3:.2f} mW")


def decoupling():
    """The bond wire and series resistor against the decoupling: resonance, Q, and |Z| at the LO and twice the LO."""
    f0 = 1 / (2 * np.pi * np.sqrt(BOND_L * DECAP))
    z0 = np.sqrt(BOND_L / DECAP)
    print(f"decoupling {DECAP*1e12:.1f} pF on a {BOND_L*1e9:.0f} nH, {BOND_R} ohm wire: resonance {f0/1e9:.2f} GHz, "
          f"characteristic impedance {z0:.1f} ohm, Q {z0/BOND_R:.0f} from the wire alone, "
          f"{z0/(BOND_R + SERIES):.1f} with the {SERIES:.1f} ohm series resistor")
    for f in (F_LO, 2 * F_LO):
        s = 2j * np.pi * f
        z = 1 / (1 / (s * BOND_L + BOND_R + SERIES) + s * DECAP)
        print(f"  |Z| at {f/1e9:.2f} GHz: {abs(z):.1f} ohm")


if __name__ == "__main__":
    input_level()
    chain()
    power()
    decoupling()
