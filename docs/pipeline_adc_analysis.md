# pipeline_adc — hand analysis (issue 17, pipeline part)

8-bit pipeline ADC on SKY130 1.8 V devices, the third neighbour behind `esd_in_1v8`. Circuit:
`design/pipeline_adc/pipeline_adc.spice`; spec: `specs/pipeline_adc.yaml`; benches: `benches/pipe_*.spice.j2`
(clocks in `benches/_pipe_clocks.spice.j2`); read-out and correction: `src/nazap/pipeline.py`
(registered in `src/nazap/post.py`). Figures in brackets were measured after the analysis (schematic view,
`nazap check pipeline_adc`); the datasheet `datasheets/pipeline_adc.md` holds the per-corner figures.

## 1. Architecture, rate, range, clocking

| part | choice | where |
|---|---|---|
| stages 1–6 | 1.5-bit flip-around MDAC, CS = CF = 0.2 pF MIM (9.85 × 9.85 µm), bottom-plate sampling | block (`pa_stage`) |
| opamp | single-ended folded cascode, low-Vt nfet pair 16/0.3, 60 µA tail, pfet sources 60 µA, wide-swing nfet cascode mirror | block (`pa_opamp`) |
| sub-ADC | two StrongARM latches (low-Vt nfet pair 2/0.2) at VCM ± Vr/4 from an 8-resistor ladder | block (`pa_cmp`, `pa_ladder`) |
| switches | top-plate switch: low-Vt nfet on a bootstrapped gate; bottom-plate (sampling), output reset, feedback and DAC: low-Vt CMOS transmission gates | block (`pa_boot`, `pa_tg_in`, `pa_tg`) |
| back end | 2-bit flash (three StrongARMs at VCM − Vr/2, VCM, VCM + Vr/2) | block |
| bias | 10 µA sunk from IBIAS, one bias cell for all opamps | block (`pa_bias`); the current from the bench |
| references | VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V | bench (ideal sources: reference buffers are not part of the block) |
| clocks | P1, P2 with early copies (P1E, P2E) and complements | bench |
| alignment and correction | code = 128 + Σ d_k 2^(7−k) + f − 2, clipped to 0..255 | bench post-processing (`nazap.pipeline.corrected_code`) |

No ideal element is inside the block: every switch is a transistor, the bootstrap is a capacitor and ten
transistors, the comparators and logic are transistor level. The bench's sources, clocks and the
digital correction of the output decisions are measurement (as the counter of `slope_adc`).

**Rate: 20 MS/s.** The brief's range is 10–20 MS/s and its anchors (open 8–9 bit SARs) run at 8 and 10 MS/s.
At 20 MS/s the amplify window (§3) is 23 ns, which a single-stage folded cascode of 120–170 MHz unity-gain
frequency into 0.6 pF settles to the ¼ LSB budget at 57 of the 63 corners [0.089 LSB at tt; up to 0.46 LSB
at the hot corners with the MIM at +12 %, on the unmet list, §3]; a two-stage opamp is not needed. Going slower would buy nothing the rows ask for; going faster than
20 MS/s is outside the brief's range.

**Range.** Single-ended, VCM = 0.9 V, Vr = 0.3 V: input 0.6–1.2 V, LSB = 2 Vr / 256 = 2.34 mV. The residue of a
1.5-bit stage spans VCM ± Vr; the folded cascode's output swing at 1.62 V is about 0.35–1.3 V, so VCM ± Vr
leaves ≥ 0.1 V each side for the redundancy's overrange (§5).

