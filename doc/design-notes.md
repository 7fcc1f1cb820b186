# Design notes

Each design failure met while building basref: what failed, its cause, and the fix.
Figures name the run that showed them (scratch runs of one block are plain ngspice
decks at the corner named; project runs are `make bench CORNER=...` or `signoff run`).

## Bias (cells/basref_bias.spice)

- **Iref moved 9 %/V with the supply.** Cause: XM2 (L = 2, weak inversion) had its
  drain on the PMOS diode node, so it followed vdd, and its drain-induced current gain
  changed the effective K. Fix: NMOS cascodes XMC1/XMC2 hold XM2's drain at XM1's:
  2.2 %/V at tt (block scratch run, 1.62-1.98 V).
- **First cascode wiring left XM2's Vds near 0 V.** Cause: XM1's gate at the top of the
  stack with a cascode gated from the same node. Fix: XM1 its own diode, diode XMC1 on
  it making ncb, XMC2 gated from ncb.
- **The start-up leaked into the running loop.** Cause: the pull-up gated from nbias
  carried about 80 nA at 1.98 V, overpowered the 100 nA detector and turned the
  injector partly on (Iref +3.5 % at 1.98 V). Fix: pull-up gated from ncas (below
  threshold once running) and a detector twice as wide: at most 10 nA once running
  (ff, 125 C, 1.98 V).
- **Cascode-bias replicas drifted with temperature.** Cause: the replica devices'
  margins roughly double from -40 to 125 C (an L = 20 replica gave 135-233 mV). Fix:
  XMNT at L = 9 (100-190 mV over corners and temperature).
- **The pcas replica put the OTA's PMOS cascodes in triode at 125 C** (margin
  -105 mV at ff, 125 C, found when the real bias first met the core). Cause: the
  replica was built for pfet_01v8 cascodes, and the core moved to lvt cascodes and an
  lvt mirror for headroom. Fix: XMPC lvt W=8 L=1 and XMPT lvt W=0.42 L=4, replicas of
  the lvt devices: worst margin 88 mV (headroom row, tt, -40 C, `make bench`).
- **Kit limit: L above 20 um has no model** ("could not find a valid modelname").
  Fix: every device at L <= 20 um; stack devices where longer is needed.

## Core (cells/basref_ota.spice, basref_out.spice)

- **M6 at the planned W/L = 200 left vg at 0.38 V** (ss, -40 C, 1.62 V, 180 uA), no
  room for the NMOS cascode and sink. Cause: this kit's pfet_01v8 has |Vth| of about
  1.0-1.1 V, the plan assumed 0.3-0.5 V. Fix: W/L = 300 (W = 150, L = 0.5), which
  balances vg's bottom (ss, -40 C) against its top (ff, 125 C).
- **M6 at W/L = 600 (the first fix) left the output-side PMOS cascode 27 mV** at ff,
  125 C. Cause: the strong-inversion mirror's Vdsat grows with Iref (1.46 uA there).
  Fix: W/L = 300.
- **A pfet_01v8 mirror (W=16 L=4) put its gates at 0.36 V** at ss, -40 C, 1.62 V,
  leaving the diode-side NMOS cascode 36 mV. Cause: Vsg = 1.26 V there. Fix: an lvt
  mirror in strong inversion (W = 8, L = 16; offset weight 0.9 instead of 1.8), and
  lvt cascodes so pcas stays >= 0.4 V.
- **Cc of 30-35 pF (the plan) would give fc of 35-40 kHz.** Cause: gm1 is 15.8 uS, not
  28 uS: the pair carries 0.86 uA a side and the lvt slope factor is about 2. Fix:
  Cc = 17 pF: fc 70 kHz at tt. With a PTAT Iref and 18.5 pF, fc at ss, -40 C was
  44 kHz (< 45 kHz, R4); 17 pF gives 47.8 kHz. PSRR at 100 Hz at ss: 53.4 dB
  (`make bench CORNER=ss_1v62_m40`).
- **Output noise missed the stretch row at ss: 101.0 uVrms at 500 pF, no load**
  (`signoff run`, first cut). Cause: the folding sinks' flicker and thermal noise,
  66 uV of it from each sink (per-device .noise at ss, 500 pF): gm1 was 15.8 uS, and a
  sink weighs gm_s/gm1 at the input. Fix (attempt 1): the OTA scaled 1.5 x at the same
  current densities (tail W 8 -> 12, sinks 6 -> 9, cascodes 4 -> 6 and 16 -> 24,
  mirror 8 -> 12) with Cc 17 -> 24 pF for the same crossover: 88.6 uVrms at ss
  (`make bench CORNER=ss_1v62_m40`), the OTA at 10.3 uA (plan: <= 10 uA) and
  163 uW at tt.
- **The output sink at W = 140 carried 83 uA, not 70 uA.** Cause: the wide device
  carries more current per um than the W = 2 nbias diode. Fix: W = 118.

