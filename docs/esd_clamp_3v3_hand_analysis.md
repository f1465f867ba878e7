# esd_clamp_3v3 — hand analysis

The 3.3 V domain's rail clamp (pins VDD3, VSS; 2.97 / 3.3 / 3.63 V), drawn as `esd_clamp_1v8`
(docs/esd_clamp_1v8_hand_analysis.md) on the thick-oxide g5v0d10v5 devices. Written before sizing
and corrected where simulation disagreed (each correction says so). Simulated figures: `nazap check
esd_clamp_3v3 --corners all` (63 corners, schematic view). Reference: `000_da145cfa8b1bb1fe.txt`,
whose clamp tests were made on a 3 V domain: a 0–8 V, 400 ns, ~6 ns-rise pulse (turn-on within
~20 ns) and 3–4 V and 3–8 V overshoots on a powered 3 V rail.

## 1. The ESD design window and the clamped-voltage limit

| bound | value | why |
|---|---|---|
| VDD3 max (operation) | 3.63 V | 3.3 V + 10 % |
| g5v0d10v5 gate rating | V_GS ≤ 5.5 V (DC, SkyWater's device documentation) | the 3.3 V domain's own gates |
| gate oxide, 100 ns class | ≈ 11.6 V | tox = 11.6 nm (`toxe` of the PDK's nfet_g5v0d10v5 card) at ≈ 10 MV/cm for 100 ns-class pulses |
| junction breakdown | 10.5–11.7 V typical, lower bounds 9–10.7 V | SkyWater's device documentation (diodes, drain junctions of the 10 V-drain devices) |
| **clamped-voltage limit** | **6.6 V = 2 × VDD nominal** | 0.57 × the oxide's 100 ns breakdown and 0.73 × the lowest junction bound (9 V): a gate-grounded victim's drain junction and a victim gate both keep ≥ 2.4 V of margin; 1.2 × the DC gate rating for at most 400 ns |

The limit plays the role 3.6 V plays for the 1.8 V clamp (there 0.88 × the thin oxide's 4.1 V). The
issue's targets beyond it: **≤ 4.5 V after extraction at the worst corner** (the kit's hvclamp: 4.85 V
schematic tt, 5.11 V extracted tt) and leakage **≤ 0.2 µA** at ff/125 °C/3.63 V (hvclamp 0.48 µA).

## 2. Clamp FET: width against length (leakage)

During the event the driver holds the clamp gate at VDD3, so the FET runs at V_GS = V_DS = V_clamp.
Measured on isolated nfet_g5v0d10v5 (1000 µm, 100 fingers), drive at V_GS = V_DS = 4 V, slow/125 °C,
and leakage at V_GS = 0, V_DS = 3.63 V, ff/125 °C:

| L (µm) | I_D at 4 V, ss/125 °C (mA/µm) | leakage ff/125 °C/3.63 V (pA/µm) | leakage per ampere of drive (µA/A) |
|---|---|---|---|
| 0.5 | 0.370 | 339 | 0.92 |
| 0.6 | 0.320 | 183 | 0.57 |
| 0.7 | 0.288 | 97 | 0.34 |
| 0.8 | 0.263 | 62 | 0.24 |
| 1.0 | 0.222 | 36 | 0.16 |

At the minimum length a clamp wide enough for 1.33 A at ≈ 4 V leaks ≈ 1.2 µA hot: over the brief's
1 µA. The leakage at a given drive falls ≈ 6× from L = 0.5 to 1.0 µm (subthreshold, DIBL), so
**L = 1.0 µm, W = 1.33 A / 0.222 mA/µm ≈ 6000 µm → W = 5600 µm (200 fingers of 28 µm)**, accepting
≈ 4.1–4.2 V at the slow hot corner. Expected leakage of the FET alone: 5600 × 36 pA ≈ 0.20 µA (ff/125 °C).
Gate capacitance: 5600 µm² × ≈ 3 fF/µm² (11.6 nm oxide) ≈ 17 pF.

## 3. RC detector and its voltage ratings

The 1.8 V clamp's detector is kept: xhigh_po 0.35 × 43 µm (≈ 317 kΩ at 27 °C) and a 30 × 30 µm MIM
(≈ 1.85 pF), τ ≈ 0.58 µs, with the resistor's TC applied by the model layer (`nazap.pdk.tc_correct`,
1.8 V hand analysis §3a): τ(−40 °C)/τ(27 °C) = 1.18, τ(125 °C)/τ(27 °C) = 0.78; hh/ll move R ±15 %, C ±12 %.
Expected window 0.58 × (0.75·0.78 … 1.29·1.18) = 0.34–0.88 µs. **Measured: 0.353 µs (ll/125 °C) …
0.587 µs (tt) … 0.898 µs (hh/−40 °C)** — the xhigh_po's voltage coefficient at 3.3 V moves τ < 2 %.
The upper margin (10 % under 1 µs) leaves room for the extracted detector node's ≈ 6 % (1.8 V clamp §6).

Ratings: the resistor body sees at most V(VDD3) − V(ndet) ≤ the clamped voltage for 400 ns and ≈ 0 in
operation. The MIM sits from ndet to VSS: ndet ≤ VDD3 always (≤ 3.63 V in operation; during an event
ndet lags VDD3 and stays below it). The installed PDK gives no rating for cap_mim_m3_1; from its
density (≈ 2.0 fF/µm²) a nitride dielectric (εr ≈ 7) is ≈ 31 nm thick, so even at a conservative
5 MV/cm it stands ≈ 15 V, 4× the 3.63 V it sees. To be confirmed against the foundry's rating (it is
the same device the 1.8 V clamp uses at half the voltage).

