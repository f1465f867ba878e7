# esd_clamp_1v8 — hand analysis

Written before sizing; the simulated figures that confirm or correct it are in
`datasheets/esd_clamp_1v8.md`. Reference: `000_da145cfa8b1bb1fe.txt` (RC-based
control circuit, RC 0.1–1 µs; turn-on below 20 ns).

## 1. The ESD design window

| bound | value | why |
|---|---|---|
| VDD max (operation) | 1.98 V | 1.8 V + 10 % |
| lowest voltage the clamp may hold a powered rail at | — | a big-FET clamp has no snapback: it cannot latch by itself; it may only stay on if the detector keeps its gate up, which the overshoot rows test |
| clamped-voltage limit | 3.6 V | the 1.8 V devices (tox ≈ 4.1 nm) stand about 10 MV/cm for 100 ns-class pulses, i.e. ≈ 4.1 V across the oxide; the drain–gate junction of a gate-grounded victim nfet must stay below it with margin. 3.6 V ≈ 0.88 · 4.1 V = 2 · VDD nominal. |

The brief gives 3.6 V as the initial limit; this analysis keeps it (no revision).

## 2. Clamp width from the on-resistance at the stress current

A 2 kV HBM pulse peaks at 2000 V / 1.5 kΩ ≈ 1.33 A. During the event the clamp
gate is driven to VDD itself, so the nfet runs at Vgs = Vds = V_clamp ≈ 2.5 V.
For nfet_01v8 (L = 0.18 µm) at that bias the saturation current is about
0.7 mA/µm at the slow, hot corner, so

    W ≥ 1.33 A / 0.7 mA/µm ≈ 1.9 mm  →  W = 2000 µm (200 fingers of 10 µm).

Expected quasi-static clamp voltage 2.0–2.6 V; the peak includes a short
(~0.25 ns) overshoot while the 1 pF pad capacitance charges before the gate is
up (FLOW-NOTES: real, not numerical). Margin to 3.6 V: ≥ 0.4 V.

Current density for layout: 1.33 A through met1/met2 at ~1 mA/µm width per
level for 400 ns (ESD-time limit, far above the DC electromigration limit) needs
≥ 1.3 mm of strap width shared over the fingers: VDD and VSS straps run over
all 200 fingers in met2/met3, each finger fed by its own vias.

## 3. RC constant

- Upper bound (brief): τ ≤ 1 µs at every corner, hh (R +15 %, C +12 %, ×1.29)
  included → τ_nominal ≤ 0.78 µs.
- Lower bound (hold): the clamp must stay on for the 400 ns pulse. The detector
  node charges as 1 − exp(−t/τ); the first inverter releases at x·VDD, so
  t_release = τ · ln(1/(1 − x)). With x ≈ 0.6 (strong inversion, §4),
  t_release ≈ 0.92 τ; at ll (×0.75) that needs τ_nominal ≥ 0.58 µs.
- Power-up: a 1.8 V ramp in 10 µs makes the detector lag VDD by slope·τ ≈ 0.13 V;
  a 1 ms ramp by 1.3 mV. Neither may trigger (§4).

Rev A chose R = xhigh_po 0.35 × 50 µm ≈ 369 kΩ, C = MIM 30 × 30 µm ≈ 1.82 pF, τ ≈ 0.67 µs, flat over
temperature in simulation (0.6738 / 0.6736 / 0.6734 µs at −40 / 27 / 125 °C).

### 3a. The resistor's temperature coefficient (rev B)

That flatness was a simulator artefact. In `models_resistors.spice` the body of
`sky130_fd_pr__res_xhigh_po` is `rbody t1 t2 resbody r = {rbody·f(V(t1,t2), V(sub,r1))}`: a
voltage-dependent expression, which ngspice turns into a behavioural source, dropping the `resbody`
card's tc1 = −1.47e-3 − 5e-7·rs = −2.47e-3 /K (rs = 2000 Ω/□ at tt) and tc2 = 2.7e-6 /K² (tnom 25 °C).
By hand, R(T)/R(25 °C) = 1 + tc1·ΔT + tc2·ΔT²: 1.172 at −40 °C, 0.995 at 27 °C, 0.780 at 125 °C, so
τ(−40 °C)/τ(27 °C) = 1.18 and τ(125 °C)/τ(27 °C) = 0.78.

Correction, in the model layer (`src/nazap/pdk.py`, `tc_correct`): the corner libraries include a copy
of the resistor models in which every resistor body whose expression contains a node voltage is
multiplied by 1 + tc1·(temper − tnom) + tc2·(temper − tnom)², both taken from its own model card; the
voltage coefficient stays. Of SKY130's poly resistors only xhigh_po is written this way: res_high_po
(an `rsh` model card) and res_generic_po (`r={…}` without node voltages) keep their TC in ngspice
(measured: within 1 % of their cards at −40/27/125 °C). Test: `tests/unit/test_pdk_tc.py` (isolated
xhigh_po 0.35 × 50 µm: 431.9 / 368.6 / 287.5 kΩ at −40 / 25 / 125 °C, the hand ratio within 0.01 %;
the uncorrected file stays at 368.6 kΩ, 15–22 % off).

With the TC, rev A's detector measured τ = 0.403 µs (ll/125 °C) to 1.027 µs (hh/−40 °C) on the schematic:
**the 1 µs limit failed at hh/−40 °C** (≈ 1.09 µs extracted).

### 3b. Re-centring τ (rev B)

The spread over the corners is now hh/−40 °C ÷ ll/125 °C = 1.29·1.18 ÷ (0.75·0.78) ≈ 2.55 (measured
1.027/0.403). The window:
- upper: τ_max(schematic) · 1.06 (extracted detector-node parasitic, §6) ≤ 1 µs with margin;
- lower: the hold at the fast-τ corners (ll and sf at 125 °C), which with the 3 µm keeper of rev A
  failed once R was shortened below ×0.9 (bisected: caught ×0.891, passes ×0.913, `faults/bisect.py
  res_scale`), i.e. no room for the ×0.89 the upper bound needs.

The keeper is therefore widened (the release after an overshoot is now tested with overshoots that fire
the clamp, §8). Bisected resistor cut that still holds at every corner, by keeper width (schematic,
TC on): 3 µm ×0.91, 4 µm ×0.875, 5 µm ×0.825, 6 µm ×0.80, 8 µm ×0.75. Chosen: **keeper 8 µm / 0.5 µm,
R = xhigh_po 0.35 × 43 µm** (C unchanged, 30 × 30 µm):

