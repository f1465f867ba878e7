# flash_adc3 — written analysis

The neighbour under test of `esd_in_1v8`. Measured figures: `datasheets/flash_adc3.md`.

## 1. Sample rate and input range

- 50 MS/s: a 20 ns period gives each comparator 10 ns to reset and 10 ns to decide — enough for a
  StrongARM latch at the slow, cold, low-supply corner (ss, −40 °C, 1.62 V), checked by the code test.
- Input range 0.3–0.9 V (VREFN to VREFP), LSB = 0.6 V / 8 = 75 mV. The comparators have a pfet
  input pair; at 1.62 V supply its source sits ≈ 0.7 V above the gate, so the top of the range
  must stay ≈ 0.7 V under VDD min. A low-Vt pair (`pfet_01v8_lvt`) is needed: at ss/−40 °C/1.62 V
  a standard-Vt pair does not regenerate within 10 ns.

## 2. Architecture

Resistor ladder (8 equal `res_high_po_0p35`), 7 comparators (pfet-input StrongARM latch, NOR SR
latch holding each decision for a period), one-hot with 3-input bubble correction
H_k = T_(k−1)·T_k·¬T_(k+1) (as NOR3 of the latches' complements), OR-encoding to B2 B1 B0.

## 3. Bandwidth needed

A 3-bit converter sampling a full-scale sine at fin = fs/2 must keep the amplitude error under
½ LSB of 8 LSB, i.e. |H(fin)| ≥ 1 − 1/16. For a first-order input, fin/f−3dB ≤ 0.36 →
f−3dB ≥ 2.7 · fin = 1.35 · fs = **67.5 MHz**.

## 4. Error budget and code errors

- Transition errors (the INL row) ≤ ½ LSB = 37.5 mV; DNL ≤ ½ LSB.
- Comparator offset, random: 3σ ≤ 0.4 LSB = 30 mV (every Monte Carlo run within ±30 mV).
  First sizing (input pair 4 × 0.5 µm, reset switches 0.5 × 0.15 µm) gave σ ≈ 12–14 mV; a
  larger input pair alone did not help: the reset switches' mismatch dominated. With reset switches
  1 × 0.5 µm and a 16 × 0.5 µm input pair σ ≈ 6–7.5 mV. Since issue 15 the pair is 8 × 0.5 µm
  (§5: half the kickback), σ = 8.3 mV at tt (20 runs).
- Kickback: a bigger input pair kicks harder; the taps carry 2 pF and VIN 4 pF of MIM, and the
  converter wants a driver of ≤ ≈ 300 Ω (100 Ω source in the benches; 300 Ω through the protection).
- Code test: a slow ramp, 128 conversions over 0.2–1.0 V (≈ 0.08 LSB per conversion); the INL/DNL
  Monte Carlo rows use the servo loop of §8 (1/64 LSB). A code
  error is a code more than one off (a sparkle), or one off further from the nearest ideal
  transition than the transition budget (½ LSB); a transition moved within the budget shows in
  the INL row instead.
- The offset bench ramps up and down and averages the two flip points; their difference is reported as
  hysteresis. Converged (reltol 1e-4, steps ≤ 0.1 ns) it is about one ramp step, 0.05–2 mV: the 6–18 mV
  reported before issue 52 were the bench's numerics (reltol 1e-3, 0.4 ns steps), which also put single offsets
  up to 3.7 mV off. The independent check (tests/independent/test_flash_adc3.py: each threshold bisected after a
  low and after a high first decision, on the kit's draws) found it.

## 5. Kickback, and why the 4 pF on VIN stays

Each comparator's input pair couples its internal nodes to its gates: when CLK falls the tail node
and x1/x2 jump and kick both inputs. VIN carries seven comparators on its 4 pF behind the 100 Ω
source; each tap carries one on 2 pF behind the ladder. The kick on VIN (measured, tt, VIN = 0.6 V,
16 µm pair): −23 mV at the decision, gone in ≈ 1 ns; the taps sit +5…+11 mV high from the previous
reset edge (ladder τ ≈ 13 ns). The sum over the seven comparators depends on how many decide each
way, so it is a code-dependent, systematic shift: every transition moved down, worst −0.21 LSB at
k = 3 (servo, §8). The systematic part and the comparator offset share the ½ LSB INL budget
(37.5 mV): at 16 µm, 15.8 mV + 3 × 7 mV ≈ 37 mV — the Monte Carlo at tt reached 0.496 LSB in 20 runs
(Cpk 0.68).

The kick charge scales with the input pair's gate area, the offset as 1/√area: a trade-off, not a
free lever. Measured (tt, 100 Ω, servo, nominal; σ from 20-run offset Monte Carlo):

| input pair | C on VIN | systematic max \|INL\| | σ(offset) | sys + 3σ |
|---|---|---|---|---|
| 16 × 0.5 µm | 4 pF | 0.21 LSB (15.8 mV) | 7 mV | 37 mV |
| 16 × 0.5 µm | 2 pF | 0.30 LSB | 7 mV | 43.5 mV |
| 16 × 0.5 µm | 0 | 0.89 LSB | 7 mV | — |
| 16 × 0.5 µm, taps 0.5 pF | 2 pF | 0.42 LSB | 7 mV | — |
| 8 × 1 µm | 4 pF | 0.29 LSB | ≈ 7 mV | 43 mV |
| **8 × 0.5 µm** | **4 pF** | **0.13 LSB (10 mV)** | **8.3 mV** | **35 mV** |
| 8 × 0.5 µm | 2 pF | 0.19 LSB (13.9 mV) | 8.3 mV | 39 mV |
| 8 × 0.5 µm | 1 pF | 0.31 LSB | 8.3 mV | 48 mV |
| 4 × 0.5 µm | 4 pF | 0.08 LSB (5.8 mV) | 11.3 mV | 40 mV |
| 4 × 0.5 µm | 2 pF | 0.14 LSB (10.6 mV) | 11.3 mV | 45 mV |

Smaller tap capacitors make it worse (the taps then move more), and a longer gate at the same area
kicks as much (8 × 1 µm). The design now uses the 8 × 0.5 µm pair: the kick halves (−11 mV on VIN at
the decision, +5 mV on the taps) and the INL Monte Carlo at tt improves (worst 0.44 LSB, Cpk 0.95, 20
runs, against 0.50 LSB, Cpk 0.68). **The 4 pF on VIN cannot shrink with this comparator**: every
variant at 2 pF needs more than the 37.5 mV budget, so the bandwidth gain is only what the smaller
pair removes from the input (seven gates, ≈ 0.1–0.2 pF of 4.1 pF). Shrinking C_in needs a comparator
whose regeneration does not reach its gates — a preamplifier or an input-isolating stage per
comparator (rev B); the protection's own cost is then still R_S times whatever C_in remains
(docs/esd_in_1v8_hand_analysis.md §6).

## 6. Sine test, SNDR and ENOB

A full-scale sine (0.3–0.9 V) at 22.66 MHz, 29 cycles in 64 conversions (coherent, 29 and 64
coprime), after 2 settling conversions; SNDR from the FFT of the codes (numpy, rectangular window:
no leakage with coherent sampling), ENOB = (SNDR − 1.76 dB)/6.02 (`nazap.post.adc_sine`). The ideal
3-bit quantiser gives 19.6 dB, 2.97 bits on these samples (reported beside, `enob_ideal_bits`).
Limit: transitions anywhere inside the ½ LSB INL budget give ≥ 2.18 bits on these samples (worst
pattern: alternate ±½ LSB; uniform random ±½ LSB: 2.30 bits worst of 2000, 2.66 mean), so the row
holds at ≥ 2.18 bits (it held 2.1 bits, below the figure it comes from, until issue 21). Measured at the extreme corners: ENOB 2.86–3.00 bits, SNDR 19.0–19.8 dB
(tt: 3.00 bits, 19.8 dB). A ladder resistor 6× too long (INL 1.5 LSB) gives 1.66 bits by hand and fails
(`tests/blocks/test_esd_in_adc.py`).

## 7. Source resistance

The question a system designer asks: how large may the source resistance be before the converter
makes code errors? Three mechanisms, with R the source resistance and C_in the input capacitance
(4.05 pF bare, 4.7–4.8 pF with esd_in_1v8 on the schematic, 5.5–5.6 pF extracted; measured by the
sweep bench at each corner and view):

1. **Plain lag**: a ramp of slope s lags by s·R·C_in — a delay, not an error; the sweep removes it
   (the reference is the source through R·C_in, `nazap.post.rc_filtered`). A full-scale sine at
   fs/2 needs R ≤ 1/(2π · 67.5 MHz · C_in) ≈ 580 Ω bare (§3); with the protection R_S is in series
   (esd_in_1v8 hand analysis §6). That is the bandwidth row, not this one.
2. **Kickback's mean current**: each conversion dumps a charge on VIN; its mean over a period, times
   R, shifts the input. With 4 pF on VIN each kick is absorbed locally and the mean current is tiny:
   |INL| stays 0.04–0.30 LSB from 100 Ω to 300 kΩ (below).
3. **Leakage**: the protection's leakage in the input range, times R
   (esd_in_1v8 hand analysis §7): 3.3 nA worst over 63 corners → ½ LSB at 11 MΩ.

The sweep (`benches/adc_source_sweep.spice.j2`): one transient, a ramp segment per resistance
(100 Ω, 10 k, 30 k, 100 k, 300 kΩ; 64, 64, 64, 160, 320 conversions over 0.1–1.15 V, up and down in
turn so the input never jumps; the long segments because R·C_in reaches 1.7 µs), the source
resistance a bench element stepped at each segment's start. Each segment gets the code test of §4
(transitions at the midpoint of their bracketing samples). Row `r_src_max`: the largest resistance
up to which every segment is clean; limit ≥ 3 kΩ, ten times the 300 Ω a driver may have at full
bandwidth, so the converter can take a slow sensor directly.

| corner | 100 Ω | 10 kΩ | 30 kΩ | 100 kΩ | 300 kΩ | C_in | largest clean R |
|---|---|---|---|---|---|---|---|
| bare, ss −40 °C 1.62 V | 0.11 | 0.13 | 0.10 | 0.06 | 0.09 | 4.05 pF | ≥ 300 kΩ |
| bare, ff 125 °C 1.62 V | 0.20 | 0.12 | 0.20 | 0.11 | 0.17 | 4.05 pF | ≥ 300 kΩ |
| bare, ff 125 °C 1.98 V | 0.30 | 0.18 | 0.29 | 0.20 | 0.24 | 4.04 pF | ≥ 300 kΩ |
| protected, schematic, ss −40 °C 1.62 V | 0.17 | 0.14 | 0.14 | 0.06 | 0.09 | 4.81 pF | ≥ 300 kΩ |
| protected, schematic, ff 125 °C 1.62 V | 0.20 | 0.13 | 0.17 | 0.04 | 0.11 | 4.70 pF | ≥ 300 kΩ |
| protected, schematic, ff 125 °C 1.98 V | 0.23 | 0.16 | 0.21 | 0.12 | 0.19 | 4.68 pF | ≥ 300 kΩ |
| protected, extracted, ss −40 °C 1.62 V | 0.11 | 0.15 | 0.09 | 0.08 | 0.07 | 5.62 pF | ≥ 300 kΩ |
| protected, extracted, ff 125 °C 1.62 V | 0.20 | 0.10 | 0.16 | 0.06 | 0.10 | 5.51 pF | ≥ 300 kΩ |
| protected, extracted, ff 125 °C 1.98 V | 0.24 | 0.12 | 0.17 | 0.11 | 0.14 | 5.49 pF | ≥ 300 kΩ |

(largest |INL| in LSB per segment; no code error, no missing code, |DNL| ≤ 0.17 LSB in every
segment; the 64-conversion segments step 0.22 LSB, the midpoint rule halves that. A segment whose
filtered input does not span every transition ±½ LSB fails the run as a bench limit, never as the
ADC's figure: the first grid, ramps 0.15–1.05 V, stopped the extracted view at 100 kΩ that way.)
**No code error appears up to 300 kΩ, with or without the protection**: the sweep's top is a lower
bound. Beyond it the ramp would need segments of several R·C_in (≥ 7 µs at 1 MΩ) and the leakage
(mechanism 3) sets the limit near 11 MΩ at the worst corner. The leakage-worst corner costs nothing
measurable at these resistances: the protection's leakage in the range is ≤ 3.3 nA (1 mV at
300 kΩ). The rows can fail: a ladder resistor 6× too long fails every segment (r_src_max = 0), a
30 kΩ leak from PAD to VSS fails the protected sweep (largest clean source 100 Ω at ff/125 °C/1.98 V, against
300 kΩ without it; `tests/blocks/test_esd_in_adc.py`).

## 8. INL/DNL by the servo loop (Monte Carlo)

A ramp with 1/64 LSB per conversion over the 8 LSB range needs ≈ 500 conversions (≈ 100 s per run,
0.2 s per conversion on this machine); 40 runs at three corners would take 3.3 CPU-hours. The
servo-loop method of IEEE Std 1241 finds each transition level directly: for k = 1..7 in turn the
input starts at the ideal level (plus the previous transition's correction), is held for one period
(that decision sets the first step's sense), then moves once per period, in the reset phase, by +step
when the last code was below k and −step otherwise; the step decays 0.25 → 0.15 → 0.09 → 0.054 →
0.032 → 0.019 LSB and then stays at 1/64 LSB (the input resolution). The transition is the mean input
at the last two decisions (the dither's centre). Reach: 0.63 LSB either way from the previous
transition's correction, so a DNL beyond ½ LSB still shows; 64 conversions per run (≈ 18 s). Before
issue 52 the first step was decided on the previous transition's last code, always below k: it always
went up, and the servo reached only 0.126 LSB below its start, so a DNL below −0.126 LSB read −0.127
(the independent check found runs at tt reading INL 0.130 / DNL 0.127 LSB where the transitions,
bisected, give 0.193 / 0.211). The table below was measured before that fix; the datasheet holds the
current figures. Checked against the 128-conversion ramp at tt: every servo
transition lies between the two ramp samples that bracket it (0.083 LSB apart). The ramp's first
sample at or above a transition overstates the INL by up to one step; the servo does not. Near a
threshold the latch may keep its previous decision (the hysteresis of §4): the servo then dithers
across that band and measures its centre, the ramp its upper edge.

Measured (8 × 0.5 µm pair, 20 runs per corner, seed 7; `make all` runs 40):

| corner | INL mean / worst | INL Cpk | DNL mean / worst | DNL Cpk |
|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 0.257 / 0.441 LSB | 0.95 | 0.223 / 0.408 LSB | 1.02 |
| ss, −40 °C, 1.62 V | 0.182 / 0.277 LSB | 2.06 | 0.194 / 0.308 LSB | 1.66 |
| ff, 125 °C, 1.98 V | 0.258 / 0.359 LSB | 1.24 | 0.184 / 0.328 LSB | 1.77 |

(16 µm pair, same seeds: tt worst INL 0.496 LSB, Cpk 0.68.) The rows can fail: a ladder resistor 6×
too long fails `inl_mc` (`tests/blocks/test_esd_in_adc.py`). Typical has the least margin (Cpk
0.95 < 1.33): the systematic kickback shift (§5) is largest there; 40 runs may find a run over ½ LSB.