## 4. Inverter chain and the turn-on peak (corrected by simulation)

Three inverters as in the 1.8 V clamp (ndet low during the event → n1 high → n2 low → gate high).
First inverter: a wide pfet against a 1 µm nfet makes the trip point high in strong inversion (long
hold); the g5v0d10v5 pfet's |Vt| (0.96 V) above the nfet's (0.82 V) plays the part the hvt/lvt pair
plays at 1.8 V (no thick-oxide hvt/lvt flavours exist).

First sizing (1.8 V ratios: P1 12 µm, N2 16 µm, P3 400 µm): the clamped voltage at 1.33 A peaked at
**5.77 V at 0.45 ns** while the quasi-static voltage was 3.58 V. Cause, read from the node waveforms:
P3's gate–source capacitance (400 µm of pfet tied to VDD3) coupled n2 up with VDD3 during the current
ramp, so P3 stayed off until ≈ 0.5 ns while the 17 pF clamp gate was still at 0 and the pad charged
at ≈ 1e10 V/s. Fixes, measured at tt: N2 128 µm (holds n2 down against the coupling: 5.07 → 5.0 V);
P1 48 µm (n1 follows VDD3 within the first ns, turning N2 on: 4.29 V); P3 800 µm and N3 80 µm:
**3.78 V** (tt). A longer N2 (L = 1 µm, against its leakage) brought the peak back to 4.85 V: it stays at 0.5 µm.

Keeper (corrected twice by simulation). The 1.8 V clamp's 8 µm / 0.5 µm keeper against a 1 µm nfet
latches here: at 3.3 V DC the g5v0d10v5 pfet keeper (even 4 µm / 0.5 µm) out-drives the 1 µm / 0.5 µm nfet
and the DC operating point is the clamp on (1.14 A at tt). A 1 µm / 1 µm keeper never latched but held
too little: the detector capacitor cut to ×0.9 released the clamp before the end of the 400 ns pulse at
sf/125 °C and ll/125 °C (hold_gate 0.52–0.55), a 10 % margin. Trials (hold with the capacitor ×0.9 and ×0.8
at sf, ll and fs/125 °C; latching seen in the 1 ms power-up at every 125 °C corner and fs at −40/27 °C):

