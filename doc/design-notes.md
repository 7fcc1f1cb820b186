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
- **XMS1 (W 0.42, L 20) stopped ngspice's model check at ss** ("Pclm is not
  positive"; the kit's start-up file turns the check off, so every run passed over
  it). Fix: two devices of L 10 in series, whose bin is sound at tt, ss and ff (own
  runs without ng_nomodcheck). The pull-up's current with XMS4 in series and its
  drain at 0.8 V is 532 nA at tt and 298 nA at ss with the gate at 0 V (526 and
  302 nA before), and 0.59 nA at tt with the gate at 1.0 V (0.50 nA).
- **After a short pulse on en the drawn bias block took 30 us to run again, not 13 us**
  (ss, -40 C, 50 pF: en_glitch 59.6 us against 39.1 us; the sign-off run on
  7468a4b, its power-down deck rerun with the nodes written out). Cause: su, the
  start-up's flag, carries 80 fF of wiring in the drawn block (it runs to the
  detector and the injector in the nfet band, the pull-up and the release NOR in the
  pfet band, and its bus), several times its devices' own capacitance, and after a
  short pulse ncas has not yet decayed, so the weak pull-up lifts su slowly until the
  injector fires. With the bias block's schematic in place of its extraction the
  same deck gives 40.3 us. Not fixed: en_glitch holds (limit 100 us), and the long
  wake and the supply ramps, where ncas starts at vss, are not slower (en_settle
  30.7 us, startup 27.8 us).
- **The dummy fingers above and below the XM1/XM2 array cost a fifth of the trim
  bench's time** (a die 38 s against 30 s, the trim bench by hand on one die's
  netlist). Cause: drawn over diffusion, the 60 dummy fingers extracted as devices
  with every terminal on vss, and every operating point evaluated them. Fix: poly
  lines over field at the same pitch, tied to vss, which extract as no device and
  keep the poly pattern at the array's edges: 156 extracted devices against 216.
- **Iref read 0.6% apart on the schematic and the drawn block** (0.565 against
  0.562 uA at ss, 1.139 against 1.146 uA at ff; `signoff sim
  signoff/basref_bias.toml bias --corner X`, with and without `--schematic`).
  Cause: as in the core, the fingers' width sets the model's threshold, and XM1 and
  XM2 are drawn as fingers of 5 um. Fix: nf on every fingered device: 0.563 against
  0.563 uA at ss, 0.786 against 0.786 uA at tt and 1.141 against 1.146 uA at ff. The
  0.5% left at ff, 125 C was not run down; the core's own rundown put 0.07% of its
  gap on nf against separate fingers.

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

- **PSRR at 100 kHz (stretch row) read 0.06-3.1 dB** (`signoff run`, every corner).
  Cause: Cc (with Rz) from vg to vout held vg to vout above the 70 kHz crossover, so
  M6's Vsg carried the whole supply ripple (the plan predicted about 0 dB). Three
  attempts, each run with the project's benches (`signoff sim ... --schematic`, one
  bench at one corner, on a scratch copy of the cells), before the output stage took
  its present form:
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
     run). It dropped the res_high_po nulling resistor that the specification
     (section 1) names, and it opens an inner loop (vg -> M6 -> vout -> Cc -> fo ->
     cascode -> vg) that peaks near 3 MHz at 500 pF, which no row checked.
  Fix (architecture, section 9): Cc and Rz in series from vout to fo, Rz below
  1/gm_cas, with the filter of attempt 3 and the damping capacitor below. The
  steps of that fix follow.
- **Cc and Rz into fo alone: 36.1 dB at ss, but output noise 106.3 uVrms** (schematic,
  ss, 500 pF, no load; `signoff sim signoff/basref.toml noise --corner ss_1v62_m40
  --schematic`). Cause: as attempt 1, fo carries the bias block's ncas noise to
  vout above fc. Fix: the cascode gates' filter, straight res_high_po pieces of
  w = 0.35 in series (0.95-0.96 MOhm) and a 25 x 98 um MIM (4.9 pF) to vss: 99.3
  uVrms on the schematic and 88.8 uVrms on the extracted core (ss), start-up 28.7 us
  at ss on the extracted core (first cut, 21 pieces of 45 um beside the pair). The schematic read about 11 uVrms above the
  extraction for the same core (101.8 against 90.7 uVrms for the core before this
  change, ss, 500 pF, no load). The cause is in the next entry.
- **The schematic read the output noise 12% above its drawing** (100.03 against
  88.93 uVrms, ss, 500 pF, no load; `signoff sim signoff/basref.toml noise --corner
  ss_1v62_m40 --at cload=500p --at iload=0`, with and without `--schematic`, on the
  sources of 574d8a1). Per-device noise from both netlists (the run folders' decks
  rerun with ngspice's per-generator output, extracted fingers matched to the
  schematic's devices by their nets) put 94% of the gap in the folding sinks (64.2
  against 56.0 uVrms each) and the rest in the mirror. Cause: the kit's model bins
  and threshold follow each finger's width, not the device's total. At ss, -40 C the
  schematic's unfingered W = 9 sinks carried 3.11 uA against the drawn 2 x 4.5 um
  fingers' 2.86 uA, and the W = 12 tail 1.27 uA against its two 6 um fingers'
  1.41 uA, so gm of the sinks was 6% high and gm1 10% low. Fix: every MOS device of
  the three leaves carries its drawn finger count as nf (design review, R26): 89.52
  against 88.93 uVrms. Separate instances a finger give 89.46 uVrms, and so does the
  extraction with its wiring capacitors removed. Of the 0.59 uVrms left, 0.06 comes
  from nf against separate fingers and 0.53 from wiring capacitance, nearly all of it
  the extraction's 0.81 pF from vout to cz beside Cc, which also puts fc 3.6% lower.
  That capacitance is about what Magic's sky130A rules give for metal 4 over metal 3
  across Cc's top plate (84 aF/um2 over 97.4 x 97.4 um), as if the MIM's own plates
  did not shield it; it was not confirmed, and the filter and damping MIMs would add
  0.24 and 0.14 pF the same way.
- **The filter lowered PSRR at 100 kHz from 36.1 to 34.1 dB** (schematic, ss, 125 C,
  500 pF, no load), and the extracted core read 35.3 dB at ss and 34.7 dB at ff,
  under the aim of 35 dB. Cause, from one run per block with that block alone on the
  rippled supply (scratch decks of the psrr bench, superposed): basref_fb's own
  coupling reaches VOUT at -30.8 dB, about half through the switch pfets' n-wells on
  vdd and half through the trim inverters' high outputs on the nfet gates; the core
  and bias together give -40.9 dB of opposite sign, and the sum is what the row
  reads. The result does not depend on the trim codes (34.08-34.30 dB at main codes
  0, 31, 32, 63 and tap codes 0, 31, 32, 63). Two fixes tried:
  1. The main tree's pfet n-wells on top (VOUT) instead of vdd: 41.2 dB at ff and
     45.3 dB at ss (extracted, with the damping capacitor below), and PSRR at 100 Hz
     up about 10 dB. Dropped: the simulated tester's DC sweep then disagreed with
     separate operating points by 161 uV at 1.62 V, -40 C, 100 uA on the tt die
     (tests/test_simtester.py, against 1 uV before), landing there from any
     neighbouring condition; reltol = 1e-5 brought it to 0.16 uV but made each sweep
     5.6 x slower, about 200 s more CI. The n-wells stay on vdd.
  2. A larger capacitance from vg to vdd, which the ring needed anyway (next note):
     with 3 pF, 35.6 dB at ff and 36.5 dB at ss on the extracted core.