- **PSRR at 100 kHz (stretch row) reads 0.06-3.1 dB** (`signoff run`, every corner).
  Cause: Cc (with Rz) from vg to vout holds vg to vout above the 70 kHz crossover, so
  M6's Vsg carries the whole supply ripple (the plan predicted about 0 dB). Three
  attempts, each run with the project's benches (`signoff sim ... --schematic`, one
  bench at one corner, on a scratch copy of the cells):
  1. Cc from vout to the OTA's output-side folding node fo (cascode compensation), Rz
     removed, fo a new pin of basref_ota and basref_out: vg then follows vdd through
     M6's Cgs; PSRR(100 kHz) >= 34.3 dB, PSRR(100 Hz) >= 63.4 dB, PM >= 87.9 deg, but
     output noise at ss rose to 94.8 uVrms: fo follows the cascode gate and reaches
     vout as s Cc / (s Cc + beta gm1) above fc, so the bias block's ncas noise is no
     longer rejected.
  2. As 1, plus an RC filter on the cascode gates in the OTA (1.9 MOhm res_high_po,
     5 pF MIM): PSRR(100 kHz) >= 37.0 dB, noise 87.3 uVrms at ss, but start-up at ss
     doubled to 50 us (tau 9 us on the cascode gates).
  3. As 2 with 0.94 MOhm: PSRR(100 kHz) >= 37.5 dB at every corner, noise 87.9 uVrms,
     start-up 31.8 us at ss, every binding row met at the three corners (no mismatch
     run). Not adopted: it drops the res_high_po nulling resistor that the
     specification (section 1) names for the output stage and changes the ports of
     architecture section 1, and it opens an inner loop (vg -> M6 -> vout -> Cc -> fo
     -> cascode -> vg) that peaks near 3 MHz at 500 pF with about 20.7 dB of gain
     margin, which no row checks. The row stays on signoff/pending for the
     specification's owner to decide on the output stage; about 8 dB of the
     remaining rejection is lost in basref_fb's own supply coupling into fb (44.9
     dB with the divider on a quiet supply, ff, 125 C, 500 pF).

## Feedback divider (cells/basref_fb.spice, tools/gen_fb.py)

- **Switch junction leakage moved VOUT +55 uV at 125 C.** Cause: equal nfet and pfet
  switch widths left 1.7 pA net leakage per terminal, and all 252 terminals reach the
  string. Fix: pfet W = 1.25 against nfet W = 1.0: -6 uV at 125 C.
- **The divider's pole is 0.92 MHz, not the 2 MHz estimated.** Cause: the string's own
  poly capacitance (about 0.8 pF) and about 20 kOhm of switches were not counted.
  Fix: none needed yet: it is 14 x the crossover (> 10 x), and the loop's phase
  margin includes it (>= 72 deg at tt, `make bench`).
- **End resistors of w = 0.35 units (the plan's "narrower units") would spread the
  ratio by about 3 mV sigma at VOUT** (found by calculation before simulation). Fix:
  w = 1.41 units at the same head share: 0.79 mV sigma (30 seeds at tt, block run).
- **ngspice's default gmin hides leakage** (it shifts VOUT by about -25 uV at any
  temperature). Fix: leakage measured with `option gmin=1e-15` against the bare string.

## Crossings

Each block's short benches were run once, outside CI, at four crossings of the
specification's ranges: X1 slow transistors at 1.62 V with resistors and capacitors
low; X2 fast transistors at 1.62 V, 125 C, with resistors and capacitors high; X3 and
X3b fast transistors at 1.98 V, -40 C, with resistors and capacitors low and high.
The runs were `signoff sim` of the untrimmed, headroom, loop, startup, psrr, step,
power, steps, drift and trim benches on a scratch configuration that adds the four
corners to signoff/basref.toml, at schematic level (cells with junction areas, before
the fix below). Rows that sweep temperature ran at their own temperatures. The worst
figures are given in the following table.

| bench (limit) | X1 | X2 | X3 | X3b |
|---|---|---|---|---|
| untrimmed error (+-46.5 mV) | -0.11 mV | -0.15 mV | -0.26 mV | -0.38 mV |
| headroom (>= 50 mV) | -41.4 mV (XM5, 125 C): missed | 68.0 mV | 76.0 mV | 70.7 mV |
| loop A0 / PM / gain margin | 88.6 dB / 70.8 deg / 24.5 dB | 98.6 / 75.1 / 27.0 | 99.6 / 70.8 / 25.3 | 101.6 / 75.0 / 27.8 |
| PSRR at 100 Hz (>= 50 dB) | 42.1 dB (125 C, no load): missed | 53.3 dB | 58.5 dB | 53.7 dB |
| startup (<= 100 us) | 13.6 us | 9.9 us | 8.0 us | 14.5 us |
| step settling (<= 20 us) | 2.63 us | 5.37 us | 2.81 us | 5.21 us |
| power | 152.5 uW | 147.8 uW | 169.8 uW | 127.0 uW |
| step / span error (+-15% / +-3%) | 0.66 / 0.65% | -0.64 / -0.61% | -0.61 / -0.58% | -0.64 / -0.61% |
| end-code drift (+-0.5 mV) | -0.020 mV | -0.018 mV | -0.019 mV | -0.018 mV |
| trimmed error, nominal die (+-5 mV) | -0.21..+0.46 mV | -0.53..-0.14 mV | -0.37..-0.05 mV | -0.53..-0.14 mV |

