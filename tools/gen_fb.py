#!/usr/bin/env python3
"""Write cells/basref_fb.spice: basref's feedback divider and 6-bit trim selector.

    python3 tools/gen_fb.py            # writes cells/basref_fb.spice
    python3 tools/gen_fb.py --report   # also prints the nominal string

The cell is generated because it holds 332 resistors and 264 transistors; its
sizes and the reasons for them live here, and the key ones are written beside
the devices.

Divider (architecture.md section 2, design-review R9, R10)
---------------------------------------------------------
top (= VOUT) -- R_top -- tap 0 -- seg 0 -- tap 1 -- ... -- tap 63 -- R_bot -- vss

Tap k gives beta_k = 0.600 / (1.200 + (k - 32) x 0.0015), so VOUT = VBG / beta_k
steps by a uniform 1.5 mV at VBG = 0.600 V (code 0: 1.152 V, code 32: 1.200 V,
code 63: 1.2465 V). Code 0 is the tap nearest top.

res_high_po (kit model, continuous/models_resistors.spice) is a head and a body:
    head = 345.8312 Ohm.um / (weff + 0.1558)         no temperature coefficient
    body = 325 Ohm/sq x (l + 0.247) / weff            tc1 = 0.514e-3, tc2 = 1.22e-6, tnom 30 C
    weff = w - 0.001 - 0.0672 x max(0.69 - w, 0)
With head share h_A above a tap and h_B below it, d(ln beta) = (1 - beta)(h_A - h_B)
x (body drift): the end codes keep the ratio of code 32 over temperature only if
segments and end resistors have the same head share (R9). So:
- segments: two w = 5.73 devices in parallel (head 29 Ohm against 174-203 Ohm,
  share 0.15-0.17; one 5.73 device alone would be 0.29-0.34 and need twice the
  end units). Two separate instances: each draws its own mismatch.
- end resistors: strings of w = 1.41 units, each unit's length set so the
  string's head share equals the segments' mean (about 0.156). w = 1.41 is the
  narrowest width whose strings keep the ratio's mismatch small: the head part
  of a string mismatches as 0.063 sqrt(h) sqrt(345.8 / R) / (w + 0.156) and the
  body part as 0.0206 / sqrt(body area); w = 0.35 units would give 3 mV sigma
  at VOUT, w = 1.41 gives about 0.8 mV.
Total 300 kOhm: 4.0 uA from 1.2 V at tt (3.4-3.6 uA ss, 4.4-4.8 uA ff over
-40..125 C), inside the 2.5-5 uA of the plan at every corner; a lower total
would leave it at ff, -40 C. The tap sees about 75 kOhm and the switches about
20 kOhm; with the OTA's 1 pF and the string's own poly capacitance (about
0.8 pF, mostly the wide segments at the taps) the divider's pole from top to fb
is about 0.92 MHz (1.25 MHz with 0.5 pF), 14 x the 65 kHz crossover.
Lengths are on the 0.005 um grid; end strings mix two lengths one grid step
apart so each end resistor lands within a few Ohm of its target.

Selector
--------
A binary tree of transmission gates, level i switched by trim_i: level 0 picks
between adjacent taps (64 gates), level 5 drives fb (2 gates); 126 gates in all.
fb drives only the OTA's gate, so no DC current flows in any switch and the
switch resistance only adds to the tap's RC. The switches pass about 0.58-0.61 V:
the nfet has Vgs >= 1.0 V at 1.62 V, the pfet helps little but balances the
nfet's junction leakage (to vss) with its own (from the n-well at vdd).
Leakage: every tree node reaches the string through on-switches (each level's
gates share one control), so all 252 switch junctions leak into the taps. In the
kit's model at 125 C (any corner or supply) an nfet terminal (ad = 0.29 W,
pd = 2 (W + 0.29)) sinks about 16 pA/um2 x ad + 4.5 pA/um x (pd - W) to vss and a
pfet terminal sources about 7.3 pA/um x (pd - W) from its n-well (no area term).
Equal widths (1.0/1.0) left 1.7 pA net per terminal: +55 uV at VOUT at 125 C.
pfet W = 1.25 against nfet W = 1.0 balances them: -6 uV at 125 C, +1 uV at 85 C.
Junction areas and perimeters are written on every switch for this reason.

Six inverters make the complements; the trim pins drive the other polarity
directly. The kit's standard cells use pfet_01v8_hvt (not allowed), so the
tree itself is the decoder.
"""
import argparse
import math
import os
import sys