- **The output rang at 50 pF: each swing 0.74-0.83 of the one before, at 9-12.5 MHz**
  (schematic, ff and ss, a 10 uA step from 0 and from 100 uA, scratch transients
  with 4 ns steps). Cause: the inner loop vg -> M6 -> vout -> Cc -> Rz -> fo -> vg is
  a pole pair with Q = Cc sqrt(gm6 (Rz + 1/gm_cas) / (CL C1)), highest at the
  lightest load, where the plan had looked only at 500 pF. Rz near 0 gave 0.70.
  Fix: XCX, a 15 x 98 um MIM (3 pF) from vg to vdd, which raises C1 from about 0.6
  to 3.6 pF: the worst swing ratio is 0.46 for the 0 to 10 uA step (ss, -40 C,
  50 pF, extracted, row step_ringing of the sign-off run), and a 10 uA step from
  100 uA at 50 pF (ss, -40 C, schematic scratch run) rings with each peak 0.53 of
  the one before. To vdd,
  so vg keeps following the supply. The gain margin at ff, 125 C, 500 pF, no load
  fell from 24.0 to 15.6 dB (schematic; 14.5 dB on the extracted core), and the
  load-step dip at 500 pF rose from 1.2 to 3.6 mV at ff (extracted, step bench
  before and after XCX; 8.2 mV at tt with Cc to vg) while it settles to 2 mV within
  0.7 us.
- **21 filter pieces made the trim and model benches a third slower** (sign-off
  run: trim 2535 against 1851 s, model 3614 against 2648 s of simulation). Cause:
  every joint of the chain is a node that each operating point and DC sweep solves
  (the simulated tester's sweeps on the tt die took about 40% more CPU time with 21
  pieces than with one or with the core before, scratch runs). Fix: 7 pieces of
  135 um (0.95 MOhm), drawn under the capacitor row where they fit straight: the
  next sign-off run's rows took 1239 s against 1599 s.
- **Rz sized on the gain margin** (schematic, ff, 125 C, 500 pF, no load, the final
  cells; scratch loop runs): l = 12.3 um (3.1 kOhm) 15.6 dB, l = 60 um (15 kOhm)
  9.9 dB, l = 123 um (31 kOhm) 3.8 dB; the phase margin rises with Rz (79.6, 85.9,
  94.0 deg). Rz stays 3.1 kOhm, a quarter of 1/gm_cas, and the fault rz_drawn_long
  draws it at 123 um.

## Feedback divider (cells/basref_fb.spice, tools/gen_fb.py)

- **Switch junction leakage moved VOUT +55 uV at 125 C.** Cause: equal nfet and pfet
  switch widths left 1.7 pA net leakage per terminal, and all 252 terminals reach the
  string. Fix: pfet W = 1.25 against nfet W = 1.0: -6 uV at 125 C.
- **The divider's pole is 0.92 MHz, not the 2 MHz estimated.** Cause: the string's own
  poly capacitance (about 0.8 pF) and about 20 kOhm of switches were not counted.
  Fix: none needed yet: it is 13 x the 71 kHz crossover (> 10 x), and the loop's phase
  margin includes it (>= 72 deg at tt, `make bench`).
- **End resistors of w = 0.35 units (the plan's "narrower units") would spread the
  ratio by about 3 mV sigma at VOUT** (found by calculation before simulation). Fix:
  w = 1.41 units at the same head share: 0.79 mV sigma (30 seeds at tt, block run).
- **ngspice's default gmin hides leakage** (it shifts VOUT by about -25 uV at any
  temperature). Fix: leakage measured with `option gmin=1e-15` against the bare string.

## 0.9 V tap (tools/gen_fb.py, cells/basref_fb.spice)

- **A tap tree of the main tree's transmission gates had 23 MOhm of source
  resistance** at ss, -40 C, 1.62 V (178 kOhm at tt, 88 kOhm at ff, 125 C; scratch
  runs of basref_fb alone with its top at 1.2 V and 1 A of AC into vtap). Cause: at
  0.9 V the nfet has Vgs = 0.72 V against a threshold raised by about 0.2 V of body
  effect, and the pfet_01v8 has Vsg = 0.9 V against |Vth| of about 1.0 V, so both
  halves of every gate are below threshold there. Fix: pfet_01v8_lvt pass gates,
  W = 1.25 um, with no nfet: 126 kOhm at ss, -40 C (noise bench, tap_rout_kohm).
  Transmission gates with an lvt pfet were tried first. An nfet of W = 1 um against
  an lvt pfet of W = 1.25 um moved vtap by -149 uV and fb by -97 uV from 27 to
  125 C at ff, because the lvt pfet's junction sources far less leakage than the
  pfet_01v8's that balanced the nfet in the main tree. Balance needed an lvt pfet of
  about 5 um beside a 0.42 um nfet, and at 4 um the phase margin at ff, 125 C,
  500 pF fell to 59.9 deg. The lvt pass gates move vtap by +21 uV and fb by +17 uV
  over the same range.
- **The tap took 5.7 deg of phase margin at the corners of highest crossover**
  (66.96 to 61.32 deg at ff, 125 C and 67.08 to 61.36 deg at ss_1v62_m40_rclow,
  125 C, 500 pF, no load; `signoff sim signoff/basref.toml loop --at temp=125 --at
  cload=500p --at iload=0`, the cells before the tap and the final ones). Cause,
  from the same runs on the cells before the ballast devices below (61.67 deg at
  ff): 1.9 deg come from the fine section's poly capacitance and the tap tree's
  junctions on the string near ratio 0.75 (vtap unloaded), 3.4 deg from vtap's 2 pF,
  which the tree's 60-130 kOhm does not isolate at the 100 kHz crossover (design
  review, R18), and 0.35 deg from the ballast devices. No fix: the margin stays
  above the 60 deg that the plan asks at these corners, and phase_margin and
  pm_mismatch run with vtap loaded. A single w = 5.73 device a fine step instead of
  three would give back 1.0 deg, at a head share of 0.47 that the R_top strings
  would have to offset.
- **The fine section made the main ratio follow the process corner: divider_ratio
  went from +3.9..+29.7 ppm to -129.7..+198.7 ppm** (`signoff run`, nominal die;
  -165.6 ppm at ss and +170.6 ppm at ff with gmin 1e-15 in scratch runs of basref_fb
  alone, against -1.8 and +6.2 ppm for the resistor corners alone). Cause: the kit's
  process corners move the poly width (sw_polycd, +0.011 um at ss and -0.011 um at
  ff), which moves a w = 1.41 unit about four times as much as a w = 5.73 device,
  and the fine section's 7.9 kOhm of wide devices sat above code 32's tap only. Fix:
  tools/gen_fb.py balances the two sides with single fine devices (375 Ohm, w =
  5.73) that replace narrow units of equal resistance, 17 in R_top above the fine
  section and 40 at the top of R_bot, the counts that zero the change of beta_32
  and r_32 for a width bias of +-0.011 um in the model equations (+-1.3 and +-0.5
  ppm left). divider_ratio is then +14.2..+42.5 ppm and the tap's ratio error
  +10.7..+26.0 ppm at the four corners (`signoff sim signoff/basref.toml
  model_fit`).

## Power-down (cells/basref_bias.spice, basref_out.spice, tools/gen_fb.py)

- **Every switch pins a node whose opposite path is already off.** pg goes to vdd
  while XMS3, the injector that pulls pg low, is off because su is held at vss, and
  the start-up's weak pull-up XMS1 is cut from vdd by XMS4, in series with it. Without
  XMS4, ncas at vss turns XMS1 fully on against su's pull-down: 545.8 nA for as
  long as the macro is off (fault startup_pullup_uncut, caught by pd_current in the
  sign-off run). Every switch that is off while running is small (W 0.42 to 1 um,
  L 0.5 to 1 um). On the nominal die (simulated tester, schematic core, 27 C, 1.8 V,
  by hand) they move VOUT by -44 nV and vtap by -0.16 uV.
