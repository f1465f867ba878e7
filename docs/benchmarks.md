# Benchmarks (2026-12-16, 8 cores, `make bench`)

## 1. Overhead per run (esd_clamp_1v8, typical corner)

| bench | bare, PDK .lib (s) | bare, one-section lib (s) | through nazap (s) | (c)/(b) | (b)/(a) |
|---|---|---|---|---|---|
| clamp_turn_on | 4.38 | 0.62 | 0.62 | 1.01 | 0.14 |
| clamp_tlp | 3.93 | 0.52 | 0.52 | 1.01 | 0.13 |
| clamp_leakage | 3.17 | 0.21 | 0.22 | 1.02 | 0.07 |

## 2. Scaling (clamp_tlp over every process and temperature corner)

| jobs | time (s) | runs/s | parallel efficiency |
|---|---|---|---|
| 1 | 13.7 | 1.53 | 1.00 |
| 2 | 6.9 | 3.04 | 0.99 |
| 4 | 4.0 | 5.22 | 0.85 |
| 8 | 2.8 | 7.62 | 0.62 |

## 3. Monte Carlo (clamp leakage)

- one ngspice per chunk of 60 (`setseed` + `mc_source`): 21 ms per sample
- one ngspice per sample: 280 ms per sample

## 4. Cache (short form of esd_clamp_1v8)

- re-run, nothing changed: 0.21 s
- re-run after a limit change: 0.21 s

## 5. Growth

| size | runs | time (s) | s per run |
|---|---|---|---|
| typical | 9 | 1.3 | 0.15 |
| extreme | 42 | 3.5 | 0.08 |
| all | 380 | 36.1 | 0.10 |

## Targets

- overhead (c)/(b) ≤ 1.10: worst 1.02 — met
- parallel efficiency ≥ 0.85 at 8 jobs: 0.62 — not met
- Monte Carlo ≤ 0.1 s per sample: 0.021 s — met
- no-change re-run ≤ 5 s: 0.21 s — met