- **X1 put the OTA's NMOS cascodes in triode at 125 C and PSRR at 100 Hz fell to
  42.1 dB.** Cause: with the resistors low, Iref = n UT ln 8 / R1 rose 34% (1.11 to
  1.49 uA). The mirror diode's Vsg rose 74 mV, which lowered md, and the ncas
  replica's triode device XMNT raised the folding node fd by 58 mV, since its Vds
  grows with the current. XM5 was left with Vds 0.095 V against Vdsat 0.137 V, and
  its Vds then followed the supply, which let the diode branch's current follow it
  too. XM6 had 3.3 mV under a 100 uA load, because M6's Vsg rose with the output
  sink's current. A wider mirror mended XM5 but left the PMOS cascode XM7 at 3 mV at
  ff, 1.98 V, 125 C with resistors low, and a wider M6 left XM8 at 51 mV. Fix: R1
  from l = 142 to 180 um (Iref 0.79 uA at tt, x 0.79), and Cc from 110 x 110 to
  98 x 98 um so that the crossover (and PSRR at 100 Hz at ss, -40 C) stays where it
  was. On the extracted core X1 then gives a headroom of 83.4 mV and PSRR at 100 Hz
  of 56.9 dB (`signoff sim signoff/basref.toml headroom psrr --corner
  ss_1v62_m40_rclow`). The cost is noise: the output noise at ss rose about 12% with
  gm1 (schematic scratch runs gave 99.85 uVrms against the stretch limit of 100).
  X1 is kept as the project corner ss_1v62_m40_rclow of signoff/basref.toml, and the
  headroom row now also runs at 27 C.

After the fix, on the extracted core, the other crossings were run again with the
untrimmed (30 dies), headroom, psrr, step, startup and power benches (`signoff sim
build/xing/crossings.toml ... --corner X`, the scratch configuration above). Every row
holds, as the following table shows.

| bench (limit) | X2 | X3 | X3b |
|---|---|---|---|
| untrimmed error, 30 dies (+-46.5 mV) | -10.69 mV | +10.37 mV | -10.50 mV |
| headroom (>= 50 mV) | 77.6 mV | 85.6 mV | 80.8 mV |
| PSRR at 100 Hz (>= 50 dB) | 53.6 dB | 58.7 dB | 54.1 dB |
| step settling (<= 20 us) | 5.63 us | 3.05 us | 5.45 us |
| startup (<= 100 us) | 8.4 us | 7.1 us | 13.0 us |
| power | 117.8 uW | 135.0 uW | 101.0 uW |

## Layout (layout/basref_core.py)

- **The two pair rows shorted fo to fd** (first LVS: fo and fd one net, the two
  folding sinks merged into one device). Cause: the rows share their diffusion
  strips' x positions, and a bottom-row lead to one middle track overlapped the
  top-row lead above it going to the other. Fix: each row has its own fo and fd
  tracks on its side of the shared ts track, so the two rows' leads never meet.
  The two tracks of a net join at its bus.
- **KLayout m1.4 and Magic met1.4 on the dummies** (4 and 16 errors, first DRC). Cause:
  the dummy gate heads had an mcon but no met1, since the dummy is tied to its outer
  strip in li. Fix: no mcon on a dummy head.
- **LVS refused the schematic: ideal elements.** Cause: the wire-load estimates
  (CW* capacitors) in basref_ota and basref_core can't be drawn. Fix: removed; the
  benches now simulate the extracted core, whose wiring capacitance is Magic's.
- **signoff's analog kind needs one row that a bench measures on the block**, and
  the core's configuration first held only the area row (spec check: "no binding row
  is measured by a bench"). Fix: row core_gain, the extracted core's DC gain in the
  loop bench at the three corners (500 pF, no load).

## Benches and trim

- **The trim's fixed-step code formula rejected good dies with large errors**
  (design review, S1). Cause: a code scales the die's own output. Fix:
  code = 32 + round(800 x (1.200 / V32 - 1)); see doc/design_review.rst.
- **The start-up's operating-point case does not catch a missing start-up.** Cause:
  ngspice's solver finds the running state even without the start-up (block runs).
  Fix: the startup row also runs 10 us and 1 ms supply ramps from 0 V at every corner;
  the ramps at 27 C and -40 C stay dead without the start-up (fault startup_removed).
