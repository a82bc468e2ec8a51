"""Sizing of autora_quad, the complementary star switching quad, from the gm/ID tables.

python3 sizing/quad.py prints Wn, Wp = 2 Wn, L, fingers, coupling caps, gate rppd and
neutralising caps, with R_leg at each corner, gate load per LO phase, LO swing at the gates
and the replica current density proposed to autora_bias.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

# corner: supply, VREF, rppd sheet (ohm/sq), MIM density (F/um^2)
CORNERS = {"tt": dict(vdd=1.20, vref=0.50, rsh=260.0, carea=1.50e-15),
           "ss": dict(vdd=1.08, vref=0.45, rsh=286.0, carea=1.65e-15),
           "ff": dict(vdd=1.32, vref=0.55, rsh=234.0, carea=1.35e-15)}
L = 0.13              # um: least R per unit of gate charge
NG_N, NG_P = 8, 16    # fingers: the same finger width in both devices, even counts for the common-centroid rows
J_REPLICA = 2e-6      # A per um of width in the diode replicas of autora_bias (near threshold)
R_LEG_MAX, R_LEG_MIN = 200.0, 100.0
LOAD_MAX = 150e-15    # F a phase (R1)
LOAD_MARGIN = 0.97    # kept free for mismatch and the extracted wiring
# Two factors the tables cannot give, taken from a transient of the first cut's gate swing at tt
# (Wn = 14 um): the charge the gates draw per LO edge is 0.89 of the table's mean Cgg times the swing
# (the off half sits deeper, with reverse body bias, than the zero-body table), and the neutraliser
# that centres the LO at RF between slow (over-neutralised) and fast (under) is 1.065 times
# ratio*(Cp,side - Cn,side) (the far device's mid-node coupling leaks through the on near device;
# 1.11 would null tt alone).
K_LOAD = 0.89
K_NEUT = 1.065
TAU_GATE = 10e-9      # s: gate-bias RC; high-pass corner 16 MHz, settled (5 tau) in 50 ns
CJSW = 40e-18         # F/um: cap_cmim perimeter term (kit model)
PLATE = 0.0075e-15    # F/um^2: MIM bottom plate (Metal5) to substrate, estimate, on the LO side
PLATE_EDGE = 0.02e-15  # F/um: its fringe, estimate
RPPD_W = 0.5          # um: rppd minimum width (Rppd.a)
WIRE_GATE = 1e-15     # F: gate-node wiring, estimate
VDS_TRIODE = 0.05


def side(c, carea):
    """Side of a square cap_cmim of capacitance c: carea*s^2 + 4*CJSW*s = c."""
    a, b = carea, 4 * CJSW
    return (-b + np.sqrt(b * b + 4 * a * c)) / (2 * a)


def rppd_length(r, rsh):
    return r * (RPPD_W + 0.006) / rsh


def rppd_end_cap(length):
    """Parasitic at each end of an rppd to its body node (kit model: cax, cpx terms)."""
    area = 0.5 * (length + 0.86) * RPPD_W
    return area * 90e-18 + (length + 0.86 + RPPD_W) * 25e-18


class Device:
    def __init__(self, kind, corner):
        self.t = Table(kind, {"tt": "tt", "ss": "ss", "ff": "ff"}[corner])
        self.vgs = self.t.data["vgs"]

    def vgs_at_density(self, j):
        """Replica VGS (no body bias) at j A/um, diode-connected (VDS ~ VGS: the 0.6 V sweep)."""
        ids = self.t.curve("ids", L, 0.6) / self.t.width
        return float(np.interp(j, ids, self.vgs))

    def eta(self, vgs):
        return self.t.at_vgs("gmb", vgs, L, 0.6) / self.t.at_vgs("gm", vgs, L, 0.6)

    def r_um(self, vgs):
        """Channel resistance times width (ohm um) in triode, VDS = 50 mV; extrapolated past the sweep."""
        ids = self.t.curve("ids", L, VDS_TRIODE) / self.t.width
        if vgs <= self.vgs[-1]:
            return VDS_TRIODE / float(np.interp(vgs, self.vgs, ids))
        slope = (ids[-1] - ids[-11]) / (self.vgs[-1] - self.vgs[-11])
        return VDS_TRIODE / float(ids[-1] + slope * (vgs - self.vgs[-1]))

    def r_off_um(self, vgs):
        ids = self.t.curve("ids", L, VDS_TRIODE) / self.t.width
        if vgs < self.vgs[0]:  # below the sweep: subthreshold slope of its first 100 mV
            k = np.log(ids[20] / ids[0]) / (self.vgs[20] - self.vgs[0])
            return VDS_TRIODE / float(ids[0] * np.exp(k * (vgs - self.vgs[0])))
        return VDS_TRIODE / float(np.interp(vgs, self.vgs, ids))

    def mean(self, name, lo, hi):
        """Mean of a per-um quantity over VGS from lo to hi (charge over swing for capacitances)."""
        grid = np.linspace(max(lo, 0.0), hi, 200)
        return float(np.mean(np.interp(grid, self.vgs, self.t.curve(name, L, VDS_TRIODE)))) / self.t.width


def bias(corner):
    """VBN, VBP from the replicas at J_REPLICA, and the gate-source levels seen by the switches."""
    c = CORNERS[corner]
    n, p = Device("nmos", corner), Device("pmos", corner)
    vgs_n, vsg_p = n.vgs_at_density(J_REPLICA), p.vgs_at_density(J_REPLICA)
    # body: nMOS source at VREF over a VSS bulk, pMOS source at VREF under a VDD well
    dn = n.eta(vgs_n) * c["vref"]
    dp = p.eta(vsg_p) * (c["vdd"] - c["vref"])
    vbn = c["vref"] + vgs_n + dn
    vbp_free = c["vref"] - vsg_p - dp
    vbp = max(vbp_free, 0.0)
    # table-equivalent (zero body bias) gate-source bias of the switches
    n_bias = vgs_n                               # the replica carries the same body shift
    p_bias = vsg_p - (vbp - vbp_free)            # clamped VBP: less source-gate voltage
    return dict(n=n, p=p, vbn=vbn, vbp=vbp, vbp_free=vbp_free, n_bias=n_bias, p_bias=p_bias, dn=dn, dp=dp)


def design(wn, ratio, corner, r_gate_n=None, r_gate_p=None, c_neut=None):
    c = CORNERS[corner]
    b = bias(corner)
    n, p = b["n"], b["p"]
    wp = 2 * wn
    amp = ratio * c["vdd"] / 2             # gate swing amplitude, set by the cap division
    n_on, p_on = b["n_bias"] + amp, b["p_bias"] + amp
    r_leg = n.r_um(n_on) / wn + p.r_um(p_on) / wp
    r_off = n.r_off_um(n_on - 2 * amp) / wn + p.r_off_um(p_on - 2 * amp) / wp
    cg_n = n.mean("cgg_total", n_on - 2 * amp, n_on) * wn
    cg_p = p.mean("cgg_total", p_on - 2 * amp, p_on) * wp
    # gate-to-terminal coupling: overlap plus half the intrinsic gate charge, over the swing
    side_n = (n.mean("cgdol", n_on - 2 * amp, n_on) + 0.5 * n.mean("cgg", n_on - 2 * amp, n_on)) * wn
    side_p = (p.mean("cgdol", p_on - 2 * amp, p_on) + 0.5 * p.mean("cgg", p_on - 2 * amp, p_on)) * wp
    return dict(wn=wn, wp=wp, amp=amp, n_on=n_on, p_on=p_on, r_leg=r_leg, r_off=r_off,
                cg_n=cg_n, cg_p=cg_p, side_n=side_n, side_p=side_p, **b)


def build(wn, ratio):
    """Sizes at tt; the caps are drawn once and then re-evaluated at every corner."""
    tt = design(wn, ratio, "tt")
    c = CORNERS["tt"]
    r_gate_n = TAU_GATE / (tt["cg_n"] / (1 - ratio))      # tau = R (Cc + Cg), Cc + Cg = Cg/(1-ratio)
    r_gate_p = TAU_GATE / (tt["cg_p"] / (1 - ratio))
    len_n, len_p = rppd_length(r_gate_n, c["rsh"]), rppd_length(r_gate_p, c["rsh"])
    par_n = rppd_end_cap(len_n) + WIRE_GATE
    par_p = rppd_end_cap(len_p) + WIRE_GATE
    cc_n = ratio / (1 - ratio) * (tt["cg_n"] + par_n)
    cc_p = ratio / (1 - ratio) * (tt["cg_p"] + par_p)
    s_n, s_p = side(cc_n, c["carea"]), side(cc_p, c["carea"])
    # LO at an RF terminal: its P-side gate (one phase) minus its N-side gate (other phase), each
    # seen through the gate's swing ratio; a cap_cmim of the difference from the N-side phase
    c_neut = ratio * (tt["side_p"] - tt["side_n"]) * K_NEUT
    s_neut = side(c_neut, c["carea"])
    return dict(tt=tt, r_gate_n=r_gate_n, r_gate_p=r_gate_p, len_n=len_n, len_p=len_p,
                par_n=par_n, par_p=par_p, s_n=s_n, s_p=s_p, s_neut=s_neut)


def evaluate(sizes, corner):
    """Ratio, swing, R_leg and load at a corner with the drawn caps."""
    c = CORNERS[corner]
    wn = sizes["tt"]["wn"]
    cc_n = c["carea"] * sizes["s_n"] ** 2 + 4 * CJSW * sizes["s_n"]
    cc_p = c["carea"] * sizes["s_p"] ** 2 + 4 * CJSW * sizes["s_p"]
    c_neut = c["carea"] * sizes["s_neut"] ** 2 + 4 * CJSW * sizes["s_neut"]
    ratio = 0.88
    for _ in range(20):  # the gate capacitance depends on the swing: iterate a fixed count
        d = design(wn, ratio, corner)
        rn = cc_n / (cc_n + d["cg_n"] + sizes["par_n"])
        rp = cc_p / (cc_p + d["cg_p"] + sizes["par_p"])
        ratio = 0.5 * (rn + rp)
    series = lambda a, g: a * g / (a + g)
    plate = PLATE * 2 * (sizes["s_n"] ** 2 + sizes["s_p"] ** 2) + PLATE_EDGE * 8 * (sizes["s_n"] + sizes["s_p"])
    gates_n = K_LOAD * 2 * series(cc_n, d["cg_n"] + sizes["par_n"])
    gates_p = K_LOAD * 2 * series(cc_p, d["cg_p"] + sizes["par_p"])
    load = gates_n + gates_p + c_neut + plate
    return dict(d=d, rn=rn, rp=rp, load=load, plate=plate, cc_n=cc_n, cc_p=cc_p, c_neut=c_neut,
                gates_n=gates_n, gates_p=gates_p)


def choose():
    """R_leg falls with width and the load rises with it: take the widest nMOS (Wn on a grid of
    8 fingers x 50 nm) whose load stays inside the budget less its margin at every corner, for each
    swing ratio, and keep the ratio with the lowest worst-corner R_leg. A larger ratio helps at slow,
    where VBP is clamped and the swing alone gives the pMOS its overdrive; the ratio stops at 0.92
    (Cc = 11.5 Cg, 18.5 um plates)."""
    best = None
    for ratio in (0.88, 0.90, 0.92):
        kept = None
        for wn in np.arange(12.0, 20.01, 0.4):
            sizes = build(float(wn), ratio)
            ev = {k: evaluate(sizes, k) for k in CORNERS}
            if max(e["load"] for e in ev.values()) > LOAD_MAX * LOAD_MARGIN:
                break
            kept = (max(e["d"]["r_leg"] for e in ev.values()), ratio, float(wn))
        if kept and (best is None or kept[0] < best[0]):
            best = kept
    return best[1], best[2]


def main():
    ratio, wn = choose()
    sizes = build(wn, ratio)
    tt = sizes["tt"]
    print(f"switches: L = {L} um, Wn = {wn:.2f} um (ng = {NG_N}), Wp = {2 * wn:.2f} um (ng = {NG_P}), "
          f"finger {wn / NG_N:.3f} um")
    print(f"target gate swing ratio Cc/(Cc+Cg+Cpar) = {ratio:.2f}; widest Wn with load <= {LOAD_MAX * LOAD_MARGIN * 1e15:.1f} fF at every corner")
    print(f"coupling caps (cap_cmim, square): nMOS gates {sizes['s_n']:.2f} um, pMOS gates {sizes['s_p']:.2f} um")
    print(f"gate rppd (w = {RPPD_W} um): nMOS {sizes['r_gate_n'] / 1e3:.1f} kohm (l = {sizes['len_n']:.1f} um), "
          f"pMOS {sizes['r_gate_p'] / 1e3:.1f} kohm (l = {sizes['len_p']:.1f} um); tau = {TAU_GATE * 1e9:.0f} ns, "
          f"high-pass corner {1 / (2 * np.pi * TAU_GATE) / 1e6:.0f} MHz, settled (5 tau) in {5 * TAU_GATE * 1e9:.0f} ns")
    print(f"gate-node parasitic (rppd end + wire): nMOS {sizes['par_n'] * 1e15:.1f} fF, pMOS {sizes['par_p'] * 1e15:.1f} fF")
    print(f"gate-to-RF coupling at tt: nMOS {tt['side_n'] * 1e15:.1f} fF, pMOS {tt['side_p'] * 1e15:.1f} fF; "
          f"neutralising cap_cmim {sizes['s_neut']:.2f} um square from the opposite phase")
    print(f"replica current density proposed to autora_bias: {J_REPLICA * 1e6:.1f} uA/um (diode, L = {L} um, same bulks)")
    print()
    print("corner  VBN    VBP(free)      swing ratio n/p  gate p-p  VGS,n on  VSG,p on  R_leg   R_off/R_on  Cg,n   Cg,p   load/phase  Cc,n   Cc,p   Cneut")
    for corner in CORNERS:
        e = evaluate(sizes, corner)
        d = e["d"]
        c = CORNERS[corner]
        # switch levels with body bias: nMOS gate VBN + amp over a VREF channel, pMOS VBP - amp
        vgs_on = d["vbn"] + d["amp"] - c["vref"]
        vsg_on = c["vref"] - (d["vbp"] - d["amp"])
        print(f"{corner:6}  {d['vbn']:.3f}  {d['vbp']:.3f}({d['vbp_free']:+.3f})  {e['rn']:.3f}/{e['rp']:.3f}     "
              f"{2 * d['amp']:.3f} V   {vgs_on:.3f} V   {vsg_on:.3f} V   {d['r_leg']:5.1f}   {d['r_off'] / d['r_leg']:9.2e}  "
              f"{d['cg_n'] * 1e15:5.1f}  {d['cg_p'] * 1e15:5.1f}  {e['load'] * 1e15:6.1f} fF   "
              f"{e['cc_n'] * 1e15:5.1f}  {e['cc_p'] * 1e15:5.1f}  {e['c_neut'] * 1e15:4.1f}")
    e = evaluate(sizes, "tt")
    print(f"\nload at tt: {e['gates_n'] * 1e15:.1f} fF nMOS gates + {e['gates_p'] * 1e15:.1f} fF pMOS gates "
          f"+ {e['c_neut'] * 1e15:.1f} fF neutraliser + {e['plate'] * 1e15:.1f} fF bottom plates (estimate: cw_loa, cw_lob)")
    print("VBN, VBP here use a body shift of eta*VSB from the tables (low by ~35 mV for the nMOS); a dc run of the")
    print("replicas at 2 uA/um gave VBN 0.990/1.018/0.954 V, VBP -0.047(0)/-0.181(0)/+0.096 V at tt/ss/ff")
    print("gate-channel peak = VGS,n on or VSG,p on: <= 1.32 V required")


if __name__ == "__main__":
    main()
