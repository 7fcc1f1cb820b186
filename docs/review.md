# Review table

The design review of the plan (its findings R1-R11) and what guards each finding in
this project, with the latest result. "Latest" is the `signoff run signoff/basref.toml`
of 2026-12-25 (schematic level, 30 fixed-seed dies where a row has samples) unless a
line names another run. Cases of the second plan review are in doc/design_review.rst.

| # | finding | guarded by (file: row or test) | latest result |
|---|---|---|---|
| R1 | shared stimulus used load parameters three rows never set | benches/stimulus.inc holds only vdd, VBG behind 50 kOhm and the trim pins; each deck writes its own load (untrimmed and power: no DC sink; step: its own 0-10 uA source); every locked row gives values | every locked row measured; none "gave no value" (model_agreement: bench not built, pending) |
| R2 | stability rule mixed rad/s and Hz; 10 uA tail | signoff/basref.limits.toml: phase_margin, pm_mismatch at 500 pF, no load, every corner; benches/loop.sp prints fc_hz; own row gain_margin (>= 10 dB wherever the phase is past -180 deg: no second crossing) | PM >= 70.9 deg (phase_margin), >= 74.8 deg (pm_mismatch); gain margin >= 24.8 dB; tail 2.5 uA, Cc 24 pF |
| R3 | loop gain read as open-loop gain; closed copy was another die | benches/loop.sp: Tian probe, beta = v(fb)/v(vout) from the same operating point, a0_db = 20 log(T0/beta); no second instance | beta 0.50001 at tt code 32; open_loop_gain >= 99.4 dB |
| R4 | crossover spread over corners breaks PSRR at 100 Hz | weak-inversion beta multiplier (cells/basref_bias.spice); psrr_100hz at ss, -40 C; loop fc_hz at every corner | psrr_100hz >= 53.5 dB (ss, -40 C): 3.5 dB margin |
| R5 | model's supply term and own code choice break agreement | model_agreement and an own row on the model's code | next issues: the model is not built (signoff/pending) |
| R6 | output device sized at the wrong current and temperature; squeezes the OTA | signoff/basref.toml: headroom (13 devices, every corner x -40/125 C x 0/100 uA, >= 50 mV) | worst 76.0 mV (ff, -40 C) |
| R7 | a dead bias could pass PSRR, noise and power; start-up tested on an easy ramp | vout_v rows (loop_vout, step_vout, psrr_vout, power_vout, noise_vout, startup_vout); startup (dead-state op, 10 us and 1 ms ramps, brown-out, every corner); fault startup_removed (tests/faults/startup_removed.patch) | all vout_v 1.1997-1.2000 V; startup worst 22.0 us; fault caught |
| R8 | trim could ship a mis-trimmed die, report a stale output | basref/trim.py; tests/test_trim.py (known answer, both signs, missing, garbled, out of window, inconsistent step, end codes); fault trim_sign_slip | 34 procedure cases pass; fault caught |
| R9 | divider ratio drifts at the end codes | head shares of segments and end strings within 0.02 (tools/gen_fb.py); signoff/basref.toml: end_code_drift at every corner | worst -0.019 mV (every corner) |
| R10 | "any span within 3%" can't hold for single steps | signoff/basref.toml: trim_steps, trim_spans (nominal) and trim_steps_mismatch, trim_spans_mismatch (30 dies) at tt: every step +-15%, spans of 8+ within 3% | nominal: step -0.05%, span +0.02%; 30 dies: step +1.65%, span +1.03% |
| R11 | folding sinks and mirror dominate offset and drift | sinks 90 um2, mirror 192 um2, pair 120 um2 (cells/basref_ota.spice); trimmed_error and untrimmed_in_range over 30 dies; untrimmed sigma from `make mc SAMPLES=100` for the datasheet | trimmed_error -1.98..+1.73 mV; untrimmed sigma 4.33 mV (ss, -40 C, 30 dies); the 100-die sigma is next issues (datasheet) |
