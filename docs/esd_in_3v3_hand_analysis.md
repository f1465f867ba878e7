# esd_in_3v3 — hand analysis

Protection of a 3.3 V analog input (pins PAD CORE VDD3 VSS) on the 3.3 V rail clamp `esd_clamp_3v3`,
drawn as `esd_in_1v8` (docs/esd_in_1v8_hand_analysis.md, whose §2–§5 give the diode choices, the model
layer's diode correction and the finger layout this block keeps). Measured: `nazap check esd_in_3v3`.

## 1. Limits

| node | limit | why |
|---|---|---|
| PAD | −7 V ≤ V ≤ 7 V during a 1.33 A, 400 ns stress | PAD touches only the 05v5 junctions and a poly resistor: breakdown 10.5–11.7 V typical, lower bounds 9–10.7 V (SkyWater's device documentation); 7 V = 0.78 × the lowest bound |
| CORE (the input stage's g5v0d10v5 gates) | −6.6 V ≤ V ≤ 6.6 V | the thick oxide's limit as the rail clamp's (docs/esd_clamp_3v3_hand_analysis.md §1: 2 × VDD, 0.57 × the oxide's 100 ns breakdown) |
| leakage at PAD, 0 … VDD3 | < 1 µA | the brief's failure criterion; PAD swept to the corner's own supply (2.97 / 3.3 / 3.63 V: a 3.3 V input does not stand above its rail) |

## 2. Diodes (rated for the 3.3 V swing)

The 05v5 junction diodes are rated for 5.5 V reverse, so the 1.8 V block's choices stand: up-diode
`pd2nw_05v5_lvt`, down-diode `pw2nd_05v5_nvt` (the plain `pw2nd_05v5`'s sidewall-charge jump stalls ngspice
at long perimeters, esd_in_1v8 §5), 400 µm² each as 25 fingers of 0.8 × 20 µm (1040 µm of perimeter; well
resistance, esd_in_1v8 §5), secondary pair 16 µm² each, R_S = 200 Ω of res_generic_po.

Positive stress: PAD → up-diode → VDD3 → esd_clamp_3v3 → VSS:
V(PAD) ≈ V_clamp(1.33 A) + V_diode(1.33 A) ≈ 3.4–4.2 V (clamp §6) + ≈ 0.9–1.1 V ≈ 4.3–5.3 V on the
schematic; the extraction adds the well and rail resistance, ≈ 1.4 V at 1.33 A in the 1.8 V block's
identical layout (esd_in_1v8 §5: 4.72–4.96 V extracted against 3.28–3.59 V) → ≈ 5.7–6.7 V expected
extracted, inside 7 V with little margin at the slow hot corner.
CORE: one small diode drop above VDD3 at (V(PAD) − V(CORE)) / R_S ≈ a few mA → V(CORE) ≈ V(VDD3) + 0.8 V.
Negative stress: VSS → down-diode → PAD: V(PAD) ≈ −1.1 V (schematic), ≈ −3.6 V extracted (esd_in_1v8 §5).

## 3. Series resistor and secondary pair

Without R_S CORE = PAD: ≈ 4.3–5.3 V on the schematic, under 6.6 V, but ≈ 6–6.7 V extracted. With R_S and
the secondary pair CORE stays ≈ 0.8 V above the rail, ≈ 1 V under PAD. They are kept (the cost is bandwidth, §6).

## 4. Pad capacitance (hand figure from the layout)

Junctions at 1.65 V (PAD at mid-supply: 1.65 V reverse on both primaries), scaled from the 1.8 V block's
measured 0.9 V figures (pd2nw_lvt ≈ 320 fF, pw2nd_nvt ≈ 350 fF at 400 µm² / 1040 µm) by
((1 + 0.9/φ)/(1 + 1.65/φ))^m ≈ 0.87 (φ ≈ 0.7 V, m ≈ 0.35): ≈ 280 + 305 fF; the secondary pair through
R_S ≈ 20–30 fF → **≈ 0.61 pF** (schematic, measured 0.614 pF at tt, 0.52–0.71 pF over 63 corners).
PAD wiring, traced in this block's GDS by `signoff/cap_terms.py` (the 1.8 V block's tool; the same drawn
geometry): lateral 561 fF, overlap 56 fF, substrate 15 fF = **632 fF** (fringe terms left out, a lower
estimate). Hand total **1.25 pF** at tt; extracted view **1.425 pF** at tt (1.33–1.52 pF over 63 corners):
the hand figure is 12 % below, as in esd_in_1v8 (8 %; there the extraction's wiring was 16 % above the
hand trace). Row `pad_cap`: ≤ 1.6 pF (the hand figure + 30 %, the fringe terms' allowance). The lever is
the one esd_in_1v8 §5 names: 0.56 pF of it is sidewall between each finger's PAD stack and its own ring straps.

## 5. Leakage

PAD swept 0 … VDD3: the junctions stay reverse-biased (or at 0 V) over the whole sweep. At 125 °C:
pd2nw_lvt ≈ 9 nA reverse at 1.8 V (esd_in_1v8 §2), pw2nd_nvt of the same order → ≈ 10–30 nA at 3.63 V,
two decades under 1 µA. The KCL check (row `leakage_kcl`) needs the model layer's diode rs correction
(`nazap.pdk.diode_rs_corrected`, esd_in_1v8 §4).

## 6. Bandwidth into a 3.3 V input stage

The stage (`design/esd_in_3v3/input_stage_3v3.spice`): the track phase of a 3.3 V sampler, a g5v0d10v5
transmission gate (nfet 10 µm, pfet 20 µm, L 0.5 µm) onto 2 pF (MIM 31 × 31 µm), biased at mid-supply.
Limit: a 10 MS/s, 8-bit sampler tracking for a quarter period (25 ns) must settle to ½ LSB:
ln(512) · τ ≤ 25 ns → τ ≤ 4.0 ns → **f−3dB ≥ 40 MHz** from a 100 Ω source.
Hand: τ ≈ (R_src + R_S + R_on) · C_hold + R_src · C_pad ≈ (100 + 200 + ≈ 250 Ω) · 2 pF + 100 Ω · 0.6 pF
≈ 1.16 ns → ≈ 137 MHz; without protection (100 + 250 Ω) · 2 pF = 0.7 ns → ≈ 230 MHz.
The switch's on-resistance is larger than estimated at mid-supply (both devices' V_GS − Vt ≈ 0.7–0.8 V with
the thick-oxide thresholds): measured 140 MHz bare, 103 MHz protected (tt, schematic); at the slow-cold-low
corner 56 MHz bare, **49.6 MHz protected (schematic), 46.5 MHz extracted** (R_S and PAD wiring), 16 % over the
40 MHz limit. The protection costs 11–26 % of the bandwidth (the stage's own switch dominates).

## 7. Planted faults

- Each primary diode removed (netlist, `faults.netlist.remove`): up-diode → `pad_pos` fails (PAD rises to
  the down-diode's breakdown), down-diode → `pad_neg` fails (`tests/blocks/test_esd_in_3v3.py`).
- DUP's junctions erased from the layout (`faults.layout.remove_diode`): LVS device count, and `pad_pos`
  on the faulted layout's extracted netlist.
- Rows argued: `core_*` fail with R_S removed only at the extracted view's margin (§3); `leakage` fails for
  an up-diode 3× larger swept over its rail (the 1.8 V block's fault), not reachable when the sweep ends at
  VDD3; `bandwidth_protected` fails for R_S ×4 (hand: (100 + 800 + 250) · 2 pF → 69 MHz → measured
  figures in the datasheet); `pad_cap` fails for a diode ×2.

## 8. Measured (63 corners, both views)

| row | schematic | extracted | limit |
|---|---|---|---|
| V(PAD) at +1.33 A | 4.40–5.09 V (fs/125 °C) | 5.87–6.60 V (fs/125 °C) | ≤ 7 V |
| V(CORE) at +1.33 A | 4.22–4.86 V | 4.41–5.07 V | ≤ 6.6 V |
| V(PAD) at −1.33 A | −1.18 … −1.00 V | −3.67 … −3.49 V | ≥ −7 V |
| V(CORE) at −1.33 A | −1.05 … −0.77 V | −1.31 … −1.04 V | ≥ −6.6 V |
| leakage, PAD 0 … VDD3 | ≤ 12.9 nA (tt/125 °C) | ≤ 12.9 nA | < 1 µA |
| KCL check | ≤ 7 aA | ≤ 3.7 pA | ≤ 1 nA |
| pad capacitance at 1.65 V | 0.52–0.71 pF | 1.33–1.52 pF | ≤ 1.6 pF |
| bandwidth, protected (extreme corners) | 49.6–120 MHz | 46.5–104 MHz | ≥ 40 MHz |

The pad-stress benches run the rail clamp's schematic on both views (as esd_in_1v8's). The extracted
V(PAD) at the slow hot corner, 6.60 V, is the row nearest its limit (0.4 V, 6 %): the well and rail
resistance of the finger layout (≈ 1.4 V at 1.33 A, esd_in_1v8 §5) on top of the 3.3 V clamp's 4.2 V.

## 9. Leakage, forward conduction and the pad stress's peak and plateau (issue 22 §2)

**Leakage.** The sweep already ran to the corner's own VDD3, but in 0.05 V steps from 0: at 2.97 V and 3.63 V it
stopped at 2.95 V and 3.60 V and missed PAD = VDD3, where the down-diode carries its full reverse current (9.54 nA
read at ff, 125 °C, 2.97 V; 12.85 nA at PAD = VDD3). `benches/pad_leakage.spice.j2` now sweeps 0 … VDD3 in equal
steps ending on VDD3: `leakage` ≤ **12.85 nA** (ff, 125 °C, both views). The input-range row reads a sweep of its own
over 0.3 … min(3.0 V, VDD3), ends included (12.85 nA at 2.97 V, where the range's top is the rail). Forward
conduction is the reported row `forward_current`: I(PAD) with PAD 0.18 V over VDD3, 449.8 nA at ff, 125 °C (the
same up-diode as esd_in_1v8's, docs/esd_in_1v8_hand_analysis.md §8).

**Pad stress.** As esd_in_1v8 §9: `pad_pos` is the peak over the pulse, `pad_pos_plateau` the highest V(PAD) over
46–406 ns (both ≤ 7 V), and each figure carries a time-step check (`*_step`, < 1 %: the transient again with the
print and maximum steps halved and reltol / 8). Short form (extreme_leakage and fs/125 °C): peak 4.67–5.09 V
schematic, 6.00–6.60 V extracted; plateau 4.46–5.05 V and 5.98–6.56 V; the largest change 0.12 % (the peak at
ss/−40 °C on the schematic, the one corner where this block shows the turn-on overshoot: 4.69 V against a 4.46 V
plateau), the others ≤ 0.01 %.

## 10. Independent checks (issue 22 §1)

`tests/independent/test_esd_in_3v3.py` (decks `tests/independent/decks/esd_in_3v3_*.spice`, the methods of
docs/esd_in_1v8_hand_analysis.md §10; the bandwidth by AC read in Python and a step's rise time into the input
stage) checks every row with a bench at typical and one extreme corner on both views: pad stress at fs/125 °C
(within 0.005 %), leakage at ff/125 °C/2.97 V (within 0.01 %, the extracted view's few-pA floor at typical), pad
capacitance at ss/−40 °C/2.97 V (identical), bandwidth at ss/−40 °C/2.97 V (within 0.07 %). Cost, one core: 4 CPU s
schematic, 32 CPU s extracted.
