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

Every row runs on the extracted core (basref_core drawn in layout/basref_core.py,
DRC clean and LVS matched, capacitance extracted by Magic), with the bias block and
the divider at schematic level (they are not drawn yet, so signoff reports each row as
met "on the schematic"). The column "now" comes from `signoff run
signoff/basref.toml` of 2026-12-26 on the sources of commit b107a1a (each die trimmed
once by the merged trim bench, and the logic pins driven through 1 kOhm), verdict
SIGNOFF PASS, in 511 s for its rows and 29 s for its faults on 8 cores. The column
"before" is the same command on a fresh clone of commit 2839ba7 on the same machine
and day (507 s for the rows, 54 s for the faults); its lock check failed because the
locked row model_agreement had been renamed, and every row and fault passed. Its
figures equal those of the CI run on 7946138 to the printed digits. "Worst" is over
every condition the row names and the four corners (the three of the specification
and the project corner ss_1v62_m40_rclow, slow at 1.62 V with resistors and
capacitors low); samples are the fixed-seed mismatch dies 1-30. No device was added,
so each die draws the same mismatch as before.

| row (the specification, section 2) | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| trimmed_error, trim.error_mv | -5..+5 mV | -1.80 mV (range -1.80..+1.59) | -1.80 mV (range -1.80..+1.59) | ss_1v62_m40, die 4 | met |
| untrimmed_in_range, untrimmed.error_mv | -46.5..+46.5 mV | -11.15 mV (range -11.15..+10.41) | -11.15 mV (range -11.15..+10.41) | ss_1v62_m40, -40 C, die 23 | met |
| pm_mismatch, loop.pm_deg | >= 45 deg | 81.1 deg | 81.1 deg | ss, 125 C, 500 pF, 0 uA, die 5 | met |
| open_loop_gain, loop.a0_db | >= 70 dB | 98.6 dB | 98.6 dB | ss_1v62_m40_rclow, 125 C, 50 pF, 100 uA | met |
| phase_margin, loop.pm_deg | >= 50 deg | 79.0 deg | 79.0 deg | ss_1v62_m40_rclow, 125 C, 500 pF, 0 uA | met |
| load_step_settling, step.settle_us | <= 20 us | 0.71 us | 0.71 us | ss, 27 C | met |
| psrr_100hz, psrr.psrr_100hz_db | >= 50 dB | 61.5 dB | 61.5 dB | ss_1v62_m40_rclow, -40 C, 50 pF, 100 uA | met |
| quiescent_power, power.pq_uw | <= 270 uW | 129.4 uW | 129.4 uW | tt | met |
| model_agreement, trim.trim_delta_mv (model.trim_delta_mv before) | -1..+1 mV | -0.041 mV (range -0.041..+0.039) | -0.041 mV (range -0.041..+0.039) | ss_1v62_m40, die 5 | met |
| psrr_100khz (stretch) | >= 30 dB | 35.3 dB | 35.3 dB | tt, 125 C, 500 pF, 0 uA | met |
| output_noise (stretch) | <= 100 uVrms | 88.9 uVrms | 88.9 uVrms | ss, 500 pF, 0 uA | met |

The project's own rows (signoff/basref.toml) come from the same two runs.

