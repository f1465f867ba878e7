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

## Targets

- overhead (c)/(b) ≤ 1.10: worst 1.03 — met
- parallel efficiency ≥ 0.85 at 8 jobs: 0.42 — not met (granularity bound for 21 runs of similar length on 8 workers: 0.88; other load on the machine lowers it further)
- Monte Carlo ≤ 0.1 s per sample: 0.022 s — met
- no-change re-run ≤ 5 s: 0.21 s — met
