* Independent check: esd_clamp_3v3 leakage_mc (per-instance mismatch) and leakage_mc_global (the PDK's global
* process variation): statistics of a small Monte Carlo of this deck's own, compared with the kit's runs at the
* same corner. The test appends to corner.spice (which holds the corner's plain section, tt at tt_125C_high)
* the switch of the kind asked for, set after the library so that it wins:
*   mismatch: `.param MC_MM_SWITCH=1`  (the PDK's <corner>_mm section is its corner section with this switch on)
*   global:   `.param MC_PR_SWITCH=1`  (the PDK's mc section is the tt one with this switch on, plus
*             parameters/critical.spice and montecarlo.spice in place of corners/tt.spice: legacy discrete
*             models and their parameters, which no continuous model of this block uses)
* The leakage of each run from the end of a slow transient (as clamp_3v3_leakage.spice: a 20 us ramp, held
* 20 us, the VSS-lead current over the last 5 us); the kit takes an operating point per run. Eight runs, seeds
* 1001... (the kit: 1...): the draws are not the kit's, so the test compares mean and spread, not runs.
.include corner.spice
Vsup rail 0 pwl(0 0 20u {vdd})
X1 rail vss esd_clamp_3v3
Vret vss 0 0
.option gmin=1e-15 reltol=1e-4 method=gear klu
.control
let run = 0
let seed = 1001
while run < 8
  setseed $&seed
  mc_source
  tran 0.1u 40u 0 2u
  meas tran i_end avg i(vret) from=35u to=40u
  echo "RESULT i_leak_run$&run $&i_end"
  setplot const
  destroy all
  let run = run + 1
  let seed = seed + 1
end
.endc
.end