- **The power-down bench's transient took minutes after each wake.** Cause: from the
  wake on, the Newton iterations met the default current tolerance (abstol 1 pA) only
  after many attempts, and each failed step was cut eightfold. 45 us with one wake took
  12 197 iterations (tt, schematic, the deck by hand); itl4 = 40 and vntol = 1e-5
  changed nothing, rshunt = 1e12 gave 847 and abstol = 1e-10 gave 1 037. Fix: the
  sequence with the wakes runs at abstol = 100 pA, which moves the voltages it reads
  far less than the rows' 1 and 5 mV bands, and the supply current is read in its own
  run (wake = 0, en low throughout) at the default tolerance, where the transient
  costs 3 iterations a step.
- **The divider deck's operating points took five times the iterations.** The model
  bench's divider deck keeps the bias and core unpowered in their places, so that each
  device draws the die's mismatch, and enb was left to the bias block's inverter at
  0 V supply. It floated, and with it the gates of the nbias and ncas pull-downs: 191
  iterations an operating point against 40 before (tt, nominal die, schematic core,
  tap codes 0, 1 and 31), and the steps bench took 2160 s in the sign-off run against
  1410 s. Fix: the divider deck ties enb to 0 V (38 iterations). With the extracted
  core its plain iterations from zero still failed at every tap code below 32 and fell
  back to gmin stepping (191 iterations, 44 above), so the deck now starts with gmin
  stepping by decades: 55 at every code, vtap equal to 1 nV at the five codes tried,
  and 26 of the 1 900 tap step errors of the next sign-off run moved in their fourth
  decimal (0.0001% of 0.5 mV). In the sign-off runs the steps bench then took 1394 s
  and the model bench 2566 s, against 2116 s and 3440 s with enb tied and plain
  iterations first (the machine's speed varies between runs by up to a fifth).
- **The transient stopped at the pulse's rising edge at ff, 50 pF** ("timestep too
  small", `signoff sim ... powerdown --corner ff_1v98_125 --schematic`). Cause: the
  trapezoidal rule at en's 10 ns edge. Fix: Gear's integration. Edges of 100 ns
  also passed; the wake times of the three runs by hand agree within 0.06 us.

- **A short interruption of the bias sent VOUT toward the supply (design review,
  R28).** Scratch decks by hand (schematic leaves, every corner, 50 and 500 pF, the
  pulse or dip from the running state): after a 0.2 us low pulse on en VOUT reached
  1.80 V (tt, 50 pF) and 1.95 V (ff, 50 pF); after a 1 us pulse, 1.62 V (ss, -40 C,
  50 pF); a 1 us dip of the supply to 0 V took VOUT to the rail at every corner and
  load; 5 us at 1.2 V gave 1.27-1.32 V at tt and ff. Two causes. (1) After en, M6 was
  released as en rose, but at ss, -40 C the bias needs about 7 us to restart, and
  during the pulse vout's pull-down had drawn Cc's charge from vg through the OTA's
  cascode (its gate filtered, still on), so vg was left near its running value with
  the sink off: M6 drove 50 pF to the rail. (2) With the supply well below 1.62 V the
  loop can't hold 1.2 V, the OTA winds vg to its floor (0.07-0.3 V), and on the
  supply's return M6 is overdriven until the OTA slews vg back: the charge vg must
  lose through Cc is about the overshoot times Cc. A long power-down and the start-up
  ramps were clean because vg sat at vdd when M6 was released. Fix: release M6 only
  from vdd and only when the OTA can hold it. The bias block makes rdy = not (enb or
  su or w): su is the start-up's own flag (the bias not running), and w a supply
  monitor, vdd x 5/12 against vbg, that flags a low supply also while it is
  unbiased. The core's hold switch XSVG takes rdy for en, and grew from W 0.42 to
  2 um so that it holds vg against Cc's pull while en's pulse drags vout down. Below
  the monitor's threshold M6 is held off, VOUT falls by the sink and the load, and the
  macro restarts as at a wake. The sign-off figures are the README's; scratch decks on
  the final cells: the monitor trips at 1.35 V (ff, 125 C) to 1.40 V (ss, -40 C) on a
  300 us ramp down and back, and dips to 1.4 and 1.45 V, above it, with 1 or 0.1 us
  edges, peak at 1.220 V (VOUT) and 0.928 V (vtap) at most.
- **A cut of the cascode's gate made a 0.2 us pulse an outage.** Tried first with the
  release: an nfet that also pulled the OTA's filtered cascode gate ncf to vss in
  power-down, so that vout's pull-down could not reach vg. After a 0.2 us pulse ncf
  took about 4 us to come back through its 4.7 us filter, VOUT fell to 0.77 V (ff,
  500 pF) and then peaked at 1.246 V. Without it, and with the wider hold switch, the
  same pulse dips VOUT by a few mV and peaks at 1.200 V. Dropped.
- **A clamp on vg's swing leaked into the loop.** Tried first for the dips: a replica
  of M6 (W 0.5, L 0.5) in a diode and an NMOS follower that kept vg at most a set
  current density below vdd. At ss, -40 C, M6 runs in weak inversion (Vsg 1.14 V for
  56 uA), where a threefold current margin is about 30 mV of Vsg, and the follower's
  subthreshold current into vg held VOUT at 1.06 V. A margin that leaks nothing
  leaves about 0.3 V of windup, about 60 mV at VOUT. Dropped for the monitor.
- **The monitor stopped operating points, twice.** (1) The first monitor had 20 mV of
  hysteresis (a 33 kOhm piece shorted while the supply was good) and a second gain
  stage. The model's block deck at ss_1v62_m40_rclow failed its operating point at
  1.62 V, -40 C (gmin and source stepping both failed; the transient fallback left
  VOUT at 0.70 V), and 14 of 90 trim runs of a sign-off run stopped the same way.
  Cause: a bistable monitor folds the path that gmin and source stepping follow.
  Without the hysteresis, 5 of 90 still stopped, at ss, in the tester's anchor deck
  or the model's; die 25's anchor deck converged with the NOR's input from the
  monitor tied off. Cause: the two stages' gain, a step in the path too steep for
  the steps. Fix: one stage (`signoff sim signoff/basref.toml trim --corner
  ss_1v62_m40 --samples 30`: 30 of 30; the next sign-off run: 91 of 91). (2) One stage alone left w undriven while the pair was
  unbiased, and after a 1 us dip to 0 V at ff the tail was still off as the supply
  returned: w sat at 0.4-0.6 V, rdy rose during the ramp and VOUT reached 1.98 V. A
  weak pull-up with no bias (two pfets of L 10 um, gate on enb) now flags the unbiased
  case, and the mirror, 2:1, wins over it once biased; with the mirror 1:1 the
  pull-up won at ss, -40 C and held M6 off at every trim condition (16 of 31 runs).
  The pull-up is off in power-down and w is pulled to vss there: pinned to vdd, w fed
  10 uA back through the pair into the mirror (pd_current 10.4 uA).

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

On the drawn leaves (the sources of 7468a4b, every leaf extracted), the bias block's
start-up and the divider's steps were run once more at the four crossings, outside
CI: `signoff sim build/xing/bias_crossings.toml bias --corner X` (the bias block
alone, a 10 us supply ramp), `signoff sim build/xing/crossings.toml startup --corner X
--at cload=500p` (the macro from its 10 us and 1 ms ramps, and from the dead state)
and `signoff sim build/xing/crossings.toml steps --corner X --samples 0` (the nominal
die; X1 also over its 30 dies), each scratch configuration being a leaf's or the
project's configuration with the four corners added. Every row's limit holds.

| figure (limit) | X1 | X2 | X3 | X3b |
|---|---|---|---|---|
| Iref of the bias block alone | 0.759 uA | 0.849 uA | 0.745 uA | 0.553 uA |
| rdy, share of the supply (>= 0.95) | 1.000 | 1.001 | 1.000 | 1.000 |
| startup, 500 pF (<= 100 us) | 20.3 us | 32.2 us | 15.3 us | 31.2 us |
| startup_dead (1) | 1 | 1 | 1 | 1 |
| startup_peak (<= 1.26 V) | 1.2197 V | 1.2156 V | 1.2026 V | 1.2010 V |
| tap_settling (<= 100 us) | 26.3 us | 44.4 us | 24.7 us | 40.4 us |
| step error, 63 steps (+-15%) | +0.40..+0.60% | -0.58..-0.44% | -0.55..-0.47% | -0.58..-0.44% |
| span error (+-3%) | +0.59% | -0.56% | -0.52% | -0.56% |
| tap step error (+-15%) | +0.48..+0.49% | -0.52..-0.51% | -0.52..-0.51% | -0.52..-0.51% |
| step error, 30 dies at X1 (+-15%) | -0.95..+2.17% | | | |

## Layout (layout/basref_core.py, basref_bias.py, basref_fb.py)

### Core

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

- **npc.2 between the filter resistor's pieces** (20 errors, first DRC of the
  redrawn core). Cause: each piece's npc enclosed its own poly, and pieces 0.56 um
  apart left 0.02 um between them. Fix: one npc over the whole chain.
