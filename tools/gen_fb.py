#!/usr/bin/env python3
# =============================================================================
# gen_fb.py: writes basref_fb.spice, divider and both trim selectors
# =============================================================================
import argparse
import math
import os
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Kit model of res_high_po (continuous/models_resistors.spice)
# -----------------------------------------------------------------------------
RHEAD     = 345.8312  # Ohm.um, head numerator, no temperature coefficient
RSH       = 325.0     # Ohm/sq, body sheet at tt
TC1       = 0.514e-3  # body, 1/K
TC2       = 0.122e-5  # body, 1/K^2
TNOM      = 30.0      # C
GRID      = 0.005     # um, layout grid

# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
VBG       = 0.600
TARGET_V  = 1.200
R_TOTAL   = 300e3     # Ohm: 4.0 uA at 1.2 V, tt
T_DESIGN  = 27.0      # C: the trim is done at 27 C
W_SEG     = 5.73      # um, widest drawn width: lowest head share for a segment
N_PAR     = 2         # devices in parallel per segment: share 0.15-0.17
W_END     = 1.41      # um, end-string unit: about 0.8 mV sigma at VOUT

# -----------------------------------------------------------------------------
# 0.9 V tap
# -----------------------------------------------------------------------------
TAP_RATIO = 0.750     # vtap / VOUT at tap code 32
TAP_STEP  = 0.5e-3    # V at vtap for VOUT = 1.200 V
TAP_MID   = 32
TAP_CODES = range(64)
POLY_DW   = 0.011     # um, width bias at the ss and ff corners
N_TAP_PAR = 3         # devices in parallel per fine segment: share near the units'

# -----------------------------------------------------------------------------
# Switches and inverters
# -----------------------------------------------------------------------------
L_SW      = 0.35      # um, the project's minimum L
W_SWN     = 1.0       # um: about 4 kOhm at Vgs = 1.0 V
W_SWP     = 1.25      # um: its n-well sidewall leakage cancels the nfet's at 125 C
W_INVN    = 1.0       # um: at most 64 gates (about 0.2 pF), static trim bits
W_INVP    = 2.0
DIFF      = 0.29      # um, diffusion extent beside the gate (ad = W x 0.29)

# Tap tree: pfet_01v8_lvt pass gates. At 0.9 V an nfet with its body effect is
# off at ss, -40 C, 1.62 V, so it would add only leakage and capacitance.
W_TAPP    = 1.25      # um: vtap's source 60-126 kOhm with the string's 56 kOhm


# -----------------------------------------------------------------------------
# Model equations
# -----------------------------------------------------------------------------
def body_factor(t):
    d = t - TNOM
    return 1.0 + TC1 * d + TC2 * d * d


# dw: the process corner's poly width bias (2e6 x sw_polycd um: +0.011 at ss, -0.011 at ff)
def weff(w, dw=0.0):
    return w + dw - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def head(w, dw=0.0):
    return RHEAD / (weff(w, dw) + 0.1558)


def body(w, l, t=T_DESIGN, dw=0.0):
    return RSH * (l + 0.247) / weff(w, dw) * body_factor(t)


def length_for(w, r, t=T_DESIGN):
    """Exact (unrounded) length for a device of width w and resistance r."""
    return (r - head(w)) * weff(w) / (RSH * body_factor(t)) - 0.247


def snap(l):
    return round(round(l / GRID) * GRID, 3)


# -----------------------------------------------------------------------------
# Sizing
# -----------------------------------------------------------------------------
def targets():
    k = np.arange(64)
    beta = VBG / (1.200 + (k - 32) * 0.0015)
    r_top = (1.0 - beta[0]) * R_TOTAL
    r_bot = beta[63] * R_TOTAL
    seg = (beta[:-1] - beta[1:]) * R_TOTAL
    return beta, r_top, seg, r_bot


def unit_string(r, h_target):
    """A string of w = W_END units of total r whose head share is near h_target."""
    n = int(round(h_target * r / head(W_END)))
    l_exact = length_for(W_END, r / n)
    l_lo = math.floor(l_exact / GRID + 1e-9) * GRID
    # n_hi units one grid step longer, so the string sum lands on target
    n_hi = int(round((l_exact - l_lo) / GRID * n))
    lens = [snap(l_lo + GRID)] * n_hi + [snap(l_lo)] * (n - n_hi)
    rr = sum(head(W_END) + body(W_END, l) for l in lens)
    return dict(n=n, lens=lens, r=rr, h=n * head(W_END) / rr)


