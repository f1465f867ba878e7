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

## 5. After layout

Layout (`src/nazap/layout/cells/esd_in_1v8.py`): the primary pair DUP over DDN, R_S between the
pairs, the secondary pair on the right; every diode inside its own rings (pd2nw: n-well tap ring
and p-substrate guard ring; pw2nd: p-tap ring). A met2 ring over every ring, fed through via1 rows
along all four sides; met3 rails VDD (top) and VSS (bottom), 6 µm wide; PAD and CORE on met4 plates
over the junctions, with via1/via2/via3 arrays as large as the junction. Current density at 1.33 A:
≈ 33 mA per µm along a 40 µm ring side, ≈ 0.22 A per µm across a 6 µm met3 rail; the open PDK gives
no ESD-time metal limits, so these are to be checked against the foundry's.

Extracted capacitance: PAD 0.33–0.44 pF (schematic 0.27–0.38 pF): the met4/met3 plates over the
junctions add ≈ 60 fF. Bandwidth with protection 102–154 MHz extracted (≥ 67.5 MHz).

**Contacts are the resistance that matters, and the extracted view does not carry it.** Magic's
resistance extraction (the clamp's R+C flow) lumps each device terminal at one point: it put
≈ 200 Ω of contact and poly in series with each end of R_S (doubling it) and 10–23 Ω between a
diode's tap ring and its rail (one point of the ring through the ring's own diffusion), where the
whole ring conducts. The block is therefore extracted with C only (`EXTRACTION = "c"` in its
generator), and the contact resistance is estimated here from the Magic technology's figures
(p+ contact 585 Ω, n+ contact 185 Ω per cut; licon pitch 0.34 µm):

| path at 1.33 A | contacts | R | drop |
|---|---|---|---|
| DUP anode (p+ junction, full array 40 × 5 µm) | ≈ 1600 × 585 Ω | ≈ 0.4 Ω | ≈ 0.5 V |
| DUP cathode (n-well tap ring, 80 % of ≈ 94 µm) | ≈ 220 × 185 Ω | ≈ 0.8 Ω | ≈ 1.1 V |
| DDN anode (p-tap ring, 80 % of ≈ 94 µm) | ≈ 220 × 585 Ω | ≈ 2.7 Ω | ≈ 3.5 V |
| DDN cathode (n+ junction, full array) | ≈ 1600 × 185 Ω | ≈ 0.1 Ω | ≈ 0.15 V |

So V(PAD) at +1.33 A is ≈ 1.6 V above the simulated 3.3–4.4 V (≈ 6.0 V at the worst corner,
against the 6 V limit) and at −1.33 A ≈ −4.6 V (limit −6 V). CORE is not affected (the secondary
diodes carry mA). **Open:** the up path has no margin once contacts are counted. The fix is more
tap per junction: the diodes as fingers (e.g. 4 × 40 × 1.25 µm, each in its own ring) give ≈ 3.5×
the ring contacts for the same area, at ≈ +20 fF of perimeter capacitance; and a device model (or
distributed extraction) that carries the tap resistance into the benches.