- **capm.11 and capm.2b at the met3 island between two MIMs** (2 and 12 errors).
  Cause: the island that feeds the filter capacitor's top plate stood 1.0 um from
  the plates. Fix: 4 um between the capacitors, so the island keeps 1.34 um from
  each MIM and 1.2 um from each bottom plate.
- **The fault rz_drawn_long opened fo** (LVS and via2 enclosure). Cause: the route
  from Rz's fo end to its bus ran from the pad to the bus's right edge, which holds
  only while the pad is left of the bus. Fix: the route spans both, whichever side
  the pad is on.

### Bias

- **psdm.1 between R1's pieces** (KLayout, 1 error, first DRC). Cause: pieces 0.25 um
  apart left their implants 0.03 um apart. Fix: a pitch of w + 0.21 um, so the
  implants overlap, and one implant, npc and rpm box where R1 meets the monitor's
  string.
- **LU.2 in Magic** (28 errors: n-diffusion more than 15 um from a p-tap). Cause: the
  middle line of the XM1/XM2 array stood too far from the tap ring. Fix: a p-tap strip
  across the gate channel between the second and third lines, joined to the ring.
- **The start-up faults shorted w to rdy and pg to ncas** (LVS of the patched block,
  first cut of the faults). Cause: a channel between two lines gave a net used by both
  lines one track, so once the faults took devices out, a lead of the lower line to a
  shared net's track crossed a lead of the upper line at the same x going to another.
  Fix: every track of the lower line lies below every track of the upper one, and a
  net of both lines has a track on each side, joined at its bus: 13 365 um2 against
  11 903 um2, and any set of devices routes clean.

### Divider

- **Gate leads of the upper tree touched the segment rows' joins** (the layout
  script's own short check). Cause: the upper subtree, shifted 2 um to keep its gate
  leads off the lower one's, landed them over the heads of the shortest segments.
  Fix: a shift of 1.2 um, and the link to the top pair 1.4 um from the upper root.
- **LVS: "reaches its net only through the substrate"** (with Magic li.6 and KLayout
  ct.4 at the same place). Cause: the inverter column's p-tap contact sat 0.3 um
  below the end of its tap column, so no inverter's nfet source reached vss in metal.
  Fix: the tap column starts 2.1 um below the first inverter.
- **m1.3ab and met1.3b** (391 KLayout, 781 Magic). Cause: the res_high_po heads'
  pads reach 0.05 um over the body, which left 0.26 um notches in the wide met1 joins
  between stacked pieces, and the two ballast rows' joins stood 0.26 um apart. Fix:
  the joins reach 0.05 um over the bodies, and the ballast rows are 0.5 um apart.
- **Off-grid vertices and via1 widths** (686 and 7). Cause: join and pair centres
  fell on 2.5 nm. Fix: every edge and via centre is snapped to 5 nm, and the pairs'
  centres so that the gates stay 0.35 um long.
- **rpm.1a** (2). Cause: the implant cover joining the two segment rows ran the full
  width and left 0.2 um rpm slivers at its ends. Fix: the cover spans only the x range
  that both rows cover.
- **A wide res_high_po got two contact slots a head** (found while drawing the
  divider). Cause: the drawing primitive put two 2 um slots in every head wider than
  1 um, while the kit's head resistance assumes one slot per 0.71 um of width. At
  w = 1.41 (Rz, the string's units) that is right; at w = 5.73 (segments, fine
  section) it left six out. Fix: the primitive draws a slot every 0.71 um of width.
- **The drawn divider took the supply rejection at 100 kHz under 30 dB** (29.1 dB at
  tt, 125 C, 500 pF, no load, against 39.0 dB with the divider's schematic; the
  sign-off run on the extracted leaves, its deck rerun by hand with one leaf swapped
  for its schematic). Cause: the trim and tap trim lines' met2 gate tracks ran over
  the resistor rows and coupled 290 fF into the string's nodes t0..t63 and 290 fF
  into the fine section's f0..f63. At code 32 half the lines sit high, on vdd through
  an inverter's pfet or the pin's driver, so they carried the supply's ripple into
  the string and through the tree into the loop. Removing those capacitors from the
  extraction alone gave 35.3 dB. Fix: over the rows the tracks run in met3 above a
  solid met2 plane on vss, and the nets with the most leads sit nearest their band:
  24 and 21 fF left, PSRR at 100 kHz at least 33.9 dB (tt), 34.3 dB (ff) and 35.0 dB
  (ss), area unchanged (`signoff sim signoff/basref.toml psrr --corner X`). The
  plane adds about 0.9 pF from the string to vss, which costs 0.9 deg of phase
  margin at ff, 125 C, 500 pF (76.2 to 75.4 deg). The rest comes from the gate
  leads' met1 beside the rows' joins. A channel of its own for the tracks would have
  taken about 9 000 um2 more.
- **The inverter column overflowed the pin lines** once the tracks moved to met3 (LVS:
  enb and vtap each one pull-down short, a via2 enclosure error). Cause: the wider
  met3 bundles took the heights beside the trees that the column had used. Fix: the
  column starts at the bottom of the lines, and the shield's straps go to the right
  channel's vss line. A shield plane wider than 3 um also needs 0.28 um to other
  met2 (m2.3ab, met2.3a/b): its holes are the via pads plus 0.30 um.