def design():
    beta, r_top, seg, r_bot = targets()
    # segments: N_PAR equal devices, each N_PAR x seg
    l_seg = np.array([snap(length_for(W_SEG, N_PAR * s)) for s in seg])
    r_seg = np.array([(head(W_SEG) + body(W_SEG, l)) / N_PAR for l in l_seg])
    h_seg = head(W_SEG) / (N_PAR * r_seg)
    # end strings: head share equal to the segments' (resistance-weighted) share
    h_target = float(np.sum(h_seg * r_seg) / np.sum(r_seg))

    # R_top holds the tap's fine section: 63 equal segments of one tap step
    r_fine_target = R_TOTAL * TAP_STEP / TARGET_V
    l_fine = snap(length_for(W_SEG, N_TAP_PAR * r_fine_target))
    r_fine = (head(W_SEG) + body(W_SEG, l_fine)) / N_TAP_PAR
    fine = dict(l=l_fine, r=r_fine, h=head(W_SEG) / (N_TAP_PAR * r_fine))

    # The fine section's wide devices sit above code 32's tap only, so a poly width
    # bias would move beta_32 and r_32 with the process corner. Single fine devices
    # (ballast) in R_top above the section and in R_bot balance the two sides.
    def build(n_top, n_bot):
        r_ball = N_TAP_PAR * r_fine
        ends = {"bot": unit_string(r_bot - n_bot * r_ball, h_target)}
        below_t0 = ends["bot"]["r"] + n_bot * r_ball + float(np.sum(r_seg))
        total = below_t0 + r_top
        r_lower = TAP_RATIO * total - TAP_MID * r_fine - below_t0
        ends["lower"] = unit_string(r_lower, h_target)
        r_upper = total - below_t0 - ends["lower"]["r"] - (len(TAP_CODES) - 1) * r_fine
        ends["top"] = unit_string(r_upper - n_top * r_ball, h_target)
        return dict(beta=beta, seg_target=seg, l_seg=l_seg, r_seg=r_seg, h_seg=h_seg,
                    h_target=h_target, ends=ends, fine=fine, ballast=dict(top=n_top, bot=n_bot))

    def spread(d):
        (b_ss, r_ss, _), (b_ff, r_ff, _) = realised(d, dw=POLY_DW), realised(d, dw=-POLY_DW)
        return abs(b_ss[32] - b_ff[32]) / beta[32] + abs(r_ss[TAP_MID] - r_ff[TAP_MID]) / TAP_RATIO

    return min((build(n_top, n_bot) for n_top in range(0, 31) for n_bot in range(0, 61)), key=spread)


def realised(d, t=T_DESIGN, dw=0.0):
    """Nominal ratios at temperature t and poly width bias dw (tt, from the model
    equations): beta_k of the main taps, r_j of the 0.9 V tap's, and the total."""
    def r(w, l):
        return head(w, dw) + body(w, l, t, dw)
    r_end = {name: sum(r(W_END, l) for l in e["lens"]) for name, e in d["ends"].items()}
    r_ball = r(W_SEG, d["fine"]["l"])
    segs = np.array([r(W_SEG, l) / N_PAR for l in d["l_seg"]])
    r_fine = r_ball / N_TAP_PAR
    bottom = r_end["bot"] + d["ballast"]["bot"] * r_ball
    below = bottom + np.concatenate([np.cumsum(segs[::-1])[::-1], [0.0]])
    below_fine = below[0] + r_end["lower"] + r_fine * np.arange(len(TAP_CODES))
    total = below_fine[-1] + d["ballast"]["top"] * r_ball + r_end["top"]
    return below / total, below_fine / total, total


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def end_string(p, end, name, node, first, last):
    """An end resistor as a string of w = W_END units from `first` to `last`."""
    nodes = [first] + [f"{node}{j}" for j in range(1, end["n"])] + [last]
    for j, l in enumerate(end["lens"]):
        note = f"  $ unit: head {head(W_END):.0f} Ohm of {head(W_END) / end['h']:.0f}" if j == 0 else ""
        p(f"{name}{j} {nodes[j]} {nodes[j + 1]} vss sky130_fd_pr__res_high_po w={W_END} l={fmt(l)}{note}")