| keeper | N1 | hold, C ×0.9 | hold, C ×0.8 | 1 ms power-up, worst |
|---|---|---|---|---|
| 1 / 1.0 µm | 1 µm | releases (0.52) | releases | 4 µA |
| 1.5 / 0.5 µm | 1 µm | holds | holds | **65 mA at fs/125 °C: latched** |
| 2 / 0.5 µm | 1 µm | holds | holds | **194 mA at fs/125 °C: latched** (DC leakage op still found the off state) |
| 2 / 0.5 µm | 2 µm | holds | releases (0.45) | 4.0 µA |
| **2 / 1.0 µm** | **1 µm** | **holds** | releases (0.49) | **3.4 µA** |

The latch is a power-up one: at 125 °C, VDD3 ≈ 0.5 V, every device is subthreshold and a keeper
that wins there holds n1 high while VDD3 rises; the DC leakage bench (an operating point) can miss it,
the 1 ms ramp does not. **Keeper 2 µm / 1.0 µm** (the weaker of the two that hold ×0.9 without
latching). The hold margin is then 15 % of detector capacitance at the fast-τ hot corners (bisected over
63 corners, §11: ×0.852 holds, ×0.8375 releases at sf/125 °C); the 1.8 V clamp's is 11–13 % (its §11).

Second inverter against power-up (corrected by simulation): with N2 128 µm and P2 8 µm, a 1 ms power-up
drew 0.57 mA at sf/125 °C: at VDD3 ≈ 0.3–0.6 V every device is subthreshold and N2's leakage (128 µm,
hot) beat P2, so n2 stayed low, P3 drove the gate to VDD3 and the clamp conducted 0.5 mA at 0.55 V
(DC sweep). **P2 64 µm** restores n2 high there.

Final sizes (L 0.5 µm unless given): P1 48 (8 × 6), N1 1, keeper 2 / 1.0, P2 64 (8 × 8), N2 128 (16 × 8),
P3 800 (80 × 10), N3 80 (8 × 10), clamp 5600 / 1.0 (200 × 28) µm. The clamp's finger width (28 µm, first
drawn as 10 µm) is set by the layout's area (§12); the simulated figures moved < 0.5 % with it.

## 5. Leakage budget (1 µA brief, 0.2 µA target at ff/125 °C/3.63 V)

| device (off at DC) | estimate | measured at sf/125 °C/3.63 V (worst corner) |
|---|---|---|
| clamp nfet 5600 / 1.0 µm | 0.20 µA (ff) | ≈ 340 nA |
| N2 128 / 0.5 µm (n2 high) | 43 nA (ff) | ≈ 100 nA |
| P1, P3, keeper (pfets off), N1-gate path | < 5 nA | < 1 nA |
| total | ≈ 0.25 µA | **445 nA** (sf/125 °C/3.63 V); **260 nA at ff/125 °C/3.63 V** |

In this PDK the sf corner, not ff, carries the fastest g5v0d10v5 nfet leakage (measured). The brief's
1 µA holds with a 2.2× margin; the 0.2 µA target is missed by 30 % at ff/125 °C/3.63 V (N2 and the
clamp); it is on the unmet list (`esd-clamp-3v3-leakage-target`). Paths to it: N2 at L = 0.6 µm (its
leakage /2, at a cost in turn-on peak measured in §4) and the clamp at L = 1.1–1.2 µm with W + 10 %
(area), to be weighed against the extracted clamped voltage once the layout exists.

## 6. Measured (schematic, 63 corners)