- **Three faults of the divider could not be drawn as they were written.** Cause:
  tree_levels_swapped and divider_unit_long patched the generated netlist alone,
  which LVS would refuse once the divider's extraction is simulated, and
  tap_nodes_reversed wired each leaf of the tap tree to a node across the row, which
  the rows-and-columns drawing has no track for. Fix: all three patch
  tools/gen_fb.py, which the layout reads (design review, R15). tree_levels_swapped
  gives levels 0 and 1 each other's trim lines, divider_unit_long doubles XRB1's
  length (the units' pitch grows with it), and tap_nodes_reversed gives the tap
  tree's pass gates their true and complement lines the other way round, which
  selects f(63 - j) at code j as before.

## Benches and trim

- **One operating point in about 6 000 broke KCL along the drawn divider's string**
  (model_agreement -1.70 mV and tap_model_agreement +2.29 mV at ss, die 4, 1.62 V,
  -25 C only, in the first sign-off run on the drawn leaves). The transistors'
  reading there was 1.7 mV high at VOUT and 2.3 mV low at vtap, with the string's
  nodes above the fine section shifted by a share that fell along the string and no
  current to carry it; -25.5 and -24.5 C were smooth, and a separate operating point
  gave the same value, so it was no sweep artefact. reltol 1e-4, abstol 1e-14, itl1
  500 and pivtol changed nothing; pivrel 0.1 (default 1e-3) gave a point within
  0.01 mV of its neighbours. Cause: a badly pivoted factorisation of the larger,
  stiffer matrix that the extracted divider gives. Fix: the simulated tester's
  operating points run at pivrel 0.1; the die's trim bench by hand then reads every
  trim_delta_mv within 0.025 mV. The same setting let the fault tree_levels_swapped's
  steps bench solve, whose operating point had failed.

- **The trim's fixed-step code formula rejected good dies with large errors**
  (design review, S1). Cause: a code scales the die's own output. Fix:
  code = 32 + round(800 x (1.200 / V32 - 1)); see doc/design_review.rst.
- **The start-up's operating-point case does not catch a missing start-up.** Cause:
  ngspice's solver finds the running state even without the start-up (block runs).
  Fix: the startup row also runs 10 us and 1 ms supply ramps from 0 V at every corner;
  the ramps at 27 C and -40 C stay dead without the start-up (fault startup_removed).

- **The fault trim_sign_slip stopped applying** (CI: "patch exited with 1", faults
  check). Cause: the trim's unrounded code moved into its own function, exact_code,
  which the model bench shares, so the patched line no longer existed. Fix: the
  patch now puts its sign slip in exact_code, and 13 of the trim's pytest cases
  fail on the patched copy.

- **The tap's divider doubled the cost of the macro's operating point** (0.6 to
  1.3 s, 430 to 550-660 Newton iterations, scratch runs at ss, die 5, extracted
  core), which put the trim bench at 140-180 s a die. Cause: 320 more devices in
  basref_fb (189 fine-section resistors, 126 tap switches, 12 inverter devices), and
  every operating point is dynamic gmin stepping from zero. Attempt 1, `dc temp`
  sweeps (design review, R19): no gain, because this ngspice solves every point of
  a DC sweep from its own start (a single diode-connected nfet takes its 7
  iterations at every point of a 1 uV sweep), so a 12-point sweep of the macro
  took 6773 iterations and 22.5 s. Attempt 2, the supply and load stepped in one
  transient at each temperature: 2.7 times fewer iterations, but values read at the
  end of 100-200 us plateaus were off the operating points by up to 12 uV at VOUT
  and 82 uV at vtap. Fix: the simulated tester solves the die's bias and core at
  1.62 V, -40 C by gmin stepping in a small anchor deck (the die's bias and core,
  which come first and so draw the die's mismatch, with a feedback fixture of 0.5
  and 300 kOhm of load standing in for the divider), and loads the die with that
  state as nodesets. Plain iterations then reach every condition of the trim grid
  in about 25 iterations (0 of 78 conditions fall back to gmin stepping on three of
  four dies at tt, ss and ff, 2 on the fourth). A state taken at 1.8 V, 27 C
  instead left 20 conditions falling back at ss, die 5, and one at 1.62 V, 125 C 41
  to 44. The tester's circuit solves with KLU, which takes two thirds of Sparse's
  time, and saves only vout and vtap. The trim bench takes 16-18 s a die (four at
  once), and its 78 errors equal the gmin-stepped ones within 2.1 uV (ss, die 5
  and ff, die 7).
- **The first sign-off run with the tap took 52 min** (`signoff run`, rows 43 min,
  faults 8.5 min), against the specification's aim of 30 for CI. Causes, from the
  runs' logs and `rusage`: ngspice expanded the netlist in 5-8 s a run, and the
  expansion grows faster than the device count (100, 200, 400 and 800 nfet
  instances took 0.6, 1.4, 4.2 and 14.2 s), so the tap's 138 MOS devices added
  about 2.5 s to every run; the loop bench's `alterparam` and `reset` expanded it
  twice more a run; the step and startup transients ran at their print step (20 to
  200 ns, up to 12 500 points); and the dead circuit of the fault startup_removed
  took 8 min. Fix: the configurations give ngspice the kit's own start-up settings
  (ngbehavior=hsa and ng_nomodcheck, which the command benches already used), which
  expand the netlist four times faster with the same mismatch draw (untrimmed error
  of dies 1 and 2 at ss equal within 0.3 uV); the loop bench switches its probe
  with `alter` of the sources' AC values; decks without .noise skip the failing
  plain first attempt and solve with KLU (loop figures equal to the printed digits);
  the step bench caps its internal step at 100 ns (settling 5.01 against 5.09 us,
  dip 8.446 against 8.437 mV at ss, -40 C) and the startup cases at 0.2 and 1 us
  (times within 1 us of the 50-200 ns runs).
- **The datasheet's start-up row gave a minimum of 0.0 us**, which was the
  operating point from the dead state, a case with no time. Fix: the startup bench
  prints that case as dead_start (1 when the macro runs there, own row startup_dead)
  and settle_us only for the ramps and the brown-out, and the datasheet gives each
  transient case its own row (a 0 is then a slow ramp that VOUT follows within 5 mV).
- **`make test` and `make trim` left doc/basref_core.png modified.** Cause: `make
  layout` rendered the picture on every run. Fix: the picture comes only from `make
  picture` (which `make datasheet` calls), and it is rewritten only when its pixels
  change.
- **CI took 32.4 min on a fresh clone with the tap** (`env HOME= bash .ci/run` on
  commit 74d0b29, 2026-12-26: rows 1611 s, faults 256 s), against 27.2 min when the
  same commit landed. Cause: the rows had no margin against the machine's speed,
  which moved the same runs by 15% between runs of the day. The run folders' log
  times gave 12 734 s of simulation: loop 3778 s (348 runs), model 3300 s, trim
  2364 s, steps 1477 s, the rest 1815 s. The faults waited on startup_removed, whose
  four runs of the start-up bench on a dead circuit took 80-130 s each on its one
  or two cores. The 78 trim conditions were each an operating point from nodesets,
  and a loop run solved three operating points by gmin stepping (about 550
  iterations each) where two would do. Fix (commit 92741fd):
  - The simulated tester reads the 78 conditions as one DC sweep of supply within
    load at each temperature. A swept point still takes 16-24 iterations, because
    the trees' off-state nodes move with every condition, but it costs about 60%
    of a separate operating point (78 conditions at ss, die 5: 10-13 s against
    16-21 s). The trim and model benches' printed errors differ from the
    separate points' by at most 0.3 uV (ss, dies 5 and 6; ff, die 7).
  - The loop and PSRR decks read their operating point from the ac analysis's own
    (option keepopinfo) and run no op of their own. Figures are equal to the
    printed digits (ss_1v62_m40_rclow, all 39 runs of both benches).
  - The divider deck's operating points solve with KLU (tap step errors within
    0.0013%), and the start-up deck too: 53 against 59 s on the dead circuit of
    the fault (ss_1v62_m40_rclow, alone), which is still caught at tt, ss and
    ss_1v62_m40_rclow, and every time within 0.6 us of Sparse's, the largest
    change 14.12 to 14.71 us at ss_1v62_m40_rclow's 10 us ramp.
  - The power bench caps its step at 1 us: 12 s against 104 s, iq and pq equal to
    six digits.
  - The brown-out moved to its own bench (benches/brownout.sp, rows brownout,
    brownout_vout and tap_brownout), so the fault startup_removed reruns only the
    ramps. From the running state with KLU, its recovery is equal to the printed
    digits at three corners and 4.664 against 4.677 us at ss_1v62_m40.
  Tried and dropped: nodesets at the loop's own state (VOUT 1.2 V, fb 0.6 V, vtap
  0.9 V) so that plain iterations converge. They failed at -40 C and fell back to
  gmin stepping, and where they converged the end point moved within the solver's
  tolerance, by up to 0.04 deg of phase margin and 0.2% of crossover (tt, -40 C,
  500 pF). A `dc temp` sweep inside the supply sweep: 1-28% faster on three dies
  and 15% slower on the fourth, and 2.9 uV off the separate points on one. DC
  sweeps of the trim codes (steps bench): 10% at most. Nodesets at 0 V on the
  divider deck's unpowered bias and core: a third fewer iterations in half as
  much time again.
  The sign-off run of 2026-12-26 on these sources (before the start-up deck took
  KLU) took 1411 s for its rows and 197 s for its faults, 11 134 s of simulation:
  loop 3322 s, model 2765 s, trim 1972 s, steps 1509 s, the rest 1566 s.

