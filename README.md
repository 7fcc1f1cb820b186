# basref: trimmed 1.2 V reference buffer (SKY130 hard macro)

basref buffers the chip's 0.600 V bandgap voltage to a 1.200 V rail for the regulator
error amplifiers and the housekeeping ADC. It drives 50-500 pF and 0-100 uA, and after
one production trim (six trim pins, 1.5 mV steps) its output holds within 5 mV of
1.200 V from 1.62 to 1.98 V and -40 to 125 C, at every process corner and mismatch
sample. VOUT = VBG / beta(code): a folded-cascode OTA with a PMOS output stage holds
the selected tap of a poly divider equal to VBG. A second output, vtap, is a 0.900 V
reference for gate inputs taken from the same divider through a second selector with
six tap trim pins (0.5 mV steps), trimmed after VOUT to within 3.75 mV. The
specification (section 1) sets basref's requirements, and the architecture and the
design review are the plan it was built from.

```
            vdd
   +---------+------------------------------+
   |         |                              |
 basref_bias |  basref_core                  |
 beta mult.  |  +------------+  vg  +-------+------+
 (weak inv.) |  | folded-    |----->| PMOS CS M6   |---+--- vout (1.200 V,
 + start-up  |  | cascode    |  fo  | NMOS sink    |   |     50-500 pF, 0-100 uA)
   nbias ----+->| OTA (lvt   |<-----| Cc+Rz from   |   |
   pbias,ncas|  | pair)      |      | vout         |   |
   pcas      |  +------------+      +--------------+   |
 vbg --(50k)--- inp     inn <----- fb ----+            |
                                  basref_fb: res_high_po string
                                  top --------------------+
                                  64 taps -> 6-level TG tree -> fb
 trim0..trim5 --------------------> (6 inverters)
                                  64 fine nodes near 0.75 -> 6-level
                                  lvt pass-gate tree -> vtap (0.900 V, 2 pF)
 taptrim0..taptrim5 --------------> (6 inverters)
```

## Results

Every row runs on the three drawn leaves, each simulated from its own extraction
(basref_bias, basref_core and basref_fb drawn in layout/, DRC clean and LVS matched,
capacitance extracted by Magic) and joined by the top's netlist, which is not drawn
yet. The column "now" comes from `signoff run signoff/basref.toml` of 2026-12-27 on
the sources of commit 7468a4b, verdict SIGNOFF PASS, in 1341 s for its rows and 92 s
for its faults on 8 cores. The column "before" is the run on a611830 (the core drawn,
the bias block and the divider from their schematics; SIGNOFF PASS, 527 s and 36 s).
"Worst" is over every condition the row names and the four corners (the three of the
specification and the project corner ss_1v62_m40_rclow, slow at 1.62 V with
resistors and capacitors low); samples are the fixed-seed mismatch dies 1-30. The
extracted bias block holds 156 devices where its schematic holds 60 (fingers and
dummies), which the netlist expands before the core and the divider, so every die
after them draws another mismatch: the rows over mismatch dies moved as a new set of
30 dies a corner moves.

| row (the specification, section 2) | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| trimmed_error, trim.error_mv | -5..+5 mV | -2.35 mV (range -2.35..+1.79) | -1.97 mV (range -1.97..+1.54) | ss_1v62_m40, die 5 | met |
| untrimmed_in_range, untrimmed.error_mv | -46.5..+46.5 mV | -13.85 mV (range -13.85..+7.34) | +9.43 mV (range -7.43..+9.43) | ss_1v62_m40, -40 C, die 21 | met |
| pm_mismatch, loop.pm_deg | >= 45 deg | 81.1 deg | 77.6 deg | ss, 125 C, 500 pF, 0 uA, die 9 | met |
| open_loop_gain, loop.a0_db | >= 70 dB | 98.6 dB | 98.5 dB | ss_1v62_m40_rclow, 125 C, 150 pF, 100 uA | met |
| phase_margin, loop.pm_deg | >= 50 deg | 79.0 deg | 74.8 deg | ss_1v62_m40_rclow, 125 C, 500 pF, 0 uA | met |
| load_step_settling, step.settle_us | <= 20 us | 0.71 us | 0.71 us | ss, 27 C | met |
| psrr_100hz, psrr.psrr_100hz_db | >= 50 dB | 61.5 dB | 61.6 dB | ss_1v62_m40_rclow, -40 C, 500 pF, 100 uA | met |
| quiescent_power, power.pq_uw | <= 270 uW | 133.8 uW | 133.7 uW | tt | met |
| model_agreement, trim.trim_delta_mv | -1..+1 mV | +0.042 mV (range -0.035..+0.042) | -0.082 mV (range -0.082..+0.035) | tt_1v80_27, die 9 | met |
| psrr_100khz (stretch) | >= 30 dB | 35.3 dB | 33.9 dB | tt, 125 C, 500 pF, 0 uA | met |
| output_noise (stretch) | <= 100 uVrms | 88.9 uVrms | 90.1 uVrms | ss, 500 pF, 0 uA | met |

