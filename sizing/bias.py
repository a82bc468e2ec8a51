"""Sizes of autora_bias from the gm/ID tables: VREF ratio, replicas, mirrors and the VREF buffer."""

import numpy as np

from gmid import Table

SLOW_VDD = 1.08
IREF = 10e-6
K_BOLTZMANN_4T = 4 * 1.380649e-23 * 300.0
RPPD_PER_UM, RPPD_ENDS = 507.8, 140.2

# replica densities, changed here when the quad's bias point moves
J_NMOS = 2.0e-6
J_PMOS = 2.0e-6
L_SWITCH = 0.13
W_REPLICA_N = 5.0
W_REPLICA_P = 2.5


def vgs_at_density(table, density, length, vds=0.3):
    current = table.curve("ids", length, vds) / table.width
    return float(np.interp(density, current, table.data["vgs"]))


def body_shifted_vgs(table, density, length, vsb):
    """VGS with the source lifted by vsb, to first order: delta Vth = (gmb/gm) * vsb."""
    vgs = vgs_at_density(table, density, length)
    eta = table.at_vgs("gmb", vgs, length, 0.3) / table.at_vgs("gm", vgs, length, 0.3)
    return vgs + eta * vsb, eta


def headroom():
    nmos, pmos = Table("nmos", "ss"), Table("pmos", "ss")
    print("VREF ratio at slow (ss, 1.08 V, -20 C)")
    pair_vsg = pmos.at_gm_id("vgs", 20, 0.35, 0.3)
    tail_vdsat = pmos.at_gm_id("vdss", 20, 0.35, 0.3)
    k_tia = (SLOW_VDD - pair_vsg - tail_vdsat) / SLOW_VDD
    print(f"  pmos pair gm/id 20, L 0.35: |VGS| {pair_vsg:.3f} V, tail vdsat {tail_vdsat:.3f} V -> VREF <= {k_tia:.3f} VDD")
    vref = k_tia * SLOW_VDD
    vgs_n, eta_n = body_shifted_vgs(nmos, J_NMOS, L_SWITCH, vref)
    k_n = (SLOW_VDD - vgs_n) / SLOW_VDD
    print(f"  nmos replica {J_NMOS*1e6:.1f} uA/um with body effect (eta {eta_n:.3f}): VGS {vgs_n:.3f} V -> VREF <= {k_n:.3f} VDD")
    vgs_p, eta_p = body_shifted_vgs(pmos, J_PMOS, L_SWITCH, SLOW_VDD - vref)
    k_p = vgs_p / SLOW_VDD
    print(f"  pmos replica {J_PMOS*1e6:.1f} uA/um with body effect (eta {eta_p:.3f}): |VGS| {vgs_p:.3f} V -> VREF >= {k_p:.3f} VDD (cannot hold: VBP clamps at 0 V)")
    k = np.floor(100 * min(k_tia, k_n) - 1.5) / 100
    print(f"  chosen ratio {k:.2f}: VREF {k*SLOW_VDD:.3f} V at slow, {k*1.2:.3f} V at tt, {k*1.32:.3f} V at fast")
    return k


def divider(k):
    thevenin = 24e3
    sheet = 508.0  # ohm per um of rppd length at w = 0.5 um, typ
    top, bottom = thevenin / k, thevenin / (1 - k)
    noise = np.sqrt(K_BOLTZMANN_4T * thevenin)
    cap_per_unit = 70 * 70 * 1.5e-15
    # corner set below 200 khz: at fixed cap the noise left at 2 mhz falls as the corner does
    units = int(round(1 / (2 * np.pi * 150e3 * thevenin) / cap_per_unit))
    corner = 1 / (2 * np.pi * thevenin * units * cap_per_unit)
    print("divider and filter")
    print(f"  top {top/1e3:.1f} kohm (l {top/sheet:.0f} um), bottom {bottom/1e3:.1f} kohm (l {bottom/sheet:.0f} um), {1.2/(top+bottom)*1e6:.1f} uA at tt")
    print(f"  {units} x 70x70 um cap_cmim = {units*cap_per_unit*1e12:.1f} pF, corner {corner/1e3:.0f} kHz")
    print(f"  thevenin noise {noise*1e9:.1f} nV/rtHz, {noise*corner/2e6*1e9:.2f} nV/rtHz left at 2 MHz")
    top_units, bottom_units = unit_counts(k)
    unit = thevenin * (top_units + bottom_units) / (top_units * bottom_units)
    print(f"  drawn as {top_units} top and {bottom_units} bottom units of {rppd_length(unit):.2f} um interleaved:"
          f" ratio {bottom_units/(top_units+bottom_units):.4f}, thevenin {unit*top_units*bottom_units/(top_units+bottom_units)/1e3:.1f} kohm")