- **Each die was trimmed on its transistors twice** (design review, R27). The trim
  bench and the model bench each ran the production trim and the 78-condition DC
  sweep on the same 90 dies. In `signoff run signoff/basref.toml` on a fresh clone
  of 2839ba7 (2026-12-26, this 8-core machine; its lock check failed on the renamed
  locked row, and every row and fault passed), the model bench took 1066 s and the
  trim bench 827 s of 3969 s of simulation, and the rows 507 s of wall time. Fix: one
  command bench, trim (basref/bench_trim.py), trims each die once and reads it over
  the 78 conditions, then removes the tester's circuit, fits the model from the
  same die's blocks apart (basref/bench_model.py) in the same ngspice session, and
  prints both benches' figures and their differences. The fit reads no reading of
  the tester. Checked on 23 dies at ss_1v62_m40 (`signoff sim ... trim --samples
  23`, before the pins' drivers): every figure printed equal to the two benches
  apart, codes, errors, deltas and the model's own figures alike. Apart, the two
  benches took 2135 CPU-s (282 s of wall time on 8 cores, 181 runs); merged, 1157
  CPU-s (155 s, 91 runs), from `signoff sim signoff/basref.toml trim model` on
  2839ba7 and `signoff sim signoff/basref.toml trim` on b107a1a, one after the
  other. The sign-off run on b107a1a (SIGNOFF PASS) took 511 s for its rows and
  4010 s of simulation: trim 1378 s, loop 1121 s, steps 625 s, step 294 s, the rest
  592 s. Its other benches ran 20-75% longer than in the run before with the same
  iterations (the step deck at ss, 50 pF, -40 C: 4202 iterations and 1636 time
  points in both, 8.0 against 6.4 s when rerun alone), so the machine's speed
  varied between the two runs and the rows' wall time did not show the saving.
  Each run's time here is its run folder's span of file times, summed by bench.

- **The digital pins were driven by ideal sources** (design review, R25). The
  trim, tap trim and en pins came from E and B sources with no output resistance.
  Fix: each is a CMOS level on vdd through 1 kOhm, in benches/stimulus.inc, the
  simulated tester (and its anchor deck) and the model's block decks, and the
  power-down bench's en keeps its 10 ns edges through the same resistance. The
  kit's inverter inv_1 reads 1.46 kOhm pulling down (nfet_01v8, 0.65/0.15 um) and
  4.29 kOhm pulling up (pfet_01v8_hvt, 1/0.15 um) with 50 mV across, at tt, 27 C
  (scratch deck), so the 2x buffer's two of each give 0.73 and 2.1 kOhm. Shift, the
  sign-off run on b107a1a against the one on 2839ba7: the rows' worst figures are
  equal to the printed digits except en_glitch 26.31 to 26.08 us, en_settle 30.875
  to 30.887 us, tap_en_glitch 38.11 to 38.08 us, trim_steps' least step -0.061 to
  -0.048% and tap_trimmed_error's least -1.2394 to -1.2395 mV, and the least and
  typical start-up and wake times of the datasheet moved by up to 0.2 us (start-up
  at 10 us, 17.3 to 17.4 us; wake to vtap, typical 36.9 to 37.0 us). The transistors'
  trimmed errors moved by at most 20.4 uV (ss, die 23, the first point of the first
  sweep; every other point within 2 uV), inside the solver's tolerance, and every
  code stayed. The power-down transients at the four corners and 50 and 500 pF
  peak where they did before, to 0.1 mV (the decks rerun with their nodes written
  out).
- **The datasheet stopped on the start-up bench's new runs.** `make datasheet` read
  every startup run's log for the start-up cases, and the peak rows now add runs at
  50 pF, whose settling times the sign-off values of the 500 pF rows don't hold
  ("the startup logs' startup times ... are not the sign-off values'"). Fix:
  tools/datasheet.py reads the cases from the runs at 500 pF only, the settling
  rows' own, and a test holds that a 50 pF run alone is refused.

## Model (basref/model.py, basref/bench_model.py)

- **The model put one die of the 100-die set at +7.6 mV trimmed** (tt, die 76:
  untrimmed 15.25 mV at -40 C against the transistors' 9.09 mV; `make datasheet`
  after the core was redrawn, whose longer extraction draws other mismatch for the
  divider). Cause: the divider deck's operating point at -40 C, code 42, solved by
  plain iterations from zero, stopped inside the default reltol (1e-3) with every
  tap 0.65% low, so the tree "read node 43 at code 42" and beta's drift fit -5077
  ppm. Fix: the divider deck converges to reltol = 1e-5 (basref/bench_model.py):
  the same die then reads 9.088 mV against 9.087 mV, for 8% more of the model half's
  time on that die.
- **The ring's figure cost 35 s a run** (step bench, ss, 50 pF: 76 s against 41 s).
  Cause: the swing search walks the transient point by point in ngspice's control
  language, and every `let` looked up names among all of the plot's node vectors.
  Fix: the deck saves vout alone; the search then takes about 1 s.
- **A fault aimed at the gain margin would have run alone for about 15 min.** Cause:
  signoff gives each of the six faults one of the eight cores, and the row held all
  108 loop runs (about 9 s each). Fix: the row gain_margin_all_loads holds every
  corner and load, as before, and gain_margin the heaviest load's two ends (500 pF at
  no load and 100 uA), where the inner loop's resonance sits nearest the crossover
  and where Rz drawn long shows; phase_margin runs the same loads, so the split adds
  no run. With the seventh fault the 24 runs of gain_margin (three temperatures) set
  the faults check's 222 s, so gain_margin keeps 125 C alone (8 runs), where every
  corner's least margin is (14.55 dB at 125 C, 500 pF against 15.62 dB at 27 C and
  16.19 dB at -40 C, the sign-off run before that change).
- **A model bench of separate blocks could fit another die than the transistors'.**
  Cause: the kit draws each device's mismatch in instance order, so a block deck
  whose devices come in another order is another die. Fix: the block decks
  instantiate the leaves in the macro's order (bias, core, divider), the core deck
  stops before the divider and the divider deck keeps the bias and core unpowered.
  Check at ss_1v62_m40, dies 5 and 6 (scratch runs of the macro against the block
  deck, extracted core): beta_32 equal to 1e-10, and the core's input error
  v(inn) - v(inp) equal within 2 uV.