import numpy as np

# ---- kit model constants (res_high_po, continuous model) -------------------
RHEAD = 345.8312      # Ohm.um, head numerator
RSH = 325.0           # Ohm/sq, body sheet at tt
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0
GRID = 0.005          # um, layout grid

# ---- design choices ---------------------------------------------------------
VBG = 0.600
R_TOTAL = 300e3       # Ohm: 4.0 uA at 1.2 V, tt
T_DESIGN = 27.0       # C: the trim is done at 27 C
W_SEG = 5.73          # um, widest drawn width: lowest head share for a segment
N_PAR = 2             # devices in parallel per segment: share 0.15-0.17
W_END = 1.41          # um, end-string unit width (see docstring)

# ---- switches ---------------------------------------------------------------
L_SW = 0.35           # um, the project's minimum L
W_SWN = 1.0           # um: about 4 kOhm at Vgs = 1.0 V; six in series stay well below the tap's 75 kOhm
W_SWP = 1.25          # um: its n-well sidewall leakage cancels the nfet's at 125 C (see Leakage above)
W_INVN = 1.0          # um: inverter drives at most 64 gates (about 0.2 pF), static trim bits
W_INVP = 2.0
DIFF = 0.29           # um, diffusion extent beside the gate (ad = W x 0.29)


def body_factor(t):
    d = t - TNOM
    return 1.0 + TC1 * d + TC2 * d * d


def weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def head(w):
    return RHEAD / (weff(w) + 0.1558)


def body(w, l, t=T_DESIGN):
    return RSH * (l + 0.247) / weff(w) * body_factor(t)


def length_for(w, r, t=T_DESIGN):
    """Exact (unrounded) length for a device of width w and resistance r."""
    return (r - head(w)) * weff(w) / (RSH * body_factor(t)) - 0.247


def snap(l):
    return round(round(l / GRID) * GRID, 3)


def targets():
    k = np.arange(64)
    beta = VBG / (1.200 + (k - 32) * 0.0015)
    r_top = (1.0 - beta[0]) * R_TOTAL
    r_bot = beta[63] * R_TOTAL
    seg = (beta[:-1] - beta[1:]) * R_TOTAL
    return beta, r_top, seg, r_bot


def design():
    beta, r_top, seg, r_bot = targets()
    # segments: N_PAR equal devices, each N_PAR x seg
    l_seg = np.array([snap(length_for(W_SEG, N_PAR * s)) for s in seg])
    r_seg = np.array([(head(W_SEG) + body(W_SEG, l)) / N_PAR for l in l_seg])
    h_seg = head(W_SEG) / (N_PAR * r_seg)
    # end strings: head share equal to the segments' (resistance-weighted) share
    h_target = float(np.sum(h_seg * r_seg) / np.sum(r_seg))
    ends = {}
    for name, r in (("top", r_top), ("bot", r_bot)):
        n = int(round(h_target * r / head(W_END)))
        l_exact = length_for(W_END, r / n)
        l_lo = math.floor(l_exact / GRID + 1e-9) * GRID
        # n_hi units one grid step longer, so the string sum lands on target
        n_hi = int(round((l_exact - l_lo) / GRID * n))
        lens = [snap(l_lo + GRID)] * n_hi + [snap(l_lo)] * (n - n_hi)
        rr = sum(head(W_END) + body(W_END, l) for l in lens)
        ends[name] = dict(n=n, lens=lens, r=rr, h=n * head(W_END) / rr)
    return dict(beta=beta, seg_target=seg, l_seg=l_seg, r_seg=r_seg, h_seg=h_seg,
                h_target=h_target, ends=ends)


def realised(d, t=T_DESIGN):
    """Nominal tap ratios beta_k at temperature t (tt, from the model equations)."""
    def r(w, l):
        return head(w) + body(w, l, t)
    r_top = sum(r(W_END, l) for l in d["ends"]["top"]["lens"])
    r_bot = sum(r(W_END, l) for l in d["ends"]["bot"]["lens"])
    segs = np.array([r(W_SEG, l) / N_PAR for l in d["l_seg"]])
    below = r_bot + np.concatenate([np.cumsum(segs[::-1])[::-1], [0.0]])
    total = r_top + np.sum(segs) + r_bot
    return below / total, total