def rppd_length(resistance):
    """Length in um of an rppd, w 0.5 um at typ, from its slope and its two contacts (fitted at 10 and 100 um)."""
    return (resistance - RPPD_ENDS) / RPPD_PER_UM


def unit_counts(k, tolerance=0.003):
    """The fewest equal units whose count ratio gives k within tolerance: the units' contacts then cancel in it."""
    pairs = [(top, bottom) for total in range(2, 40) for bottom in range(1, total) for top in [total - bottom]]
    return next(pair for pair in pairs if abs(pair[1] / sum(pair) - k) <= tolerance * k)


def folded():
    print("folded resistors, each unit with its own two contacts")
    for name, resistance, units in (("rob", 203.3e3, 8), ("rld", 39.75e3, 2)):
        print(f"  {name} {resistance/1e3:.1f} kohm: {units} units of {rppd_length(resistance / units):.2f} um")


def decoupling():
    """Supply decoupling against a 1 nH, 0.2 ohm bond wire."""
    wire_l, wire_r = 1e-9, 0.2
    units = 4
    cap = units * 70 * 70 * 1.5e-15
    resonance = 1 / (2 * np.pi * np.sqrt(wire_l * cap))
    print(f"supply decoupling: {units} x 70x70 um cap_cmim = {cap*1e12:.1f} pF, resonance with the wire {resonance/1e6:.0f} MHz,"
          f" q {np.sqrt(wire_l/cap)/wire_r:.0f}")
    for freq in (2.44e9, 4.88e9):
        print(f"  at {freq/1e9:.2f} GHz: |z| of the chip's vdd {1/(2*np.pi*freq*cap):.2f} ohm against the wire's {2*np.pi*freq*wire_l:.1f} ohm")


def buffer():
    pmos, nmos = Table("pmos", "tt"), Table("nmos", "tt")
    print("vref buffer (tt)")
    tail = 440e-6
    pair_density = pmos.at_gm_id("ids", 20, 0.35, 0.3)
    pair_width = tail / 2 / pair_density
    gm_pair = 20 * tail / 2
    gamma = 0.7
    pair_noise = np.sqrt(2 * K_BOLTZMANN_4T * gamma / gm_pair)
    print(f"  tail {tail*1e6:.0f} uA = {tail/IREF:.0f} x IREF (pmos l 0.35, w {tail/IREF*20:.0f} um against a 20 um diode)")
    print(f"  pair gm/id 20 at l 0.35: {pair_density*1e6:.2f} uA/um -> w {pair_width:.0f} um, gm {gm_pair*1e3:.1f} mS, thermal noise {pair_noise*1e9:.2f} nV/rtHz")
    print(f"  pair flicker corner {pmos.at_gm_id('sfl', 20, 0.35, 0.3)/pmos.at_gm_id('sid', 20, 0.35, 0.3)/1e3:.0f} kHz at this density")
    load_density = tail / 2 / 32
    load_vgs = float(np.interp(load_density, nmos.curve("ids", 1.0, 0.3) / nmos.width, nmos.data["vgs"]))
    load_gm_id = nmos.at_vgs("gm_id", load_vgs, 1.0, 0.3)
    print(f"  loads l 1 um, w 32 um: {load_density*1e6:.1f} uA/um, gm/id {load_gm_id:.1f} (noise ratio {load_gm_id/20:.2f} of the pair's)")
    out = 150e-6
    n_density = nmos.at_gm_id("ids", 12, 0.13, 0.3)
    p_density = pmos.at_gm_id("ids", 12, 0.13, 0.3)
    gm_out = 12 * out * 2
    print(f"  output {out*1e6:.0f} uA each side at gm/id 12, l 0.13: nmos {out/n_density:.1f} um, pmos {out/p_density:.1f} um, gm {gm_out*1e3:.1f} mS push-pull")
    first_gain = 18
    gm_total = first_gain * gm_out
    decap = 74e-12
    print(f"  first-stage gain ~{first_gain} -> loop transconductance {gm_total*1e3:.0f} mS, |zout| {1/gm_total:.1f} ohm below crossover")
    print(f"  decoupling {decap*1e12:.0f} pF -> crossover {gm_total/(2*np.pi*decap)/1e6:.0f} MHz; 15 ohm series zero at {1/(2*np.pi*15*decap)/1e6:.0f} MHz")
    print(f"  pmos gate coupling 2 pF with 200 kohm: corner {1/(2*np.pi*2e-12*200e3)/1e3:.0f} kHz")
    print(f"  peak current: 320 uA over {out*1e6:.0f} uA quiescent is carried push-pull at 2 MHz; the 60 uA dc part is class a")


