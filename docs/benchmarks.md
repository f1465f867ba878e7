# Benchmarks (2026-12-16, 8 cores, `make bench`)

## 1. Overhead per run (esd_clamp_1v8, typical corner)

| bench | bare, PDK .lib (s) | bare, one-section lib (s) | through nazap (s) | (c)/(b) | (b)/(a) |
|---|---|---|---|---|---|
| clamp_turn_on | 3.07 | 0.42 | 0.42 | 1.01 | 0.14 |
| clamp_tlp | 2.92 | 0.42 | 0.37 | 0.90 | 0.14 |
| clamp_leakage | 2.82 | 0.21 | 0.22 | 1.03 | 0.08 |

## 2. Scaling (clamp_tlp over every process and temperature corner)

| jobs | time (s) | runs/s | parallel efficiency |
|---|---|---|---|
| 1 | 9.1 | 2.31 | 1.00 |
| 2 | 5.2 | 4.07 | 0.88 |
| 4 | 3.2 | 6.57 | 0.71 |
| 8 | 2.7 | 7.78 | 0.42 |

## 3. Monte Carlo (clamp leakage)

- one ngspice per chunk of 60 (`setseed` + `mc_source`): 22 ms per sample
- one ngspice per sample: 287 ms per sample

## 4. Cache (short form of esd_clamp_1v8)

- re-run, nothing changed: 0.21 s
- re-run after a limit change: 0.22 s

## 5. Growth

| size | runs | time (s) | s per run |
|---|---|---|---|
| typical | 9 | 1.0 | 0.11 |
| extreme | 42 | 3.2 | 0.08 |
| all | 380 | 28.7 | 0.08 |

## 6. Schematic against extracted view, per bench (extreme corners, CPU seconds of ngspice)

*sch*: schematic; *ext*: extracted view as run (reduced R+C network, KLU where the bench enables it, tmax per bench); *ref*: the unaccelerated extracted run (full R+C network, no KLU, the old maximum steps). Δ: the largest |ext − ref| / |ref| over the bench's figures and corners (a figure near zero is scaled by 1e-3 of its row's limit, or by 1e-9 of its unit without a row; INL/DNL differences within one ramp step count as 0).

