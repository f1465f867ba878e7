# The limits every spec under specs/ holds, one line per row, each with its source (the brief, an issue, or
# a hand-analysis section), with the corner definitions, the R/C corner pairs, the named corner sets and the
# Monte Carlo run counts. tests/unit/test_brief_limits.py compares every spec with this file: a limit eased
# (max raised, min lowered, a strict 'below' made inclusive), a corner or a row dropped, a Monte Carlo
# shortened, or a new row without a line here fails it. A limit tightened in a spec is written here too.

corners:  # src/nazap/corners.py
  process: [tt, ss, ff, sf, fs]
  rc: [hh, ll]
  temperatures_C: [-40, 27, 125]
  supply_factors: {low: 0.9, nom: 1.0, high: 1.1}

# which way each R/C corner moves the detector's devices against tt (read from the PDK's r+c files by the test)
rc_pairs:
  hh: {res_xhigh_po: up, cap_mim_m3_1: up}
  ll: {res_xhigh_po: down, cap_mim_m3_1: down}

corner_sets:
  typical: [tt_27C_nom]
  extreme: [tt_27C_nom, ss_m40C_low, ff_125C_high, hh_27C_nom, ll_27C_nom]
  leakage_worst: [ff_125C_low, ff_125C_high]
  source_sweep: [ss_m40C_low, ff_125C_low, ff_125C_high]
  extreme_leakage: [tt_27C_nom, ss_m40C_low, ff_125C_high, hh_27C_nom, ll_27C_nom, ff_125C_low]
  all: every process and R/C section at every temperature and supply  # 7 x 3 x 3 = 63

# the brief: 20–60 Monte Carlo runs on clamp leakage and comparator offset (rows marked brief_mc), and CI's
# short fixed-seed Monte Carlo (Makefile check-short --mc-runs)
montecarlo_runs: {min: 20, max: 60}

