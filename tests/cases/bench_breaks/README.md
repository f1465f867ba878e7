# bench_breaks: deliberate bench bugs, each to be caught in CI

Patches in the form of issue 40's case (`../shared/cases/c-bench-breaks/`): each a deliberate bug in a bench,
applied by `tests/unit/test_shared_case_bench_breaks.py` to a copy of the project (never to the product). The checks
that hold the benches a patch touches (the independent comparison of every row the bench measures, and the planted
worst-member fault of a set bench in both orders) must fail on the copy and pass on an unpatched one.

- `glitch_keeps_first.patch`: the glitch set's release figure is the first glitch's, not the largest (caught by the
  worst-member fault with the set reversed: the negative glitches, which release, come first).
- `power_up_release_keeps_last.patch`: the power-up release figure is the last ramp's (1 ms), not the largest
  (caught with the set as specified: the fast ramps, which latch, come first).
- `pad_leakage_half_supply.patch`: the pad leakage bench of both input protections holds VDD at half the supply.
- `turn_on_rise_x10.patch`: the turn-on pulse rises in 60 ns instead of 6 ns.

The ADC blocks' benches (issue 52, beside `../shared/cases/c-adc-bench-breaks/`'s offset at half its value):
- `pipe_opamp_ugf_at_gain_2.patch`: pipeline_adc's opamp UGF read where the gain is 2 (a factor of 2).
- `pipe_settle_keeps_smaller.patch`: the stage's settling error keeps the smaller of its two steps (min for max).
- `slope_threshold_sense.patch`: slope_adc's comparator threshold as input minus ramp (a swapped sense).

Written against the checkout of 2026-12-18 (`git diff` of the one bench line each changes).