- **With the divider and the core in one deck, each of the core's operating points
  took 0.55 s.** Cause: the closed loop never converges by plain Newton iterations
  and goes through dynamic gmin stepping, over the divider's 600 devices as well.
  Fix: two decks, and the 64 codes read in one DC sweep of a code source whose bits
  drive the trim pins: 9 s a die for the whole fit.
- **With the tap, the divider deck's 64-code sweep cost 16-20 s a die, and the tap's
  codes would have added another.** Cause: every point of a DC sweep is a whole
  operating point here (87 iterations, 0.4 s), and each code flips the trim
  inverters. Fix: both sets of ratios are read from the string's own nodes (t0..t63,
  f0..f63) in the six temperature operating points the fit already runs, because
  neither tree carries current (fb within 0.5 ppm and vtap within 4 ppm of their
  selected nodes at 125 C, ss die 6 and ff die 3). Each of the six points selects
  another code on both trees and the bench compares fb and vtap with the nodes
  those codes should select, so a tree level swapped or inverted still shows (tap
  levels 0 and 2 and main levels 2 and 4 swapped in scratch netlists were both
  reported). The divider deck tries plain iterations first (214 iterations for the
  six points instead of 549). The model bench then takes 40 s a die at ss, die 6
  (65 s before), with every figure it printed before within 0.5 uV and 0.24 ppm.
- **The divider deck's first operating point failed with a singular matrix at inn.**
  Cause: the unpowered core's inputs were left open. Fix: its signal pins on ground.
- **The model bench refused the project corner ss_1v62_m40_rclow.** Cause: it looked
  the corner up in the locked limits. Fix: under signoff it takes the supply and
  temperature that signoff passes (SIGNOFF_VDD, SIGNOFF_TEMP).
- **The transistor half of the model bench cost about 70 s a die, and the first
  sign-off run with it took 30.4 min for its rows alone** (`signoff run`, 241 CPU
  minutes, of which the trim and model benches took 91 each). Cause: each of a die's
  83 operating points failed its first 100 plain Newton iterations and then took
  about 600 more in dynamic gmin stepping (`rusage`, scratch run at ss, die 5).
  Changing itl1, the tolerances or bypass did not make plain iterations converge.
  Fix: every circuit loaded through basref/ngspice.py skips the failing first
  attempt and steps gmin by 3 instead of 10 (options noopiter and gminfactor=3):
  2261 iterations for five operating points instead of 3479. The trim bench on ss,
  die 5 then takes 34 s and gives its 78 errors equal to the sign-off run's to the
  printed 0.1 uV; the model bench takes 48 s with every figure equal.

- **The datasheet's agreement table first counted 25 dies at tt, not 30.** Cause:
  signoff's values.csv keeps a row's equal values under one place only once, so
  dividing its lines by 78 conditions undercounts. Fix: tools/datasheet.py counts
  the distinct dies named in the rows.

## Sizing notes

The reasons behind each block's sizes are given below, at tt, 27 C unless a corner
is named. These figures are the design values that stood beside the devices in the
sources, and they were not run again on the extracted core.

**Bias (cells/basref_bias.spice).** Iref = n UT ln(K) / R1 with K = 8 and R1 about
85 kOhm gives 0.79 uA at tt, 27 C (0.57 uA at ss, -40 C and 1.14 uA at ff, 125 C,
with about 2 %/V against vdd). A pair device of the OTA in weak inversion then has
gm = Iref / (n UT) = ln(K) / R1, so the loop crossover follows 1/R1 and not
temperature (design review, R4). W/L = 20 keeps the unit device XM1 in weak
inversion at 1 uA, and its 80 um2 hold down the spread of Iref. XM1 and XM2 are
a 3 x 3 common-centroid array of units of 8 fingers of 5 um, XM1 in the middle and
XM2 the eight around it, with dummies at every unit's ends and above and below the
array. R1 carries n UT ln 8 = 67 mV at 0.79 uA (n = 1.25) and is two straight pieces
of w = 0.69, l = 89.445 um in series (85.43 kOhm at tt, as the single 180 um piece
it replaced). The 1:1 mirror runs
in strong inversion (Vov ~ 0.25 V) for matching. The nbias diode (nfet_01v8 W=2
L=10) and the pbias diode (pfet_01v8 W=4 L=4) each carry Iref, and the OTA's
sinks and tail mirror them at the same L. The ncas replica XMNC runs near the
current density of the OTA's NMOS cascodes (W=6 L=1 at about 3.9 Iref, on sinks
at about 5.2 Iref), so the folding node sits at XMNT's drain and a sink's Vds is
XMNT's. That leaves the sinks about 100-190 mV above Vdsat over 1.62-1.98 V and
-40 to 125 C (XMNC was first sized for W=4 at 2 Iref). XMPC is a third of the lvt
cascode's width at Iref. XMPT sets the mirror's Vsd about 100 mV above its Vdsat
at ff, 125 C, where the mirror and the cascode above vg share only about 0.19 V
(design review, R6). In the dead state the long XMS1 pulls su up, and the
injector XMS3 pulls the mirror gate pg low. Once the multiplier carries current,
XMS2 (a copy of XM1 at 1/5 size that can sink about 200 nA) holds su at vss.
ncas is then 0.95-1.16 V, rising with temperature as the threshold falls, so
XMS1's Vsg is at most about 1.0 V and it passes subthreshold current only (nA at
1.98 V, 125 C). The zero-current state is then no DC solution (design review,
R7).

**OTA (cells/basref_ota.spice).** The tail carries 1.94 uA, each sink 4.08 uA and
each cascode branch 3.11 uA, 8.2 uA from vdd in all. A branch therefore keeps
at least 2.1 uA when the pair is fully switched. The OTA is sized 1.5 x the plan's
2 uA tail at the same current densities and voltages, so its noise, led by the
sinks' flicker, scales as 1/sqrt(1.5) (row output_noise). The tail is 3 x the
pbias diode at the same L = 4, and runs at Vsd = 0.4-1.0 V against the diode's
1.2 V, with Vsd - Vdsat >= 0.27 V at ss, 1.62 V. In the pair, W/L = 30 keeps
0.97 uA near weak inversion (gm1 = 17.6 uS), and 120 um2 a device give 1.0 mV
sigma (A_vt 10.9 mV.um), 1.4 mV for the pair. The pair's body is on the common
source in its own well. The sinks' W/L = 0.9 keeps gm_s (41 uS) near 2 gm1, and
the sinks' flicker sets the output noise. The NMOS cascodes' W/L = 6 puts them in
weak inversion (Vdsat 60-90 mV), which leaves vg room above the sinks at ss,
-40 C, 1.62 V with 180 uA in M6. The PMOS cascodes are lvt because a pfet_01v8
there needs pcas near 0.1 V, and W/L = 24 keeps their Vdsat near 0.11 V, which
vg's top must leave at ff, 125 C. There this cascode's margin and the mirror's
add up to about 0.19 V (mirror Vsg - Vdsat - cascode Vdsat), so pcas should give
the mirror about 100 mV. The mirror is lvt in strong inversion (W/L = 0.75,
Vdsat 0.27-0.45 V). Its Vsg of 0.75-1.04 V puts md high enough for the NMOS
cascode and sink below it at ss, 1.62 V, -40 C, where a pfet_01v8 puts md at
0.36 V, and Vsg - Vdsat (0.3 V) still covers the cascode above at ff, 125 C. Its
low gm (18 uS, 0.8 x gm1) and 192 um2 a device keep its input-referred offset
near 1 mV and its drift small (design review, R11).