| | value (schematic, 63 corners) |
|---|---|
| τ | 0.346 µs (ll/125 °C) … 0.576 µs (tt/27 °C) … 0.883 µs (hh/−40 °C) |
| upper margin | 0.883 µs · 1.06 ≈ 0.94 µs extracted expected: 6 % below 1 µs |
| hold margin | R may fall to ×0.75 of 50 µm = 37.5 µm before the hold fails; 43 µm is 15 % above it |
| hold_gate | 1.00 at all 63 corners |

The layout keeps the device names and pins; sizes: XRdet l = 43 µm (was 50), XPK w = 8 µm (was 3).

## 4. Inverter chain for a 20 ns turn-on

Three inverters: detector low during the event → n1 high → n2 low → gate high.
The clamp gate is ≈ 2000 µm × 0.18 µm × ~10 fF/µm² plus overlap ≈ 4–5 pF.
The last pfet (160 µm) sources ~50–80 mA at 2–3 V, charging the gate in
well under 1 ns once n2 falls; stages 2 (16 µm nfet) and 1 add a few ns.
Expected turn-on 2–6 ns, well inside 20 ns.

First inverter: its trip point decides hold (§3, needs x high) and power-up
(needs x low: while VDD ramps through 0.3–0.6 V everything is subthreshold and
the detector lag is a large fraction of VDD). A plain pfet/nfet ratio cannot
do both at every corner (ff/fs/hh at 125 °C triggered at ≈ 1.2 mA during a
10 µs ramp when x was raised enough to hold at ll). Using a high-Vt pfet
(12 µm; 16 µm from rev C, §14) against a low-Vt nfet (1 µm) separates the two regimes: in strong
inversion the width ratio raises x; in subthreshold the ≈ 0.2 V Vt difference
dominates and lowers it.

Keeper (hysteresis on the release). During the turn-on test VDD sits at only ≈ 1 V, where even the
hvt/lvt pair trips at ≈ 0.53 · VDD at ll and 125 °C (the hot lvt nfet is strong); with τ_ll ≈ 0.50 µs
that releases at ≈ 374 ns (§6). A weak pfet (3 µm / 0.5 µm; first 2 µm, see below) from VDD to n1, gated by n2, holds n1 high
once the chain has fired: to release, the first nfet must now sink the keeper's current as well, which
raises the release threshold x while leaving the trigger threshold (n1 low, keeper off) and the
power-up behaviour as they were. Measured on the schematic: hold_gate 1.00 at all 63 corners (0.53
before); power-up peak 3.3 µA worst (10 µs ramp, ≤ 1 mA); the overshoot benches release to leakage
(≤ 0.28 µA) 10 µs after 3.0 and 3.6 V, so the keeper does not latch the clamp. Sized against
latching: a 1 µm / 1 µm keeper also held at every corner but only 10 % of detector capacitance
short of releasing at ll/125 °C; 2 µm / 0.5 µm leaves > 20 % (capacitor ×0.8 still holds everywhere,
×0.7 releases at sf and ll: the largest capacitor cut the kit catches over all corners is ×0.7;
the CI test plants ×0.3, caught at every extreme corner).

Keeper widened to 3 µm / 0.5 µm. With 2 µm the clamp alone held past the pulse's flat top at every
corner, but in the input protection's pad-stress bench (1.33 A into PAD through the up-diode, the
rail left floating on the clamp) at ll/−40 °C it began to release and re-trigger ≈ 3 ns before the
flat top ended (406 ns): VDD spiked from 2.1 V to 3.2 V in ≈ 0.1 ns, and with it PAD (5.9 V) and
CORE (3.75 V, over the 3.6 V limit) on the extracted protection. 3 µm holds there (PAD 4.8 V,
CORE 3.3 V); every clamp row still passes at all 63 corners (overshoot release to ≤ 0.28 µA,
power-up ≤ 3.3 µA), and the capacitor bracket is unchanged (×0.8 holds, ×0.7 caught). The
turn-on bench now checks the hold to the end of the flat top (rise + width), not to 400 ns.

## 5. Leakage budget (1 µA at VDD = 1.98 V, 125 °C, ff)

| device | estimate |
|---|---|
| clamp nfet 2000 µm, L = 0.18 µm, Vgs = 0 | ≈ 210–280 nA (FLOW-NOTES: 211 nA at 1.8 V) |
| inverter chain (off devices ≈ 180 µm total) | ≈ 20 nA |
| detector (R to a node at VDD, MIM) | ≈ 0 |
| total | ≈ 0.3 µA, margin ≈ 3× |

## 6. After layout (back-annotation)

- The extracted detector node carries ≈ 0.1 pF to VSS (routing and the MIM's connection), +6 % on τ.
  A first answer, shortening the resistor from 54 to 50 µm, broke the hold at ll and 125 °C on the
  schematic (the first inverter trips at ≈ 0.53 · VDD when VDD sits at 1 V and the nfet is hot:
  τ_ll must stay above ≈ 0.54 µs). At 54 µm the hold passes there and the extracted τ at hh is
  0.99 µs (< 1 % to spare), but the input protection's pad-stress bench (the clamp on a rail at
  ≈ 2.3 V) then slows to > 300 s per run at most corners, which the CI budget cannot carry; the
  design stays at 50 µm. The hold failure at ll/125 °C (then open) is closed by the keeper (§4):
  hold_gate ≥ 0.97 at all 63 corners on the extracted view, τ 0.54–0.92 µs extracted. The slow
  pad-stress runs were not the resistor's fault: at 125 °C ngspice spent ≈ 60 Newton iterations per
  3 ps step on the diodes' internal nodes; the bench now uses vntol = 10 µV (figures move < 0.1 mV).
- First layout: the stress current ran 150 µm along a 4 µm met2 strap from a pin at the far end;
  the extracted clamped voltage was 5.4 V (≈ 2.3 Ω of metal). Now the clamp sits next to the pins
  and its drains and sources land, through via2/via3/via4 arrays over every cell, on two
  ≈ 10 µm-wide met4 + met5 buses (≈ 0.018 Ω/sq together) that are the VDD and VSS pins on the
  block's left edge. Lateral drop at 1.33 A: I·ρ·L/(2W) ≈ 1.33 · 0.018 · 120 / 20 ≈ 0.14 V per bus.
  Extracted quasi-static TLP voltage 2.9–3.2 V (schematic 2.0–2.6 V).
- Current density assumption: for a 400 ns pulse, 1.33 A over ≈ 10 µm of met4 + met5 per bus
  (≈ 0.13 A/µm) and ≈ 7 mA per finger through its own via1/via2 stack. The open PDK gives no
  ESD-time metal limits; these figures are to be checked against the foundry's.

## 7. Planted-fault thresholds, rev A (no TC; superseded by §11)

| fault | still passes | caught | caught by, where |
|---|---|---|---|
| detector MIM area | ×0.8 | ×0.7 | hold_gate, sf and ll corners (releases before 400 ns) |
| clamp FET width | — | ×0.6 | clamped_voltage 3.64 V at fs/125 °C (×0.5: 4.12 V at ff/125 °C) |