| row | min | worst (corner) | limit |
|---|---|---|---|
| τ | 0.353 µs (ll/125 °C) | 0.898 µs (hh/−40 °C) | 0.1–1 µs |
| turn-on time (0–8 V, 50 Ω) | 2.32 ns | 4.88 ns (fs/125 °C) | ≤ 20 ns |
| hold: gate / VDD3 | — | 1.00 (every corner) | ≥ 0.8 |
| clamped voltage at 1.33 A (peak) | 3.41 V | **4.21 V (fs/125 °C)** | ≤ 6.6 V (target 4.5 V extracted) |
| quasi-static TLP voltage | 3.18 V | 4.17 V (fs/125 °C) | reported |
| leakage | — | 445 nA (sf/125 °C/3.63 V); 260 nA (ff/125 °C/3.63 V) | < 1 µA |
| overshoot 5.5 V / 6.6 V: peak current | 2.00 / 2.66 A | 2.94 / 3.85 A (sf/−40 °C/3.63 V) | 0.1–6 A |
| release 10 µs after, droop | — | 445 nA, 0 V | ≤ 1 µA, ≤ 20 mV |
| power-up boundary | 1.21 µs | 4.11 µs (fs/125 °C/3.63 V) | ≤ 5 µs |
| power-up 10 µs / 1 ms, peak current | — | 24.2 µA (ll/−40 °C) / 4.2 µA (sf/125 °C) | ≤ 1 mA |

## 7. Overshoot on a stiff powered rail (rows overshoot_5v5_*, overshoot_6v6_*)

Bench as the 1.8 V clamp's (0.1 Ω source, 1 nF decoupling, 2 ns edges, 100 ns), at 5.5 V (the g5v0d10v5
gate rating: the highest overshoot the domain's devices may see) and 6.6 V (2 × VDD, the clamped-voltage
limit; the reference's 3–8 V overshoot on a 3 V domain, scaled). Why it fires: as at 1.8 V the detector
node sits at the old VDD3 while the rail steps; the wide P1 wins once the step exceeds ≈ |Vtp| + a
fraction of a volt. Measured threshold (2 ns edges, extreme corners, bisected up to 6.6 V): **4.37–4.70 V**, i.e. VDD3 + 1.1–1.4 V;
both overshoots fire the clamp at every corner (2.00–2.94 A at 5.5 V, 2.66–3.85 A at 6.6 V), so the release
rows test a fired clamp. Release: ≤ 445 nA 10 µs after (the leakage itself), droop 0 at all 63 corners.
A 6.6 V overshoot fires for edges up to 0.93–1.66 µs.

Time step: the bench's largest step is 2 ns for this block (`tmax_s`; the 1.8 V clamp keeps its
edge/10 = 0.2 ns). The edges are breakpoints, where ngspice steps finely by itself, and the clamp does
not oscillate here. Measured on the schematic at five corners (tt, ss/−40 °C, ff/125 °C, sf/−40 °C,
fs/125 °C; both overshoots): every figure identical to five digits (release currents below 1 pA aside),
run time ÷ 3; on the extracted view a 0.2 ns run took 680 s.

Extracted view, numerics: with reltol 1e-4 the 6.6 V overshoot and the amplitude bisection stalled at the
overshoot's falling edge (1.102 µs: the time step collapsing, "Timestep too small" after 900 s) at
ss/−40 °C/2.97 V only, with or without KLU; reltol 1e-3 finishes in 8 s. These benches therefore take
`reltol_extracted: 1e-3` (and KLU, tmax 2 ns) on the extracted view only. Checked against the 1e-4 runs at
the four corners that finished with both: peak currents within 0.07 % (1.9724 / 1.9710 A, 2.3907 /
2.3903 A), release currents and droop identical, trigger thresholds within one bisection step (12.9 mV).
The edge bisection (slow edges, 9 transients) takes KLU with the template's reltol 1e-4: that combination
finished at ss/−40 °C in 270 s, while 1e-3 with KLU and 1e-4 without KLU both stalled there, at the same
falling edge. The extracted view is numerically marginal at that one corner and edge (the 6.6 V overshoot
ending while the cold clamp sinks 3.7 A); a sign that the extracted network wants merged fingers. CI's short
form runs these rows on the extracted view at typical, ss/−40 °C/2.97 V and ff/125 °C/3.63 V (issue 38).