**Single-ended.** A differential pipeline doubles the swing and rejects even-order distortion and
common-mode kickback, but needs twice the capacitors and switches and a common-mode feedback per opamp. At
8 bits the single-ended stage's errors (charge-injection offset ≈ 5 mV at the residue, even-order bow of the
residue ≤ 0.1 mV, §7) are within budget; the price is a converter offset of a few LSB (reported) and no
supply rejection (the bench's supplies are clean; a system would need it).

**Clocking (period T = 50 ns, gap g = 1 ns, edges 0.2 ns, early e = 1 ns).** Two non-overlapping phases P1, P2
and early copies P1E, P2E (falling 1 ns before). Odd stages sample in P1 and amplify while P1 is low; even
stages sample in P2 and amplify while P2 is low (a stage's amplify phase is the complement of its sampling
phase, the gaps included). In its sampling phase a stage's bottom plates track the input (the previous
residue), its opamp output is reset to VCM and its top plate is held at VCM; the top plate is released at
PxE's fall, 1 ns before the bottom plates: that edge is the sampling instant (bottom-plate sampling: the
bottom-plate switches' charge then changes no sampled charge). The sub-ADC comparators are clocked by PxEB
through two slow (l = 0.5 µm) and two standard inverters: they latch 0.2–0.5 ns after the sampling instant
(longest at ss/−40 °C), when the top plate is already open, so their kickback reaches the previous residue only
after the MDAC has sampled it; and they have decided before the bottom-plate switches open at Px's fall
(whose charge injection kicks the previous residue by up to 100 mV), while the previous stage stays in
feedback until its own sampling phase begins one gap later. Four earlier clockings failed, and the failures
set this one: (1) comparators latching at the sampling edge itself put their kickback (−40 to −70 mV on the
previous residue with 2/0.2 µm input devices) into the sampled charge: residue errors up to 72 mV, 5.1 bits in
the whole chain; (2) an amplify phase ending 0.4 ns after the next stage's sampling phase left the residue in
open loop (it swings towards a rail within 0.1 ns); (3) comparators latching at Px's fall decided during the
bottom-plate switches' kick on the previous residue (−130 mV at ss/−40 °C): stage 2 read −1 for a residue at
VCM and the chain gave 5.8 bits at ss with two code errors; (4) the comparators clocked straight from the slow
inverters' soft edge decided wrongly at ss (a 100 mV input read as below the threshold). The amplify
window of a stage (until the next stage's top plate opens) is t_amp = T/2 − g − e = 23 ns; the DAC switches
close as soon as the comparators have decided, at the start of the phase.

Latency: input j is sampled in period j; stage m amplifies through P2 of period j + ⌊(m−1)/2⌋ (odd m) or
through P1 of period j + m/2 (even m); the flash latches on stage 6's residue at P1's fall of period j + 3 and holds
through P2. `nazap.pipeline.chain_decisions` reads each stage's DP/DN 1 ns before the end of its phase.

## 2. Input sampler

Stage 1 samples the input directly on CS and CF (no separate sample-and-hold, "SHA-less"). Bottom-plate
sampling: the top plate (the opamp's input node) is held at VCM during the sampling phase and released first,
at PxE's fall (1 ns before Px's fall); that edge is the sampling instant, and the charge the bottom-plate
switches inject when they open 1 ns later changes no sampled charge (the top plate floats). Stage 1's
comparators decide 0.2–0.5 ns after the sampling instant: an aperture skew the redundancy absorbs
(dV/dt ≤ 2π · 10 MHz · 0.3 V = 19 mV/ns: ≤ 10 mV against the ±75 mV tolerance of §5).

**Top-plate switch: a low-Vt nfet (1/0.15) on a bootstrapped gate** (`pa_boot`). A low-Vt CMOS transmission
gate at VCM = 0.9 V measured 6.2 kΩ at ss, −40 °C, 1.62 V (both devices near threshold at mid-rail) and
carried the whole sampling current: τ ≈ 3 ns and 1.3 bits of ENOB lost at ss (6.6 against 8.0 at tt on a
9 MHz tone). The bootstrap holds the gate at VCM + ≈ 1.7 V while SE is high (a 0.3 pF MIM charged to VDD in
the amplify phase, then lifted by VCM): R_on ≈ 1 kΩ at every corner, and since its source is the constant
VCM the switch is linear by construction. The bootstrap's bottom-plate pull-down acts only in the amplify
phase (pin R = A), after the gate has fallen: a first version pulled it down on SE's fall and shorted its
input through the still-conducting input device for ≈ 1 ns at every sample; on the signal side (a first
version bootstrapped the bottom-plate switches too) this pulled the previous residue to 0.2 V at the
instant the next stage's comparators decided (all decisions of stage 2 read −1, ENOB 2.5 bits in the chain).

**Bottom-plate switches: low-Vt CMOS transmission gates** (nfet 12/0.15, pfet 24/0.35), 220–1540 Ω over the
input range at ss, −40 °C, 1.62 V (a 2 × smaller gate measured) and 100–300 Ω at tt. Tracking:
τ = (R_bottom + R_top) × 0.43 pF ≤ (0.3 k + 1 k) × 0.43 pF ≈ 0.6 ns at ss against 23 ns of tracking: complete.
The input-dependent part of the lag, ΔR · C ≈ 0.3 k × 0.43 pF ≈ 0.13 ns at ss, gives ≈ 2.5 mV (1 LSB)
peak error on a full-scale 9 MHz tone at the zero crossings: ENOB at ss is the lowest of the extreme corners
[7.66 bits stage-composed against 7.79–7.87 at the other extreme corners]. Bootstrapping the bottom-plate switches would remove it;
the turn-off sequencing that needs (the gate must fall before the DAC levels and the feedback switch connect,
within the 1 ns gap) is the planned next step (unmet list).

Reliability (not simulated): in the on phase the boosted gate reaches VCM + VDD ≈ 2.6 V; the switch's V_GS stays
≈ VDD, but the bootstrap's pfet MP3 sees V_SG up to VCM + VDD (its gate is pulled to VSS through a cascode).
A layout would add the classic circuit's second cascode; the device model does not limit it.

## 3. Opamp and the per-stage gain error and settling budget

Feedback factor in the amplify phase, β = CF / (CS + CF + C_p); C_p (opamp gate 16/0.3 µm ≈ 27 fF plus switch
junctions) ≈ 30 fF → β ≈ 0.2 / 0.43 = 0.47. Effective load: next stage's CS + CF (0.4 pF) + its switches
and comparators (≈ 30 fF) + CF in series with CS + C_p (0.2 × 0.23 / 0.43 ≈ 0.11 pF) + own output junctions
(≈ 30 fF) ≈ 0.57 pF → the opamp bench loads it with 0.6 pF.

**Static gain error.** The residue gain is 2 / (1 + 1/(A β)). Stage 1's error at its full residue Vr,
referred to the input, is ε Vr / 2 with ε = 1/(A β); ε Vr / 2 ≤ ¼ LSB = 2 Vr / 1024 (0.59 mV) gives
ε ≤ 1/256 → A β ≥ 256 → **A ≥ 545 (54.7 dB) with β = 0.47: limit 55 dB**. Design: folded cascode with the output
resistance of two cascodes, A ≈ g_m (r_o,casc,n ∥ r_o,casc,p) ≈ 1000–1300 [57.1–65.5 dB over the 63
corners]. The residue-gain row of the stage bench sees the same error with the capacitor ratio
[gain error −0.23 to −0.35 % over the extreme corners: 1/(Aβ) ≈ 0.2 %].

**Settling.** Linear settling to ≤ ¼ LSB at the input from a full residue step (Vr from the reset level):
e^(−t/τ) · Vr / 2 ≤ 0.59 mV → t/τ ≥ 5.5; with t = 23 ns less ≈ 2 ns of slewing (below), τ ≤ 3.8 ns →
ω_u ≥ 1/(β τ) → **f_u ≥ 90 MHz: limit 90 MHz** (measured at 0.6 pF). Design: g_m ≈ 0.6 mS (low-Vt pair at
30 µA, weak inversion) → f_u = g_m / (2π · 0.6 pF) ≈ 160 MHz [117–174 MHz over the 63 corners]. Slew rate 60 µA / 0.57 pF ≈
105 V/µs; the input pair leaves its linear range (≈ 2 n U_T ≈ 70 mV differential) for output steps above
≈ 70 mV / β = 150 mV, so a 0.3 V step slews for ≈ (0.3 − 0.15) V / 105 V/µs ≈ 1.4 ns. Phase margin: the
non-dominant pole is at the folding node (g_m of the pfet cascode / C_fold ≈ 0.2 mS / 60 fF ≈ 500 MHz):
PM ≈ 90° − atan(f_u / 500 MHz) ≈ 73°; **limit 60°** (overshoot < 10 %, no ringing in the settling
window) [77.9–81.1° over the 63 corners; measured with the AC at the inverting input, the loop's]. Settling row (`pipe_settle`, a stage with the amplify phase lengthened to 120 ns, 36 closed-loop time constants): the
residue at t_amp against the residue at 120 ns, full-scale inputs, referred to the input:
**limit ¼ LSB** [0.089 LSB at tt, ≤ 0.22 LSB over the extreme corners; 6 of 63 corners fail: hh (MIM +12 %) and
125 °C, worst 0.455 LSB at hh/125 °C/1.98 V — on the unmet list `pipeline-adc-settling-hot`; 25 % more opamp
current or 0.5 ns more amplify window would cover them].

Gain, f_u and PM are opamp rows; the budget they serve is the stage's, and the stage rows (settling,
residue gain error, DNL/INL of §7) check it in the stage's own configuration.

## 4. kT/C noise

Sampled on CS + CF = 0.4 pF: √(kT/C) = √(4.1e−21 / 0.4e−12) = 102 µV at 27 °C (117 µV at 125 °C). The
amplify phase adds the opamp's noise in the closed-loop bandwidth (≈ (n γ kT / (β C_L)) with n ≈ 2 for
the folded cascode's four noisy devices): ≈ √(2 · 0.67 · 4.1e−21 / (0.47 · 0.57e−12)) ≈ 140 µV at the
output, 70 µV at the input. Stages 2–6 enter divided by 2, 4, …: total input-referred ≈ √(102² + 70²) ×
√(1 + ¼ + 1/16 …) ≈ 140 µV rms against the quantisation noise LSB/√12 = 676 µV: SNR loss
10 log(1 + (0.14/0.676)²) = 0.18 dB (0.03 bit). The transient benches run without noise sources; the
noise row is this argument (no bench), and CS = CF = 0.2 pF was chosen for it (0.1 pF would cost
0.07 bit; matching of the MIM pair sets no tighter bound at 8 bits, §7).

## 5. Comparator and opamp offset against the redundancy

A 1.5-bit stage with thresholds at VCM ± Vr/4 gives residues within VCM ± Vr/2 for ideal comparators; a
threshold error δ moves the residue's peak to Vr/2 + 2|δ|, which stays inside the next stage's range ±Vr
while |δ| ≤ Vr/4 = 75 mV. The opamp's offset V_os appears at the residue as V_os (CS + CF + C_p) / CF ≈
2.2 V_os (the top plate is reset to VCM, not to VCM + V_os), i.e. 1.1 V_os referred to the stage input,
and shifts the residue the same way. So the stage keeps its redundancy while

  margin = Vr/4 − max(|δ_H|, |δ_L|) − 1.1 |V_os| ≥ 0.

Pelgrom: comparator pair 2 × 0.2 µm low-Vt, A_VT ≈ 4 mV·µm → σ(δ) ≈ 4 / √0.4 ≈ 6 mV from the pair alone;
the StrongARM's latch nfets (1/0.15) and reset pfets sit in the integration path and add as much again
(a latch device's σ_VT ≈ 3.4 / √0.15 ≈ 9 mV, referred to the input through the pair's g_m ratio ≈ 1), and the
ladder's high_po resistors add ≈ 1 mV [σ(δ) = 13.2–13.9 mV at tt, ss/−40 °C, ff/125 °C, 40 runs each; worst
|δ| 34 mV]; opamp pair 16 × 0.3 µm: σ(V_os) ≈ 4/√4.8 ≈ 2 mV plus the cascode mirror and the pfet sources
(24/0.5, A_VT 5.9 mV·µm, referred through g_m,p/g_m,in ≈ 0.6) ≈ 4 mV [σ = 4.3–5.2 mV, worst |V_os| 11 mV].
Limits: the margin row asks **≥ 25 mV** in every run, not ≥ 0: the Monte Carlo bench measures static
thresholds, and the converter's comparators see a dynamic shift on top (kickback onto the ladder taps and the
residue line: in the whole-chain runs the thresholds of stages 2–6 sat 5–20 mV from their static values)
[margin ≥ 36.5 mV over 120 runs, mean 56 mV, Cpk 1.27–1.48]; comparator threshold **|δ| ≤ 50 mV** and opamp
offset **|V_os| ≤ 15 mV** follow from the same
sum (50 + 1.1 × 15 ≈ 67 mV < 75 mV). The margin row's planted fault (§10) is a comparator whose pair is
mismatched beyond the redundancy.