def replicas():
    print("switch replicas (source at VREF)")
    for corner, vdd, k in (("ss", 1.08, 0.42), ("tt", 1.2, 0.42), ("ff", 1.32, 0.42)):
        vref = k * vdd
        vgs_n, _ = body_shifted_vgs(Table("nmos", corner), J_NMOS, L_SWITCH, vref)
        vgs_p, _ = body_shifted_vgs(Table("pmos", corner), J_PMOS, L_SWITCH, vdd - vref)
        vbn = min(vref + vgs_n, vdd)
        vbp = max(vref - vgs_p, 0.0)
        print(f"  {corner}: VREF {vref:.3f} V, VBN {vbn:.3f} V (VGS {vgs_n:.3f}), VBP {vbp:.3f} V (|VGS| {vgs_p:.3f}){' clamped' if vref - vgs_p < 0 else ''}")
    print(f"  nmos w {W_REPLICA_N} um at {J_NMOS*1e6:.1f} uA/um -> {W_REPLICA_N*J_NMOS*1e6:.0f} uA; pmos w {W_REPLICA_P} um at {J_PMOS*1e6:.1f} uA/um -> {W_REPLICA_P*J_PMOS*1e6:.0f} uA")


def itia_mirror():
    """The 2x mirror into the TIA's diode: its drain error without a cascode, and the cascode's headroom."""
    print("itia mirror (l 1 um, 2.5 ua/um) into the tia's pmos diode (28 um, l 0.5 um, 20 ua)")
    for corner, vdd in (("ss", 1.08), ("tt", 1.2), ("ff", 1.32)):
        nmos, pmos = Table("nmos", corner), Table("pmos", corner)
        vgs = vgs_at_density(nmos, IREF / 4, 1.0)
        gain = nmos.at_vgs("ids", vgs, 1.0, 0.6) / nmos.at_vgs("ids", vgs, 1.0, 0.3)
        drain = vdd - vgs_at_density(pmos, 20e-6 / 28, 0.5)
        cascode_vgs = vgs_at_density(nmos, 20e-6 / 8, 0.5)
        print(f"  {corner}: xm0 vgs {vgs:.3f} V, itia node {drain:.3f} V; plain mirror {100 * (gain - 1):+.0f}% from vds 0.3 to 0.6 V;"
              f" cascode vgs {cascode_vgs:.3f} V, vds {drain - vgs:.3f} V")
    print("  cascode gate from 10 ua through a unit of xm0 under a half of the cascode, so the mirror's vds is xm0's vgs")


def budget():
    currents = {"iref": 10, "itia": 20, "mirror diodes": 20, "cascode gate": 10, "replicas": 15, "divider": 15, "tail": 440,
                "output": 150}
    total = sum(currents.values())
    print(f"budget at tt: {', '.join(f'{k} {v} uA' for k, v in currents.items())}: {total} uA, {total*1.2e-3:.2f} mW")


if __name__ == "__main__":
    ratio = headroom()
    divider(ratio)
    folded()
    replicas()
    itia_mirror()
    buffer()
    budget()
    decoupling()