def ballast_string(p, d, name, node, first, last):
    """The ballast devices of one end, single fine devices in series."""
    n, l = d["ballast"][name], d["fine"]["l"]
    nodes = [first] + [f"{node}{j}" for j in range(1, n)] + [last]
    r_ball = head(W_SEG) + body(W_SEG, l)
    for j in range(n):
        note = f"  $ {r_ball:.1f} Ohm, a fine device alone: width balance" if j == 0 else ""
        p(f"XR{node.upper()}{j} {nodes[j]} {nodes[j + 1]} vss sky130_fd_pr__res_high_po w={W_SEG} l={fmt(l)}{note}")


def diffusion(w, shared_source=False):
    """Junctions of the drawn strips, drain first: a strip of its own counts whole,
    and one shared by two fingers half to each."""
    share = 0.5 if shared_source else 1.0
    exact = lambda x: f"{x:.5f}".rstrip("0").rstrip(".")
    return (f"ad={exact(w * DIFF)} as={exact(share * w * DIFF)} "
            f"pd={exact(2 * (w + DIFF))} ps={exact(share * 2 * (w + DIFF))}")


def inverters(p, pin, inv):
    for i in range(6):
        p(f"XMIP{inv}{i} {pin}b{i} {pin}{i} vdd vdd sky130_fd_pr__pfet_01v8 W={fmt(W_INVP)} "
          f"L={fmt(L_SW)} {diffusion(W_INVP)}  $ 2x the nfet: threshold near mid-rail")
        p(f"XMIN{inv}{i} {pin}b{i} {pin}{i} vss vss sky130_fd_pr__nfet_01v8 W={fmt(W_INVN)} "
          f"L={fmt(L_SW)} {diffusion(W_INVN)}  $ L = 0.35 um, the project's minimum")


def tree(p, name, leaf, node, pin, out, nfet, pfet, notes):
    """A 6-level binary tree of switches from the 64 nodes leaf(j) to `out`; level i
    is switched by `pin`i, and level 0 picks between adjacent nodes. nfet and pfet
    are (model, W), and a gate without an nfet is a pfet pass gate; notes go beside
    the first gate's two devices. The two gates of a pair share their output strip."""
    for lev in range(6):
        n_in = 64 >> lev
        src = leaf if lev == 0 else (lambda j, lev=lev: f"{node}{lev}_{j}")
        dst = (lambda j: out) if lev == 5 else (lambda j, lev=lev: f"{node}{lev + 1}_{j}")
        p(f"* level {lev}, {pin}{lev}, {n_in} gates")
        for j in range(n_in):
            o = j >> 1
            if j & 1:   # selected when the pin is 1
                gn, gp = f"{pin}{lev}", f"{pin}b{lev}"
            else:       # selected when the pin is 0
                gn, gp = f"{pin}b{lev}", f"{pin}{lev}"
            nn, pn = (f"  $ {notes[0]}", f"  $ {notes[1]}") if j == 0 else ("", "")
            if nfet:
                p(f"XSN{name}{lev}_{j} {src(j)} {gn} {dst(o)} vss sky130_fd_pr__{nfet[0]} "
                  f"W={fmt(nfet[1])} L={fmt(L_SW)} {diffusion(nfet[1], True)}{nn}")
            p(f"XSP{name}{lev}_{j} {src(j)} {gp} {dst(o)} vdd sky130_fd_pr__{pfet[0]} "
              f"W={fmt(pfet[1])} L={fmt(L_SW)} {diffusion(pfet[1], True)}{pn}")