**Output stage (cells/basref_out.spice).** At W/L = 300, M6's Vsg stays at or
below 1.21 V at ss, -40 C, 180 uA (vg >= 0.41 V) and at or above 0.83 V at ff,
125 C with no load, which leaves room for the PMOS cascode and the
strong-inversion mirror above vg. These are the two edges of vg's range (design
review, R6). M6 then has gm6 >= 0.83 mS at 66 uA (fp2 at 500 pF >= 3.5 fc) and
Vdsat <= 0.16 V at ss, 125 C, 180 uA against Vsd = 0.42 V. L = 0.5 is kept for
rout (A2 about 40 dB). The sink is 59 x the nbias diode's width at the same
L = 10 and carries 56 uA, since the wide device carries more per um than the W = 2
diode. Rz is a 1.41 um wide res_high_po of 3.1 kOhm (2.7-3.5 over corners), above
1/gm6 (1.2 kOhm at the lowest gm6), so the Miller zero sits in the left half
plane. Cc is a 98 x 98 um MIM of 19.3 pF, which sets fc = beta gm1/(2 pi Cc) =
72 kHz (gm1 = 17.6 uS at 0.97 uA a side). fc then stays >= 45 kHz at ss, -40 C
(Iref 0.57 uA, cap high) and PSRR at 100 Hz >= 50 dB (design review, R4). The
bottom plate (c1) is placed on vout, the stiff node.

The core's devices are drawn as the fingers in the following table, and the junction
areas (ad, as, pd, ps) on their device lines are those of these fingers.

| device | fingers | arrangement |
|---|---|---|
| XMT, tail | 2 of 6 um | ts in the middle |
| XM1, XM2, input pair | 8 of 7.5 um each | ABBA over BAAB in two-finger units, a dummy at each row end, every strip shared |
| XM3, XM4, folding sinks | 2 of 4.5 um each | interdigitated fd-A-vss-B-fo-B-vss-A-fd |
| XM5, XM6, NMOS cascodes | 2 of 3 um | drain in the middle |
| XM7, XM8, PMOS cascodes | 4 of 6 um | sources at both ends |
| XM9, XM10, mirror | 2 of 6 um each | interdigitated pd-A-vdd-B-po-B-vdd-A-pd |
| M6, output device | 10 of 15 um | vdd at both ends |
| M7, output sink | 5 of 23.6 um | diffusion within 13 um of the tap ring (latch-up limit 15 um) |

**Feedback divider (tools/gen_fb.py, cells/basref_fb.spice).** The cell is generated
because it holds 332 resistors and 264 transistors. Tap k gives beta_k = 0.600 /
(1.200 + (k - 32) x 0.0015), so VOUT = VBG / beta_k steps by a uniform 1.5 mV at
VBG = 0.600 V (1.152 V at code 0, 1.200 V at code 32 and 1.2465 V at code 63), which
the single-step rows check (design review, R10). Code 0 is the tap nearest top, and
the segment lengths grow towards it by 17%. With head share h_A above a tap and h_B
below it, d(ln beta) = (1 - beta)(h_A - h_B) x (body drift), so the end codes keep
the ratio of code 32 over temperature only if the segments and the end resistors
have the same head share (design review, R9). A segment is two w = 5.73 devices in
parallel (head 29 Ohm against 174-203 Ohm, share 0.15-0.17), where one device alone
would have a share of 0.29-0.34 and need twice the end units. The end resistors are
strings of w = 1.41 units whose length sets the string's head share to the segments'
mean (about 0.156). w = 1.41 is the narrowest width whose strings keep the ratio's
mismatch small, because the head part of a string mismatches as 0.063 sqrt(h)
sqrt(345.8 / R) / (w + 0.156) and the body part as 0.0206 / sqrt(body area).
The 300 kOhm string draws 4.0 uA from 1.2 V (3.4-3.6 uA at ss and 4.4-4.8 uA at ff
over -40 to 125 C), inside the plan's 2.5-5 uA at every corner, and a lower total
would leave that range at ff, -40 C. The tap sees about 75 kOhm. The divider's pole
from top to fb counts the OTA's 1 pF and the string's own poly capacitance, mostly
the wide segments at the taps, and moves to 1.25 MHz with 0.5 pF. Lengths are on
the 0.005 um grid, and each end string mixes two lengths one grid step apart so that
it lands within a few Ohm of its target.

**0.9 V tap (tools/gen_fb.py, cells/basref_fb.spice).** The tap is node j of a fine
section of 63 equal segments inside R_top, at ratio r_j = 0.750 + (j - 32) x 125 Ohm /
300 kOhm from the bottom, so vtap = VOUT x r_j steps by 0.5 mV at 1.200 V and a higher
tap code raises vtap. A segment is three w = 5.73 devices of 375 Ohm in parallel (l =
5.335 um, 124.98 Ohm), whose head share of 0.157 equals the strings' (design review,
R9). R_top becomes two strings of w = 1.41 units, 46 above the fine section (64.75
kOhm, with 17 single fine devices of 375 Ohm below them) and 46 below it (64.75
kOhm), and R_bot holds 40 such devices above its 91 units (129.41 kOhm). The single
devices balance the wide material on the two sides of the taps (the design failure
above). The strings are sized so that r_32 = 0.750000, R_total stays 300.001 kOhm and
beta_32 stays 0.500000 (0.500002 before). The model equations give a tap step of 0.4999 mV and a drift of tap
codes 0 and 63 against code 32 within 0.5 uV from -40 to 125 C. The tap's selector is
a second 6-level tree of 126 pfet_01v8_lvt pass gates (W = 1.25 um, L = 0.35 um) with
its own six inverters. At 0.9 V the lvt pfet's Vsg of 0.9 V still conducts at ss,
-40 C, 1.62 V, where an nfet would be off, and the six in series with the string's
56 kOhm give a source resistance of 60 kOhm (ff, 125 C) to 126 kOhm (ss, -40 C) in
the noise bench. The pass gates'
junctions source 21 uV at vtap and 17 uV at fb from 27 to 125 C at ff (basref_fb
alone), within the 0.1 mV that the tap's budget gives leakage. vtap drives gates only,
and its 2 pF and the tree's junctions cost the loop 5.7 deg of phase margin at the
corners of highest crossover (the design failure above).

**Trim selector (tools/gen_fb.py, cells/basref_fb.spice).** The selector is a binary
tree of 126 transmission gates. Level i is switched by trim_i, level 0 picks between
adjacent taps (64 gates) and level 5 drives fb (2 gates). fb drives only the OTA's
gate, so no DC current flows in any switch and the switch resistance only adds to
the tap's RC. The switches pass about 0.58-0.61 V. The nfet has Vgs >= 1.0 V
at 1.62 V, which gives about 4 kOhm at W = 1.0, and six in series stay well below
the tap's 75 kOhm. The pfet helps little, but it balances the nfet's junction
leakage to vss with its own from the n-well at vdd. Because each level's gates share
one control, every tree node reaches the string through on-switches. In the kit's
model at 125 C (any corner or supply) an nfet terminal (ad = 0.29 W, pd = 2 (W +
0.29)) sinks about 16 pA/um2 x ad + 4.5 pA/um x (pd - W) to vss, and a pfet terminal
sources about 7.3 pA/um x (pd - W) from its n-well with no area term. The pfet's
W = 1.25 against the nfet's 1.0 balances them (+1 uV at 85 C). Six inverters make
the complements, and the trim pins drive the other polarity directly. The kit's
standard cells use pfet_01v8_hvt, which is not allowed, so the tree itself is the
decoder. An inverter's pfet is 2x its nfet for a threshold near mid-rail, and each
inverter drives at most 64 gates (about 0.2 pF).