| block | bench | runs | sch (s) | ext (s) | ref (s) | ext/sch | ref/sch | ref/ext | largest Δ (figure@corner: ext vs ref) |
|---|---|---|---|---|---|---|---|---|---|
| esd_in_1v8 | adc_code_test_protected | 5 | 243.0 | 642.0 | 1183.8 | 2.6 | 4.9 | 1.8 | 0.00 % (step_LSB@ll_27C_nom: 0.0826873 vs 0.0826873) |
| esd_clamp_1v8 | clamp_overshoot_3v6 | 5 | 3.8 | 93.3 | 300.8 | 24.7 | 79.7 | 3.2 | 0.24 % (i_after_A@ll_27C_nom: 6.61217e-10 vs 6.63652e-10) |
| esd_clamp_1v8 | clamp_tlp | 5 | 1.6 | 22.0 | 230.7 | 14.0 | 147.4 | 10.5 | 0.00 % (v_clamp_V@ff_125C_nom: 3.21449 vs 3.21458) |
| esd_clamp_1v8 | clamp_turn_on | 5 | 1.5 | 23.4 | 219.7 | 15.3 | 143.5 | 9.4 | 0.15 % (v_peak_V@ff_125C_nom: 1.31377 vs 1.31182) |
| esd_clamp_1v8 | clamp_power_up_10us | 5 | 2.0 | 52.2 | 130.5 | 25.9 | 64.7 | 2.5 | 0.00 % (i_peak_A@ll_27C_nom: 2.05089e-06 vs 2.05089e-06) |
| esd_clamp_1v8 | clamp_power_up_1ms | 5 | 1.6 | 28.9 | 127.3 | 17.6 | 77.7 | 4.4 | 0.00 % (i_peak_A@ff_125C_high: 6.34117e-07 vs 6.3415e-07) |
| esd_in_1v8 | pad_stress_pos | 5 | 1.6 | 9.3 | 126.0 | 5.8 | 79.3 | 13.6 | 0.05 % (v_vdd_V@ll_27C_nom: 2.36 vs 2.36111) |
| esd_clamp_1v8 | clamp_overshoot_3v0 | 5 | 1.5 | 19.9 | 96.5 | 13.2 | 63.9 | 4.8 | 0.37 % (i_on_A@ss_m40C_low: 0.000156777 vs 0.0001562) |
| esd_in_1v8 | pad_stress_neg | 5 | 1.2 | 6.5 | 85.4 | 5.4 | 70.9 | 13.2 | 0.17 % (v_vdd_V@ss_m40C_nom: -4.93322e-12 vs -6.58948e-12) |
| esd_in_1v8 | pad_leakage | 7 | 1.4 | 12.0 | 27.5 | 8.7 | 19.8 | 2.3 | 0.01 % (i_leak_A (MC max)@ff_125C_high_mc20s5: 3.55932e-09 vs 3.55954e-09) |
| esd_clamp_1v8 | clamp_leakage | 7 | 2.3 | 15.2 | 19.4 | 6.5 | 8.3 | 1.3 | 0.23 % (i_leak_A (MC max)@tt_27C_nom_mc20s1: 6.7129e-10 vs 6.73561e-10) |
| esd_clamp_1v8 | clamp_rc_constant | 5 | 1.3 | 13.4 | 15.4 | 10.2 | 11.7 | 1.1 | 0.00 % (tau_s@ll_27C_nom: 5.43979e-07 vs 5.43979e-07) |
| esd_in_1v8 | input_bandwidth_protected | 5 | 3.1 | 5.3 | 9.0 | 1.7 | 2.9 | 1.7 | 0.01 % (f3db_Hz@hh_27C_nom: 7.70844e+07 vs 7.70899e+07) |
| esd_in_1v8 | input_bandwidth_bare | 5 | 2.7 | 3.3 | 2.9 | 1.2 | 1.1 | 0.9 | 0.00 % (f3db_Hz@ll_27C_nom: 4.38244e+08 vs 4.38244e+08) |
| esd_in_1v8 | pad_cap | 5 | 0.8 | 1.7 | 2.9 | 2.3 | 3.9 | 1.7 | 0.01 % (c_pad_F@hh_27C_nom: 1.95617e-12 vs 1.95635e-12) |
| all | | | 269 | 948 | 2578 | 3.5 | 9.6 | 2.7 | |

Not met, ≤ 10× per bench (esd_clamp_1v8): every finger of a multi-finger FET is a BSIM4 instance of its own after extraction, and their device load is most of each time point; the overshoot and power-up benches' own time points are set by the circuit, not by the maximum step. Merging groups of fingers (an approximation to be shown against the full network) is the lever left; the levers kept so far, each with its measured effect, are the attempts of docs/unmet.yaml `bench-extracted-vs-schematic`.

## 7. `make test` on two cores (fresh clone, `taskset -c 0,1`, JOBS=2)

- 2026-12-16 16:10: wall 12.2 min, CPU 17.1 min (all its processes), exit code 0; machine load (1 min) at the end 12.2 on 8 cores, shared with other work

## 8. adc_code_test_protected per corner (the CI short form's argument, src/nazap/short_form.py)