def cell_lines(d):
    beta_n, ratio_n, r_tot = realised(d)
    ends, fine = d["ends"], d["fine"]
    out = []
    p = out.append
    rule = "* " + "-" * 77
    p("* " + "=" * 77)
    p("* basref_fb.spice: feedback divider, 0.9 V tap and both trim selectors")
    p("* " + "=" * 77)
    p("* Generated by tools/gen_fb.py. Change the script and rerun it instead of")
    p("* editing this file.")
    p("")
    p(".subckt basref_fb vdd vss top fb " + " ".join(f"trim{i}" for i in range(6))
      + " vtap " + " ".join(f"taptrim{i}" for i in range(6)) + " enb")
    p("")
    p(rule)
    p("* Trim inverters")
    p(rule)
    inverters(p, "trim", "")
    p("")
    p(rule)
    p("* Divider")
    p(rule)
    p("* nominal at tt, 27 C")
    p(f"*   string      {r_tot / 1e3:.2f} kOhm, {1.2 / r_tot * 1e6:.2f} uA at 1.2 V")
    p(f"*   beta_0      {beta_n[0]:.6f}")
    p(f"*   beta_32     {beta_n[32]:.6f}")
    p(f"*   beta_63     {beta_n[63]:.6f}")
    p(f"*   r_0         {ratio_n[0]:.6f}")
    p(f"*   r_32        {ratio_n[TAP_MID]:.6f}")
    p(f"*   r_63        {ratio_n[-1]:.6f}")
    p(f"*   head share  {d['h_seg'].min():.3f}-{d['h_seg'].max():.3f} segments, "
      f"{fine['h']:.3f} fine section, {ends['top']['h']:.3f}/{ends['lower']['h']:.3f} R_top, "
      f"{ends['bot']['h']:.3f} R_bot")
    p("")
    top, lower, bot = ends["top"], ends["lower"], ends["bot"]
    r_ball = head(W_SEG) + body(W_SEG, fine["l"])
    nb = d["ballast"]
    p(f"* R_top above the fine section, {top['n']} units in series ({top['r'] / 1e3:.3f} kOhm) "
      f"and {nb['top']} ballast devices ({nb['top'] * r_ball / 1e3:.3f} kOhm)")
    end_string(p, top, "XRT", "rt", "top", "wt0")
    ballast_string(p, d, "top", "wt", "wt0", "f63")
    p("")
    p(f"* fine section of the 0.9 V tap, {N_TAP_PAR} in parallel a step")
    for j in range(len(TAP_CODES) - 1, 0, -1):
        for m in range(N_TAP_PAR):
            note = (f"  $ {fine['r']:.2f} Ohm a step, head share {fine['h']:.3f}"
                    if j == len(TAP_CODES) - 1 and m == 0 else "")
            p(f"XRF{j}_{m} f{j} f{j - 1} vss sky130_fd_pr__res_high_po w={W_SEG} l={fmt(fine['l'])}{note}")
    p("")
    p(f"* R_top below the fine section, {lower['n']} units in series ({lower['r'] / 1e3:.3f} kOhm)")
    end_string(p, lower, "XRU", "ru", "f0", "t0")
    p("")
    p(f"* segments, {N_PAR} in parallel a step")
    p("* The parallel devices are separate instances, so each draws its own mismatch.")
    for k, l in enumerate(d["l_seg"]):
        for m in range(N_PAR):
            note = (f"  $ seg {k}: {d['r_seg'][k]:.2f} Ohm, head share {d['h_seg'][k]:.3f}"
                    if m == 0 else "")
            p(f"XRS{k}_{m} t{k} t{k + 1} vss sky130_fd_pr__res_high_po w={W_SEG} l={fmt(l)}{note}")
    p("")
    p(f"* R_bot, {nb['bot']} ballast devices ({nb['bot'] * r_ball / 1e3:.3f} kOhm) and "
      f"{bot['n']} units in series ({bot['r'] / 1e3:.3f} kOhm)")
    ballast_string(p, d, "bot", "wb", "t63", "wb0")
    end_string(p, bot, "XRB", "rb", "wb0", "vss")
    p("")
    p(rule)
    p("* Selector tree")
    p(rule)
    tree(p, "", lambda j: f"t{j}", "n", "trim", "fb", ("nfet_01v8", W_SWN), ("pfet_01v8", W_SWP),
         ("about 4 kOhm on, off at Vgs = -0.6 V", "wider than the nfet: junction leakages cancel"))
    p("")
    p(rule)
    p("* Tap inverters")
    p(rule)
    inverters(p, "taptrim", "T")
    p("")
    p(rule)
    p("* Tap selector tree")
    p(rule)
    p("* Node f63 is nearest top, so a higher tap code raises vtap.")
    tree(p, "T", lambda j: f"f{j}", "m", "taptrim", "vtap", None, ("pfet_01v8_lvt", W_TAPP),
         (None, "lvt: Vsg = 0.9 V conducts at ss, -40 C, 1.62 V"))
    p("")
    p(rule)
    p("* Power-down")
    p(rule)
    p("* With top at 0 V the tap tree's pfets turn off near |Vth| and would leave vtap")
    p("* floating at 0.4-0.5 V, so enb pulls it to vss.")
    p("XSVT vtap enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
      "  $ off, pA through the tap tree: under 1 uV at vtap")
    p("")
    p(".ends basref_fb")
    return out


