# esd_in_1v8 — hand analysis

Protection of the analog input of `flash_adc3` (input range 0.3–0.9 V, 1.8 V domain).
Measured figures: `datasheets/esd_in_1v8.md`.

## 1. Limits

| node | limit | why |
|---|---|---|
| PAD | −6 V ≤ V ≤ 6 V during a 1.33 A, 400 ns stress | PAD touches only diode junctions and a poly resistor: the pd2nw / pw2nd junctions break down at ≈ 11–12 V (modelled); 2× margin |
| CORE (the comparators' gates) | −3.6 V ≤ V ≤ 3.6 V | the same 1.8 V gate oxide as the rail clamp's 3.6 V limit (docs/esd_clamp_1v8_hand_analysis.md §1) |
| leakage at PAD, 0…1.8 V | < 1 µA | the brief's failure criterion |

## 2. Primary diodes

Positive stress: PAD → up-diode (pd2nw) → VDD → rail clamp → VSS, so
V(PAD) ≈ V_clamp(1.33 A) + V_diode(1.33 A) ≈ 2.3–2.6 V + ≈ 1.1 V ≈ 3.4–3.7 V.
Negative stress: VSS → down-diode (pw2nd) → PAD, V(PAD) ≈ −1 V.
ESD diodes carry ≈ 15 mA per µm of perimeter for 100 ns-class pulses: 1.33 A needs ≈ 90 µm of
perimeter → 40 × 5 µm (area 200 µm², perimeter 90 µm) each.
Capacitance at 0.9 V: pd2nw 0.47 fF/µm² · 200 + 0.07 fF/µm · 90 ≈ 100 fF; pw2nd
0.78 fF/µm² · 200 ≈ 160 fF; ≈ 0.3 pF with the secondary pair (measured 0.29–0.35 pF).
Leakage at 125 °C: pw2nd 7 pA/µm² · 200 + 15 pA/µm · 90 ≈ 2.8 nA; pd2nw ≈ 4.3 nA → ≪ 1 µA.

## 3. Does a series resistor and a secondary pair pay?

Without them CORE = PAD ≈ 3.4–3.7 V at +1.33 A: at or over the 3.6 V oxide limit at the slow and
hot corners. With R_S = 200 Ω and a small secondary pair (4 × 2 µm each) CORE sits one diode
drop at a few mA above VDD: V(CORE) ≈ V(VDD) + 0.8 V ≈ 3.1–3.4 V, 0.2 V inside the limit;
the secondary diodes carry (V(PAD) − V(CORE)) / R_S ≈ 2 mA.

The cost is bandwidth and kickback: the ADC's 4 pF input capacitance behind 100 Ω (source) +
200 Ω (R_S) gives f−3dB ≈ 1/(2π · 300 Ω · 4.3 pF) ≈ 120 MHz ≥ 67.5 MHz (`docs/flash_adc3_analysis.md`
§3). R_S = 100 Ω would move CORE to ≈ 3.56 V at the hot corner: too close. So: yes, 200 Ω.

R_S is `res_generic_po` (≈ 48 Ω/sq, 1 × 4 µm): the high-resistance poly (`res_high_po_0p35`) has
≈ 1.6 kΩ of contact resistance alone, which would cut the bandwidth to ≈ 22 MHz.

## 4. A model artifact met on the way

The PDK's diode models carry a series resistance of ≈ 1e-10 Ω (600e-12 Ω·m² over the area).
Where a diode hangs on a resistor (the secondary pair behind R_S), the solver's rounding shows as
a spurious DC current of up to ≈ 10–100 µA that no device carries (Kirchhoff's law fails at the
node). The leakage bench therefore sums the diodes' own junction currents (`benches/pad_leakage.spice.j2`).
