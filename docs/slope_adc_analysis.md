# slope_adc — hand analysis (issue 17, single-slope part)

8-bit single-slope ADC on SKY130 1.8 V devices, the second neighbour behind `esd_in_1v8`. Circuit:
`design/slope_adc/slope_adc.spice`; spec: `specs/slope_adc.yaml`; benches: `benches/slope_code_test.spice.j2`,
`benches/slope_mc.spice.j2`, `benches/slope_rsrc.spice.j2`; read-out: `src/nazap/slope.py`, `src/nazap/post.py`.
The figures in brackets were measured after the analysis (schematic view, `nazap check slope_adc`).

## 1. Architecture, timing, what is in the block

| part | choice | where |
|---|---|---|
| ramp | 0.5 µA unit pfet source (w=1 l=8) with a self-cascode (w=4 l=1, same gate) into 2 × MIM 38.46 × 38.46 µm ≈ 6.0 pF | block |
| reset | nfet 0.42/0.15 from the ramp to VREFN, RST high | block |
| comparator | continuous-time, two stages: low-Vt pfet pair (4/1, bulk on the tail), 10 µA tail, low-Vt nfet mirror load (6/1), common-source 2nd stage (5 µA), two inverters | block |
| counter | 8 bit at 50 MHz: whole clock periods from RST's fall to CMP's rise, saturating at 0 and 255 | bench post-processing (`nazap.slope.frame_counts`, `codes`) |
| input | held: the source holds VIN for the whole conversion; no sample-and-hold | bench |
| bias | 1 µA sunk from IBIAS (the chip's reference), VREFN = 0.25 V | bench (ideal sources) |

No ideal element is inside the block; the bench's sources, the clock and the counter are measurement.
The counter is in post-processing because its behaviour is exact (a synchronous 8-bit counter clocked at
50 MHz counts floor(Δt / 20 ns)); the post-processing keeps the real-valued count Δt / 20 ns as well, so
transitions, INL and DNL come from crossing times instead of a code-density test of 256 × k conversions.

Frame 10 µs (100 kS/s, the brief's minimum; the published SKY130 single-slope runs at 16 kS/s):
reset 1 µs (the ramp's reset settles in ~20 ns: R_on ≈ 3.4 kΩ × 6 pF), ramp window 256 × 20 ns = 5.12 µs,
3.9 µs left for a slow ramp (gain error, §2). Conversion time = 1 µs + 256 × 20 ns × (1 + gain error)
≤ 6.9 µs at +15 % [5.5–6.8 µs over 63 corners] against the 10 µs limit.

Input range 0.25–0.75 V (VREFN to VREFN + 0.5 V), LSB = 0.5 V / 256 = 1.953 mV; design slope
S = LSB / 20 ns = 97.7 mV/µs. The range is set by the comparator's common-mode range (§4): a first
design with 0.2–0.8 V reached INL 0.9 LSB at fs/125 °C and ss/−40 °C (pair out of saturation at the
bottom, tail out of saturation at the top at 1.62 V).

## 2. Ramp: slope, linearity, gain error, ramp-current mismatch

C = 2 × 2.0 fF/µm² × (38.46 + 0.15)² ≈ 5.96 pF; I_ramp = C·S ≈ 0.58 µA (0.5 µA unit, raised by the
output's larger V_SD than the reference's; C was set so that the gain error is ≈ 0 at tt [−0.4 %]).

Linearity. The ramp's slope changes with its output conductance: ΔI/I = g_out·ΔV/I over the 0.5 V
swing. Without cascode (l=8 alone) the simulated bow was 1 LSB INL; the self-cascode (a w=4 l=1 device
on the same gate, in saturation while V_SD(total) > ~0.35 V, i.e. ramp ≤ 1.2 V at 1.62 V) raises the
output resistance by its gain (~20×): predicted ≤ 0.05 LSB [ramp-only INL 0.05 count, ramp-step DNL
≤ 0.03 LSB over the corners]. The comparator's gate loads the ramp: the ramp-side pfet's gate
capacitance (4 × 1 µm, ≈ 25 fF) is bootstrapped by its source while it conducts (bulk on the tail, so
the follower gain is ≈ 1); it changes only after the crossing, and the ramp slows by ~1 % there
(harmless: the count has stopped). A 16/2 pair with the bulk at VDD loaded the ramp by 3.5 % before
the crossing and bowed the INL to 0.7 LSB.

Charge injection at the reset's release: C_gate ≈ 0.42 × 0.15 µm × 8.5 fF/µm² ≈ 0.54 fF, channel
charge ≈ 0.54 fF × (1.8 − 0.25 − 0.5) V ≈ 0.57 fC, half into 6 pF: 0.05 mV = 0.02 LSB, the same for
every conversion (an offset). The reset level itself sits I_ramp × R_on ≈ 0.58 µA × 3.4 kΩ ≈ 2 mV
above VREFN during reset (measured 1.7 mV): an offset of ≈ +0.9 LSB.

Gain error. gain ∝ C / I_ramp: the MIM moves ±12 % at hh/ll, the current ±3–4 % over process and
temperature (mirror V_SD and V_T) → ±15 % limit [−12.3 % … +12.4 % over 63 corners]. At +12 % the
top 12 % of inputs read 255 (the 8-bit counter saturates; the conversion still fits the frame); a
system trims IBIAS (the gain ∝ IBIAS / C) — not part of this block.

Ramp-current mismatch: XMR (1/8) against XMB0 (2/8), A_VT(pfet) ≈ 5.9 mV·µm:
σ(ΔV_T) = 5.9 × √(1/8 + 1/16) ≈ 2.6 mV; g_m/I ≈ 2/V_ov ≈ 2/0.3 V → σ(ΔI/I) ≈ 1.7 %. Row
`ramp_gain_mc` (slope against the design slope): limits ±15 % (the gain-error budget) [σ 0.95–1.3 %,
worst −4.2 … +5.6 % with the corner's mean].

## 3. Comparator: delay, offset, Monte Carlo

Threshold θ = ramp at CMP's edge − VIN = V_os + S·t_d. With the ramp at 97.7 mV/µs the overdrive
grows 0.1 mV per ns; the two stages (A ≈ 30 × 30) need ~1 mV at the second stage's input to swing, so
t_d ≈ 20–30 ns → S·t_d ≈ 2–3 mV ≈ 1–1.5 LSB, the same for every input as long as the gain-bandwidth does
not change with common mode (§4). Offset error = reset drop (+0.9 LSB) + S·t_d/LSB (+1–1.5 LSB)
− charge injection (≈ 0): limits −1 … +2.5 LSB without mismatch [0.6–1.4 LSB over 63 corners, the
fs/125 °C/low corner lowest at 0.0 LSB].

Mismatch: pair 4 × 1 µm low-Vt pfet, A_VT ≈ 6 mV·µm → σ(ΔV_T) ≈ 6 × √2 / 2 ≈ 4.2 mV; loads 6 × 1 µm
low-Vt nfet, A_VT ≈ 3.4 mV·µm → 2 mV, referred to the input by g_m,n / g_m,p ≈ 1–1.5; second stage
M5 against M3 divided by the first stage's gain: ≈ 0.2 mV. Sum ≈ 5–7 mV σ [measured 7.4–8.2 mV σ,
mean +2 … +5 mV]. Row `threshold_mc`: −30 … +40 mV (mean ± 4.5 σ).

Why not a larger pair: 16 × 1 µm gave σ 4.5 mV but INL 1.9 LSB at fs/125 °C (lower V_SG, pair out of
saturation at the bottom of the range); 8 × 2 µm gave σ 4.3 mV but 140 ns of delay and INL up to
3.4 LSB. An offset is one number per chip (it shifts all codes, calibrated by a conversion of VREFN);
INL is not calibratable. So the small pair stays and the offset's spread is the price: at −30 mV the
top 15 codes saturate, at +40 mV the bottom 20 codes read 0.

## 4. Common-mode range and the INL budget

Bottom: the pair stays saturated while V_SD(M1) = VIN + V_SG − V_GS(M3) ≥ V_dsat. At 125 °C the low-Vt
pair's V_SG falls to ≈ 0.3–0.45 V while V_GS of the mirror stays ≈ 0.35–0.45 V: at VIN = 0.2 V the
static trip point moved 2.4–3.8 mV (simulated DC sweep, ff/fs 125 °C). A wide, low-Vt load (6/1) and
the range starting at 0.25 V keep it ≤ 1.3 mV.
Top: the tail needs V_SD ≥ V_dsat: VDD − VIN − V_SG ≥ V_dsat. At 1.62 V, −40 °C, V_SG ≈ 0.6 V: with
the tail biased from the 1 µA reference (w/l = 2.5, V_dsat ≈ 0.45 V) the top was 0.55 V. The tail is
therefore biased from its own wide diode (w/l = 4 at 2 µA, tail w/l = 20 at 10 µA, V_dsat ≈ 0.15 V):
top ≈ 1.62 − 0.6 − 0.2 = 0.8 V.
INL budget (endpoint line, codes 1–254): static trip variation over the range ≤ 1.3 mV ≈ 0.65 LSB at
the hot corners, dynamic (t_d variation) ≈ 0.1 LSB, ramp ≤ 0.05 LSB → ≤ 0.8 LSB; limit 1 LSB (the
brief's INL figure for the pipeline neighbour) [max 0.74 LSB at fs/125 °C/1.98 V, 0.14 LSB at tt].
DNL: a code's width is the ramp's rise in one clock period plus the change of θ over one LSB of input;
both are smooth (§2) → DNL ≈ 0.03 LSB over the range; limit 0.5 LSB.

First codes (found by the independent check, issue 52). θ is not the same for every input: an input within
about 2 LSB of the ramp's reset level (VREFN) leaves the comparator near its trip point when the ramp starts,
not saturated, so it decides sooner, and the delay term S·t_d (≈ 1 count) builds up over the first ≈ 2 LSB of
input. Inputs just above the point where CMP stops starting high already count 1.3–1.4; the count then rises
by less than one per LSB until the delay has grown to its full value. Code 1 is 0.32–0.35 LSB wide at tt/27 °C
and ss/27 °C/1.62 V, code 2 ≈ 0.75: |DNL| 0.66–0.70 LSB, past the 0.5 LSB limit [at 49 of the 63 corners, up to 0.72 LSB at sf/125 °C/1.98 V;
0.18–0.40 LSB at ff/125 °C/1.98 V and fs/125 °C].
The same step moves INL at the first codes' centres by up to 0.75 LSB (ss/27 °C/1.62 V), within the 1 LSB
limit; and at the sf corners inputs 0.7 LSB above VREFN read 0 where the offset- and gain-corrected line says 2:
two code errors. The 17-level linearity set (levels 16 codes
apart) did not sample it, so the code test reported DNL ≈ 0.01–0.06 LSB: the bench now converts a second, dense
set of inputs every 0.1 LSB from 1.5 LSB below VREFN to 4 LSB above it (§5). Rows `dnl` and `code_errors` fail
there, listed as `slope-adc-first-codes` in docs/unmet.yaml. The remedy is in the design: start every conversion with the
comparator saturated (the ramp reset a few LSB below VREFN, the count started where the ramp passes VREFN, or
the comparator's first stage reset to a fixed side before the ramp), so the delay term is the same for every
code.

## 5. Measurement (benches and post-processing)

`slope_code_test`: 19 conversions in one transient: code 0's centre, 17 levels evenly from code 1 to
code 254 (the linearity set), code 255's centre, then the first codes' set (56 inputs every 0.1 LSB from 1.5 LSB
below VREFN: code 1's lower edge lies 1 − offset LSB above VREFN, and the offset's limits are −1 … +2.5 LSB);
each held for its 10 µs frame (the input moves during the reset). Per conversion: count = (CMP edge − RST fall) / 20 ns; code = floor(count), 0
when CMP is already high at the ramp start, 255 without an edge. Offset = best-fit count at VREFN;
gain error = best-fit slope − 1; INL against the endpoint line; DNL from the transitions (monotone
cubic interpolation of input against count at every integer count) and from the ramp's clock-period
steps, the larger; and from the first codes' set: each code's lower transition between the two neighbouring
inputs whose codes straddle it (linear in count, halfway where the lower one starts with CMP high), the
widths of the codes whose two edges lie in the set, INL of its inputs at the centres of code 1 and up against the
linearity set's endpoint line; missing codes = code widths ≤ 0. A code error is a conversion whose code differs
by more than one from the code of the offset- and gain-corrected line (both saturating at 0 and 255),
end codes included. Cost ≈ 4 CPU-s per corner (75 frames).

`slope_mc`: one conversion at 0.5 V per Monte Carlo sample (`setseed` + `mc_source`, per-instance
mismatch sections): threshold θ and the ramp's slope between 0.3 and 0.45 V. ≈ 0.1 CPU-s per sample.

## 6. Behind the protection: leakage through the source resistance

The converter holds its input for the whole conversion (no sample-and-hold), so the protection's
leakage I_L flows through R_S for the whole conversion and shifts the input by I_L·R_S. A code error
(an input at a code centre changes code) needs |ΔV| ≥ 0.5 LSB = 0.98 mV.

I_L at the leakage-worst corner (ff, 125 °C, 1.98 V) from the model: the net pad current of
esd_in_1v8 (DUP pd2nw 400 µm² against DDN pw2nd 400 µm² plus the secondary pair) is ≈ 3.2 nA at
0.27–0.73 V (its sign pulls the pad down; nearly independent of VIN because both junctions' reverse
currents saturate). Predicted largest R_S: 0.98 mV / 3.2 nA ≈ 300 kΩ.
[Measured at ff/125 °C/1.98 V: error 0.16 LSB at 100 kΩ, 0.32 LSB at 200 kΩ, 0.81 LSB at 500 kΩ,
1.64 LSB at 1 MΩ; 0.5 LSB reached at 282 kΩ (schematic protection) and 275 kΩ (extracted R+C
protection); largest swept R_S with no code error: 200 kΩ on both views.] Limit: ≥ 100 kΩ, a factor 3
under the prediction for the diodes' leakage spread, which the model does not vary (corners move only
the junction capacitance). Without the protection the input leaks only through the comparator's gate
(pA): the source resistance is limited by settling, not by leakage.

The bench (`slope_rsrc`) puts one copy of source → R_S → esd_in_1v8 → ADC per resistance and input
level in one transient, starting from the operating point (the input is settled with its leakage
before the conversion), and compares each count with the R_S = 1 Ω copy at the same input. The
extracted view uses one level (the error does not depend on it, above) and `.option klu`: 6 copies
of the 3,700-element R+C network cost ≈ 10 CPU-s instead of 340 s for 12 copies without KLU.

Model artefact met on the way, corrected in the benches' model layer. The PDK diodes carry
`rs = {600*1e-12}` with `area = 1e12` in the model: under ngspice's `scale=1e-6` the area scaling is
applied twice and the series resistance comes out ≈ 1e-12 Ω; the solver's rounding on that 1e12 S
conductance gives a DC current of ≈ 0.25 µA that no junction carries (at 27 °C, where the true
leakage is pA), so behind 1 MΩ the pad sat at 0.02 V instead of 0.27 V and the transient drifted to
1.7 V. The one-section model libraries now set the diodes' rs to 0 for every bench
(`nazap.pdk.diode_rs_corrected`, tested in `tests/unit/test_diode_rs.py`); an `altermod ... rs=600` in
these benches, used before the model layer carried the fix, gave the same pad current to 4 digits
(3.19205 nA, tt/125 °C) and is gone.

## 7. Power

IBIAS 1 µA, comparator bias 1 + 2 µA, tail 10 µA, second stage 5 µA, ramp 0.58 µA → 19.6 µA
designed, ≤ 39 µW at 1.98 V. Row `supply_current` ≤ 25 µA (≤ 50 µW at 1.98 V) [15.8–16.1 µA at the
extreme corners: the pb mirror gives less than its ratio; 26–31 µW]. Energy per conversion ≈ 0.3 nJ.

## 8. How each row can fail

| row | planted fault (tests/blocks/test_slope_adc.py) or argument |
|---|---|
| gain_error, conversion_time | ramp capacitor XCR1 ×3 area → slope −50 % |
| code_errors | ≈ 1 MΩ across the reset switch (xhigh_po 0.35 × 140 µm, ramp to VREFN): 10 code errors, INL 34 LSB at tt (issue 33: the switch removed left no line to fit, a run with no figure, which a fault test may not count as caught) |
| offset | input-pair device XM1 w 4 → 1 µm (systematic offset) |
| supply_current | tail width ×3 |
| inl | ~10 MΩ from the ramp to ground (a leaking capacitor or reset switch) |
| r_src_max_protected, err_100k_protected | ~10 MΩ from VIN to ground (≈ 50 nA) at ff/125 °C |
| r_src_max_protected_ext | same measure and post-processing as the schematic row; argued by it |
| dnl, missing_codes | fails as designed at the first codes (§4; unmet `slope-adc-first-codes`); held to the independent check (tests/independent/test_slope_adc.py, its own conversions every 0.1 LSB); above the first codes a code's width is one clock period of a continuous ramp: DNL ≤ −1 needs the ramp to stop or reverse within 20 ns (the reset fault gives code errors instead) |
| threshold_mc | argued: ±4.5 σ of the measured spread; a pair 4× smaller in area doubles σ and puts the 20-run worst (≈ 2.3 σ) at the limit |
| ramp_gain_mc | argued: the same figure as gain_error, the XCR1 fault moves it by −50 % |
| sample_rate | dropped in issue 21: it printed 1 / the bench's own frame and could not fail; conversion_time ≤ 10 µs (one conversion, reset included, within the frame) holds the brief's ≥ 100 kS/s, and the XCR1 fault moves it |
| input_range | reported: 256 LSB over the fitted slope (the inputs at counts 0 and 256), from the code test |

## 9. Short form (CI)

`nazap check slope_adc --corners extreme --mc-runs 20`: 5 code tests (≈ 2 s each), 3 Monte Carlo
chunks of 20 (≈ 3 s each), the schematic source-resistance sweep (≈ 12 s) and the extracted one
(≈ 6–10 s) — measured 38 CPU-s (user time) on this machine. The fault tests add ≈ 15 s.
