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
perimeter; that set the first size, 40 × 5 µm (200 µm², 90 µm). After layout the size is set by
resistance instead (§5): each primary diode is 400 µm² drawn as 25 fingers of 0.8 × 20 µm (perimeter
1040 µm), every finger inside its own tap ring, because the current reaches the rails through the
well between junction and tap, and that path shortens and widens with every finger.
The down-diodes are `pw2nd_05v5_nvt` (n+ in native substrate), not `pw2nd_05v5`: see §5 for the
simulator fault that rules out a long-perimeter `pw2nd_05v5` here.
The up-diodes are `pd2nw_05v5_lvt`. The leakage row sweeps PAD to 1.8 V with VDD at 1.62 V too: PAD
then stands 0.18 V over the rail and the up-diode conducts forward. With `pd2nw_05v5` that current
grows with the sidewall (48 pA/µm saturation at 125 °C): 2.4 µA at 1040 µm (measured, all
sections, 125 °C, 1.62 V), over the 1 µA limit; `pd2nw_05v5_lvt` carries 0.42 µA there (same
geometry, measured) and 9 nA instead of 50 nA reverse at 1.8 V, for ≈ 0.08 V more forward drop
at 1.33 A (0.88 V against 0.80 V, 400 µm², 125 °C).
Capacitance at 0.9 V: pd2nw_lvt ≈ 320 fF; pw2nd_nvt ≈ 350 fF (measured, 400 µm², 1040 µm) →
≈ 0.6–0.8 pF with the secondary pair (measured 0.57–0.79 pF).
Leakage: ≤ 0.45 µA over all 63 corners (the over-rail case above), a few nA otherwise.

## 3. Does a series resistor and a secondary pair pay?

Without them CORE = PAD ≈ 3.4–3.7 V at +1.33 A: at or over the 3.6 V oxide limit at the slow and
hot corners. With R_S = 200 Ω and a small secondary pair (16 µm² each, 4 fingers of 0.8 × 5 µm) CORE sits one
diode drop at a few mA above VDD: V(CORE) ≈ V(VDD) + 0.8 V ≈ 3.1–3.4 V, 0.2 V inside the limit;
the secondary diodes carry (V(PAD) − V(CORE)) / R_S ≈ 2 mA.

The cost is bandwidth and kickback: the ADC's 4 pF input capacitance behind 100 Ω (source) +
200 Ω (R_S) gives f−3dB ≈ 1/(2π · 300 Ω · 4.3 pF) ≈ 120 MHz ≥ 67.5 MHz (`docs/flash_adc3_analysis.md`
§3). R_S = 100 Ω would move CORE to ≈ 3.56 V at the hot corner: too close. So: yes, 200 Ω.
Where the bandwidth goes, measured: §6.

R_S is `res_generic_po` (≈ 48 Ω/sq, 4 squares: 4 × 16 µm, wide so that each end holds ≈ 10 poly
contacts of 152 Ω instead of 1–2; the model carries no contact resistance): the high-resistance poly (`res_high_po_0p35`) has
≈ 1.6 kΩ of contact resistance alone, which would cut the bandwidth to ≈ 22 MHz.

## 4. A model artifact met on the way, corrected in the model layer

The PDK's diode models write the series resistance as `rs = {600*1e-12}` (pd2nw, pw2nd_nvt;
981e-12 for pw2nd): with the instance area in µm², ngspice's rs/area gives ≈ 1.5e-12 Ω for a
400 µm² junction, a 1e12 S conductance to an internal node (the intended figure, 600 Ω·µm², would
be 1.5 Ω; the scaling went the wrong way). Where a diode hangs on a resistor (the secondary pair
behind R_S) the solver's rounding on that node shows as a DC current of µA to ≈ 190 µA at the
source that no device carries (ff, 125 °C, VDD 1.62 V: I(Vpad) up to 194 µA, of random sign,
where the junctions sum to 0.45 µA): Kirchhoff's law fails.