Current limit (`overshoot_*_current`, `power_up_fire_current`: ≤ 6 A). FET: a gate-driven nMOS fails at
It2 ≈ 2–4 mA/µm of width for 100 ns-class pulses (literature, 0.18–0.35 µm processes); at the low end
2 mA/µm × 5600 µm = 11 A. Metal: the layout's VDD3 and VSS buses are to be drawn for 6 A at ≤ 0.3 A/µm²
(the 1.8 V clamp §8's 100 ns figure), i.e. ≥ 20 µm² of cross-section (≈ 10 µm of met4 + met5). The
limit is the metal's; the open PDK gives no ESD-time metal limits (to be replaced by the foundry's).
Measured worst 3.85 A (sf/−40 °C/3.63 V, 6.6 V overshoot). What fails the rows: a keeper strong enough to
latch (§4: 4 µm / 0.5 µm latches at DC), a clamp FET wider than ≈ 1.5× (current), an overshoot that no
longer fires the clamp (the min limit).

## 8. Power-up (rows power_up_*)

The domain promises a 0 → VDD3 ramp of ≥ 10 µs. A ramp t_r lags the detector by ≈ (VDD3/t_r)·τ; the
clamp fires when that lag is a large fraction of VDD3 in subthreshold, i.e. for t_r ≲ 2–5 τ. Measured
boundary (longest ramp that fires, > 1 mA): **1.21 µs (ll/−40 °C) … 4.11 µs (fs/125 °C)**, under the 5 µs
row (half the promised ramp). Peak current for the 10 µs ramp ≤ 24.2 µA (ll/−40 °C/3.63 V), for 1 ms
≤ 4.2 µA. A 100 ns ramp fires the clamp: 0.69–1.68 A (≤ 6 A, §7). The 1 ms ramp is the test of the
keeper's power-up latch (§4). Fails if τ grows ×1.3 at the fs/125 °C
corner (e.g. a capacitor ×1.3), or if inverter 2's pfet shrinks back (§4: 0.57 mA for the 1 ms ramp), or if the keeper grows (§4: 1.5 µm / 0.5 µm latches).

## 9. Leakage Monte Carlo

