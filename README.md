# basref: trimmed 1.2 V reference buffer (SKY130 hard macro)

basref buffers the chip's 0.600 V bandgap voltage to a 1.200 V rail for the regulator
error amplifiers and the housekeeping ADC. It drives 50-500 pF and 0-100 uA, and after
one production trim (six trim pins, 1.5 mV steps) its output holds within 5 mV of
1.200 V from 1.62 to 1.98 V and -40 to 125 C, at every process corner and mismatch
sample. VOUT = VBG / beta(code): a folded-cascode OTA with a PMOS output stage holds
the selected tap of a poly divider equal to VBG. The specification (its section 1)
is the brief; architecture and design review are the plan it was built from.

```
            vdd
   +---------+------------------------------+
   |         |                              |
 basref_bias |  basref_core                  |
 beta mult.  |  +------------+  vg  +-------+------+
 (weak inv.) |  | folded-    |----->| PMOS CS M6   |---+--- vout (1.200 V,
 + start-up  |  | cascode    |Cc+Rz | NMOS sink    |   |     50-500 pF, 0-100 uA)
   nbias ----+->| OTA (lvt   |<-----|              |   |
   pbias,ncas|  | pair)      |      +--------------+   |
   pcas      |  +------------+                         |
 vbg --(50k)--- inp     inn <----- fb ----+            |
                                  basref_fb: res_high_po string
                                  top --------------------+
                                  64 taps -> 6-level TG tree -> fb
 trim0..trim5 --------------------> (6 inverters)
```

## Results

Schematic level (the core is not drawn yet), from `signoff run signoff/basref.toml`
(run of 2026-12-25 on the cells and benches of this commit; 16.7 min on 8 cores; verdict SIGNOFF
OPEN: every unmet item is on signoff/pending). "Worst" is over every condition the
row names; samples are the fixed-seed mismatch dies 1-30.

| row (the specification, section 2) | limit | worst | where | result |
|---|---|---|---|---|
| trimmed_error, trim.error_mv | -5..+5 mV | -1.98 mV (range -1.98..+1.73) | ss_1v62_m40, die 29 | met |
| untrimmed_in_range, untrimmed.error_mv | -46.5..+46.5 mV | +9.90 mV (sigma 4.33 mV at -40 C, 3.46 at 125 C) | ss_1v62_m40, -40 C, die 27 | met |
| pm_mismatch, loop.pm_deg | >= 45 deg | 74.8 deg | ss, 125 C, 500 pF, 0 uA, die 12 | met |
| open_loop_gain, loop.a0_db | >= 70 dB | 99.4 dB | ss, -40 C, 150 pF, 100 uA | met (schematic; extracted pending) |
| phase_margin, loop.pm_deg | >= 50 deg | 70.9 deg | ff, 125 C, 500 pF, 0 uA | met (schematic; extracted pending) |
| load_step_settling, step.settle_us | <= 20 us | 4.88 us | ss, -40 C | met |
| psrr_100hz, psrr.psrr_100hz_db | >= 50 dB | 53.5 dB | ss, -40 C, 500 pF, 100 uA | met (schematic; extracted pending) |
| quiescent_power, power.pq_uw | <= 270 uW | 163.0 uW | tt | met |
| model_agreement, model.trim_delta_mv | -1..+1 mV | - | - | not built (pending) |
| psrr_100khz (stretch) | >= 30 dB | 0.06 dB | ss, -40 C, 500 pF, 0 uA | missed (pending) |
| output_noise (stretch) | <= 100 uVrms | 88.6 uVrms | ss, 500 pF, 0 uA | met |

Own rows (signoff/basref.toml), same run:

| row | limit | worst | result |
|---|---|---|---|
| trim_typical (nominal die, tt) | -5..+5 mV | -0.33 mV | met |
| gain_margin (where the loop's phase is past -180 deg; as phase_margin) | >= 10 dB | 24.8 dB (ff, 125 C, 500 pF, 10 uA) | met |
| startup (dead-state op, 10 us and 1 ms ramps, brown-out; every corner) | <= 100 us | 22.0 us (ss) | met |
| trim_steps (63 steps, nominal, tt) | 1.5 mV +-15% | -0.05% | met |
| trim_spans (spans of 8+, nominal, tt) | +-3% | +0.02% | met |
| trim_steps_mismatch (30 dies, tt) | 1.5 mV +-15% | +1.65% | met |
| trim_spans_mismatch (30 dies, tt) | +-3% | +1.03% | met |
| end_code_drift (codes 0, 63 vs 32; 27 to -40/125 C; every corner) | +-0.5 mV | -0.019 mV | met |
| headroom (Vds - Vdsat, 13 core devices) | >= 50 mV | 76.0 mV (ff, -40 C) | met |
| loop/step/psrr/power/noise/startup vout_v | 1.10-1.30 V | 1.1997-1.2000 V | met |

Typical corner (tt_1v80_27, nominal die, 27 C), same run: A0 105.3 dB, phase margin
75.8 deg, gain margin 28.0 dB and crossover 70.4 kHz at 500 pF and no load; load-step settling 3.47 us;
PSRR at 100 Hz 57.4 dB; quiescent power 163.0 uW; output noise 82.5 uVrms (500 pF).
Faults: start-up removed, two tree levels swapped and a sign slip in the trim are each
caught (signoff's faults check, same run).

## Set up and run

On the chip machine (ngspice with libngspice, the sky130A kit under PDK_ROOT, and
`signoff`):

    bash .ci/run          # installs the Python packages in .venv, then runs make test
    make trim DIE=17      # production trim of mismatch die 17: prints the code and VOUT

The test command is `make test`: pytest, `signoff run signoff/basref.toml`, then the
pending list. Other targets: `make bench CORNER=ss_1v62_m40` (every bench at one
corner, schematic level), `make mc SAMPLES=100` (fixed-seed mismatch set of the
untrimmed and trim benches at every corner, into build/mc/). `make layout drc lvs pex
model datasheet` are not built yet (signoff/pending).

## Pins (cells/basref.spice)

| pin | what |
|---|---|
| vdd, vss | supply, 1.62-1.98 V |
| vbg | the chip's bandgap, 0.600 V (the benches give it 50 kOhm of source resistance); drives only a gate |
| vout | 1.200 V rail, 50-500 pF, 0-100 uA DC load |
| trim0..trim5 | CMOS levels on vdd/vss; code = sum trim_i x 2^i, 32 nominal; a step is 1.5 mV at VOUT (it scales with the die's own output) |

## Layout of the project

- `cells/`: one block a file (hand-written ngspice subcircuits; basref_fb.spice is
  written by tools/gen_fb.py, which holds its sizing).
- `benches/`: plain ngspice decks with the shared stimulus; `basref/`: the trim
  procedure (product code), the simulated tester (one die in one libngspice session)
  and the command benches trim, steps and drift.
- `signoff/`: the locked limits (an equal copy of the specification's), the project's
  configuration and the pending list. `tests/`: pytest cases and the planted faults.
- `docs/review.md`: the design review's findings and what guards each;
  `docs/design-notes.md`: design failures with cause and fix;
  `doc/design_review.rst`: cases of the second plan review.

## Sign-off

The project needs `signoff`, the machine's sign-off command: `signoff run
signoff/basref.toml` runs every bench at every corner and sample the rows name and
judges them against the locked limits. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in
signoff/pending (the rows not met and the parts not built yet); `SIGNOFF FAIL` fails CI.