The corner libraries now include a copy of the diode models with `rs = 0`
(`nazap.pdk.diode_rs_corrected`, named in each library's first line). With rs = 0 the internal node
goes; at 1.5e-12 Ω it carried no voltage (1.33 A × 1.5e-12 Ω = 2 pV), so no stress figure moves.
The physical series resistance (well between junction and tap) comes from the extraction (§5),
so the extracted view keeps it and the schematic view never had it.

Pad leakage is now read at the source, I(Vpad) (`benches/pad_leakage.spice.j2`); the bench also
sums the junction currents and reports the difference (row `leakage_kcl`, ≤ 1 nA; measured
≈ 3 aA). `tests/unit/test_diode_rs.py` plants the fault (the PDK's own diode file in the same
library): the KCL error is then > 1 µA, and < 1 pA with the correction.

**Leakage Monte Carlo, dropped.** The PDK varies no diode parameter in Monte Carlo: the diodes have
no mismatch (σ = 47 aA measured in the old row), and the global variation in the `mc` section only
multiplies cj and bv by `sw_func_*_cj`, whose `GAUSS(0, 0.025, 1)` term has a zero nominal and
never moves; js and jsw never vary. R_S carries no DC current of its own. A leakage Monte Carlo
therefore returns the corner figure in every run and cannot fail; the corners (63, both views)
carry the leakage row instead. The row that can fail is the corner row: swapping the up-diodes for
`pd2nw_05v5` (not lvt) gives 2.4 µA at ff/125 °C/1.62 V (§2) against the 1 µA limit
(`tests/blocks/test_esd_in_adc.py`, planted fault).

## 5. After layout

Layout (`src/nazap/layout/cells/esd_in_1v8.py`, floorplan in its docstring): 25 up-fingers over 25
down-fingers, R_S, then the secondary pair's 4 + 4 fingers beside the VDD/VSS pins. Each finger's
inner ring carries a met2 ring with via2 rows on all sides; met3 straps over the rings' long sides
join 12 µm met3 + met4 rails; PAD is a met5 plate on met4 strips over the junctions. Magic full DRC
0, KLayout 0, LVS match with sizes (netgen adds the fingers' areas and perimeters), 9105 µm².

**Extraction is R and C**, and its resistances are the reason for the size. Effective resistance of
the extracted network, 1 A shared by all fingers of a diode (`build/signoff/esd_in_1v8/*.pex.spice`):

| path | R | drop at 1.33 A |
|---|---|---|
| up-fingers' n-well terminals → VDD pin | 0.90 Ω | 1.19 V |
| PAD pin → up-fingers' p+ terminals | 0.25 Ω | 0.33 V |
| down-fingers' p-tap terminals → VSS pin | 1.77 Ω | 2.36 V |
| PAD pin → down-fingers' n+ terminals | 0.11 Ω | 0.15 V |

Most of it is the well between a junction and its tap ring (n-well 0.95 kΩ/sq, p-substrate
4.4 kΩ/sq in the Magic technology), which Magic reaches from one point per finger: ≈ 45 Ω per
side of a 20 µm finger for the n-well, about twice a distributed estimate (950 Ω/sq · ≈ 0.7 µm /
20 µm per side ≈ 33 Ω), so the figures are a little pessimistic and fall as 1/fingers. The first
layout (one 40 × 5 µm junction per diode, then 8 and 16 fingers) measured 2.8, 2.2 and 1.1 Ω on the
up path: V(PAD) 6.9 V with 8 fingers, 5.3 V with 16. A cross-check: the PDK's other ngspice library
(`libs.tech/ngspice`) gives the pw2nd model rs = 981 Ω·µm² (2.45 Ω at 400 µm²), which the combined
library the kit uses leaves at ≈ 0; the extracted 1.8 Ω is of that order. (An earlier version of this
section counted contact resistance only, ≈ 0.8 Ω per path, and extracted C only.)

Where the pins are matters: with VDD and VSS on the PAD side, the primary's 1.33 A ran the length of
a 6 µm rail past the secondary's taps and lifted CORE to 3.69 V; the supply pins now sit beside the
secondary, and the rails are 12 µm of met3 + met4.

Extracted, all 63 corners: V(PAD) 4.72–4.96 V at +1.33 A (limit 6 V), −3.49 to −3.67 V at −1.33 A
(−6 V); V(CORE) ≤ 3.44 V (3.6 V) and ≥ −1.31 V. Schematic: 3.28–3.59 V and −1.00 to −1.18 V;
V(CORE) ≤ 3.24 V.

**A simulator fault decided the down-diode.** With `pw2nd_05v5` at ≥ 340 µm of perimeter, the
negative pad stress stopped at ≈ 50 ps ("Timestep too small", PAD at −0.1 V) at some corners and
first-step sizes, on both views. The model's sidewall junction (php = 0.2 V, fc = 0.5) switches to
its linear continuation at 0.1 V forward, and ngspice 45's charge there is not continuous: a 1040 µm
sidewall ramped through 0.1 V at 0.2 V/µs gives a 80 µA spike (gear) or ±30 µA ringing (trap) on
an 8.6 nA displacement current, while the small-signal capacitance is smooth (43 fF on both sides).
The jump grows with perimeter, and Newton cannot cross it at small steps. `pw2nd_05v5_nvt` (php
1.0) shows no jump, breaks down at 12.2 V (pw2nd 11.3 V), has less capacitance (346 vs 416 fF at
0.9 V reverse, 400 µm²) and similar leakage, at ≈ 0.2 V more forward drop at 1.33 A.

**Capacitance, verified.** The first R+C extraction gave 1.88–2.02 pF at PAD (schematic
0.57–0.79 pF). The suspicion that Magic counts metal over the junctions twice was checked and is
false (a lone finger extracts 4.8–5.3 fF of li/met1 to its ring, no junction copy). The real double
count was in `extresist`: it adds every coupling capacitor of a net it splits to that net's own
capacitance and spreads it over the new nodes as capacitance to the substrate, while ext2spice still
writes the coupling capacitor (PAD's rnode capacitance summed to 441.7 fF, exactly its coupling of
441.7 fF to VDD and CORE). `src/nazap/pex_caps.py` removes that copy for every net where the two
agree (and reports the removed capacitance in the sign-off report); the R+C netlist's PAD wiring is
then 312.8 fF to VSS and 441.6 fF to VDD, the same as a C-only extraction (tested in
`tests/unit/test_pex_caps.py`).

Hand figure from the layout (`signoff/cap_terms.py`: the PAD net traced in the GDS, coefficients of
the PDK's technology file, nearest-neighbour sidewall coupling, overlap with shielding, area to the
substrate; fringe terms left out):

| term | fF |
|---|---|
| lateral: the finger stacks (li, met1–met3, 0.34–0.49 µm) against the ring bands and met3 straps | 561 |
| met5/met4 plate over the VDD/VSS straps | 56 |
| to the substrate | 15 |
| wiring, hand | **632** |
| wiring, extraction (corrected) | 754 |
| junctions at 0.9 V (model, schematic) | 681 |
| CORE side through R_S (secondary junctions, CORE wiring) | 57 |
| PAD total, hand | **1.37 pF** |
| PAD total, extracted view, tt | **1.49 pF** (range 1.42–1.55 pF over the extreme corners) |

The hand total is 8 % below the extraction (wiring 16 % below, the fringe terms left out), within
the 15 % asked. The figure the datasheet now states is the corrected extraction. Where the
capacitance sits says how to lower it: 0.56 pF is sidewall between each finger's PAD stack and its
own ring straps, a cost of the finger layout that lowered the well resistance (§5); wider gaps
between the stack and the straps, or fewer metal levels on the stack, are the lever for a rev B.

**Run time.** The extracted supply networks hold ≈ 3600 resistors; the ADC code test on this view
takes 280–400 s per corner (60–110 s on the schematic). Magic's `extresist threshold` shrinks the
network but changed V(PAD) by 1 V and disconnected CORE in a trial, so it is not used.

## 6. Where the input bandwidth goes (with and without the protection)

`benches/input_bandwidth.spice.j2` measures, besides the −3 dB frequency, each part of the input
network at 1 MHz (where every branch is a capacitance): the ADC's input C_adc (current in a 0 V
sense source), and on two more copies of the protection C_pad (PAD side, CORE held), C_core (CORE
side, PAD held) and R_S (1/Re Y). The Elmore time constant

τ = R_src·C_pad + (R_src + R_S)·C_core + R_src·C_adc + R_S·C_adc

splits the bandwidth into shares; 1/(2πτ) agrees with the simulated −3 dB frequency within −3 %
(schematic) and −5 % (extracted) (row `bw_split_check`, ±15 %: a capacitance left out of the split
fails it).

| | tt, schematic | extreme corners, schematic | tt, extracted |
|---|---|---|---|
| f−3dB without protection (R_src = 100 Ω) | 393 MHz (389 MHz with the 16 µm pair) | 351–444 MHz | — |
| f−3dB with protection | 129.5 MHz | 105–158 MHz | 94.9 MHz (79–113 MHz) |
| C_adc / C_pad / C_core / R_S | 4.05 pF / 0.65 pF / 27 fF / 195.5 Ω | | 4.05 pF / 1.41 pF / 84 fF / 295 Ω |
| share R_src·C_pad (protection junctions + PAD wiring) | 5.2 % | 4.2–6.3 % | 7.9 % |
| share (R_src + R_S)·C_core (secondary pair) | 0.6 % | 0.6–0.7 % | 1.9 % |
| share R_S·C_adc (the series resistor charging the ADC) | 62.3 % | 58.7–66.0 % | 67.4 % |
| share R_src·C_adc (the ADC's own, as without protection) | 31.9 % | 29.3–34.4 % | 22.8 % |

**The protection costs about two thirds of the bandwidth, and almost all of that is R_S charging
the ADC's own 4 pF**, not the protection's junctions (≈ 5 % on the schematic, 10 % extracted). On the extracted view R_S itself is 295 Ω, not
195.5 Ω: the extraction adds ≈ 100 Ω of contacts and wiring at its ends, which costs more bandwidth
(129.5 → 94.9 MHz at tt) than the extracted PAD capacitance (0.65 → 1.41 pF); worth a look in the
next layout (more contacts, shorter straps). R_S is set by the
CORE clamp voltage (§3), the 4 pF by the comparators' kickback (docs/flash_adc3_analysis.md §5:
it cannot shrink with this comparator; the smaller input pair of issue 15 halved the kick and trimmed
C_adc slightly). The lever for a rev B is therefore the ADC's input capacitance, which the protection
multiplies by (R_src + R_S)/R_src = 3. Row `bandwidth_cost` (share of τ not in R_src·C_adc) holds at
≤ 80 %: 1 − 67.5 MHz / 351 MHz (the bare bandwidth at the slow corner) = 80.8 % is the most the
67.5 MHz limit allows. (A first draft of this row asked ≤ 75 % "for margin"; the extracted view
measures 76–78 %, so the margin to the bound is 2–4 points, stated here rather than hidden.)
Doubling R_S (R_S·C_adc alone ≈ 80 % of τ) fails it.

## 7. Where the leakage starts to cost the ADC

A source resistance R turns the protection's leakage I into an input error I·R. With PAD inside the
ADC's range (0.3–0.9 V) both primary diodes are reverse-biased: the bench reads at most 3.3 nA over
all 63 corners (ff, 125 °C; row `leakage_in_range`), so the error reaches ½ LSB (37.5 mV) only at
R = 11 MΩ (row `r_src_leak_limit`, ≥ 300 kΩ so that leakage never sets the limit the sweep
measures). The 0.45 µA of the leakage row flows only with PAD 0.18 V over a 1.62 V rail, outside
the range. The source-resistance sweep (docs/flash_adc3_analysis.md §7) finds no code error up to
300 kΩ at the leakage-worst corners (ff, 125 °C, 1.62 and 1.98 V) and slow-cold, on both views,
with the protection as without: at those resistances leakage costs ≤ 1 mV, and the kickback's mean
current (absorbed by the 4 pF) is the larger term. A 30 kΩ leak from PAD to VSS (a damaged junction,
planted in `tests/blocks/test_esd_in_adc.py`) fails both rows.

## 8. Leakage between the rails, and forward conduction as a figure of its own (issue 22 §2.1)

The leakage row used to sweep PAD to a fixed 1.8 V whatever the supply. At VDD = 1.62 V that put PAD 0.18 V over
the rail: its 449.8 nA maximum (ff, 125 °C) was the up-diode conducting forward, not leakage (§2, §7 above); at
VDD = 1.98 V the sweep stopped 0.18 V short of the rail, so PAD = VDD was never tested there.

**Definition now** (`benches/pad_leakage.spice.j2`): PAD swept 0 … VDD at each supply corner (the sweep ends on the
corner's own VDD, in equal steps of ≤ 50 mV, so PAD = VDD is a point of the sweep); the row `leakage` is the largest
|I(PAD)| over it, read at the source. Between the rails both primaries are reverse-biased or at 0 V, and the current
is largest at an end: at PAD = 0 the up-diode carries its reverse current (9.5 nA at ff, 125 °C), at PAD = VDD the
down-diode (12.85 nA). Worst over the 6 corners of the short form, both views: **12.85 nA** (ff, 125 °C, at 1.62 and at
1.98 V alike: the reverse current is saturated), 0.73 pA at tt (2.2 pA on the extracted view, where the figure sits
on a floating-point floor of a few pA: the junctions carry 0.78 pA).

**Forward conduction** is the row `forward_current` (reported, no limit): I(PAD) with PAD 0.18 V over VDD (a signal
that overshoots its rail by that much), 449.8 nA at ff, 125 °C (every supply), 18 pA at tt. The input-range rows
read a sweep of their own over 0.3 … 0.9 V with both ends included (3.34 nA at ff, 125 °C; `r_src_leak_limit`
11.2 MΩ, unchanged); `leakage_kcl` now holds over the three analyses (sweep, range, forward point): ≤ 3.3 aA on
the schematic, ≤ 1.5 pA extracted.

The planted fault of §4 (the up-diode drawn 3× larger) was caught by the old definition only through forward
conduction: it now gives `leakage` 27.7 nA (passes) and `forward_current` 1.29 µA (reported). A fault the new row
catches: a 1.5 MΩ leak from PAD to VSS gives 1.09 µA at ff, 125 °C, 1.62 V (and fails `leakage_kcl`, since the
resistor's current is no junction's). The planted fault in CI is now the up-diode drawn with its terminals swapped
(`tests/blocks/test_esd_in_adc.py::test_reversed_up_diode_fails_leakage`): forward-biased by VDD − PAD over the
sweep, far over 1 µA at ff, 125 °C, 1.62 V, against nA as designed.

## 9. Pad stress: the turn-on overshoot, the clamped plateau and their time-step convergence (issue 22 §2.2)

On the schematic V(PAD) peaks ≈ 0.3 ns into the +1.33 A pulse, while ≈ 70 mA flows: the 1 pF pad load and the
floating rail charge before the rail clamp's FET conducts (tt: 3.50 V peak against a 3.325 V plateau; ss/−40 °C
3.71 V; ff/125 °C no overshoot, the peak is the end of the 6 ns rise). On the extracted view the well resistance
dominates and the peak is the end of the rise, 0.2 % over the plateau.

**Two rows.** `pad_pos` is the peak over the pulse (limit 6 V, unchanged); `pad_pos_plateau` the highest V(PAD) over
46–406 ns, the flat top once the turn-on has passed (the same 6 V: the plateau is the quasi-static clamped voltage
a TLP would read). Short-form corners, schematic / extracted: peak 3.33–3.71 V / 4.84–4.85 V, plateau 3.32–3.33 V /
4.83–4.84 V.

**What sets the peak's accuracy.** At 0.3 ns ngspice's steps are a few ps, set by its truncation-error control
(reltol), not by the maximum step: halving the maximum step alone (1 → 0.5 ns, print step 0.1 → 0.05 ns) moved the
tt peak by 0.005 % (3.4878 → 3.4876 V), a change that says nothing. reltol does move it: 3.383 V at 1e-3, 3.488 V at
1e-4 (the bench's setting), 3.502 V at 1e-5, 3.5049 V at 1e-6 (unchanged at 2.5 ps maximum step and trapezoidal
integration: converged). The 3.36 V the issue quotes for a 0.5 ns step was not reproduced here (3.4876 V at 0.5 ns);
it matches the reltol 1e-3 figure. So the bench's convergence check halves every step: its second transient halves
the print and maximum steps (the flat top, where the maximum step rules) and divides reltol by 8 (gear-2's local
error grows as h³, so that halves the error-limited steps of the turn-on), and reports the finer run's figures with
the change between the two runs (`*_step` rows, < 1 %, unit %).

| change when the step halves (max over the short form's corners) | schematic | extracted |
|---|---|---|
| `pad_pos_step` (the peak) | 0.41 % (ll), 0.40 % (tt), 0.38 % (ss/−40 °C) | 0.03 % |
| `pad_pos_plateau_step` | 0 (below meas's 7 digits, < 1e-4 %) | 0 |
| `core_pos_step`, `pad_neg_step`, `core_neg_step` | ≤ 0.01 % | ≤ 0.02 % |

The peak converges within 1 % at the affordable step (the finer run's 3.5017 V at tt is 0.09 % under the converged
3.5049 V), so both rows are held to the limit. Cost: the two transients take 0.6 s (schematic) and 3–4 s
(extracted) per run.

## 10. Independent checks (issue 22 §1)

`tests/independent/test_esd_in_1v8.py` re-measures every row with a bench by plain ngspice decks of its own
(`tests/independent/decks/esd_in_1v8_*.spice`) on both views and compares with the kit's figure for the same row,
corner and view. Methods: the pad stress by a 50 Ω TLP (two shots, V interpolated at 1.33 A, window 70–90 %) for
the plateau and by the row's current through a trapezoidal 20 ps turn-on for the peak; the step rows by the kit's
figure against the converged one (its error must not exceed the change it reports); the leakage rows by operating
points of seven copies held at chosen voltages, the end of a slow transient and KCL at the pins; the capacitance
by AC at 100 kHz and a ±1 V/µs triangle (C = ΔI / 2 dV/dt, identical to 6 digits); the bandwidth rows by AC read in
Python, a step's rise time and first moment, and triangles for C_pad, C_core and R_S (the bare step's moment for
C_adc); the ADC code rows by a windowed staircase (levels settled before each decision, transitions bracketed to
±0.0375 LSB) with the kit's 128-sample read-out predicted from the brackets; the source-resistance rows by the
settled decision offset behind R (the comparators' kicks do not recover within a period when R C_in ≫ T: ≈ −24 mV
at 0.375 V, −16 mV at 0.825 V for 30–300 kΩ, extrapolated from 5 periods), added to the 100 Ω transitions.

Agreement (typical and the argued extreme corner, both views): pad stress within 0.06 %; leakage, forward current
and the range rows within 0.01 % on the schematic and where the current is nA (extracted at typical: the kit's
2.2 pA and this file's 0.7 pA are the extracted view's floor); pad capacitance identical; bandwidths within 0.1 %,
shares within 0.8 % of their value, the Elmore check within 0.8 points (this file's C_adc, from the step's moment,
is 1 % above the kit's 1 MHz figure); codes equal, INL 0.165 and DNL 0.075 LSB inside the predicted ranges
0.140–0.235 and 0.065–0.168 LSB (the kit's ramp reads transitions on a 0.083 LSB grid); `inl_at_30k` 0.208 against
0.131 (tolerance 0.18: the kit's 30 kΩ segment has 0.22 LSB steps), `inl_at_100k` 0.122 against 0.140 (tolerance
0.11), `r_src_max` 300 kΩ on both sides. Cost, one core, the kit's figures cached by CI's short form: 37 CPU s
schematic, 95 CPU s extracted (the ADC deck 27 / 43 s of it), 132 CPU s for the file (up to ≈ 160 s on a loaded machine).