Mismatch (`_mm`, 40 runs): 829–833 pA at tt, worst 261.1 nA at ff/125 °C/3.63 V. Global process
variation (the PDK's `mc` section, 200 runs at tt/27 °C and tt/125 °C/3.63 V): worst 159.4 nA. Every run
< 1 µA.

## 10. Rows argued rather than faulted

- `turn_on_peak`, `hold_voltage`: the same bench as `hold_gate` and `turn_on_time`; the plateau of the
  0–8 V pulse from 50 Ω sits at 1.36–1.58 V, 4× under the limit; a clamp that releases early shows as
  the hold_gate fault (§11) before either of these can reach 6.6 V.
- `rc_constant`: fails with the capacitor faults of §11 (×0.1 gives τ ≈ 0.06 µs < 0.1 µs).
- `leakage`, `leakage_mc*`: fail for a clamp FET at L = 0.5 µm (§2: ≈ 1.2 µA at ff/125 °C/3.63 V); the
  latching keeper of §11 (planted) is caught by the power-up row, where the latch shows.
- `area`: from the layout.

## 11. Planted-fault thresholds (schematic)

Bisected with `PYTHONPATH=src:. python -m faults.bisect FAULT ROWS LO HI --block esd_clamp_3v3 --corners all`:

| fault | still passes | caught | caught by, where |
|---|---|---|---|
| clamp FET width (`width_scale`) | ×0.4875 | ×0.469 | clamped_voltage 6.605 V at fs/125 °C (×0.45: 6.61–6.76 V at every 125 °C corner) |
| detector MIM area (`cap_scale`) | ×0.852 | ×0.8375 | hold_gate 0.77 at sf/125 °C (×0.725: 0.46–0.47 at sf and ll, 125 °C) |
| keeper length | 1.0 µm (2 / 1.0 µm; also 4 / 1.0 µm in two fingers passes) | 0.5 µm (2 / 0.5 µm) | power_up_1ms: the clamp latches at power-up at fs/125 °C, 194 mA (§4: 1.5 / 0.5 µm latches too) |

CI (`tests/blocks/test_clamp_3v3.py`) plants the capacitor at ×0.3 and the width at ×0.3 (caught at the extreme
corners) and the keeper at 0.5 µm length (at fs/125 °C/3.63 V), each run unfaulted on the same rows and corners
first.

## 12. Layout (issue 16: laygo2 on nazap's own technology)

Drawn by the 1.8 V clamp's generator (`nazap.layout.cells.esd_clamp_1v8`, floorplan in its docstring) with a
plan of its own (`nazap.layout.cells.esd_clamp_3v3`: block name, supply pin VDD3, 2 × 2 clamp cells);
Magic's generators draw the g5v0d10v5 primitives (mvndiff, mvpdiff, their taps; hvi in GDS), which
`nazap.layout.primitives` now reads. Two changes to the shared generator, neither moving the 1.8 V layout
(its .mag is identical before and after): a `ClampPlan`, and a met5 strip that carries the VDD plate to the
drivers' via stack when the drivers stand over the VSS column (the array is wider than the driver row).

Floorplan choice: with 10 µm fingers (560) the 2 × 2 array was 400 × 57 µm (22,685 µm²): long, and its
VDD band ran 400 µm from the plate. Wider fingers shorten the array (area of the signed-off bbox): 20 µm
16,733 µm², 25 µm 15,826 µm², **28 µm (200 fingers, 50 per cell) 15,510 µm² drawn, 15,781 µm² Magic bbox**.
The issue's target, 15,000 µm² (the kit's hvclamp), is missed by 5 %: the 1.8 V floorplan puts the detector
(MIM 30 × 30 µm, resistor upright) beside the array at its full height (docs/unmet.yaml `esd-clamp-3v3-area`).

Sign-off (`make signoff`): Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0, netgen LVS
match with sizes (no property errors), KLayout LVS match; R+C extraction 3023 R / 15 C (reduced 3380 R).

Series resistance to the 200 fingers at 1.33 A (`python -m nazap.layout.series_r … --w 28 --vdd-net VDD3
--model nfet_g5v0d10v5`): VSS 94.4 mΩ (fingers 58.8, wide metal 35.6), VDD3 106.5 mΩ (fingers 60.0, wide
metal 46.6, of which 28.8 in one lumped met4 band element). Expected cost at the worst corner: 1.33 A ×
0.094 Ω ≈ 0.13 V on the source side plus a fraction of the drain side's 0.14 V (saturated FET). The test
holds R_VSS ≤ 120 mΩ, R_VDD3 ≤ 140 mΩ.

Extracted view (measured; every row at the extreme corners, the clamped voltage also at fs/125 °C):