| row | limit | before | now, worst | result |
|---|---|---|---|---|
| trim_typical (nominal die, tt) | -5..+5 mV | -0.38 mV | -0.38 mV | met |
| gain_margin (where the loop's phase is past -180 deg; 500 pF, 0 and 100 uA, 125 C) | >= 10 dB | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | met |
| gain_margin_all_loads (as phase_margin) | >= 10 dB | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | 14.55 dB (ff, 125 C, 500 pF, 0 uA) | met |
| step_settling_50p (the load step at 50 pF; every corner) | <= 20 us | 1.91 us (ss, -40 C) | 1.91 us (ss, -40 C) | met |
| step_ringing (each swing of the ring after the step, to the one before; 50 and 500 pF) | <= 0.6 | 0.46 (ss, -40 C, 50 pF) | 0.46 (ss, -40 C, 50 pF) | met |
| startup (10 us and 1 ms ramps; every corner) | <= 100 us | 28.6 us (ss) | 28.6 us (ss) | met |
| brownout (recovery after 20 us at 0.8 V, from the running state; every corner) | <= 100 us | 24.1 us (ss) | 24.1 us (ss) | met |
| startup_dead (operating point from the dead state is the running macro; every corner) | 1 | 1 at every corner | 1 at every corner | met |
| trim_steps (63 steps, nominal, tt) | 1.5 mV +-15% | -0.06% | -0.05% | met |
| trim_spans (spans of 8+, nominal, tt) | +-3% | +0.02% | +0.02% | met |
| trim_steps_mismatch (30 dies, tt) | 1.5 mV +-15% | +2.16% (die 29) | +2.16% (die 29) | met |
| trim_spans_mismatch (30 dies, tt) | +-3% | -1.38% (die 23) | -1.38% (die 23) | met |
| end_code_drift (codes 0, 63 vs 32; 27 to -40/125 C; every corner) | +-0.5 mV | -0.019 mV | -0.019 mV | met |
| headroom (Vds - Vdsat, 13 core devices, -40/27/125 C, 0/100 uA) | >= 50 mV | 83.4 mV | 83.4 mV (ss_1v62_m40_rclow, -40 C, 100 uA) | met |
| model_code, trim.code_diff (the model's own code against the transistors', 30 dies, three corners) | -1..+1 codes | -1 on one die (tt, die 10), 0 on the other 89 | -1 on one die (tt, die 10), 0 on the other 89 | met |
| divider_ratio (mid-code ratio from the model's fit, model_fit, nominal die, every corner) | +-500 ppm | +14.1..+42.5 ppm (ss) | +14.1..+42.5 ppm (ss) | met |
| loop/step/psrr/power/noise/startup/brownout/powerdown vout_v | 1.10-1.30 V | 1.1997-1.2000 V | 1.1997-1.2000 V | met |

The power-down rows (own, signoff/basref.toml; benches/powerdown.sp) come from the
same two runs. The supply current is averaged over 100-150 us with en low from the
start (wake = 0, its own run at the default tolerances); the other figures come from
one transient with en low, then high at 20 us, a 1 us low pulse at 170 us and en low
again at 321 us.

| row | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| pd_current (supply current, en low, tt, 27 C) | <= 100 nA | 1.00 nA | 1.00 nA | tt, 27 C | met |
| pd_current_corners (every corner, -40/27/125 C) | <= 1 uA | 12.8 nA | 12.8 nA | ff_1v98_125, 125 C | met |
| pd_outputs (\|VOUT\| and \|vtap\| 100 us after en falls; 500 pF, no load) | <= 10 mV | 0.052 mV | 0.052 mV | ff_1v98_125 (VOUT; vtap 0.0005 mV) | met |
| en_settle (en rising to VOUT within 5 mV; 50 and 500 pF) | <= 100 us | 30.9 us | 30.9 us | ss_1v62_m40, 50 pF | met |
| tap_en_settle (the same for vtap within 1 mV) | <= 100 us | 45.5 us | 45.5 us | ss_1v62_m40, 500 pF | met |
| en_glitch (after a 1 us low pulse, VOUT within 5 mV; 500 pF) | <= 100 us | 26.3 us | 26.1 us | ss_1v62_m40 | met |
| tap_en_glitch (the same for vtap within 1 mV) | <= 100 us | 38.1 us | 38.1 us | ss_1v62_m40 | met |

No row yet reads the peak of VOUT after a wake. The same transient rerun with its
nodes written out shows VOUT at 1.62 V and vtap at 1.21 V for about 10 us after the
1 us pulse at ss_1v62_m40 and ss_1v62_m40_rclow with 50 pF, as before the pins'
drivers (design review, R28). signoff/pending lists it until its fix and the peak
rows land.

The 0.9 V tap's rows (signoff/basref.toml) come from the same two runs.

| row | limit | before | now, worst | where (now) | result |
|---|---|---|---|---|---|
| tap_trimmed_error (after both trims, the trimmed_error grid, 30 dies, three corners) | -3.75..+3.75 mV | -1.24 mV (range -1.24..+0.84) | -1.24 mV (range -1.24..+0.84) | ss_1v62_m40, die 30 | met |
| tap_trim_typical (nominal die, tt) | -3.75..+3.75 mV | -0.27 mV (range -0.27..-0.05) | -0.27 mV (range -0.27..-0.05) | tt | met |
| tap_untrimmed_in_range (tap code 32 after the main trim, 30 dies, three corners) | -15.5..+15.5 mV | +0.86 mV (range -0.74..+0.86) | +0.86 mV (range -0.74..+0.86) | tt_1v80_27, die 2 | met |
| tap_steps (63 tap steps, basref_fb alone, nominal, tt) | 0.5 mV +-15% | -0.02% | -0.02% | tt | met |
| tap_spans (spans of 8+, nominal, tt) | +-3% | -0.02% | -0.02% | tt | met |
| tap_steps_mismatch (30 dies, tt) | 0.5 mV +-15% | -1.16% | -1.16% | die 16 | met |
| tap_spans_mismatch (30 dies, tt) | +-3% | -0.49% | -0.49% | die 23 | met |
| tap_end_code_drift (tap codes 0, 63 vs 32; every corner) | +-0.3 mV | -0.002 mV | -0.002 mV | ss_1v62_m40 | met |
| tap_settling (vtap within 1 mV at 2 pF after the ramps) | <= 100 us | 41.8 us | 41.8 us | ss_1v62_m40 | met |
| tap_brownout (the same after the brown-out) | <= 100 us | 35.7 us | 35.7 us | ss_1v62_m40 | met |
| tap_noise (vtap, 10 Hz-100 kHz at 2 pF, an estimate from .noise) | <= 100 uVrms | 67.1 uVrms | 67.1 uVrms | ss, 500 pF, 0 uA | met |
| tap_model_agreement, trim.tap_delta_mv (30 dies, three corners) | -0.75..+0.75 mV | +0.030 mV (range -0.014..+0.030) | +0.030 mV (range -0.014..+0.030) | ss_1v62_m40, die 30 | met |
| model_tap_code, trim.tap_code_diff (the model's own tap code at the transistors' main code) | -1..+1 codes | 0 on all 90 dies | 0 on all 90 dies | all | met |

vtap's source resistance, read in the noise bench as 1 A of AC into vtap at 10 Hz, is
at most 125.8 kOhm (ss_1v62_m40, -40 C).

The trim bench (basref/bench_trim.py) trims each die once on its transistors and
reads it over the 78 conditions, then fits the model from the same die's blocks in
the same ngspice session; before, a model bench trimmed the same 90 dies again. On
23 dies at ss_1v62_m40 the merged bench prints every figure of the two benches apart
unchanged. The simulation time of each bench, summed over its runs' folders, was as
follows in the two runs.

| bench | runs before | before (s) | runs now | now (s) |
|---|---|---|---|---|
| trim (now with the model's fit) | 91 | 827 | 91 | 1378 |
| model (now in trim) | 90 | 1066 | - | - |
| loop | 348 | 833 | 348 | 1121 |
| steps | 31 | 597 | 31 | 625 |
| step | 24 | 167 | 24 | 294 |
| the other ten | 185 | 480 | 185 | 592 |
| all | 769 | 3969 | 679 | 4010 |

The other benches ran 20-75% longer in the second run with the same iterations, so
the machine's speed varied between the two, and the rows' wall time (507 and 511 s)
did not show the saving. Run alone and one after the other on the same sources, the
trim and model benches took 2135 CPU-s (282 s on 8 cores) and the merged trim bench
1157 CPU-s (155 s) (design notes, benches and trim).

The logic pins are driven as the chip's logic drives them, a CMOS level on vdd
through 1 kOhm with 10 ns edges on en in the power-down bench. Every row's worst
figure is as before to the printed digits but en_glitch (26.31 to 26.08 us),
tap_en_glitch (38.11 to 38.08 us) and trim_steps (-0.061 to -0.048%), and the
transistors' trimmed errors moved by at most 20.4 uV (ss, die 23), within the
solver's tolerance.

Faults (signoff's faults check, the run "now", each caught as before): the start-up
removed (startup at 150 us), two tree levels swapped (trim_steps at -200%), a sign
slip in the trim (its pytest cases fail), one unit of the divider's bottom string
drawn at twice its length (divider_ratio at +3798..+3847 ppm, where the trim would
hide it), the fine section's nodes wired to the tap's tree in reverse in the
divider's generator (tap_steps at -200%), Rz drawn ten times long in the schematic
and the core's layout together (gain_margin at 1.86 dB, ss, 125 C, 500 pF, 100 uA;
8 of 8 values under 10 dB) and the start-up's pull-up left on vdd with no switch to
cut it in power-down (pd_current at 545.8 nA, tt, 27 C). The faults check took 29 s.

The drawn core alone (`signoff run signoff/basref_core.toml`, SIGNOFF PASS, same day):
27 838 um2 (282.9 x 98.4 um) against 50 000 um2, no DRC error in KLayout's deck or in
Magic's full rules, LVS matched (26 devices, 11 ports; the filter's 7 resistor pieces
merged in series), DC gain 101.2 dB or more at the three corners (row core_gain: 500
pF, no load), and the layout fault (one pair finger wired to the other side) caught
by LVS. The input pair is a common-centroid quad, ABBA over BAAB in two-finger units
(8 fingers of 7.5 um a device) with a dummy at each row end, in an n-well of its own
tied to the pair's common source. The three MIM capacitors (Cc 98 x 98 um, the
filter's 25 x 98 um, the damping 15 x 98 um) stand in a row beside the buses, the
filter's resistor lies under them, and Rz beside the input pair. The two power-down
switches (M6's gate to vdd, VOUT to vss) sit at the ends of their bands, and en and
enb have their own buses and pins.

![basref_core layout](doc/basref_core.png)

The model (basref/model.py) is fitted on each die from its blocks apart, at the same
corner, and agrees with the transistors within -0.041 mV on the trimmed error and
+0.030 mV on the tap's trimmed error (model_agreement and tap_model_agreement above).
It predicts vtap as VOUT x r_j(T), with the fine section's ratios read from basref_fb
alone. Over the 100-die set of `make datasheet` (2026-12-26, extracted core) its
untrimmed sigma at -40 / 125 C is 4.13 / 3.46 mV at tt, 4.39 / 3.59 mV at ss and
3.89 / 3.35 mV at ff, equal to the transistors' on the same dies within 0.01 mV. Its
output noise on the nominal die at 500 pF is 86.7 uVrms at ss against the noise
bench's 88.9 uVrms (82.6 against 84.8 at tt, 81.1 against 83.2 at ff; the sign-off
run "now"). The gap is 2.1-2.2 uVrms, because the model's closed-loop gain comes
from the core behind an ideal feedback of 0.5, without the divider's pole and vtap's
2 pF that raise the noise near the crossover; no row compares the two noise figures.
The datasheet (doc/datasheet.rst) holds the electrical characteristics of both
outputs, the curves, both trims, the model and its agreement, the layout and the
known limits.

## Set up and run

On the chip machine (ngspice with libngspice, the sky130A kit under PDK_ROOT, Magic,
netgen, and `signoff`):

    bash .ci/run          # installs the Python packages in .venv, then runs make test
    make trim DIE=17      # production trim of mismatch die 17 (extracted core): both codes, VOUT and vtap
    make model CORNER=ss_1v62_m40 DIE=5   # the model fitted on die 5, beside its transistors
    make datasheet        # doc/datasheet.rst, its tables and curves, from runs

The test command is `make test`: pytest, `make layout`, `signoff run` on
signoff/basref_core.toml and signoff/basref.toml, then the pending list. Other
targets: `make layout` (build/gds/basref_core.gds), `make picture` (doc/basref_core.png,
rewritten only when its pixels change), `make drc`,
`make lvs`, `make pex` (build/extracted/basref_core.spice), `make bench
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
| vdd, vss | supply, 1.62-1.98 V |
| vbg | the chip's bandgap, 0.600 V (the benches give it 50 kOhm of source resistance); drives only a gate |
| vout | 1.200 V rail, 50-500 pF, 0-100 uA DC load |
| trim0..trim5 | CMOS levels on vdd/vss; code = sum trim_i x 2^i, 32 nominal; a step is 1.5 mV at VOUT (it scales with the die's own output) |
| vtap | 0.900 V tap of the divider, unbuffered: gate loads only, no DC load, up to 2 pF |
| taptrim0..taptrim5 | CMOS levels on vdd/vss; tap code = sum taptrim_i x 2^i, 32 nominal; a step is 0.5 mV at vtap (it scales with the die's own VOUT); trimmed after VOUT |
| en | CMOS level on vdd/vss, high to run; low: leakage only, VOUT and vtap pulled to vss, trim pins at any CMOS level; a rising edge starts the macro as at power-on |

## Layout of the project

- `cells/`: one block a file (hand-written ngspice subcircuits; basref_fb.spice is
  written by tools/gen_fb.py, and the reasons for its sizes are in the design notes).
- `layout/basref_core.py`: the core's layout, drawn with klayout.db.
- `benches/`: plain ngspice decks with the shared stimulus, which drives the trim,
  tap trim and en pins as the chip's logic does (a CMOS level on vdd through 1 kOhm);
  `basref/`: the trim procedure of both outputs (product code), the simulated tester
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
  configuration (basref.toml), the drawn core's own (basref_core.toml) and the pending
  list. `tests/`: pytest cases, their inputs (tests/cases/) and the planted faults.
- `doc/datasheet.rst`: the datasheet, with its curves (doc/*.png);
  `doc/design_review.rst`: the design review's findings, each with its severity, fix,
  guard and latest result; `doc/design-notes.md`: design failures with cause and fix,
  the crossing runs and the sizing notes; `doc/mismatch-set.md`: the 100-die set.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff run
signoff/basref.toml` runs every bench at every corner and sample the rows name and
judges them against the locked limits, and `signoff run signoff/basref_core.toml`
checks the drawn core (DRC, LVS, extraction, area). Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
signoff/pending (the rows not met and the parts not built yet); `SIGNOFF FAIL` fails CI.