| corner | code_errors sch | code_errors ext | code_errors ref | missing_codes sch | missing_codes ext | missing_codes ref | inl_max_LSB sch | inl_max_LSB ext | inl_max_LSB ref | dnl_max_LSB sch | dnl_max_LSB ext | dnl_max_LSB ref |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_125C_high | 0 | 0 | 0 | 0 | 0 | 0 | 0.323 | 0.2403 | 0.2403 | 0.09044 | 0.07494 | 0.09044 |
| hh_27C_nom | 0 | 0 | 0 | 0 | 0 | 0 | 0.1499 | 0.1421 | 0.1499 | 0.07494 | 0.07494 | 0.07494 |
| ll_27C_nom | 0 | 0 | 0 | 0 | 0 | 0 | 0.1499 | 0.1576 | 0.1654 | 0.07494 | 0.09044 | 0.1576 |
| ss_m40C_low | 0 | 0 | 0 | 0 | 0 | 0 | 0.07494 | 0.07494 | 0.1421 | 0.07494 | 0.09044 | 0.07494 |
| tt_27C_nom | 0 | 0 | 0 | 0 | 0 | 0 | 0.1499 | 0.1499 | 0.1576 | 0.07494 | 0.09044 | 0.07494 |

## 9. nazap and CACE 2.13.0 side by side (esd_clamp_1v8: leakage over 63 corners, TLP over 21; 6 parallel ngspice processes each, one after the other)

| | CACE, PDK .lib (as its users run it) | CACE, nazap's one-section libraries | nazap |
|---|---|---|---|
| install into a fresh venv (s) | 27 | — | 23 |
| lines the designer writes (datasheet/spec and benches) | 107 | 110 | 96 |
| characterization wall time (s) | 63.8 | 7.4 | 3.4 |
| wall time / nazap's | 18.6 | 2.1 | 1 |
| i_leak_A: min … max | 2.377e-12 … 2.723e-07 A (63 results) | 2.383e-12 … 2.723e-07 A (63 results) | 2.382e-12 … 2.723e-07 A (63 results) |
| v_clamp_V: min … max | 2.403 … 2.599 V (21 results) | 2.512 … 2.745 V (21 results) | 2.512 … 2.745 V (63 results) |

CACE's exit codes: 0 (PDK .lib), 0 (nazap libraries). The figures differ where nazap's model layer corrects the PDK (the FET body network per finger moves the clamped voltage; README, Corners); with nazap's libraries CACE and nazap run the same decks.

## 10. The whole `make all` workload from one run queue (uncached, then cached)

- 2026-12-16 19:24: esd_clamp_1v8:schematic, esd_clamp_1v8:extracted, esd_in_1v8:schematic, esd_in_1v8:extracted, flash_adc3:schematic, slope_adc:schematic over all corners with the specs' Monte Carlo: 1374 runs on 6 workers in 53.4 min wall; the runs' own wall times add up to 306.8 min, so the parallel efficiency is 0.96 (longest run 888 s); failing rows: 3
- no-change re-run of the same workload: 3.1 s

## 11. dask.distributed executor against the local runner

- 2026-12-16 19:45: esd_clamp_1v8, schematic, all corners (524 runs), uncached, 2 workers each: local runner 244.2 s, dask LocalCluster (loopback) 375.8 s; every figure identical

## Targets

- overhead (c)/(b) ≤ 1.10: worst 1.03 — met
- parallel efficiency ≥ 0.85 at 8 jobs: 0.42 — not met (granularity bound for 21 runs of similar length on 8 workers: 0.88; other load on the machine lowers it further)
- Monte Carlo ≤ 0.1 s per sample: 0.022 s — met
- no-change re-run ≤ 5 s: 0.21 s — met
- extracted bench ≤ 10× its schematic CPU time: not met: clamp_rc_constant 10.2×, clamp_turn_on 15.3×, clamp_tlp 14.0×, clamp_overshoot_3v0 13.2×, clamp_overshoot_3v6 24.7×, clamp_power_up_10us 25.9×, clamp_power_up_1ms 17.6×
- accelerated extracted figures within 1 % of the unaccelerated run: largest Δ 0.37 % (clamp_overshoot_3v0 i_on_A@ss_m40C_low) — met
- `make test` ≤ 20 min on 2 cores (hard budget 30): 12.2 min — met
- `make all` workload ≤ 10 min on 8 cores: 53.4 min on 6 workers — not met
- parallel efficiency ≥ 0.85 on the whole workload: 0.96 — met
- no-change re-run of `make all`'s workload ≤ 10 s: 3.1 s — met