CI plants the capacitor at ×0.3 and the width at ×0.4 (caught at the extreme corners); `make all`
checks the capacitor's ×0.8/×0.7 bracket over every corner (`tests/blocks/test_clamp.py`).

## 8. Overshoot on a stiff rail (rev B)

Rev A's overshoot came through 10 Ω: the clamp never fired (0.16–0.28 mA mid-overshoot), so its release
rows were met trivially. The bench now drives VDD from 0.1 Ω with 1 nF of on-chip decoupling, 2 ns edges,
100 ns flat, and measures the clamp's own current (ammeter in series with the block).

- Why it fires: on a powered rail the detector node sits at the old VDD; a step ΔV on VDD puts −ΔV on
  the hvt pfet's gate–source while the lvt nfet is fully on (V_GS = old VDD). The pfet (12 µm) wins only
  for |ΔV| ≳ 1.3 V, i.e. the clamp fires when the overshoot exceeds ≈ VDD + 1.3 V, for edges shorter than
  a fraction of τ. Measured thresholds (extreme corners): 3.07–3.16 V for 2 ns edges; a 3.6 V overshoot
  fires for edges up to 213–379 ns. The brief's 3.0 V overshoot fires the clamp at 0.9·VDD and at 125 °C
  (1.6–2.2 A) and does not at nominal supply and 27 °C; the 3.6 V overshoot fires it at every corner.
  The release rows therefore test a fired clamp (3.6 V everywhere; 3.0 V where it fires): 3.0 V release
  ≤ 0.32 µA at all 63 corners.
- What fails them: a keeper strong enough to hold n1 against the lvt nfet at full VDD (it then latches:
  the release and droop rows fail); the `overshoot_3v6_current` row's lower limit (0.1 A) fails if the
  overshoot stops firing the clamp, which would make the release rows trivial again.