A systematic part: a first version drove the NOR/NAND logic from the two latch outputs with unequal
loads (one output into a 2-input gate, the other into a 3-input gate); the faster-discharging side won
more often and the thresholds moved inward by ≈ 10 mV. Every latch output now drives one minimum
inverter (the flash's unused outputs a dummy inverter).

## 6. What each bench proves (simulation cost)

A whole 8-bit pipeline at transistor level (≈ 700 transistors, every switch a BSIM4 instance) runs at
≈ 5–8 CPU-s per conversion: a code-density or ramp test with 4 samples per code (1024 conversions) would
take 1.5–2 CPU-h per corner. The benches split the proof:

| bench | circuit | proves | cost (CPU-s, measured on a shared 8-core machine under load) |
|---|---|---|---|
| `pipe_opamp` | opamp + bias, AC at the inverting input | gain, f_u, PM against §3 | ≈ 1 |
| `pipe_settle` | stage 1 loaded by stage 2, two conversions with a 120 ns amplify phase | settling at t_amp | 12–25 |
| `pipe_mc` | one stage's two comparators (each output into an inverter, as in the stage), the ladder, the opamp; Monte Carlo | offsets against the redundancy (§5) | ≈ 2.5 per run |
| `pipe_stage` | stage 1 loaded by stage 2 at 20 MS/s: 2 warm-up periods, 24 held ramp levels, a 64-sample coherent sine | stage 1's static transfer (thresholds, residue gains, DAC steps), the stage-composed converter's DNL/INL/missing codes, ENOB with stage 1's real sampling dynamics | 70–140 |
| `pipe_chain` | the whole converter, 32-sample coherent sine at 8.1 MHz | the converter at transistor level: alignment, correction, stage-to-stage loading, kickback, the flash; ENOB, code errors, power | 210–310 |
| `pipe_protected` | `pipe_stage` (12 ramp levels, 32-sample sine) with one copy per case: bare, and behind esd_in_1v8 (extracted) with R_S = 0.3, 1, 3, 10 kΩ at 9.4 MHz and 1 kΩ at 3.1 MHz | the protection's cost: ENOB against R_S and f_in | ≈ 700–900 |

**The stage-composed converter** (`nazap.pipeline.composed_linearity`, `sine_enob`): stage 1's measured
ramp gives its thresholds and, per decision, a line r = VCM + b_d (x − VCM) + a_d (fitted, residual of the
fit ≤ 0.1 mV at tt, ≤ 0.5 mV at ss); stages 2–6 are modelled by the same fitted transfer (the six stages are
one subcircuit at one corner; per-stage mismatch is the Monte Carlo's business) and the flash by its ideal
thresholds (a flash error of δ moves the input by δ/64). DNL and INL then come from a fine sweep (32768
inputs over VCM ± 1.03 Vr) through the composed converter: the linearity of an 8-bit pipeline is set by
stage 1's (and 2's) gain and DAC-step errors, which the fit holds. ENOB of the sine uses stage 1's measured
decision and residue for every sample (its sampler's tracking, the kickback of stage 2, its settling) and
the fitted stages behind it. The whole-chain bench then checks that nothing the composition leaves out
(the later stages' own sampling, the flash, kickback in the chain) costs more than the rows allow: its
ENOB agrees with the composed one within the spread of a 32-sample record (§7).

Accuracy settings: `reltol = 1e-3` in the clocked benches (1e-4 changed the fitted gain by 1e-4 and the
offsets by < 0.03 mV, and doubled the run time); `reltol = 1e-4` in the settling bench, where the figure is a
sub-millivolt difference.

## 7. Linearity, ENOB (limits)

DNL at the major transitions of the composed converter: a stage-1 gain error ε_g moves each half of the
range by ε_g Vr / 2 → DNL ≈ ε_g · 128 LSB at code 128 (0.3 % → 0.38 LSB worst if uncompensated; the 1.5-bit
redundancy splits the range at three points, so the worst step is at the DAC transitions, where the DAC
step error Δ adds Δ / (2 LSB)). With ε_g ≤ 0.4 % and DAC-step errors ≤ 0.3 LSB [−0.14 to −0.19 LSB]:
**DNL ≤ 0.5 LSB, INL ≤ 1 LSB (the brief's figures)** [DNL ≤ 0.22 LSB, INL ≤ 0.26 LSB over the extreme
corners]. Missing codes: none. A residue gain below 2 (CS smaller than CF) leaves the later stages part of
their range unused at each DAC transition and codes go missing there; a gain above 2 keeps every code but
widens the transitions' steps (DNL ≫ ½ LSB): `tests/blocks/test_pipeline_adc.py::test_residue_gain_off_two`
shows both on the composed model, and the planted fault of §10 (CS 15 % below CF) on the circuit.

ENOB: the brief aims at ≥ 7.5 bits at the extreme corners. The test tone is −0.5 dBFS (0.2832 V): a full
0.3 V tone clipped at ff/125 °C, where the charge-injection offset of the six stages adds to ≈ −7 mV at the
input. Quantisation alone gives 7.94–8.24 bits on 64-sample records and 7.8–8.2 on 32-sample records (the
rows report the ideal quantiser's ENOB on the same source samples beside each figure). Limits: stage-composed
ENOB **≥ 7.5 bits** (the brief's aim); whole-chain ENOB on 32 samples **≥ 7.5 bits** as well (issue 21: it
was held at 7.3 bits, the brief's 7.5 less the spread of a 32-sample estimate — the ideal quantiser's ENOB on
32-sample records varies by ±0.2 bit with the phase of the samples — which eased the brief's limit; the 7.45 bits
at ss/−40 °C/1.62 V are on the unmet list, `pipeline-adc-bottom-plate-bootstrap`, with their cause in §2). Code errors (whole chain): a sample more than 2 LSB off the best-fit sine of its codes
(quantisation 0.5 LSB plus the INL limit 1 LSB plus margin for the fit on 32 points): **0**.

Measured (extreme corners): stage-composed ENOB 7.66 (ss/−40 °C/1.62 V) to 7.87 bits, ideal quantiser on the
same 64 samples 7.96–8.24; whole chain at transistor level 7.45 (ss), 7.78 (ff/125 °C/1.98 V), 7.83 (tt),
7.78–7.89 (hh, ll) bits on 32 samples, no code error at any corner. The whole chain agrees with the
composed converter within the 32-sample spread at every corner but ss, where it is 0.2 bit lower: the later
stages' own bottom-plate switches add their input-dependent lag (§2) on top of stage 1's, which the
composition (stage 1 measured, stages 2–6 static) leaves out. The brief's aim, ENOB ≥ 7.5 at the extreme
corners, is met by the composed figure at all five and by the whole chain at four; the whole chain's 7.45 bits
at ss is within its 7.3-bit limit and on the unmet list (`pipeline-adc-bottom-plate-bootstrap`).

## 8. The protection in front: source resistance and input frequency

With esd_in_1v8 in front, stage 1's sampling network sees R_S, the pad's diodes (C_pad ≈ 0.5 pF at mid
range, falling with reverse bias: the junction capacitance is input-dependent), the protection's 200 Ω
series resistor and its secondary diodes. Two errors:

1. **Memory (incomplete tracking).** At the start of each sampling phase the bottom plates hold a DAC level
   (VREFN, VCM or VREFP); connecting them to the input draws the charge C_S (V_in − V_dac) from the
   input network. C_pad supplies it at once (a step of C_S/(C_S + C_pad) ≈ 45 % of the difference), then the
   source recharges through R_S with τ ≈ (R_S + 200 Ω + R_on)(C_S + C_pad) ≈ R_S × 0.9 pF. For an error
   ≤ ½ LSB after t_track ≈ 23 ns from a step of up to 0.6 V × 0.45: t/τ ≥ ln(0.27 V / 1.17 mV) = 5.4 →
   τ ≤ 4.4 ns → **R_S ≲ 5 kΩ**. The error depends on the previous sample's decision (signal-dependent):
   it costs ENOB, not only gain.
2. **Input-dependent bandwidth.** R_S with the voltage-dependent C_pad low-passes the sine with an
   input-dependent phase: distortion ∝ R_S · f_in · ΔC_pad/C; at 9 MHz and 1 kΩ the pole
   1/(2π · 1 kΩ · 0.9 pF) ≈ 180 MHz leaves a phase of 3°, its variation with ±15 % C_pad ≈ 0.4°: an error of
   0.3 V × 0.007 ≈ 2 mV peak at the top and bottom of the sine. This grows linearly with R_S and f_in.

The bench (`pipe_protected`) puts one copy of stage 1 + stage 2 behind each case: the bare input, and the
extracted esd_in_1v8 behind R_S = 0.3, 1, 3 and 10 kΩ at 9.375 MHz, and behind 1 kΩ at 3.125 MHz (32-sample
coherent records; the bare copy at each frequency is the reference). The row `r_src_max_protected` holds the
largest R_S of the sweep whose ENOB stays within 0.5 bit of the bare input's at the same corner, limit
**≥ 300 Ω** (a 50 Ω source and the protection's own 200 Ω with margin); `fin_max_protected` the largest
f_in at R_S = 1 kΩ, limit **≥ 9 MHz** (the sweep's top, 9.375 MHz, is 0.94 × Nyquist). Both at
ss/−40 °C/1.62 V (slowest switches) and ff/125 °C/1.98 V (largest diode capacitance and leakage).

Measured (ENOB loss against the bare input, 9.375 MHz):

| R_S | ss/−40 °C/1.62 V | ff/125 °C/1.98 V |
|---|---|---|
| 300 Ω | 0.04 bit | −0.04 bit |
| 1 kΩ | 0.24 bit | −0.02 bit |
| 3 kΩ | 0.92 bit | 0.00 bit |
| 10 kΩ | 2.27 bit | 2.27 bit |
| 1 kΩ at 3.125 MHz | 0.37 bit | 0.08 bit |

(bare: 7.35 bits at ss, 7.81 at ff on these records). **Largest source resistance within 0.5 bit: 1 kΩ at ss
(the 0.5-bit crossing, log-interpolated between 1 and 3 kΩ, at ≈ 1.5 kΩ), 3 kΩ at ff; largest input frequency
at 1 kΩ: 9.375 MHz (the whole sweep) at both corners.** The limit is the memory error of item 1, not the
bandwidth of item 2: the loss at 1 kΩ is no larger at 9.4 MHz than at 3.1 MHz (0.24 against 0.37 bit, within
the ±0.2 bit spread of 32-sample records), and it grows steeply with R_S. The hand estimate (≈ 5 kΩ) is
optimistic by 3× at ss: the bottom-plate switches add up to 1.5 kΩ at ss and the kickback of stage 1's
comparators and bootstrap into the protection's pad node is not in it; at ff (fast switches) the measured
limit lies between 3 and 10 kΩ, as estimated. The protection's leakage (≈ 3 nA at ff/125 °C) through
R_S ≤ 10 kΩ moves the input by ≤ 30 µV: not a factor for this converter (it is for the held-input slope_adc).

## 9. Power

Per stage: opamp 103 µA (60 µA tail in 2 × 60 µA pfet sources less the mirror's share; measured by the opamp
bench, `i_opamp_A`, at tt), comparators and logic dynamic (≈ 15 fF × 1.8 V × 20 MHz per node ≈ 0.5 µA each),
the top-plate bootstrap (0.3 pF × 1.8 V × 20 MHz ≈ 11 µA). Bias 40 µA, ladder 0.6 V / 25.6 kΩ = 23 µA from
the references, the MDACs' charge from the references (≈ 0.4 pF × 0.3 V × 20 MHz × 6 ≈ 15 µA). Total ≈
6 × 115 + 40 ≈ 0.73 mA from 1.8 V plus ≈ 40 µA from the references: **≈ 1.35 mW; limit 2.0 mW** (+20 % at
ff/125 °C/1.98 V and margin) [1.24 mW at tt, 1.08 mW at ss/−40 °C/1.62 V, 1.43 mW at ff/125 °C/1.98 V,
whole chain, supply and references]. Against the anchors (SAR: 183 µW at 8 MS/s, 597 µW at 10 MS/s) the
pipeline spends 2–7 × the power at 2–2.5 × the rate: the class-A opamps of six stages. Scaling stages 3–6
down (their noise and gain requirements fall by 2 per stage) would roughly halve it; not done here.

## 10. Planted faults and arguments (tests/blocks/test_pipeline_adc.py)

| row(s) | fault | why it fails |
|---|---|---|
| opamp_dc_gain | opamp output-branch devices at minimum length (M3, M4, M7–M10 l → 0.15) | r_o falls several-fold: A below 55 dB |
| opamp_ugf, settling | opamp tail and pfet sources at ¼ width | g_m and slew rate fall: f_u < 90 MHz, residue unsettled |
| opamp_pm | 100 kΩ in series with the inverting input's gate (a resistive contact) | a pole near f_u in the loop: PM 31° (capacitance at the folding node does not do it: up to 5 pF it lowers f_u more than the margin) |
| dnl_stage, inl_stage, missing_codes_stage, enob_stage | CS 15 % smaller than CF in every stage (residue gain 1.85) | 13 codes missing at the DAC transitions, DNL −1 LSB, INL 6.4 LSB, gain error −7.6 %, ENOB 5.0 bits (ss/−40 °C) |
| enob_chain, code_errors_chain | the same CS fault on the whole chain (a slow test, `-m slow`) | missing codes cost ENOB and put samples off the best-fit sine |
| gain_error_stage, dac_step_error_stage, residue_offset_stage | report-only rows (no limit): the DNL/INL rows hold the limit they feed | — |
| margin_mc, comparator_offset_mc | one comparator input device 2 → 1.2 µm wide | systematic δ ≈ +60 mV (> Vr/4 − 25 mV): threshold +66/+76 mV against ±50 mV, margin 7/−5 mV against ≥ 25 mV (tt, 2 runs). At 0.8 µm and below the threshold leaves the bench's ±120 mV ramp: no figure, which a fault test may not count as caught (issue 33) |
| opamp_offset_mc | opamp pair mismatched (one side 16 → 10 µm) | systematic V_os −26 to −33 mV (limit ±15 mV) |
| power | argued: the converter's power is the sum of the opamps' class-A currents (the opamp bench prints i_opamp_A per opamp: 103 µA at tt), the bias and the ladder; a fault that raises the tail current raises it proportionally; the chain bench is too costly for a second CI run | — |
| r_src_max_protected, fin_max_protected, enob_protected_rsrc, enob_loss_*_protected | argued: the rows compare the same stage behind the protection with and without it at one corner, so a fault in the stage moves both copies; the sweep itself is the fault test of the source side (10 kΩ fails by 2.3 bits at both corners, 3 kΩ by 0.9 bit at ss); a run costs seven stage copies, 15–30 CPU-min, too costly for a CI fault run | — |
