# basref mismatch set

## 1. Dies and conditions

The mismatch set is 100 dies of basref at each of the three corners of the
specification, with the extracted core (basref_core from layout/basref_core.py) and
the bias block and divider at schematic level. Die i is mismatch sample i, run with
`.option seed=i` and the kit's `_mm` model section, so a die number names the same
draw in every run of the same netlist. The extraction has one device a finger, so a
die number draws other mismatch there than in the schematic.

Two benches run on every die. The untrimmed bench reads VOUT - 1.200 V at the
mid-code (32), unloaded, at the corner's own supply, at -40 and 125 C. The trim bench
performs the production trim at 27 C and 1.8 V, unloaded, on the die at its own
process corner, and then reads VOUT - 1.200 V under 78 conditions (1.62, 1.80 and
1.98 V, -40 to 125 C in 15 C steps and 27 C, 0 and 100 uA).

The three corners are listed below.

| corner | transistors | supply | resistors and capacitors |
|---|---|---|---|
| tt_1v80_27 | tt | 1.80 V | typical |
| ss_1v62_m40 | ss | 1.62 V | high |
| ff_1v98_125 | ff | 1.98 V | low |

## 2. Results

Every figure in this section comes from the run of section 3. Sigma is the sample
standard deviation over the 100 dies, and the worst value is the one farthest from
zero.

The untrimmed error at mid-code is given below. The row untrimmed_in_range
(-46.5 to +46.5 mV) binds at ss_1v62_m40 only, and the other two corners are given for
comparison.

| corner | temperature | mean | sigma | worst | die of the worst |
|---|---|---|---|---|---|
| tt_1v80_27 | -40 C | +0.14 mV | 4.15 mV | +10.49 mV | 41 |
| tt_1v80_27 | 125 C | +0.35 mV | 3.46 mV | +10.17 mV | 23 |
| ss_1v62_m40 | -40 C | +0.21 mV | 4.39 mV | +11.04 mV | 41 |
| ss_1v62_m40 | 125 C | +0.41 mV | 3.57 mV | +10.20 mV | 23 |
| ff_1v98_125 | -40 C | +0.10 mV | 3.93 mV | +10.37 mV | 23 |
| ff_1v98_125 | 125 C | +0.28 mV | 3.36 mV | +10.09 mV | 23 |

The trimmed error over the 78 conditions of every die is given below. Its sigma is
taken over all 7800 readings of a corner. The limit is the row trimmed_error, -5 to
+5 mV.

| corner | worst | range | sigma | die of the worst | codes chosen | dies not trimmed |
|---|---|---|---|---|---|---|
| tt_1v80_27 | +1.81 mV | -1.78 to +1.81 mV | 0.48 mV | 31 | 25 to 38 | 0 of 100 |
| ss_1v62_m40 | +2.44 mV | -2.13 to +2.44 mV | 0.50 mV | 16 | 25 to 38 | 0 of 100 |
| ff_1v98_125 | +1.87 mV | -1.67 to +1.87 mV | 0.48 mV | 16 | 25 to 38 | 0 of 100 |

Every die was trimmed, and every figure is inside its limit. The largest untrimmed
error uses 24% of the untrimmed range, and the largest trimmed error uses 49% of the
trimmed limit.

## 3. Run

The figures come from `make mc SAMPLES=100 JOBS=4` (LEVEL=extracted, the default), run
on 2026-12-25 from 15:17 to 16:20 UTC (63 minutes on 4 cores) on the cells and layout
of commit 83f423b. Its outputs are in build/mc/CORNER (values.csv, table.md and the log
of every die), and the statistics were computed from the dies' logs.

## 4. Earlier run

An earlier `make mc SAMPLES=100` ran at schematic level on the cells before the bias
current was lowered for resistors at their low corner (design notes, crossings). It
met every limit too: untrimmed sigma 4.43, 4.78 and 4.13 mV at -40 C (tt, ss, ff),
worst -12.26 mV (ss, -40 C, die 87), and trimmed error -2.63 to +2.23 mV over the
three corners.