- A 1 Ω source (rev B re-check, issue 14 §2 of the loose ends). The loop: the fired clamp pulls VDD down
  by I·R; the detector node stays at the pre-overshoot supply (τ ≈ 0.5 µs against ns); the first inverter's
  hvt pfet sees V_SG = VDD − V(ndet), so once VDD falls to within ≈ 0.2 V of the old supply only the keeper
  (V_SG = VDD, n2 low) holds n1 against the lvt nfet (V_GS = old supply, fully on). If the keeper loses,
  the chain releases, VDD recovers through R·C_dec (1 Ω · 0.5 nF = 0.5 ns), the pfet re-fires it: a
  relaxation oscillation whose period is the chain delay plus a few R·C_dec. Measured (1 Ω, 0.5 nF, 3.6 V,
  2 ns edges, corrected models):
  - rev A keeper (3 µm / 0.5 µm): oscillates at tt and ss/−40 °C, 2.2–2.4 ns period, 0 ↔ 2.2–2.3 A,
    VDD 2.2 ↔ 3.5 V; the same period with a 10× smaller maximum step (0.02 ns), so not numerical.
  - rev B keeper (8 µm / 0.5 µm): 61 of 63 corners hold the clamp on for the whole overshoot (a steady
    1.2–1.4 A, VDD 2.2–2.4 V, gate = VDD) and release after it (≤ 0.3 µA 10 µs later). At ff and sf,
    −40 °C, 1.98 V it still oscillates (3.7 and 4.8 ns, 0 ↔ 2.4 A, VDD 2.14 ↔ 3.6 V): the old supply is
    highest there (the lvt nfet's V_GS), and cold FETs make the lvt nfet win against the keeper at
    VDD − V(ndet) ≈ 0.2 V.
  - It is physical and a real weakness, though not a stress one: the current never exceeds the stiff-rail
    peak (≤ 2.5 A, below the 4 A limit), but a supply overshoot makes the clamp switch 2.4 A at
    ≈ 250 MHz, a noise source for the domain. Fixes, by cost: (a) the keeper wider still (rev B's ×8/3
    already cured 61 corners; the planted keeper ×5 = 40 µm latches, so the window is ≈ 8–30 µm and must
    be bisected against the release rows) — a layout change (XPK), not done here; (b) the on-time from
    a timer rather than from VDD − V(ndet): a second, slower RC (or the gate fed back to the detector
    through a small nfet that discharges ndet while the clamp is on, with the timer releasing it), the
    standard cure for RC clamps that release and re-fire under load; (c) a higher overshoot trigger
    (≈ VDD + 1.3 V today, §8 above), so that supply overshoots up to the brief's 3.6 V never fire it —
    limited by the 20 ns turn-on at the ESD edge. Recorded on the unmet list (`clamp-1ohm-oscillation`).
- Current limit (`overshoot_3v0_current`, `overshoot_3v6_current`, `power_up_fire_current`: ≤ 4 A).
  FET: a silicided, gate-driven nMOS fails (second breakdown, 100 ns-class pulses) at It2 ≈ 2–4 mA/µm
  of width in the literature for 0.18 µm-class processes; at the low end, 2 mA/µm × 2000 µm = 4 A.
  Metal: the clamp's VDD/VSS buses (≈ 10 µm of met4 + met5, ≈ 2.1 µm thick together, §6) carry 4 A at
  ≈ 0.19 A/µm², below the ≈ 0.3 A/µm² (30 MA/cm², half of the ≈ 60 MA/cm² reported for 100 ns failure of
  AlCu lines) taken here as the 100 ns limit; per finger 4 A / 200 = 20 mA through its via stack. The open
  PDK gives no ESD-time limits: both figures are to be replaced by the foundry's. Measured: 2.1–3.2 A
  (3.6 V, extreme corners), 1.6–2.2 A (3.0 V where it fires). The row fails for a wider clamp FET
  (×1.3 at the fast corner) or a lower-impedance overshoot.
- Numerical note (rev B loose ends): the stiff-rail 3.6 V transient used to stall right after the edge
  (hh, ll, tt/−40 °C with no `rshunt`; sf/−40 °C and, in the end, tt/27 °C even with `rshunt = 1 GΩ`).
  The log showed the time step collapsing to ≈ 1e-20 s at 1.0020–1.0023 µs, with tens of thousands of
  points at one time value; the nodes that moved between them were the clamp FET's internal body nodes
  (BSIM4 `rbodymod = 1`: dbody 0.39 V, body 0.80 V, sbody 0.41 V at tt/−40 °C), not the chain. The cause is
  in the PDK's cards: the five body resistors (50 Ω each) are per instance, not per finger, so the
  200-finger schematic FET had one finger's network for its whole width; impact-ionisation current at
  V_DS ≈ 3.3 V, I_D ≈ 3 A lifted it until the source junction conducted, a stiff, nearly snapping body
  that also inflated the current by ≈ 7 % (2.61 → 2.43 A at tt/27 °C). The extracted view, one instance per
  finger, never had it. Fix in the model layer (`nazap.pdk.body_r_per_finger`: rb* = {50/nf} on every FET
  subckt's M line; `tests/unit/test_pdk_body_r.py`): the W = 2000 µm, nf = 200 FET then equals 200
  one-finger FETs (2.1000 A both at V_GS 3 V, V_DS 3.3 V; uncorrected 2.2479 A). `rshunt` is removed from
  both overshoot benches (it added ≈ 40 nA to the release figure); gear and reltol 1e-4 stay. Every
  overshoot run now finishes in 5–10 s at all 63 corners. Re-measured (schematic, 63 corners): 3.6 V
  overshoot 1.98 A (ss/125 °C/0.9 VDD) … 2.86 A (ff/−40 °C/1.1 VDD), release ≤ 0.27 µA, droop 0; 3.0 V
  overshoot fires at 20 of 63 corners (0.9 VDD, or 125 °C) up to 2.23 A, release ≤ 0.27 µA.
- Planted faults (`tests/blocks/test_clamp.py::test_rev_b_rows_catch_their_fault`, one corner each, each
  also run unfaulted): keeper ×5 (40 µm) latches at tt/27 °C (release 0.79 A, droop 79 mV; unfaulted
  0.66 nA, 0); clamp FET ×2 sinks 4.93 A at tt/−40 °C (`overshoot_3v6_current`, unfaulted 2.73 A);
  detector capacitor ×4 moves the power-up boundary to 6.49 µs at hh/−40 °C (`power_up_fire_ramp`,
  unfaulted 1.53 µs).

## 9. Power-up (rev B)

The supply domain promises a 0 → VDD ramp of **≥ 10 µs** (the board regulator's soft start; the rows
`power_up_10us` and `power_up_1ms` take it and 1 ms). A ramp of duration t_r lags the detector by
≈ (VDD/t_r)·τ; the clamp fires when that lag is a large fraction of VDD in the subthreshold regime
(§4), i.e. for t_r ≲ 2–4 τ. The bench `clamp_power_up_sweep` bisects the longest ramp that fires
(> 1 mA): **0.76–2.64 µs** over the 63 corners (τ 0.35–0.88 µs). Row: the boundary ≤ 5 µs, half the
promised ramp, so a supply twice as fast as promised still powers up without loading. It fails if τ
grows ×2 (e.g. a detector capacitor ×2 or a resistor of the wrong width), or if the first inverter's trip
point in subthreshold rises (a weaker hvt pfet). While it fires (100 ns ramp) the clamp draws
0.57–1.26 A (≤ 4 A as §8; FET at V_GS = VDD, not a stress for 2000 µm).

**Release after a power-up that fires it (row `power_up_release`, found in the all-corner run).** Once the
detector has charged (ndet = VDD), the first inverter's nfet (1 µm lvt, V_GS = VDD) must pull n1 below the
second inverter's trip point against the keeper (8 µm / 0.5 µm, on while n2 is low). At ss/125 °C/1.98 V it
does not: n1 settles at 1.21 V, n2 stays low, the gate stays at VDD and the clamp draws 0.865 A for good
(schematic, 20 µs after a 100 ns ramp; fs/125 °C likewise; the extracted view lands in the same state at DC).
The keeper was sized (§3b) for the hold at ll/125 °C, where the detector is fastest; the latch condition is
its other side: I_keeper(V_SG = VDD, V_SD ≈ 0.8 V) < I_N1(V_GS = VDD, V_DS at the trip point) at the
slow-nfet hot corner. The lever that keeps the hold: a series pfet gated by ndet in the keeper's path, so the
keeper's current vanishes as the detector reaches VDD while it still acts as ndet rises through the trip point
during the 400 ns hold. Rev B left the row on the unmet list (`clamp-power-up-latch`); rev C (§14) removes the latch by
construction and the row passes at every corner. The leakage rows read the state a slow power-up leaves (the clamp off; `nodeset_off` in the
leakage bench), since a DC solution of a bistable chain may otherwise land in either state.

## 10. Leakage Monte Carlo with global variation (rev B)

Mismatch alone (`<corner>_mm`) gives σ ≈ 0.7 % of the mean on a 2000 µm FET (40 runs: tt/27 °C
σ 4.5 pA on 660 pA; ff/125 °C/1.98 V 2.4 nA on 272 nA). The PDK's combined `mc` section varies the
process globally: poly and active CD (σ 1.5 nm and 5 nm), junction capacitances; it has no global Vth for
nfet_01v8 (the process corners keep that). Row `leakage_mc_global` (200 runs, tt at 27 °C and
125 °C/1.98 V): mean 660 pA σ 49 pA (7.4 %), and 137 nA σ 10.4 nA (7.6 %), worst 162 nA, every run < 1 µA.
The row fails for a clamp FET at minimum length (0.15 µm: the CD spread then moves the short-channel
Vth roll-off strongly) or for an lvt clamp FET (≈ 10× leakage).

## 11. Planted-fault thresholds with the TC correction (rev B, schematic, 63 corners)

Bisected with `PYTHONPATH=src:. python -m faults.bisect FAULT ROWS LO HI` (5 halvings, all 63 corners):

| fault | still passes | caught | caught by, where |
|---|---|---|---|
| detector MIM area (`cap_scale`) | ×0.891 | ×0.869 | hold_gate 0.37 at sf/125 °C (×0.825: also ll) |
| detector resistor length (`res_scale`, from 43 µm) | ≈ 37.5 µm (×0.87) | — | hold_gate, ll and sf at 125 °C (measured on the 50 µm base: ×0.75 passes, ×0.73 caught, keeper 8 µm) |
| clamp FET width (`width_scale`, rev B with the TC and the per-finger body network) | ×0.631 | ×0.6125 | clamped_voltage 3.654 V at ss/125 °C and 3.638 V at fs/125 °C (×0.575: 3.66–3.85 V at every 125 °C corner) |

The capacitor threshold moved from rev A's ×0.7–0.8 to ×0.87–0.89 because τ was cut to fit under 1 µs
with the TC: the hold margin at the fast corner is now 12 % of capacitance (15 % of resistance). The
slow test (`test_capacitor_cut_threshold_over_all_corners`) holds ×0.9 / ×0.85.

## 12. Stacked-SCR comparison (rev B)

The cell (`models/scr/nazap_scr.spice`) gains a bypass junction (is 1e-12 A, series ron) across the
emitter resistance R_s2, standing for the conductivity modulation that makes the reference's on-resistance
small while its holding point needs a large R_s2 (equation (1)). Fitted (`nazap.scr.fit`) to the single
NCLSCR holding points and to the turn-on resistance of three cascoded 30 µm NCLSCRs (slope 20–200 mA),
all from `000_da145cfa8b1bb1fe.txt`: residuals ≤ 3.3 %; three fitted cells 9.80 Ω; ron = 1.56 Ω,
R_s2 = 314 Ω, R_sub = 183 Ω. A stage is 67 cells (2000 µm, the clamp FET's width). N is chosen at
150 °C, the reference's hot point: **N = 3** (V_hold 3.14 V; N = 2 holds 2.09 V, above VDD max but
below the 10 % margin). At 125 °C the same rule gives N = 2 (2.27 V). The stack's benches (`nazap run
scr_stack`) were not re-run in this revision: the datasheet must be regenerated.

## 13. Layout rev B: series-resistance budget (issue 14 §3)

Written before the rev B layout was drawn, from the R+C extraction of the rev A layout
(`build/signoff/esd_clamp_1v8/esd_clamp_1v8.pex.spice`, Magic `extresist`). The figure per side is
the resistance the stress current sees from the pin to the clamp fingers: the resistor network of
the net solved (DC) with 1.33 A split equally over the 200 finger terminals,
R_eff = mean finger-terminal voltage / 1.33 A (= Σ I_k² R_k / 1.33², which splits it element by
element). Tool: `python -m nazap.layout.series_r` (prints the same table from any extraction).

**Rev A (measured, extraction):**

| element | VDD side (mΩ) | VSS side (mΩ) |
|---|---|---|
| bus from the pin (left edge) to the middle of the clamp: one lumped met5 resistor | 152 | 168 |
| rest of the met4/met5 buses and met3 plates | 46 | 32 |
| inside the FET cells (licon, li, met1 stripes, via1, met2 bars) | 106 | 114 |
| total R_eff | 304 | 314 |

Inside a cell, each source/drain stripe carries ≈ 8.2 Ω from its met2 bar to its centre and 1.8 Ω
to each finger; the licon column of a 10 µm stripe (≈ 29 contacts of 185 Ω) is 6.4 Ω of it. The
licon count per side is ≈ (W/2)/0.34 µm whatever the finger geometry, so **≈ 63 mΩ per side is fixed
by W = 2000 µm**; diffusion spreading adds ≈ 9 mΩ.

**Where the resistance costs clamped voltage (measured, schematic clamp with series resistors,
clamp_tlp at ss/125 °C, the worst corner; schematic 2.568 V):**

| series R | clamped voltage | sensitivity |
|---|---|---|
| 0.1 Ω in the source (VSS) | 2.701 V | 1.33 V/Ω: the full I·R (the gate–source voltage loses it) |
| 0.1 Ω in the drain (VDD), gate driver supplied before it | 2.586 V | 0.18 V/Ω: the FET is saturated (V_DS ≈ V_GS) |

In rev A the gate driver took its supply after the drain-side metal (its VDD track sat on the clamp
drains' plates), so the gate lost the drain-side drop too: the extracted gate sat 0.28 V below the pin
at 1.33 A, i.e. both sides cost the full I·R.

**Rev B budget (drawn to it):** the source side counts in full, the drain side at ≈ 0.18 V/Ω once
the driver takes VDD from the pin's plate where no stress current flows.

| element | VDD side (mΩ) | VSS side (mΩ) |
|---|---|---|
| licon columns (fixed by W) | 63 | 63 |
| diffusion spreading, li, mcon | 10 | 10 |
| met1 stripes and via1 (half-stripe straps, as rev A) | 15 | 15 |
| met2 bars, via2/via3/via4 arrays over every cell | 10 | 10 |
| met3 + met4 bands across the array (≤ 26 µm lateral) | 15 | 15 |
| met5 plate to the pin (label at the plate's centre) | 5 | 5 |
| total R_eff | 118 | 118 |

Expected clamped voltage at ss/125 °C: 2.568 + 1.33 × 0.118 + 0.18 × 0.118 ≈ **2.75 V** (limit 2.9 V).
Floorplan: the clamp as 2 × 2 cells of 50 fingers (10 µm), the upper row mirrored so the two rows'
drains meet in one middle VDD band and the sources lie in VSS bands below and above; met5 split
left (VSS) / right (VDD) over the array, each with via4 onto its own bands; drivers above the array
with their routing channel; the detector resistor vertical at the right, the MIM over its lower part.
The pin of each rail is its met5 plate, labelled at the plate's centre: a pad ring's bus lands on the
whole plate, so a point at the centre is the nearer model of it than a point at an edge.

**Re-check against the rev B extraction** (`python -m nazap.layout.series_r` on
`build/layout/esd_clamp_1v8/esd_clamp_1v8.pex.spice`; block 89.4 × 57.6 µm = 5,146 µm², the kit
clamp's 9,480 µm² being the limit):

| element (class of extracted resistor) | budget VDD / VSS (mΩ) | extracted VDD (mΩ) | extracted VSS (mΩ) |
|---|---|---|---|
| finger terminals (diffusion, licon spread; resistors touching a device terminal) | — | 9.0 | 10.6 |
| finger stripes (licon column, li, mcon, met1, via1; resistors > 1 Ω) | — | 82.0 | 78.7 |
| stripes and terminals together | 88 / 88 | 91.0 | 89.3 |
| bars, via2/via3/via4 arrays, met3 plates, met4 bands, met5 plate (resistors ≤ 1 Ω) | 30 / 30 | 52.8 | 41.8 |
| total R_eff | 118 / 118 | **143.9** | **131.2** |

The fingers land on budget; the wide metal is over it, most of it where `extresist` lumps a band into
one resistor: the VDD met4 band carries the left column's drain current to the right column's via4
under the VDD plate as a single 0.115 Ω element (29 mΩ of the 53), and likewise the VSS bands towards
the left plate. Effect on the worst corner: 2.568 V + 1.33 × 0.131 + 0.18 × 0.144 ≈ 2.77 V expected;
extracted (ss/125 °C) quasi-static 2.774 V, peak 2.819 V (the turn-on peak at the end of the 6 ns rise,
45 mV over the plateau, 12 mV on the schematic: the gate, driven through the extracted gate network,
lags VDD by 47 mV there). The extracted gate sits 3 mV below the VDD pin at 1.33 A (rev A: 0.28 V):
the drivers' VDD tap on the pin plate works as drawn.
The sign-off test holds the extraction to R_VSS ≤ 150 mΩ and R_VDD ≤ 200 mΩ
(`tests/blocks/test_clamp_layout.py`): with the sensitivities above they keep the clamped voltage
under 2.568 + 1.33 × 0.150 + 0.18 × 0.200 + 0.05 (turn-on peak) ≈ 2.85 V < 2.9 V at ss/125 °C.
§6's layout paragraph (buses to a pin at the left edge, 2.9–3.2 V extracted) describes rev A.

**Rev B, extracted view (measured):** clamped voltage at 1.33 A 2.368–2.819 V over the 21
process × temperature corners of its bench (worst ss/125 °C 2.819 V, fs/125 °C 2.816 V; tt/27 °C
2.506 V against rev A's 3.025 V and the kit clamp's 3.73 V); leakage ≤ 283.1 nA over all 63 corners
(rev A 283.1 nA: the layout adds no leaking device); at the extreme corners τ 543–918 ns, turn-on
≤ 4.5 ns, hold_gate ≥ 0.9997 (rev A 0.972), power-up and overshoot rows unchanged.

## 14. Rev C: a hold that cannot latch (issue 20)

**What failed.** Rev B holds the clamp through the 400 ns pulse with a keeper (8 µm / 0.5 µm pfet from VDD to n1,
gated by n2). Its release needs the first inverter's nfet (1 µm lvt, V_GS = VDD once the detector is back) to
out-pull the keeper. At ss/125 °C/1.98 V and fs/125 °C that ratio is lost: n1 settles at 1.21 V and the clamp draws
0.87 A for good after any power-up faster than ≈ 1 µs (§9). The same two devices decide the hold at the
opposite corner (ll and sf at 125 °C, where the detector is fastest): a ratio fight with no margin left for
mismatch. Rev C keeps the hold but takes the release away from any ratio.

**Three mechanisms weighed** (numbers from the schematic with the resistor TC, §3a):

| mechanism | what decides the release | why (not) |
|---|---|---|
| keeper cut by a series pfet gated by ndet | ndet > VDD − \|Vtp\| | In the turn-on test VDD sits at 0.97–1.04 V (hold_voltage), so the series pfet turns off once ndet passes ≈ 0.5 V, i.e. at τ·ln 2 ≈ 0.24 µs at ll/125 °C (τ = 0.346 µs), before the 400 ns pulse ends: hold_gate 0.37 at ll/125 °C (FLOW-NOTES trial, reproduced). A gate from a delayed copy of ndet is a second RC anyway (third row). |
| no keeper, a first stage with a high trip point x | τ_min·ln(1/(1−x)) ≥ 406 ns | τ spreads ×2.55 over the corners (hh/−40 °C ÷ ll/125 °C with the TC) and τ_max ≤ 1 µs/1.06 (extracted, §6), so τ_min ≤ 0.37 µs and x ≥ 1 − e^(−406/370) = 0.67 of a 1.0 V rail. The hvt pfet of stage 1 is then at V_SG ≈ 0.33 V, in subthreshold; reaching x = 0.67 needs an lvt pfet against a long or hvt nfet, which raises the subthreshold trip point as well and loses the power-up immunity of §4 (rev A's raised x fired at 1.2 mA in a 10 µs ramp at ff/fs/hh, 125 °C). No margin is left for mismatch either. Rejected. |
| a timer that supplies the keeper | a second RC node ntim reaching VDD | The keeper's source is the output nk of an inverter driven by ntim = VDD through R_tim, C_tim to VSS. While ntim lags VDD (an event on the rail, a fast supply ramp) nk = VDD and the keeper holds as in rev B; once ntim is back at VDD, nk = 0 and the keeper carries no current whatever n2 does. R_tim and C_tim are the detector's devices (xhigh_po, MIM), so τ_tim/τ_det is the same at every corner (4.76 measured, 63 corners) and the hold margin is set by one ratio, not by two devices at opposite process corners. **Chosen.** |

**Sizing (schematic, all 63 corners, each trial a full check of the hold and release rows).**
- The series device's length: the timer pfet at 16 µm / 0.5 µm (as the keeper) lost the hold at every 125 °C
  corner and at ll (hold_gate 0.37–0.47): at the end of the pulse its V_SG is only VDD − ntim ≈ 0.7 V. At
  16 µm / 0.18 µm (XPKT) the hold is 1.00 everywhere.
- The keeper's strength has an upper bound of its own: during a slow supply ramp the timer lags too, so the keeper
  helps any partial trigger along. A keeper at 8 µm / 0.18 µm moved the longest ramp that still fires
  (`power_up_fire_ramp`, limit 5 µs) to 7.4 µs at fs/125 °C. 16 µm / 0.5 µm (XPK) keeps it at 2.64 µs worst.
- The timer's τ: τ_tim = 3 τ_det held everywhere but failed at a detector capacitor ×0.85 (ll, sf); 4.5× and 6×
  both hold at ×0.85. Chosen: 4.5×, the smaller capacitor: R_tim = xhigh_po 0.35 × 872.93 µm (≈ 6.4 MΩ, drawn as
  a 22-stripe serpentine beside the detector resistor, under the detector MIM; 872.93 µm is the serpentine's
  extracted length), C_tim = MIM 14 × 14 µm (≈ 0.40 pF). Measured τ_tim 1.64 µs (ll/125 °C) … 2.75 µs (tt/27 °C) …
  4.23 µs (hh/−40 °C); row `timer_rc_constant`: ≥ 1 µs (ntim ≤ 0.33·VDD at 406 ns at the fastest corner, the
  timer pfet still at V_SG ≥ 0.67 V) and ≤ 5 µs (the keeper's supply gone within 4 τ_tim ≤ 20 µs, the release
  window).
- The timer's nfet (XNKT, 0.42 µm / 1 µm) only defines nk when ntim is high; it is weak against XPKT, so nk stays at
  VDD while the timer runs. Without it nk floats between two off pfets at DC, and at gmin 1e-15 ngspice's operating
  point failed (gmin and source stepping) at sf/−40 °C and fell back to a transient op whose "leakage" read 103.6 µA
  (−156.9 µA elsewhere: a negative figure passes a ≤ 1 µA limit). The kit now refuses such a DC figure
  (`nazap.runner.dc_fallback`, `tests/unit/test_dc_fallback.py` on that draft: `tests/cases/netlists/clamp_floating_nk.spice`).

**The first inverter's pfet, 12 → 16 µm (found on the extracted view).** The all-corner run of the first rev C
layout failed one row: the 3.6 V stiff-rail overshoot did not fire the extracted clamp at sf/−40 °C/1.98 V
(`overshoot_3v6_current` 6.0 mA against ≥ 0.1 A), where rev B's extracted clamp fired (2.44 A). On a powered rail the
trigger is P1 (V_SG = the overshoot's step, 1.62 V at 1.98 V) against N1 (V_GS = the old supply) while the detector
recharges; the schematic threshold at the cold high-supply corners is 3.41–3.55 V, the same for rev B and rev C,
i.e. only 51 mV below 3.6 V, and the extracted view adds 40–60 mV (§8's thresholds, both views). Rev C's layout
(a second channel track beside N1, nk coupled to n1 and n2 by 4.1 and 3.3 fF) took the last millivolts. The lever
that does not touch the hold or the release is P1's width: at 16 µm the schematic threshold there is 3.455 V and
the extracted 3.525 V (fires at 2.21 A); the hold gains (P1 pulls n1 up while the detector rises), the power-up
boundary moves from 2.64 to 2.84 µs worst (limit 5 µs), the 10 µs power-up peak stays at 7.6 µA, the schematic
clamped voltage drops 55 mV (a faster first stage). The area does not change (P1's fingers grow from 6 to 8 µm).

**The powered-rail benches (new rows).**
- `power_up_release`: ramps 0 → VDD in 10 ns, 100 ns, 1 µs, 10 µs, 100 µs, 1 ms; the supply current 20 µs after
  each, the worst reported with its ramp (`power_up_release_ramp`). The 10 ns–1 µs ramps fire the clamp
  (0.57–1.26 A); the timer releases it within ≈ 1.2 τ_tim.
- `glitch_release`: VDD at its corner supply through 0.1 Ω with 1 nF on chip, steps of ±0.5, ±1, ±2 V, 10 and 200 ns
  flat, 2 ns edges, the clamp's own current 10 µs after. A positive step fires the clamp above ≈ VDD + 1.3 V (§8);
  a negative one sags the detector and fires it on the way back. `glitch_fire_current` (≥ 0.1 A) holds that the set
  fires the clamp, so the release is that of a fired clamp; the worst release is after the −2 V glitch (reported).
- `powered_hbm_*` and `powered_pulse_*`: a 2 kV HBM current (100 pF through 1.5 kΩ, 2 ns rise) and the turn-on pulse
  (0–8 V, 400 ns, 6 ns rise, 50 Ω) into a powered VDD. The supply is 0.1 Ω and 1 µH with 30 Ω across the inductor
  (a regulator that answers in microseconds; 30 Ω ≈ √(L/C) damps its LC with the 1 nF of decoupling). Why
  not the glitch's stiff rail: there 0.1 Ω takes the whole event (VDD moves 0.13 V for 1.33 A) and nothing fires.
  Why not an undamped 1 µH: the LC (Q ≈ 300) still rings 10 µs later and the clamp's capacitive current (±5 µA) is
  read as release current. With 30 Ω both events fire the clamp at every corner (1.4–3.0 A, rows `*_current`,
  ≥ 0.1 A) and it lets go.
- Noticed and left: on a rail with an inductive supply and little decoupling (100 nH, 100 pF, undamped) the fired
  clamp relaxation-oscillates after the turn-on pulse (VDD 1.06 ↔ 3.66 V, gate 0.04 ↔ 2.5 V, 10 µs later still),
  rev B and rev C alike: each release lets the supply inductance kick VDD past the trigger again. No row asks for
  it; it is a domain-integration limit (decoupling ≥ 1 nF, or a damped supply) to state in the datasheet.
- Seen in the HBM-on-a-powered-rail waveforms (datasheet): once the HBM current has passed, the still-held clamp
  discharges the 1 nF of decoupling before the supply (1 µH) catches up. At tt/27 °C VDD dips to 0.15 V and stays
  below 1 V for 123 ns (rev B, simulated the same way: 0.64 V, 86 ns; rev C holds harder, its keeper being
  supplied until the timer ends). The circuits on the rail see a supply dropout after a powered ESD event; the
  release rows hold that it ends. Noted for the datasheet reader, not a row.
- Monte Carlo of the release (`release_mc`, 40 runs per-instance mismatch at ss and fs, 125 °C, 1.98 V, after a
  100 ns and a 1 µs ramp; `release_mc_global`, 40 runs of the PDK's global variation with mismatch on, at 125 °C,
  1.98 V: the PDK's `mc` section is centred on tt and replaces the corner, so global and the ss/fs corners cannot
  be combined; nazap derives the section `mc_mm` = `mc` with MC_MM_SWITCH = 1). Every run releases: worst 94.8 nA
  (ss), 207.1 nA (fs), 158.8 nA (global): the clamp's leakage at those corners.

**Rev C, 63 corners, schematic | extracted (P1 16 µm; datasheets/esd_clamp_1v8.md):** every row passes on both
views (`nazap check esd_clamp_1v8 esd_clamp_1v8:extracted --corners all` exits 0).

| figure | schematic | extracted | rev B (sch / ext) |
|---|---|---|---|
| τ detector | 0.347–0.884 µs | 0.370–0.929 µs | 0.346–0.883 / 0.37–0.93 µs |
| τ timer | 1.64–4.23 µs | 1.81–4.58 µs | — |
| turn-on | ≤ 6.40 ns | ≤ 6.42 ns | |
| hold_gate | 1.00 | ≥ 0.9996 | |
| clamped voltage at 1.33 A | ≤ 2.717 V | ≤ 2.819 V (ss/125 °C) | 2.737 / 2.82 V |
| leakage | ≤ 292.0 nA | ≤ 303.2 nA | 272.2 / 283.1 nA |
| power-up fire boundary | 0.82–2.84 µs | 1.03–3.05 µs | ≤ 5 µs limit |
| power_up_release (worst ramp) | ≤ 292.1 nA | ≤ 303.9 nA | 0.87 A / 0.76 A |
| glitch: fire current / release | 1.99–3.22 A / ≤ 292.9 nA | 1.81–2.87 A / ≤ 304.4 nA | — |
| HBM on the powered rail: current / release | 1.64–2.93 A / ≤ 292.1 nA | 1.51–2.59 A / ≤ 303.3 nA | — |
| turn-on pulse on the powered rail: current / release | 1.33–2.52 A / ≤ 291.2 nA | 0.80–1.73 A / ≤ 302.4 nA | — |
| release Monte Carlo, worst of 40 (ss, fs; global) | 94.8, 204.5 nA; 158.8 nA | 98.5, 224.2 nA; 150.4 nA | — |
| 3.6 V overshoot current | 1.98–2.86 A | 1.80–2.43 A | |

The release figures are the clamp's leakage once it has let go: every worst value sits at ff/125 °C/1.98 V, the
leakage corner. Leakage rose by 20 nA (7 %) over rev B: the timer inverter's and the wider keeper's off current.
Block area 4,838 µm² (rev B 4,730).

**Layout (rev C).** Drawn by the block's generator (`nazap.layout.cells.esd_clamp_1v8`, its docstring gives the
floorplan): XPKT joins the driver row beside the keeper, XNKT sits above P3; the timer resistor is one Magic
serpentine (22 stripes of 39.5 µm, both ends low) under the detector MIM at its right edge, the timer MIM above the
detector MIM over the serpentine's upper part, its bottom plate joined to the detector's (VSS); two more channel
tracks (NTIM, NK), N1 and GATE sharing one. Block 89.41 × 54.1 µm = 4,838 µm² (rev B 4,730 µm²: +2.3 %, within
the 5 % the issue allows; one channel track's 1.2 µm of height). Sign-off: Magic DRC 0, KLayout DRC 0, netgen LVS
match with sizes, KLayout LVS match. Magic extracts the serpentine as 872.93 µm, the length the schematic carries;
KLayout's deck measures a resistor as body area over width, so each of the 21 bends counts one width (0.35 µm)
more (880.28 µm): the KLayout schematic is written with that length (`nazap.klayout_lvs.serpentine_bends`,
`tests/unit/test_klayout_cdl.py`). The alternative, stripes that KLayout measures as 872.93 µm, would make the real
resistor 0.84 % shorter than the schematic (Magic 865.58 µm), inside netgen's 1 % but a wrong τ_tim everywhere.

**Planted faults (tests/blocks/test_clamp.py, each also run unfaulted at the same corner; figures with P1 at 16 µm):**

| fault | caught by, where | figure |
|---|---|---|
| the rev B keeper put back (8 µm / 0.5 µm from VDD, `faults.netlist.keeper_rev_b`) | power_up_release, release_mc at ss/125 °C/1.98 V; glitch_release there too | 0.865 A; 0 of 5 runs release; 0.80 A |
| the timer's capacitor × 0.3 (τ_tim ≈ 1.4 τ_det) | hold_gate at ll/27 °C | 0.40 |
| the timer's resistor open (ntim stays low: the keeper always supplied) | powered_hbm_release at ss/−40 °C; leakage (no DC solution) | 0.25 A |
| the detector capacitor × 0.3 (CI, as before) | hold_gate at every extreme corner | |

Detector capacitor cut bisected over all 63 corners (`python -m faults.bisect cap_scale hold_gate 0.6 0.9`, P1
16 µm): ×0.8438 holds everywhere, ×0.8344 releases before the pulse ends at sf/125 °C and ll/125 °C (hold_gate
0.36–0.37); with P1 at 12 µm it was ×0.8375 / ×0.8313; rev B held to ×0.891 and failed at ×0.869. The hold margin
went from 11–13 % to 16 % of detector capacitance; the slow test holds ×0.85 (passes) and ×0.8 (caught).

## 15. The droop rows: what can fail them (argument and planted fault)

Rows `overshoot_3v0_droop`, `overshoot_3v6_droop` (limit 0.02 V, "VDD returns to ≥ 1.78 V"). Bench
(`benches/clamp_overshoot.spice.j2`, §8): an ideal source at the corner's VDD feeds VDD through
R_src = 0.1 Ω, with C_dec = 1 nF on chip; it steps to 3.0 or 3.6 V (2 ns edges, 100 ns) and back;
droop_V = VDD − V(VDD) at t_release = 10 µs after the overshoot, the same instant at which the release rows
read the clamp current I_after.

- Argument. 10 µs after the source is back flat, the decoupling carries no current (R_src·C_dec = 0.1 ns), so the
  whole clamp current flows through R_src: droop = I_after · R_src (measured at tt/27 °C: v(sup) − v(vdd) =
  45.0 pV for I_after = 450 pA). The row fails only for I_after > 0.02 V / 0.1 Ω = 0.2 A. The release rows fail
  for I_after > 1 µA, at the same instant of the same run: a droop failure is always a release failure too, at
  a current 2 × 10⁵ times larger, i.e. a clamp still on (a latch: a held clamp sinks 0.5–0.9 A from a
  1.62–1.98 V rail). A partly-on clamp (1 µA–0.2 A) fails only the release rows; nothing in the supply can
  fail the row (the source is ideal). What the droop rows add is the brief's figure of the consequence, not a
  second detector.
- Why the rows read 0 V (222 aV): only the leakage flows (450 pA at tt/27 °C: droop 45 pV), and ngspice's `meas`
  hands on v_after_V with 7 significant digits (1.800000 V), so the row's resolution is ≈ 1 µV; 222 aV is one unit
  in the last place of 1.8 V. Both are ≥ 2 × 10⁴ below the limit: the verdict does not depend on them.
- Planted fault (`faults.netlist.keeper_on_vdd`): the keeper XPK as drawn (16 µm / 0.5 µm) with its source on VDD
  instead of the timer's output nk: rev B's wiring with rev C's keeper, twice rev B's width — the timer forgotten
  (or its net misnamed) in the schematic; the timer's devices stay, driving nothing. Nothing then cuts the keeper's
  current once the detector is back at VDD, and it out-pulls the first inverter's 1 µm lvt nfet (§14).
  At tt/125 °C/1.8 V (`tests/blocks/test_clamp.py::test_rev_b_rows_catch_their_fault[keeper_on_vdd-…]`):

| figure (tt/125 °C/1.8 V) | 3.0 V overshoot, unfaulted / fault | 3.6 V overshoot, unfaulted / fault |
|---|---|---|
| clamp current before the overshoot | 123 nA / 123 nA | 123 nA / 123 nA |
| peak current (it fires) | 1.602 A / 1.602 A | 2.032 A / 2.033 A |
| release: current 10 µs after | 123.1 nA / 690.9 mA | 123.0 nA / 690.9 mA |
| droop 10 µs after | 0 (222 aV) / 69.09 mV | 0 (222 aV) / 69.09 mV |

  69.09 mV = 0.6909 A × 0.1 Ω. The leakage row (DC, started from the off state) passes with the fault (123.2 nA):
  only the transient rows see this latch. The same figures with the step 0.2 ns–10 ns or reltol 1e-3. Why
  125 °C: at tt/27 °C the faulted circuit is bistable and the bench's DC operating point already finds it on
  (0.79 A before the overshoot, droop 79.34 mV on both rows); started off there (nodeset), the 3.6 V overshoot
  fires it and it lets go. At 125 °C the bench itself shows off → fired → held. Elsewhere (schematic, each
  bench's own start off): held after both overshoots at ss and fs/125 °C/1.62 V (0.54, 0.53 A); after the 3.6 V
  one at tt and ff/125 °C/1.98 V (0.83, 0.87 A; the 3.0 V one does not fire there); after the 3.0 V one but not
  the 3.6 V one at tt and ff/125 °C/1.62 V; let go after both at sf/125 °C/1.62 V and after the 3.6 V one at
  ss/−40 °C/1.62 V. Whether the keeper wins after the falling edge is a ratio fight, corner by corner and
  overshoot by overshoot: one corner shows the rows can fail; the release rows at every corner hold the design.