limits:
  esd_clamp_1v8:
    rc_constant: {unit: s, min: 1.0e-7, max: 1.0e-6, corners: all, source: "brief (RC 0.1–1 µs, 000_da145cfa8b1bb1fe.txt)"}
    timer_rc_constant: {unit: s, min: 1.0e-6, max: 5.0e-6, corners: all, source: "hand analysis §14 (min: the keeper still holds at the end of the 400 ns pulse at the fastest corner; max: the clamp lets go within the 20 µs the release rows allow)"}
    turn_on_time: {unit: s, max: 2.0e-8, corners: all, source: "brief; reference measured ~20 ns (000_da145cfa8b1bb1fe.txt)"}
    turn_on_peak: {unit: V, max: 3.6, corners: all, source: "brief"}
    hold_voltage: {unit: V, max: 3.6, corners: all, source: "brief"}
    hold_gate: {unit: V/V, min: 0.8, corners: all, source: "brief"}
    clamped_voltage: {unit: V, max: 3.6, corners: all, source: "hand analysis (docs/esd_clamp_1v8_hand_analysis.md §2)"}
    tlp_voltage: {unit: V, report_only: true, corners: all, source: "reported"}
    overshoot_3v0_current: {unit: A, max: 4, corners: all, source: "hand analysis §8 (FET and metal current density)"}
    overshoot_3v0_droop: {unit: V, max: 0.02, corners: all, source: "brief; reference's 3–4 V overshoot (000_da145cfa8b1bb1fe.txt)"}
    overshoot_3v0_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief (the 3.0 V overshoot fires the clamp at 0.9 VDD and at 125 °C, a release of a fired clamp there; hand analysis §8)"}
    overshoot_trigger_V: {unit: V, report_only: true, corners: extreme_leakage, source: "reported (issue 14; issue 22: at the corners where the 3.0 V overshoot fires too)"}
    overshoot_trigger_edge: {unit: s, report_only: true, corners: extreme, source: "reported (issue 14)"}
    overshoot_3v6_current: {unit: A, min: 0.1, max: 4, corners: all, source: "hand analysis §8 (min: the overshoot triggers, so the release rows test a fired clamp; max: FET and metal current density)"}
    overshoot_3v6_droop: {unit: V, max: 0.02, corners: all, source: "brief; reference's 3–8 V overshoot (000_da145cfa8b1bb1fe.txt)"}
    overshoot_3v6_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    power_up_10us: {unit: A, max: 0.001, corners: all, source: "hand analysis §9 (no false trigger on a 10 µs supply ramp)"}
    power_up_fire_ramp: {unit: s, max: 5.0e-6, corners: all, source: "hand analysis §9 (the domain promises ramps ≥ 10 µs; the boundary stays at or below half of that)"}
    power_up_fire_current: {unit: A, max: 4, corners: all, source: "hand analysis §8–9 (FET and metal current density, as the overshoot rows)"}
    power_up_1ms: {unit: A, max: 0.001, corners: all, source: "hand analysis §9 (no false trigger on a 1 ms supply ramp)"}
    power_up_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief (the clamp releases and never stays latched); issue 20; hand analysis §9, §14"}
    power_up_release_ramp: {unit: s, report_only: true, corners: all, source: "reported (issue 20)"}
    glitch_fire_current: {unit: A, min: 0.1, max: 4, corners: all, source: "hand analysis §14 (min: the set fires the clamp, so the release row tests a fired clamp; max: §8's current-density limit)"}
    glitch_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief (the clamp releases and never stays latched); issue 20"}
    glitch_release_worst_V: {unit: V, report_only: true, corners: all, source: "reported (issue 20)"}
    powered_hbm_current: {unit: A, min: 0.1, max: 4, corners: all, source: "hand analysis §14 (min: the event fires the clamp; max: §8's current-density limit)"}
    powered_hbm_peak: {unit: V, max: 3.6, corners: all, source: "issue 22; hand analysis §2 (the 3.6 V clamped-voltage limit)"}
    powered_hbm_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief (the clamp releases and never stays latched); issue 20"}
    powered_pulse_current: {unit: A, min: 0.1, max: 4, corners: all, source: "hand analysis §14 (min: the event fires the clamp; max: §8's current-density limit)"}
    powered_pulse_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief (the clamp releases and never stays latched); issue 20"}
    release_mc: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 40, corners: [ss_125C_high, fs_125C_high]}, source: "issue 20 (where rev B latched); hand analysis §14"}
    release_mc_global: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 40, corners: [tt_125C_high]}, source: "issue 20; hand analysis §14 (the PDK's global variation is centred on tt)"}
    leakage: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    leakage_mc: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 40, corners: [tt_27C_nom, ff_125C_high]}, brief_mc: true, source: "brief"}
    leakage_mc_global: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 200, corners: [tt_27C_nom, tt_125C_high]}, source: "brief; hand analysis §5, §10"}
    area: {unit: µm², report_only: true, corners: all, bench: none, source: "reported (layout bounding box, by the sign-off)"}
  esd_clamp_3v3:
    rc_constant: {unit: s, min: 1.0e-7, max: 1.0e-6, corners: all, source: "brief (RC 0.1–1 µs, 000_da145cfa8b1bb1fe.txt); hand analysis §3"}
    turn_on_time: {unit: s, max: 2.0e-8, corners: all, source: "brief; reference measured ~20 ns on a 3 V domain (000_da145cfa8b1bb1fe.txt)"}
    turn_on_peak: {unit: V, max: 6.6, corners: all, source: "brief; hand analysis §1"}
    hold_voltage: {unit: V, max: 6.6, corners: all, source: "brief; hand analysis §1"}
    hold_gate: {unit: V/V, min: 0.8, corners: all, source: "brief"}
    clamped_voltage: {unit: V, max: 6.6, corners: all, source: "hand analysis §1 (g5v0d10v5 gate oxide and junction breakdown)"}
    clamped_voltage_target: {unit: V, max: 4.5, corners: all, source: "issue 16 (a clamp that beats the kit's hvclamp); hand analysis §1"}
    tlp_voltage: {unit: V, report_only: true, corners: all, source: "reported"}
    overshoot_5v5_current: {unit: A, min: 0.1, max: 6, corners: all, source: "hand analysis §8 (min: the overshoot triggers, so the release rows test a fired clamp; max: FET and metal current density)"}
    overshoot_5v5_droop: {unit: V, max: 0.02, corners: all, source: "brief; reference's 3–4 V and 3–8 V overshoots on a 3 V domain (000_da145cfa8b1bb1fe.txt)"}
    overshoot_5v5_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    overshoot_trigger_V: {unit: V, report_only: true, corners: extreme, source: "reported (hand analysis §8)"}
    overshoot_trigger_edge: {unit: s, report_only: true, corners: extreme, source: "reported (hand analysis §8)"}
    overshoot_6v6_current: {unit: A, min: 0.1, max: 6, corners: all, source: "hand analysis §8 (min: it triggers; max: FET and metal current density)"}
    overshoot_6v6_droop: {unit: V, max: 0.02, corners: all, source: "brief; reference's 3–8 V overshoot (000_da145cfa8b1bb1fe.txt)"}
    overshoot_6v6_release: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    power_up_10us: {unit: A, max: 0.001, corners: all, source: "hand analysis §8 (no false trigger on a 10 µs supply ramp)"}
    power_up_fire_ramp: {unit: s, max: 5.0e-6, corners: all, source: "hand analysis §9 (the domain promises ramps ≥ 10 µs; the boundary stays at or below half of that)"}
    power_up_fire_current: {unit: A, max: 6, corners: all, source: "hand analysis §8–9 (FET and metal current density, as the overshoot rows)"}
    power_up_1ms: {unit: A, max: 0.001, corners: all, source: "hand analysis §8 (no false trigger on a 1 ms supply ramp)"}
    leakage: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief; hand analysis §5"}
    leakage_target: {unit: A, max: 2.0e-7, corners: ff_125C_high, source: "issue 16; hand analysis §5"}
    leakage_mc: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 40, corners: [tt_27C_nom, ff_125C_high]}, brief_mc: true, source: "brief"}
    leakage_mc_global: {unit: A, max: 1.0e-6, strict: true, montecarlo: {runs: 200, corners: [tt_27C_nom, tt_125C_high]}, source: "brief; hand analysis §10"}
    area: {unit: µm², max: 15000, corners: all, bench: none, source: "issue 16 (the kit's hvclamp's footprint)"}
  esd_in_1v8:
    pad_pos: {unit: V, max: 6, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §1 (diode junctions, ≈ 11 V breakdown, 2× margin)"}
    core_pos: {unit: V, max: 3.6, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §1 (1.8 V gate oxide, as the rail's 3.6 V)"}
    pad_neg: {unit: V, min: -6, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §1"}
    core_neg: {unit: V, min: -3.6, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §1"}
    pad_pos_plateau: {unit: V, max: 6, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §1, §9 (the clamped plateau under the peak's limit; issue 22 §2.2)"}
    pad_pos_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_1v8_hand_analysis.md §9)"}
    pad_pos_plateau_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_1v8_hand_analysis.md §9)"}
    core_pos_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_1v8_hand_analysis.md §9)"}
    pad_neg_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_1v8_hand_analysis.md §9)"}
    core_neg_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_1v8_hand_analysis.md §9)"}
    leakage: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    forward_current: {unit: A, report_only: true, corners: all, source: "reported: forward conduction, PAD 0.18 V over VDD (issue 22 §2.1; docs/esd_in_1v8_hand_analysis.md §8)"}
    leakage_in_range: {unit: A, report_only: true, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §7"}
    r_src_leak_limit: {unit: Ω, min: 300000, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §7 (above the source sweep's 300 kΩ, so leakage never sets the limit the sweep measures)"}
    leakage_kcl: {unit: A, max: 1.0e-9, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §4 (fails at ≈ 190 µA with the PDK's uncorrected diode rs)"}
    pad_cap: {unit: F, report_only: true, corners: all, source: "brief"}
    bandwidth_protected: {unit: Hz, min: 6.75e7, corners: extreme, source: "docs/flash_adc3_analysis.md §3 (1.35 · fs)"}
    bandwidth_unprotected: {unit: Hz, report_only: true, corners: extreme, source: "brief"}
    bandwidth_cost: {unit: "%", max: 80, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (1 − 67.5 MHz / 351 MHz, the bare bandwidth at the slow corner; R_S doubled fails)"}
    bw_share_c_pad: {unit: "%", report_only: true, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (Elmore split)"}
    bw_share_c_core: {unit: "%", report_only: true, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (Elmore split)"}
    bw_share_r_s: {unit: "%", report_only: true, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (Elmore split)"}
    bw_share_c_adc: {unit: "%", report_only: true, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (Elmore split)"}
    bw_split_check: {unit: "%", min: -15, max: 15, corners: extreme, source: "docs/esd_in_1v8_hand_analysis.md §6 (a capacitance left out of the split fails it)"}
    code_errors_protected: {unit: count, max: 0, corners: extreme, source: "brief"}
    missing_codes_protected: {unit: count, max: 0, corners: extreme, source: "brief"}
    dnl_protected: {unit: LSB, max: 0.5, corners: extreme, source: "docs/flash_adc3_analysis.md §4"}
    inl_protected: {unit: LSB, max: 0.5, corners: extreme, source: "docs/flash_adc3_analysis.md §4"}
    r_src_max_protected: {unit: Ω, min: 3000, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7 (10× the 300 Ω a full-bandwidth driver may have)"}
    inl_at_30k_protected: {unit: LSB, report_only: true, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7"}
    inl_at_100k_protected: {unit: LSB, report_only: true, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7"}
    area: {unit: µm², report_only: true, corners: all, bench: none, source: "reported (layout bounding box, by the sign-off)"}
  esd_in_3v3:
    pad_pos: {unit: V, max: 7, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §1"}
    core_pos: {unit: V, max: 6.6, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §1; docs/esd_clamp_3v3_hand_analysis.md §1"}
    pad_neg: {unit: V, min: -7, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §1"}
    core_neg: {unit: V, min: -6.6, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §1"}
    pad_pos_plateau: {unit: V, max: 7, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §1, §9 (the clamped plateau under the peak's limit; issue 22 §2.2)"}
    pad_pos_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_3v3_hand_analysis.md §9)"}
    pad_pos_plateau_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_3v3_hand_analysis.md §9)"}
    core_pos_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_3v3_hand_analysis.md §9)"}
    pad_neg_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_3v3_hand_analysis.md §9)"}
    core_neg_step: {unit: "%", max: 1, strict: true, corners: all, source: "issue 22 §2.2 (time-step convergence; docs/esd_in_3v3_hand_analysis.md §9)"}
    leakage: {unit: A, max: 1.0e-6, strict: true, corners: all, source: "brief"}
    forward_current: {unit: A, report_only: true, corners: all, source: "reported: forward conduction, PAD 0.18 V over VDD3 (issue 22 §2.1; docs/esd_in_3v3_hand_analysis.md §9)"}
    leakage_in_range: {unit: A, report_only: true, corners: all, source: "reported"}
    leakage_kcl: {unit: A, max: 1.0e-9, corners: all, source: "docs/esd_in_1v8_hand_analysis.md §4 (the model layer's diode rs correction)"}
    pad_cap: {unit: F, max: 1.6e-12, corners: all, source: "docs/esd_in_3v3_hand_analysis.md §4 (1.25 pF × 1.3 = 1.63 pF, held at 1.6 pF; extracted 1.33–1.52 pF over 63 corners)"}
    bandwidth_protected: {unit: Hz, min: 4.0e7, corners: extreme, source: "docs/esd_in_3v3_hand_analysis.md §6"}
    bandwidth_unprotected: {unit: Hz, report_only: true, corners: extreme, source: "brief"}
  flash_adc3:
    code_errors: {unit: count, max: 0, corners: extreme, source: "brief; error definition in docs/flash_adc3_analysis.md §4"}
    missing_codes: {unit: count, max: 0, corners: extreme, source: "brief"}
    dnl: {unit: LSB, max: 0.5, corners: extreme, source: "docs/flash_adc3_analysis.md §4"}
    inl: {unit: LSB, max: 0.5, corners: extreme, source: "docs/flash_adc3_analysis.md §4"}
    inl_mc: {unit: LSB, max: 0.5, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "docs/flash_adc3_analysis.md §4, §5 (servo-loop method)"}
    dnl_mc: {unit: LSB, max: 0.5, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "docs/flash_adc3_analysis.md §4, §5"}
    enob: {unit: bit, min: 2.18, corners: extreme, source: "docs/flash_adc3_analysis.md §6 (ideal 2.97 bits on these samples; transitions anywhere within the ½ LSB INL budget give ≥ 2.18 bits)"}
    sndr: {unit: dB, report_only: true, corners: extreme, source: "brief (the ideal 3-bit quantiser gives 19.6 dB on these samples)"}
    bandwidth: {unit: Hz, min: 6.75e7, corners: extreme, source: "docs/flash_adc3_analysis.md §3 (1.35 · fs)"}
    r_src_max: {unit: Ω, min: 3000, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7 (10× the 300 Ω a full-bandwidth driver may have)"}
    inl_at_30k: {unit: LSB, report_only: true, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7"}
    inl_at_100k: {unit: LSB, report_only: true, corners: source_sweep, source: "docs/flash_adc3_analysis.md §7"}
    offset_mc: {unit: V, min: -0.03, max: 0.03, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, brief_mc: true, source: "docs/flash_adc3_analysis.md §4 (0.4 LSB per comparator)"}
    hysteresis_mc: {unit: V, report_only: true, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "reported (a decision-time effect at 50 MS/s, cancelled in the offset figure)"}
    sample_rate: {unit: Hz, report_only: true, corners: all, bench: none, source: "docs/flash_adc3_analysis.md §1 (50 MS/s)"}
    input_range: {unit: V, report_only: true, corners: extreme, source: "docs/flash_adc3_analysis.md §1 (0.3–0.9 V)"}
  pipeline_adc:
    enob_stage: {unit: bit, min: 7.5, corners: extreme, source: "brief"}
    dnl_stage: {unit: LSB, max: 0.5, corners: extreme, source: "brief; docs/pipeline_adc_analysis.md §6, §7"}
    inl_stage: {unit: LSB, max: 1, corners: extreme, source: "brief; docs/pipeline_adc_analysis.md §7"}
    missing_codes_stage: {unit: count, max: 0, corners: extreme, source: "brief"}
    gain_error_stage: {unit: "%", report_only: true, corners: extreme, source: "docs/pipeline_adc_analysis.md §3 (1/(A β) ≈ 0.2 %)"}
    dac_step_error_stage: {unit: LSB, report_only: true, corners: extreme, source: "docs/pipeline_adc_analysis.md §7"}
    residue_offset_stage: {unit: V, report_only: true, corners: extreme, source: "docs/pipeline_adc_analysis.md §1"}
    opamp_dc_gain: {unit: dB, min: 55, corners: all, source: "docs/pipeline_adc_analysis.md §3 (gain error of stage 1 < 1/4 LSB needs A·β > 256 with β ≈ 0.47)"}
    opamp_ugf: {unit: Hz, min: 9.0e7, corners: all, source: "docs/pipeline_adc_analysis.md §3"}
    opamp_pm: {unit: °, min: 60, corners: all, source: "docs/pipeline_adc_analysis.md §3"}
    settling: {unit: LSB, max: 0.25, corners: all, source: "docs/pipeline_adc_analysis.md §3"}
    margin_mc: {unit: V, min: 0.025, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "docs/pipeline_adc_analysis.md §5 (Vr/4 = 75 mV tolerated; ≥ 25 mV kept for the dynamic threshold shift)"}
    comparator_offset_mc: {unit: V, min: -0.05, max: 0.05, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, brief_mc: true, source: "docs/pipeline_adc_analysis.md §5"}
    opamp_offset_mc: {unit: V, min: -0.015, max: 0.015, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "docs/pipeline_adc_analysis.md §5"}
    r_src_max_protected: {unit: Ω, min: 300, corners: "ss_m40C_low,ff_125C_high", source: "docs/pipeline_adc_analysis.md §8"}
    enob_chain: {unit: bit, min: 7.5, corners: extreme, source: "brief (ENOB >= 7.5 bit at the extreme corners); docs/pipeline_adc_analysis.md §6 (32 samples; the ideal quantiser gives 7.8-8.2 bits on such records)"}
    code_errors_chain: {unit: count, max: 0, corners: extreme, source: "docs/pipeline_adc_analysis.md §6"}
    power: {unit: W, max: 0.002, corners: extreme, source: "issue 26 (≤ 2 mW); docs/pipeline_adc_analysis.md §9 (1.35 mW designed at 1.8 V)"}
    fin_max_protected: {unit: Hz, min: 9.0e6, corners: "ss_m40C_low,ff_125C_high", source: "docs/pipeline_adc_analysis.md §8"}
    enob_protected_rsrc: {unit: bit, report_only: true, corners: "ss_m40C_low,ff_125C_high", source: "docs/pipeline_adc_analysis.md §8"}
    enob_loss_1k_protected: {unit: bit, report_only: true, corners: "ss_m40C_low,ff_125C_high", source: "docs/pipeline_adc_analysis.md §8"}
    enob_loss_3k_protected: {unit: bit, report_only: true, corners: "ss_m40C_low,ff_125C_high", source: "docs/pipeline_adc_analysis.md §8"}
  scr_stack:
    turn_on_time: {unit: s, report_only: true, corners: all, source: "brief (a behavioural stacked SCR, compared only, never a pass mark)"}
    clamped_voltage: {unit: V, report_only: true, corners: all, source: "brief (a behavioural stacked SCR, compared only, never a pass mark)"}
    tlp_voltage: {unit: V, report_only: true, corners: all, source: "brief (a behavioural stacked SCR, compared only, never a pass mark)"}
    overshoot_3v6_release: {unit: A, report_only: true, corners: all, source: "brief (a behavioural stacked SCR, compared only, never a pass mark)"}
    overshoot_3v6_droop: {unit: V, report_only: true, corners: all, source: "brief (a behavioural stacked SCR, compared only, never a pass mark)"}
  slope_adc:
    inl: {unit: LSB, max: 1, corners: all, source: "docs/slope_adc_analysis.md §4 (comparator common-mode budget 0.75 LSB + ramp 0.1 LSB)"}
    dnl: {unit: LSB, max: 0.5, corners: all, source: "docs/slope_adc_analysis.md §4"}
    code_errors: {unit: count, max: 0, corners: all, source: "brief; definition in docs/slope_adc_analysis.md §5"}
    missing_codes: {unit: count, max: 0, corners: all, source: "brief"}
    offset: {unit: LSB, min: -1, max: 2.5, corners: all, source: "docs/slope_adc_analysis.md §3 (reset-switch drop + comparator delay, no mismatch)"}
    gain_error: {unit: "%", min: -15, max: 15, corners: all, source: "docs/slope_adc_analysis.md §2 (MIM ±12 % at hh/ll + current mirror)"}
    conversion_time: {unit: s, max: 1.0e-5, corners: all, source: "brief; docs/slope_adc_analysis.md §1"}
    supply_current: {unit: A, max: 2.5e-5, corners: all, source: "docs/slope_adc_analysis.md §7 (19.5 µA designed; ≤ 50 µW at 1.98 V)"}
    threshold_mc: {unit: V, min: -0.03, max: 0.04, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, brief_mc: true, source: "docs/slope_adc_analysis.md §3 (mean +4 mV ± 4.5 σ with σ ≈ 8 mV measured → −32 … +40 mV; held at −30 … +40 mV, where the top 15 and the bottom 20 codes saturate)"}
    ramp_gain_mc: {unit: "%", min: -15, max: 15, montecarlo: {runs: 40, corners: [tt_27C_nom, ss_m40C_low, ff_125C_high]}, source: "docs/slope_adc_analysis.md §2 (the gain-error budget ±15 %, as row gain_error; σ ≈ 1.3 % by Pelgrom and ±4 % over corners use a third of it)"}
    r_src_max_protected: {unit: Ω, min: 100000, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6 (0.5 LSB = 0.98 mV over ≈ 3 nA net leakage predicts ≈ 300 kΩ; ≥ 100 kΩ keeps a factor 3 for the diodes' leakage spread, which the model does not vary)"}
    r_src_half_lsb_protected: {unit: Ω, report_only: true, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6"}
    err_100k_protected: {unit: LSB, max: 0.5, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6"}
    err_1M_protected: {unit: LSB, report_only: true, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6"}
    r_src_max_protected_ext: {unit: Ω, min: 100000, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6"}
    r_src_half_lsb_protected_ext: {unit: Ω, report_only: true, corners: ff_125C_high, source: "docs/slope_adc_analysis.md §6"}
    input_range: {unit: V, report_only: true, corners: all, source: "docs/slope_adc_analysis.md §1 (0.25–0.75 V)"}
