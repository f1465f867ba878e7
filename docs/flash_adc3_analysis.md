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
  1 × 0.5 µm and a 16 × 0.5 µm input pair σ ≈ 6–7.5 mV.
- Kickback: a bigger input pair kicks harder; the taps carry 2 pF and VIN 4 pF of MIM, and the
  converter wants a driver of ≤ ≈ 300 Ω (100 Ω source in the benches; 300 Ω through the protection).
- Code test: a slow ramp, 128 conversions over 0.2–1.0 V (≈ 0.08 LSB per conversion). A code
  error is a code more than one off (a sparkle), or one off further from the nearest ideal
  transition than the transition budget (½ LSB); a transition moved within the budget shows in
  the INL row instead.
- The offset bench ramps up and down and averages the two flip points: near threshold the latch
  may not resolve within 10 ns and keeps the previous decision, a hysteresis of 6–18 mV (reported).