| row | schematic | extracted |
|---|---|---|
| τ (extreme corners) | 0.442–0.755 µs | 0.475–0.799 µs (+6.5 %: the detector node's wiring; hh/−40 °C, the all-corner maximum, 0.898 → ≈ 0.96 µs expected) |
| clamped voltage at 1.33 A, peak | 4.21 V (fs/125 °C), 3.74 V tt | **4.55 V (worst of fs/125 °C, ss/125 °C)**, 4.19 V tt |
| quasi-static TLP voltage | 4.17 V (fs/125 °C) | 4.32 V |
| turn-on time | ≤ 4.9 ns | ≤ 6.1 ns (fs/125 °C) |
| hold gate / VDD3 | 1.00 | ≥ 0.9998 |
| leakage (sf/125 °C/3.63 V) | 445 nA | 459 nA |
| overshoot 5.5 V / 6.6 V, peak current (extreme corners) | 2.09–2.83 / 2.75–3.73 A | 1.97–2.73 / 2.65–3.68 A |
| release 10 µs after, droop | ≤ 260 nA, 0 | ≤ 267 nA, 0 |
| overshoot trigger threshold (2 ns edges) | 4.37–4.70 V | 4.57–4.88 V |
| slowest edge of a 6.6 V overshoot that fires | 0.93–1.66 µs | 0.84–1.43 µs |
| power-up boundary / 100 ns ramp current | ≤ 3.22 µs / ≤ 1.68 A | ≤ 3.52 µs / ≤ 1.07 A |
| power-up 10 µs / 1 ms, peak current | ≤ 24 µA / ≤ 4.2 µA | ≤ 36 µA / ≤ 1.4 µA |
| leakage Monte Carlo (mismatch, 40 runs; global, 200 runs at tt) | ≤ 261 nA; 834 pA | ≤ 269 nA; 837 pA |

Every row of the spec passes on the extracted view at the extreme corners (`nazap check esd_clamp_3v3
--view extracted --corners extreme`: 0 failing of 23), and the clamped-voltage, leakage and turn-on rows
also at their worst corners (fs/125 °C, ss/125 °C, sf/125 °C/3.63 V). Not run on the extracted view: the
other 58 corners (docs/unmet.yaml `esd-clamp-3v3-extracted-all-corners`; ≈ 8 CPU min per corner).

The quasi-static voltage gains ≈ 0.15 V (the series resistance above). The peak, at the worst corner, is
not the early spike but the end of the 6 ns current ramp (fs/125 °C: 4.552 V at 6.0 ns, gate 4.341 V): the
gate lags VDD3 by 0.21 V there against 0.045 V on the schematic. The extracted gate network, solved as
above (1 A from the drivers' terminals spread over the 200 finger gates), is **24 Ω**; with the 17 pF gate
that is τ ≈ 0.4 ns, i.e. 0.2 V of lag on a 0.5 V/ns ramp. Three elements carry most of it: the path from
the drivers along the GATE channel track (lumped by extresist into one 17.5 Ω element) and the riser from the
channel down to the array (8.4 and 8.0 Ω). They are vias more than metal: the channel's routing grid ends
every riser with a single via2 cut (3.41 Ω each in the Magic technology; via1 4.5 Ω), and a 22 µm met3
riser 0.4 µm wide is only ≈ 2.6 Ω. The clamp cells' own gate bars and the met2 lines across the array count
for little (a trial with 0.56 µm gate bars and 0.9 µm lines, DRC- and LVS-clean, moved 24.0 → 22.2 Ω; not
kept). The issue's 4.5 V target is missed by 1 % at the worst corner (4.19 V at tt against the kit
hvclamp's 5.11 V there); on the unmet list (`esd-clamp-3v3-extracted-vclamp`). Lever: via arrays (and a
wider track) on the gate path from P3/N3 to the array for this block (≤ 5 Ω would leave ≈ 0.05 V of lag,
≈ 4.39 V expected), not the clamp's metal.

## 13. The droop rows: what can fail them (argument and planted fault)

Rows `overshoot_5v5_droop`, `overshoot_6v6_droop` (limit 0.02 V, "VDD3 returns to within 20 mV"). Bench (§7,
`benches/clamp_overshoot.spice.j2`): an ideal source at the corner's VDD3 (2.97, 3.3, 3.63 V) feeds VDD3 through
R_src = 0.1 Ω, with C_dec = 1 nF on chip; it steps to 5.5 or 6.6 V (2 ns edges, 100 ns) and back;
droop_V = VDD3 − V(VDD3) at t_release = 10 µs after the overshoot, the instant at which the release rows read
the clamp current I_after in the same run.

- Argument. 10 µs after the source is back flat the decoupling carries no current (R_src·C_dec = 0.1 ns), so the
  whole clamp current flows through R_src: droop = I_after · R_src (tt/−40 °C: v(sup) − v(vdd) = 0.17 pV for
  I_after = 1.73 pA). The row fails only for I_after > 0.02 V / 0.1 Ω = 0.2 A; the release rows fail for
  I_after > 1 µA at the same instant. A droop failure is therefore always a release failure too, at a current
  2 × 10⁵ times larger: a clamp still on (a latch; held, this clamp sinks 0.86–1.27 A, below). A partly-on
  clamp (1 µA–0.2 A, e.g. §4's 65 mA power-up latch) fails only the release rows; the ideal source cannot fail
  the row. The droop rows give the brief's figure of the consequence, not a second detector.
- Why the rows read 0 V: only the leakage flows (droop ≤ 45 pV at 445 nA, the worst corner), and ngspice's
  `meas` hands on v_after_V with 7 significant digits (3.300000 V): the row's resolution is ≈ 1 µV,
  2 × 10⁴ below the limit.
- Planted fault (`faults.netlist.width_scale(…, 4.0, inst="XPK")`): the keeper 4× wide, 8 µm / 1 µm in four
  2 µm fingers where one was meant (or the 1.8 V clamp's rev B keeper width, 8 µm, taken over at this block's
  1 µm length). §4's latch: the keeper out-pulls N1 (1 µm / 0.5 µm, V_GS = VDD3) at full VDD3, so a fired clamp
  stays on. At tt/−40 °C/3.3 V
  (`tests/blocks/test_clamp_3v3.py::test_planted_fault_fails_its_row[keeper_x4-…]`):

| figure (tt/−40 °C/3.3 V) | 5.5 V overshoot, unfaulted / fault | 6.6 V overshoot, unfaulted / fault |
|---|---|---|
| clamp current before the overshoot | 2.1 pA / 2.1 pA | 2.1 pA / 2.1 pA |
| peak current (it fires) | 2.875 A / 2.875 A | 3.780 A / 3.780 A |
| release: current 10 µs after | 1.73 pA / 1.265 A | 1.55 pA / 1.265 A |
| droop 10 µs after | 0 V / 126.5 mV | 0 V / 126.5 mV |

  126.5 mV = 1.265 A × 0.1 Ω. At tt/−40 °C the fault passes the leakage row (2.16 pA) and the 10 µs and 1 ms
  power-up rows (22.2 µA, 63 nA): only the overshoot rows see it there. At tt/27 °C and tt/125 °C the faulted
  circuit is bistable and the bench's DC operating point already finds it on (1.077 A, 0.857 A before the
  overshoot; the leakage row, which has no off-state nodeset in this block, fails at tt/27 °C with 1.147 A);
  started off there (nodeset), both overshoots fire it and it stays on at the same currents. −40 °C is where the
  bench itself shows off → fired → held. A weaker fault does not latch after the overshoots at tt/−40 °C,
  tt/27 °C or tt/125 °C: the keeper at 2 µm / 0.5 µm (§11's power-up fault), at 4 µm / 1 µm, or N1 at 1 µm
  length; 6 µm / 1 µm holds after the 5.5 V overshoot only.
- The 6.6 V rows name the unmet entry `esd-clamp-3v3-extracted-all-corners` (the extracted view at five −40 °C
  corners), and `nazap check` leaves a failing row that names an entry out of its exit code on either view: with
  this fault, `--rows overshoot_6v6_droop,overshoot_6v6_release` prints both FAIL (listed unmet) and counts
  "0 failing row(s) of 2". Until that entry is closed (or the listing is limited to the extracted view), the 5.5 V
  rows carry the verdict for a latch; the test above checks the 6.6 V rows' printed verdicts as well.