The project's own rows (signoff/basref.toml) come from the same two runs.

| row | limit | before | now, worst | result |
|---|---|---|---|---|
| trim_typical (nominal die, tt) | -5..+5 mV | -0.38 mV | -0.38 mV | met |
| gain_margin (where the loop's phase is past -180 deg; 500 pF, 0 and 100 uA, 125 C) | >= 10 dB | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | 15.80 dB (ff, 125 C, 500 pF, 0 uA) | met |
| gain_margin_all_loads (as phase_margin) | >= 10 dB | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | 15.80 dB (ff, 125 C, 500 pF, 0 uA) | met |
| step_settling_50p (the load step at 50 pF; every corner) | <= 20 us | 1.91 us (ss, -40 C) | 1.91 us (ss, -40 C) | met |
| step_ringing (each swing of the ring after the step, to the one before; 50 and 500 pF) | <= 0.6 | 0.46 (ss, -40 C, 50 pF) | 0.46 (ss, -40 C, 50 pF) | met |
| startup (10 us and 1 ms ramps; every corner; 500 pF) | <= 100 us | 27.1 us (ss) | 27.8 us (ss) | met |
| brownout (recovery after 20 us at 0.8 V, from the running state; every corner; 500 pF) | <= 100 us | 18.5 us (ss) | 18.4 us (ss) | met |
| startup_dead (operating point from the dead state is the running macro; every corner) | 1 | 1 at every corner | 1 at every corner | met |
| trim_steps (63 steps, nominal, tt) | 1.5 mV +-15% | -0.05% | -0.05% | met |
| trim_spans (spans of 8+, nominal, tt) | +-3% | +0.02% | +0.02% | met |
| trim_steps_mismatch (30 dies, tt) | 1.5 mV +-15% | -1.98% (die 12) | +1.66% (die 21) | met |
| trim_spans_mismatch (30 dies, tt) | +-3% | -1.16% (die 13) | +1.04% (die 21) | met |
| end_code_drift (codes 0, 63 vs 32; 27 to -40/125 C; every corner) | +-0.5 mV | -0.019 mV | -0.019 mV | met |
| headroom (Vds - Vdsat, 13 core devices, -40/27/125 C, 0/100 uA) | >= 50 mV | 83.4 mV | 84.4 mV (ss_1v62_m40_rclow, -40 C, 100 uA) | met |
| model_code, trim.code_diff (the model's own code against the transistors', 30 dies, three corners) | -1..+1 codes | -1 on one die (ff, die 2), 0 on the other 89 | 0 on all 90 dies | met |
| divider_ratio (mid-code ratio from the model's fit, model_fit, nominal die, every corner) | +-500 ppm | +14.1..+42.5 ppm (ss) | +14.1..+42.5 ppm (ss) | met |
| loop/step/psrr/power/noise/startup/brownout/powerdown vout_v | 1.10-1.30 V | 1.1997-1.2000 V | 1.1997-1.2000 V | met |

The power-down rows (own, signoff/basref.toml; benches/powerdown.sp) come from the
same two runs. The supply current is averaged over 100-150 us with en low from the
start (wake = 0, its own run at the default tolerances); the other figures come from
one transient with en low, then high at 20 us, low pulses of 0.2, 1 and 10 us 150 us
apart and en low for good 151 us after the last.

| row | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| pd_current (supply current, en low, tt, 27 C) | <= 100 nA | 1.02 nA | 1.02 nA | tt, 27 C | met |
| pd_current_corners (every corner, -40/27/125 C) | <= 1 uA | 13.0 nA | 11.2 nA | ff_1v98_125, 125 C | met |
| pd_outputs (\|VOUT\| and \|vtap\| 100 us after en falls; 500 pF, no load) | <= 10 mV | 0.052 mV | 0.047 mV | ff_1v98_125 | met |
| en_settle (en rising to VOUT within 5 mV; 50 and 500 pF) | <= 100 us | 30.8 us | 30.7 us | ss_1v62_m40, 500 pF | met |
| tap_en_settle (the same for vtap within 1 mV) | <= 100 us | 45.5 us | 45.9 us | ss_1v62_m40, 500 pF | met |
| en_glitch (after low pulses of 0.2, 1 and 10 us, VOUT within 5 mV; 50 and 500 pF) | <= 100 us | 39.1 us | 59.6 us | ss_1v62_m40, 50 pF, 0.2 us | met |
| tap_en_glitch (the same for vtap within 1 mV) | <= 100 us | 44.7 us | 64.6 us | ss_1v62_m40, 500 pF | met |
| wake_peak (highest VOUT from en's fall to 150 us after it rises: the long wake and the three pulses; 50 and 500 pF) | <= 1.26 V | 1.2222 V | 1.2254 V | ff_1v98_125, 500 pF | met |
| tap_wake_peak (the same for vtap) | <= 0.945 V | 0.9166 V | 0.9188 V | ff_1v98_125, 500 pF | met |
| en_pulse_peak (wake_peak in one run: ss_1v62_m40, 50 pF; the fault's row) | <= 1.26 V | 1.2023 V | 1.2031 V | ss_1v62_m40, 50 pF | met |
| startup_peak (highest VOUT over the 10 us and 1 ms ramps; 50 and 500 pF) | <= 1.26 V | 1.2209 V | 1.2240 V | ff_1v98_125, 500 pF | met |
| tap_startup_peak | <= 0.945 V | 0.9157 V | 0.9178 V | ff_1v98_125, 500 pF | met |
| brownout_peak (highest VOUT after 20 us at 0.8 V; 50 and 500 pF) | <= 1.26 V | 1.2086 V | 1.2103 V | ff_1v98_125, 500 pF | met |
| tap_brownout_peak | <= 0.945 V | 0.9065 V | 0.9076 V | ff_1v98_125, 500 pF | met |
| dip_peak (benches/dip.sp: dips to 0, 1.0 and 1.2 V held 1 and 5 us, 1 us edges; 50 and 500 pF) | <= 1.26 V | 1.2202 V | 1.2186 V | ff_1v98_125, 500 pF | met |
| tap_dip_peak | <= 0.945 V | 0.9151 V | 0.9138 V | ff_1v98_125, 500 pF | met |
| dip_settle (the supply's return to VOUT within 5 mV) | <= 100 us | 38.1 us | 31.0 us | ss_1v62_m40, 50 pF | met |
| tap_dip_settle (vtap within 1 mV) | <= 100 us | 44.8 us | 35.4 us | ss_1v62_m40, 500 pF | met |

After a short pulse on en the bias block now takes 30 us instead of 13 us to run
again at ss, -40 C (en_glitch 59.6 us). The start-up's node su carries 80 fF of
wiring in the drawn block, several times its devices' own capacitance, and the weak
pull-up that lifts it until the injector fires, still partly off while ncas decays,
charges it that much slower (the power-down deck rerun by hand with the bias block's
schematic in place of its extraction: 40.3 us). The long wake and the start-up from
a supply ramp are not slower, because ncas is then at vss and the pull-up fully on.

Before the release by rdy (a611830) no row read a peak. The peaks of each event, the
worst over the four corners at each load, were as follows: "without" is `signoff sim
signoff/basref.toml powerdown dip startup brownout` on the cells of accde71 with
a611830's benches and rows (extracted core, 2026-12-26), "with" the sign-off run on
a611830. The figures are VOUT's peak (its corner) and vtap's.

| event | load | without | with |
|---|---|---|---|
| wake after a long power-down | 50 pF | 1.2213 V (ff); 0.9160 V | 1.2212 V (ff); 0.9159 V |
| wake after a long power-down | 500 pF | 1.2223 V (ff); 0.9167 V | 1.2222 V (ff); 0.9166 V |
| wake after a 0.2 us pulse | 50 pF | **1.9254 V (ff); 1.3228 V** | 1.2085 V (ss, rc low); 0.9047 V |
| wake after a 0.2 us pulse | 500 pF | 1.2095 V (ss, rc low); 0.9071 V | 1.2057 V (ss, rc low); 0.9042 V |
| wake after a 1 us pulse | 50 pF | **1.6206 V (ss); 1.2138 V** | 1.2087 V (ss, rc low); 0.9047 V |
| wake after a 1 us pulse | 500 pF | 1.2152 V (ss, rc low); 0.9106 V | 1.2106 V (ss, rc low); 0.9074 V |
| wake after a 10 us pulse | 50 pF | 1.2194 V (ff); 0.9146 V | 1.2195 V (ff); 0.9146 V |
| wake after a 10 us pulse | 500 pF | 1.2222 V (ff); 0.9166 V | 1.2219 V (ff); 0.9163 V |
| dip to 0 V for 1 us | 50 pF | **1.9712 V (ff); 1.4604 V** | 1.2055 V (ff); 0.9042 V |
| dip to 0 V for 1 us | 500 pF | **1.9794 V (ff); 1.4762 V** | 1.2073 V (ff); 0.9055 V |
| dip to 0 V for 5 us | 50 pF | **1.2698 V (ff)**; 0.9219 V | 1.2156 V (ff); 0.9117 V |
| dip to 0 V for 5 us | 500 pF | **1.5554 V (ff); 1.1537 V** | 1.2202 V (ff); 0.9151 V |
| dip to 1.0 V for 1 us | 50 pF | 1.2226 V (ff); 0.9116 V | 1.2041 V (ff); 0.9005 V |
| dip to 1.0 V for 1 us | 500 pF | **1.3104 V (ff); 0.9658 V** | 1.2019 V (ff); 0.9015 V |
| dip to 1.0 V for 5 us | 50 pF | 1.2105 V (ff); 0.9079 V | 1.2036 V (ff); 0.9016 V |
| dip to 1.0 V for 5 us | 500 pF | 1.2368 V (ff); 0.9148 V | 1.2041 V (ff); 0.9031 V |
| dip to 1.2 V for 1 us | 50 pF | **1.2654 V (ff)**; 0.9354 V | 1.2052 V (ff); 0.9000 V |
| dip to 1.2 V for 1 us | 500 pF | **1.2682 V (tt); 0.9482 V** | 1.2038 V (ff); 0.9004 V |
| dip to 1.2 V for 5 us | 50 pF | **1.3275 V (ff); 0.9690 V** | 1.2052 V (ff); 0.9003 V |
| dip to 1.2 V for 5 us | 500 pF | **1.3288 V (ff); 0.9940 V** | 1.2038 V (ff); 0.9007 V |
| start-up, 10 us ramp | 50 pF | 1.2195 V (ff); 0.9146 V | 1.2201 V (ff); 0.9150 V |
| start-up, 10 us ramp | 500 pF | 1.2203 V (ff); 0.9152 V | 1.2209 V (ff); 0.9157 V |
| start-up, 1 ms ramp | 50 pF | 1.2024 V (ff); 0.9019 V | 1.2082 V (ff); 0.9043 V |
| start-up, 1 ms ramp | 500 pF | 1.2024 V (ff); 0.9019 V | 1.2108 V (ss, rc low); 0.9080 V |
| brown-out, 0.8 V for 20 us | 50 pF | 1.2104 V (ff); 0.9078 V | 1.2082 V (ff); 0.9062 V |
| brown-out, 0.8 V for 20 us | 500 pF | 1.2119 V (ff); 0.9089 V | 1.2086 V (ff); 0.9065 V |

Bold marks a figure over its row's limit (1.26 V, 0.945 V). Below the monitor's
threshold (1.35-1.40 V) M6 is now held off, so a dip to 1.0 or 1.2 V takes VOUT down
by the sink and the load (to about 0.1 V at 50 pF after 5 us) where it used to follow
the supply, and the macro restarts as at a wake: dip_settle 38.1 us at most. A short
pulse on en holds M6 off until the bias runs again, up to about 16 us at ss, -40 C,
so en_glitch rose from 26.1 us (1 us, 500 pF) to 39.1 us (0.2 us, 50 pF). The
waveforms of every run of the four benches at both loads and four corners, rerun
from the sign-off run's folders with their nodes written out, rise to their running
values with no excursion above the peaks given here; after the short pulses at 50 pF
VOUT rings between 0.3 and 0.9 V for about 3 us at tt and ff as the loop restarts
from below.

The 0.9 V tap's rows (signoff/basref.toml) come from the same two runs.

| row | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| tap_trimmed_error (after both trims, the trimmed_error grid, 30 dies, three corners) | -3.75..+3.75 mV | -1.55 mV (range -1.55..+1.18) | -1.26 mV (range -1.26..+0.97) | ss_1v62_m40, die 5 | met |
| tap_trim_typical (nominal die, tt) | -3.75..+3.75 mV | -0.27 mV (range -0.27..-0.05) | -0.28 mV (range -0.28..-0.03) | tt | met |
| tap_untrimmed_in_range (tap code 32 after the main trim, 30 dies, three corners) | -15.5..+15.5 mV | +1.06 mV (range -1.05..+1.06) | +1.31 mV (range -1.14..+1.31) | ss_1v62_m40, die 23 | met |
| tap_steps (63 tap steps, basref_fb alone, nominal, tt) | 0.5 mV +-15% | -0.02% | -0.02% | tt | met |
| tap_spans (spans of 8+, nominal, tt) | +-3% | -0.02% | -0.02% | tt | met |
| tap_steps_mismatch (30 dies, tt) | 0.5 mV +-15% | +0.97% | +1.18% | die 8 | met |
| tap_spans_mismatch (30 dies, tt) | +-3% | +0.48% | -0.34% | die 3 | met |
| tap_end_code_drift (tap codes 0, 63 vs 32; every corner) | +-0.3 mV | -0.002 mV | -0.001 mV | ff_1v98_125 | met |
| tap_settling (vtap within 1 mV at 2 pF after the ramps) | <= 100 us | 42.3 us | 43.6 us | ss_1v62_m40 | met |
| tap_brownout (the same after the brown-out) | <= 100 us | 35.3 us | 34.8 us | ss_1v62_m40 | met |
| tap_noise (vtap, 10 Hz-100 kHz at 2 pF, an estimate from .noise) | <= 100 uVrms | 67.1 uVrms | 67.8 uVrms | ss, 500 pF, 0 uA | met |
| tap_model_agreement, trim.tap_delta_mv (30 dies, three corners) | -0.75..+0.75 mV | +0.032 mV (range -0.009..+0.032) | -0.062 mV (range -0.062..+0.031) | tt_1v80_27, die 9 | met |
| model_tap_code, trim.tap_code_diff (the model's own tap code at the transistors' main code) | -1..+1 codes | 0 on all 90 dies | 0 on all 90 dies | all | met |

vtap's source resistance, read in the noise bench as 1 A of AC into vtap at 10 Hz, is
at most 125.8 kOhm (ss_1v62_m40, -40 C).

### The drawn leaves

Each leaf has its own configuration, run alone on the same sources (`signoff run
signoff/basref_bias.toml`, `basref_core.toml`, `basref_fb.toml`, 2026-12-27, each
SIGNOFF PASS). Together they take 88 237 um2 of the macro's 100 000 um2.

| cell | size | area | DRC (KLayout and Magic) | LVS | own rows |
|---|---|---|---|---|---|
| basref_bias | 152.3 x 87.8 um | 13 365 um2 (limit 15 000) | no violation | 59 devices, 10 ports | Iref 0.563 / 0.786 / 1.146 uA at ss / tt / ff (0.5-1.3 uA); rdy at the supply |
| basref_core | 282.9 x 98.4 um | 27 838 um2 (limit 50 000) | no violation | 26 devices, 11 ports | DC gain >= 101.2 dB; layout fault pair_finger_crossed caught by LVS |
| basref_fb | 366.2 x 128.5 um | 47 034 um2 (limit 50 000) | no violation | 958 devices, 18 ports | fb/top at code 32 -7.1..+3.2 ppm, vtap/top at tap code 32 -3.6..+15.6 ppm (+-100 ppm); layout fault tap_wired_to_wrong_input caught by LVS |

The matching each leaf has:
- basref_bias: XM1 and XM2 (1:8) form a 3 x 3 common-centroid array of units of 8
  fingers of 5 um, XM1 in the middle, dummy fingers at each unit's ends and dummy
  poly lines above and below; the mirror devices XM3, XM4, XM5 and XM7 side by side
  in one orientation; R1 as two straight pieces; the monitor's 12 pieces straight,
  head to head; the monitor's pair in an n-well of its own tied to its tail.
- basref_core: as before (below).
- basref_fb: the string's units in eight rows of one orientation, R_top and R_bot
  interleaved (T B B U U B B T from the bottom, U being R_top below the fine section)
  with a shorted dummy at each row end; segments, fine steps and ballast devices in
  rows of slots; each tree's pass gates between their two inputs, one track a level;
  the trim lines in metal 3 over a vss shield where they cross the resistor rows.

![basref_bias layout](doc/basref_bias.png)

![basref_fb layout](doc/basref_fb.png)

The schematics are written as drawn (design review, R26): every fingered device
carries its finger count as nf and the junctions of its drawn strips, R1 and XMS1
are the drawn pieces, and tools/gen_fb.py writes the divider's junctions from its
strips. On the core at ss, 500 pF, no load the output noise is 89.52 uVrms on the
schematic against 88.93 uVrms on the extraction (100.03 before nf; `signoff sim
signoff/basref.toml noise --corner ss_1v62_m40 --at cload=500p --at iload=0`, with and
without `--schematic`, on the core alone drawn). The 0.59 uVrms left is the
extraction's wiring capacitance, nearly all the 0.81 pF beside Cc (design notes,
core). The shift of the main figures from the schematic leaves to the drawn ones
(before and now above) comes from the divider's drawing, apart from the mismatch
draw:
- phase margin 79.0 to 74.8 deg, pm_mismatch 81.1 to 77.6 deg: the divider's wiring
  capacitance, with the trim lines' shield (about 0.9 pF to vss), lowers its pole
  (design review, R18). The crossover moved by 1% at most (500 pF, no load: 75.0 to
  74.4 kHz at tt, 27 C, 52.0 to 51.5 kHz at ss, -40 C, 107.6 to 106.6 kHz at ff,
  125 C; the loop runs of the two sign-off runs);
- gain margin 14.55 to 15.80 dB and PSRR at 100 kHz 35.3 to 33.9 dB: the same
  capacitance, and the trim lines' remaining coupling into the string (29.1 dB before
  the shield; design notes, layout);
- output noise 88.9 to 90.1 uVrms, PSRR at 100 Hz 61.5 to 61.6 dB, a0 98.6 to
  98.5 dB, power 133.8 to 133.7 uW, pd_current 1.02 nA either way, start-up 27.1 to
  27.8 us and the long wake 30.8 to 30.7 us;
- en_glitch 39.1 to 59.6 us: the start-up node's wiring (above);
- trimmed error -2.35 to -1.97 mV and the tap's -1.55 to -1.26 mV: the new draw of
  the dies, not the drawing.

The operating points of the simulated tester now run at pivrel 0.1: with the drawn
divider, one reading in about 6 000 (ss, die 4, 1.62 V, -25 C only) landed 1.7 mV off
VOUT and 2.3 mV off vtap with KCL broken along the string, and failed
model_agreement at -1.70 mV (first sign-off run on the drawn leaves); a larger pivot
threshold lands it within 0.01 mV of its neighbours at -25.5 and -24.5 C.

The simulation time of each bench, summed over its runs' folders (each folder's
span of file times), was as follows in the two runs. The machine's speed varies
between runs by up to a fifth, so the times compare only roughly.

| bench | runs | before (s) | now (s) |
|---|---|---|---|
| trim | 91 | 1639 | 3445 |
| loop | 348 | 910 | 2736 |
| steps | 31 | 628 | 1372 |
| dip | 8 | 160 | 632 |
| step | 24 | 179 | 615 |
| powerdown | 20 | 178 | 477 |
| the other nine | 173 | 437 | 1292 |
| all | 695 | 4131 | 10569 |

The extracted divider's 4 500 coupling capacitors cost the AC and transient benches
about twice their time (a loop run 5.8 s against 3.4 s with them removed, by hand),
and the extracted bias block's fingers and dummies about a third of the trim bench's
(a die 40 s against 26 s with the bias block's schematic). The dummy fingers above
and below the XM1/XM2 array were first drawn over diffusion, 60 devices with every
terminal on vss; drawn as poly lines over field they extract as none (a die 38 s
against 30 s).

Faults (signoff's faults check, the run "now"; every fault in a drawn block now
patches its schematic and its layout source together, design review R15): M6's hold
wired to en at the top (en_pulse_peak at 1.611 V, ss_1v62_m40, 50 pF), the start-up
removed from the bias block's schematic and drawing (startup at 150 us), two tree
levels swapped in the divider's generator (trim_steps at -200%), a sign slip in the
trim (its pytest cases fail), one unit of the divider's bottom string drawn at twice
its length (divider_ratio at +3798..+3847 ppm), the tap tree's select lines taken
the other way round, which selects the fine section's nodes in reverse (tap_steps at
-200%), Rz drawn ten times long (gain_margin at 3.10 dB, ss, 125 C, 500 pF, no load;
8 of 8 values under 10 dB) and the start-up's pull-up left on vdd (pd_current at
550.6 nA, tt, 27 C). The faults check took 92 s. The divider's configuration catches
its layout fault tap_wired_to_wrong_input (two taps' pass gates with each other's
gates, drawn only) by LVS, and the core's catches pair_finger_crossed by LVS.

The drawn core alone: 27 838 um2 (282.9 x 98.4 um) against 50 000 um2, LVS matched
(26 devices, 11 ports; the filter's 7 resistor pieces merged in series). The input
pair is a common-centroid quad, ABBA over BAAB in two-finger units
(8 fingers of 7.5 um a device) with a dummy at each row end, in an n-well of its own
tied to the pair's common source. The three MIM capacitors (Cc 98 x 98 um, the
filter's 25 x 98 um, the damping 15 x 98 um) stand in a row beside the buses, the
filter's resistor lies under them, and Rz beside the input pair. The two power-down
switches (M6's gate to vdd, W 2 um, on rdy; VOUT to vss, on enb) sit at the ends of
their bands, and rdy and enb have their own buses and pins.

![basref_core layout](doc/basref_core.png)

The model (basref/model.py) is fitted on each die from its blocks apart, at the same
corner, and agrees with the transistors within -0.082 mV on the trimmed error and
-0.062 mV on the tap's trimmed error (model_agreement and tap_model_agreement above).
It predicts vtap as VOUT x r_j(T), with the fine section's ratios read from basref_fb
alone. Over the 100-die set of `make datasheet` (2026-12-27, the three leaves
extracted) its untrimmed sigma at -40 / 125 C is 3.73 / 2.96 mV at tt, 4.02 / 3.08 mV
at ss and 3.47 / 2.85 mV at ff, equal to the transistors' on the same dies within
0.01 mV. The set on a611830 (the bias block and the divider from their schematics)
gave 4.52 / 3.80, 4.81 / 3.93 and 4.27 / 3.68 mV. The extracted leaves hold other
devices in another order, so every die is a new draw; a sigma over 100 dies is
uncertain by about 7% (one standard error), and the fall of 17-22% was not run down
further. Its output noise on the nominal die at 500 pF is 86.9 uVrms at ss against
the noise bench's 90.1 uVrms (82.6 against 86.0 at tt, 81.0 against 84.3 at ff; the
datasheet's table from the run on 7468a4b). The gap of 3.1-3.4 uVrms is there
because the model's closed-loop gain comes from the core behind an ideal feedback of
0.5, without the divider's pole, its wiring and vtap's 2 pF that raise the noise near
the crossover; no row compares the two noise figures.
The datasheet (doc/datasheet.rst) holds the electrical characteristics of both
outputs, the curves, both trims, the model and its agreement, the layout and the
known limits.

## Set up and run

On the chip machine (ngspice with libngspice, the sky130A kit under PDK_ROOT, Magic,
netgen, and `signoff`):

    bash .ci/run          # installs the Python packages in .venv, then runs make test
    make trim DIE=17      # production trim of mismatch die 17 (extracted blocks): both codes, VOUT and vtap
    make model CORNER=ss_1v62_m40 DIE=5   # the model fitted on die 5, beside its transistors
    make datasheet        # doc/datasheet.rst, its tables and curves, from runs

The test command is `make test`: pytest, `make layout`, `signoff run` on
signoff/basref_bias.toml, basref_core.toml, basref_fb.toml and basref.toml, then the
pending list. Other targets: `make layout` (tools/gen_fb.py, then
build/gds/basref_{bias,core,fb}.gds), `make picture` (doc/basref_{bias,core,fb}.png,
each rewritten only when its pixels change), `make drc`, `make lvs`, `make pex`
(build/extracted/basref_{bias,core,fb}.spice), `make bench
CORNER=ss_1v62_m40` (every bench at one corner, LEVEL=extracted by default or
LEVEL=schematic), `make mc SAMPLES=100` (fixed-seed mismatch set of the untrimmed and
trim benches at every corner, into build/mc/; then `make mismatch-set`, tools/mismatch_set.py,
writes the tables of doc/mismatch-set.md from them), `make
model CORNER=... [DIE=N]` (the model fitted on one die, with its parameters and its
predicted untrimmed error, trimmed error and noise beside the transistors'), `make
curves` (the datasheet's curves, tools/curves.py) and `make datasheet` (tools/datasheet.py:
the sign-off reports, rerun when a source is newer, the model and the untrimmed bench
over SAMPLES dies at the three corners, then doc/datasheet.rst from
tools/datasheet.rst.in and its figures). `make datasheet` fails when a run it needs
fails.

basref has no synthesized logic: each trim selector is a transistor-level tree of
switches with six inverters, so there is no Icarus bench and no OpenROAD flow.

## Pins (cells/basref.spice)

| pin | what |
|---|---|
| vdd, vss | supply, 1.62-1.98 V; below 1.35-1.40 V (the supply monitor) the output device is held off, and the macro restarts as at a wake when the supply returns |
| vbg | the chip's bandgap, 0.600 V (the benches give it 50 kOhm of source resistance); drives only gates (the OTA's pair and the supply monitor's) |
| vout | 1.200 V rail, 50-500 pF, 0-100 uA DC load |
| trim0..trim5 | CMOS levels on vdd/vss; code = sum trim_i x 2^i, 32 nominal; a step is 1.5 mV at VOUT (it scales with the die's own output) |
| vtap | 0.900 V tap of the divider, unbuffered: gate loads only, no DC load, up to 2 pF |
| taptrim0..taptrim5 | CMOS levels on vdd/vss; tap code = sum taptrim_i x 2^i, 32 nominal; a step is 0.5 mV at vtap (it scales with the die's own VOUT); trimmed after VOUT |
| en | CMOS level on vdd/vss, high to run; low: leakage only, VOUT and vtap pulled to vss, trim pins at any CMOS level; a rising edge starts the macro as at power-on |

## Layout of the project

- `cells/`: one block a file (hand-written ngspice subcircuits; basref_fb.spice is
  written by tools/gen_fb.py, and the reasons for its sizes are in the design notes).
- `layout/`: the three leaves' layouts, drawn with klayout.db (basref_bias.py,
  basref_core.py, and basref_fb.py, which draws from tools/gen_fb.py's sizing), and
  primitives.py, the drawing primitives they share (rows of fingers in tap rings,
  tracks, straight res_high_po pieces, MIM capacitors, the picture).
- `benches/`: plain ngspice decks with the shared stimulus, which drives the trim,
  tap trim and en pins as the chip's logic does (a CMOS level on vdd through 1 kOhm);
  every transient bench (startup, brownout, powerdown, dip) prints the peaks of VOUT
  and vtap after each event besides its settling times; `basref/`: the trim procedure of both outputs (product code), the simulated tester
  (one die in one libngspice instance, started from nodesets at its own cold,
  low-supply state, reading each temperature's supply and load conditions in one DC
  sweep), the model (basref/model.py) and the command benches trim, model_fit, steps,
  drift and headroom. The trim bench (basref/bench_trim.py) trims each die once on its
  transistors and reads it over the trimmed-error conditions, then fits the model
  from the same die's blocks apart (basref/bench_model.py, which is also model_fit)
  in the same ngspice session, and prints both sets of figures and their
  differences. The headroom bench finds the core's devices by their nets, so it
  reads the schematic and the extraction alike, and the steps and drift benches
  read the tap from basref_fb alone. `benches/curves/`: the decks of the datasheet's
  curves.
- `tools/`: gen_fb.py (the divider and both selectors), curves.py and datasheet.py with
  its template datasheet.rst.in (the datasheet; doc/datasheet.rst is their output), and
  mismatch_set.py (the tables of doc/mismatch-set.md).
- `signoff/`: the locked limits (an equal copy of the specification's), the project's
  configuration (basref.toml), each drawn leaf's own (basref_bias.toml,
  basref_core.toml, basref_fb.toml, with benches/bias.sp and benches/fb.sp on the
  block alone) and the pending list. `tests/`: pytest cases, their inputs (tests/cases/) and the planted faults.
- `doc/datasheet.rst`: the datasheet, with its curves (doc/*.png);
  `doc/design_review.rst`: the design review's findings, each with its severity, fix,
  guard and latest result; `doc/design-notes.md`: design failures with cause and fix,
  the crossing runs and the sizing notes; `doc/mismatch-set.md`: the 100-die set.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff run
signoff/basref.toml` runs every bench at every corner and sample the rows name and
judges them against the locked limits, and `signoff run signoff/basref_bias.toml`,
`basref_core.toml` and `basref_fb.toml` check each drawn leaf alone (DRC, LVS,
extraction, area, a row on the block, and the core's and the divider's layout
faults). Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
signoff/pending (the rows not met and the parts not built yet); `SIGNOFF FAIL` fails CI.