def fmt(x):
    return f"{x:.3f}".rstrip("0").rstrip(".")


def end_string(p, end, name, node, first, last):
    """An end resistor as a string of w = W_END units from `first` to `last`."""
    nodes = [first] + [f"{node}{j}" for j in range(1, end["n"])] + [last]
    for j, l in enumerate(end["lens"]):
        note = f"  $ unit: head {head(W_END):.0f} Ohm of {head(W_END) / end['h']:.0f}" if j == 0 else ""
        p(f"{name}{j} {nodes[j]} {nodes[j + 1]} vss sky130_fd_pr__res_high_po w={W_END} l={fmt(l)}{note}")


def write_cell(d, path):
    ad = lambda w: f"ad={fmt(w * DIFF)} as={fmt(w * DIFF)} pd={fmt(2 * (w + DIFF))} ps={fmt(2 * (w + DIFF))}"
    beta_n, r_tot = realised(d)
    out = []
    p = out.append
    p("* basref_fb: feedback divider and 6-bit trim selector of basref")
    p("* GENERATED by tools/gen_fb.py: do not edit by hand; change the script and rerun it.")
    p("*")
    p("* top (VOUT) -- R_top -- tap0 -- seg0 -- tap1 ... tap63 -- R_bot -- vss; res_high_po, body on vss.")
    p("* Tap k: beta_k = 0.6 / (1.2 + (k - 32) x 1.5 mV), a uniform 1.5 mV step at VOUT for VBG = 0.600 V.")
    p(f"* Nominal string {r_tot / 1e3:.2f} kOhm (tt, 27 C): {1.2 / r_tot * 1e6:.2f} uA at 1.2 V.")
    p(f"* Nominal ratio: beta_0 = {beta_n[0]:.6f}, beta_32 = {beta_n[32]:.6f}, beta_63 = {beta_n[63]:.6f}.")
    p(f"* Head share (no tempco) of segments {d['h_seg'].min():.3f}-{d['h_seg'].max():.3f},"
      f" R_top {d['ends']['top']['h']:.3f}, R_bot {d['ends']['bot']['h']:.3f}: equal shares keep")
    p("* the end codes' ratio over temperature (R9).")
    p("* Code = sum(trim_i x 2^i), CMOS levels on vdd/vss; level i of the tree is switched by trim_i.")
    p("* fb drives only a gate: no DC current in any switch.")
    p("*")
    p(".subckt basref_fb vdd vss top fb trim0 trim1 trim2 trim3 trim4 trim5")
    p("")
    p("* ---- inverters: complements of the trim pins (static; each drives <= 64 gates, about 0.2 pF)")
    for i in range(6):
        p(f"XMIP{i} trimb{i} trim{i} vdd vdd sky130_fd_pr__pfet_01v8 W={fmt(W_INVP)} L={fmt(L_SW)} "
          f"{ad(W_INVP)}  $ 2x the nfet: threshold near mid-rail")
        p(f"XMIN{i} trimb{i} trim{i} vss vss sky130_fd_pr__nfet_01v8 W={fmt(W_INVN)} L={fmt(L_SW)} "
          f"{ad(W_INVN)}  $ L = 0.35 um, the project's minimum")
    p("")
    # ---- divider
    top = d["ends"]["top"]
    p(f"* ---- R_top: {top['n']} units w={W_END} in series ({top['r'] / 1e3:.3f} kOhm): narrow units give the")
    p(f"* string a head share of {top['h']:.3f}, equal to the segments' (R9); w=1.41 keeps its mismatch low")
    end_string(p, top, "XRT", "rt", "top", "t0")
    p("")
    p(f"* ---- segments: {N_PAR} x w={W_SEG} in parallel per step (separate instances: own mismatch draws);")
    p("* lengths grow towards tap 0 by 17% so every code is one 1.5 mV output step")
    for k, l in enumerate(d["l_seg"]):
        for m in range(N_PAR):
            note = (f"  $ seg {k}: {d['r_seg'][k]:.2f} Ohm, head share {d['h_seg'][k]:.3f}"
                    if m == 0 else "")
            p(f"XRS{k}_{m} t{k} t{k + 1} vss sky130_fd_pr__res_high_po w={W_SEG} l={fmt(l)}{note}")
    p("")
    bot = d["ends"]["bot"]
    p(f"* ---- R_bot: {bot['n']} units w={W_END} in series ({bot['r'] / 1e3:.3f} kOhm), head share {bot['h']:.3f}")
    end_string(p, bot, "XRB", "rb", "t63", "vss")
    p("")
    # ---- tree
    p("* ---- selector: binary tree of transmission gates; level i is switched by trim_i.")
    p(f"* nfet W={fmt(W_SWN)}: about 4 kOhm at Vgs = 1.0 V (1.62 V supply, 0.6 V signal); the six in series")
    p(f"* stay well below the tap's 75 kOhm. pfet W={fmt(W_SWP)}: its n-well sidewall leakage cancels the nfet's")
    p("* substrate leakage at 125 C (kit model: -6 uV at VOUT instead of +55 uV with equal widths).")
    p("* ad/as/pd/ps written on every switch: junction leakage and capacitance count.")
    for lev in range(6):
        n_in = 64 >> lev
        src = (lambda j: f"t{j}") if lev == 0 else (lambda j, lev=lev: f"n{lev}_{j}")
        dst = (lambda j: "fb") if lev == 5 else (lambda j, lev=lev: f"n{lev + 1}_{j}")
        p(f"* level {lev}: {n_in} gates, trim{lev} picks {'adjacent taps' if lev == 0 else 'between level ' + str(lev - 1) + ' outputs'}")
        for j in range(n_in):
            o = j >> 1
            if j & 1:   # selected when trim = 1
                gn, gp = f"trim{lev}", f"trimb{lev}"
            else:       # selected when trim = 0
                gn, gp = f"trimb{lev}", f"trim{lev}"
            nn = "  $ about 4 kOhm on; off with Vgs = -0.6 V" if j == 0 else ""
            pn = "  $ wider than the nfet: junction leakages cancel" if j == 0 else ""
            p(f"XSN{lev}_{j} {src(j)} {gn} {dst(o)} vss sky130_fd_pr__nfet_01v8 W={fmt(W_SWN)} L={fmt(L_SW)} {ad(W_SWN)}{nn}")
            p(f"XSP{lev}_{j} {src(j)} {gp} {dst(o)} vdd sky130_fd_pr__pfet_01v8 W={fmt(W_SWP)} L={fmt(L_SW)} {ad(W_SWP)}{pn}")
    p("")
    p(".ends basref_fb")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def report(d):
    beta_n, r_tot = realised(d)
    vout = VBG / beta_n
    step = np.diff(vout) * 1e3
    print(f"string {r_tot / 1e3:.3f} kOhm, {1.2 / r_tot * 1e6:.3f} uA at 1.2 V")
    print(f"beta_0 {beta_n[0]:.6f}  beta_32 {beta_n[32]:.6f}  beta_63 {beta_n[63]:.6f}")
    print(f"VOUT code 0 {vout[0]:.5f}  32 {vout[32]:.5f}  63 {vout[63]:.5f}")
    print(f"step {step.min():.4f}..{step.max():.4f} mV")
    print(f"segment l {d['l_seg'].min()}..{d['l_seg'].max()} um, share {d['h_seg'].min():.3f}..{d['h_seg'].max():.3f}")
    for name in ("top", "bot"):
        e = d["ends"][name]
        print(f"R_{name}: {e['n']} units, l {min(e['lens'])}/{max(e['lens'])} um, {e['r'] / 1e3:.3f} kOhm, share {e['h']:.4f}")
    for t in (-40.0, 125.0):
        bt, _ = realised(d, t)
        v = VBG / bt
        drift = (v - vout) - (v[32] - vout[32])
        print(f"T {t:+.0f} C: end-code drift code 0 {drift[0] * 1e3:+.4f} mV, code 63 {drift[63] * 1e3:+.4f} mV")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                  "..", "cells", "basref_fb.spice"))
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args()
    d = design()
    write_cell(d, os.path.normpath(a.out))
    if a.report:
        report(d)


if __name__ == "__main__":
    sys.exit(main())