def write_cell(d, path):
    with open(path, "w") as f:
        f.write("\n".join(cell_lines(d)) + "\n")


def devices(d):
    """Every device of the cell as written, {name: (nodes, model, sizes)} in
    netlist order: the layout script draws from it."""
    found = {}
    for line in cell_lines(d):
        if not line.startswith("X"):
            continue
        words = line.split("$")[0].split()
        sizes = {k.lower(): float(v) for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words if "=" not in w]
        found[plain[0]] = (plain[1:-1], plain[-1].replace("sky130_fd_pr__", ""), sizes)
    return found


# -----------------------------------------------------------------------------
# Report and command line
# -----------------------------------------------------------------------------
def report(d):
    beta_n, ratio_n, r_tot = realised(d)
    vout = VBG / beta_n
    step = np.diff(vout) * 1e3
    vtap = TARGET_V * ratio_n
    print(f"string {r_tot / 1e3:.3f} kOhm, {1.2 / r_tot * 1e6:.3f} uA at 1.2 V")
    print(f"beta_0 {beta_n[0]:.6f}  beta_32 {beta_n[32]:.6f}  beta_63 {beta_n[63]:.6f}")
    print(f"VOUT code 0 {vout[0]:.5f}  32 {vout[32]:.5f}  63 {vout[63]:.5f}")
    print(f"step {step.min():.4f}..{step.max():.4f} mV")
    print(f"segment l {d['l_seg'].min()}..{d['l_seg'].max()} um, share {d['h_seg'].min():.3f}..{d['h_seg'].max():.3f}")
    for name in ("top", "lower", "bot"):
        e = d["ends"][name]
        print(f"R_{name}: {e['n']} units, l {min(e['lens'])}/{max(e['lens'])} um, {e['r'] / 1e3:.3f} kOhm, share {e['h']:.4f}")
    f = d["fine"]
    print(f"fine: l {f['l']} um, {f['r']:.3f} Ohm, share {f['h']:.4f}; ballast {d['ballast']['top']} "
          f"above the fine section, {d['ballast']['bot']} in R_bot")
    for dw in (POLY_DW, -POLY_DW):
        b, r, _ = realised(d, dw=dw)
        print(f"poly width bias {dw:+.3f} um: beta_32 {(b[32] / beta_n[32] - 1) * 1e6:+.1f} ppm, "
              f"r_32 {(r[TAP_MID] / ratio_n[TAP_MID] - 1) * 1e6:+.1f} ppm")
    print(f"r_0 {ratio_n[0]:.6f}  r_32 {ratio_n[TAP_MID]:.6f}  r_63 {ratio_n[-1]:.6f}")
    print(f"vtap at VOUT 1.2 V: code 0 {vtap[0]:.5f}  32 {vtap[TAP_MID]:.5f}  63 {vtap[-1]:.5f}, "
          f"step {np.diff(vtap).min() * 1e3:.4f}..{np.diff(vtap).max() * 1e3:.4f} mV")
    for t in (-40.0, 125.0):
        bt, rt, _ = realised(d, t)
        v = VBG / bt
        drift = (v - vout) - (v[32] - vout[32])
        tap = (rt - ratio_n) - (rt[TAP_MID] - ratio_n[TAP_MID])
        print(f"T {t:+.0f} C: end-code drift code 0 {drift[0] * 1e3:+.4f} mV, code 63 {drift[63] * 1e3:+.4f} mV; "
              f"tap code 0 {tap[0] * TARGET_V * 1e3:+.4f} mV, 63 {tap[-1] * TARGET_V * 1e3:+.4f} mV, "
              f"tap 32 against 27 C {(rt[TAP_MID] - ratio_n[TAP_MID]) * TARGET_V * 1e3:+.4f} mV")


def main():
    ap = argparse.ArgumentParser(description="Write cells/basref_fb.spice, basref's feedback "
                                             "divider, its 0.9 V tap and their 6-bit selectors.")
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                  "..", "cells", "basref_fb.spice"))
    ap.add_argument("--report", action="store_true",
                    help="also print the nominal string, its steps and end-code drift")
    a = ap.parse_args()
    d = design()
    write_cell(d, os.path.normpath(a.out))
    if a.report:
        report(d)


if __name__ == "__main__":
    sys.exit(main())
