* Independent check: slope_adc code-test rows (inl, dnl, code_errors, missing_codes, offset, gain_error,
* input_range; conversion_time from the fitted line). Not the kit's bench (benches/slope_code_test.spice.j2: one
* long transient of 19 frames, the input moved by a PWL during each reset, gear with a 20 ns step, 17 linearity
* levels): here every conversion is a transient of its own from the DC operating point with RST high (the input
* a DC source held for the whole run, the reset fully settled), gear with a 2 ns step (the kit's 20 ns step leaves
* its counts up to 0.05 count from converged ones, measured at its own levels; 2 ns: within 0.01 count of 0.5 ns),
* each run stopped 15 counts after a crossing 20 % late. RST falls at 200 ns (1 ns edge): from the operating point
* the reset needs no 1 us (the counts are those of a 1 us reset to 0.001 count). Two sets of held inputs, in ideal
* LSB above VREFN (LSB = 0.5 V / 256):
*   lin.raw     code centres 12.5, 27.5, ... 252.5 (every 15 codes), 254.5 and 255.5 (code 255): the linearity
*               set beyond the patch
*   bottom.raw  the bottom patch, -0.6 .. 4.0 by 0.1 LSB and 4.25 .. 9.5 by 0.25 LSB: every transition of
*               codes 1..9 (where the comparator starts each conversion near its trip point) and the code
*               centres 0.5 .. 9.5
* Nothing is measured here: the waveforms are read in tests/independent/test_slope_adc.py (the RST fall, the
* CMP edge, the input at the ramp's start).
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefn vrefn 0 0.25
Ib ib 0 1u
Vin in 0 dc 0.3
Vrst rst 0 pwl(0 {vdd} 200n {vdd} 201n 0)
XA in vrefn ib rst cmp vdd 0 slope_adc
.control
set appendwrite
let lsb = 0.5 / 256
let codes_lin = 12.5 + 15 * vector(19)
let codes_lin[17] = 254.5
let codes_lin[18] = 255.5
let codes_fine = -0.6 + 0.1 * vector(47)
let codes_coarse = 4.25 + 0.25 * vector(22)
let n = 0
let k = 0
while k < length(codes_lin)
  let lv = 0.25 + codes_lin[k] * lsb
  alter vin dc = $&lv
  let ts = 201e-9 + (codes_lin[k] * 1.2 + 15) * 20e-9
  tran 0.5n $&ts 0 2n
  write lin.raw v(in) v(rst) v(cmp)
  destroy all
  let k = k + 1
  let n = n + 1
end
let k = 0
while k < length(codes_fine)
  let lv = 0.25 + codes_fine[k] * lsb
  alter vin dc = $&lv
  let ts = 201e-9 + (codes_fine[k] * 1.2 + 15) * 20e-9
  tran 0.5n $&ts 0 2n
  write bottom.raw v(in) v(rst) v(cmp)
  destroy all
  let k = k + 1
  let n = n + 1
end
let k = 0
while k < length(codes_coarse)
  let lv = 0.25 + codes_coarse[k] * lsb
  alter vin dc = $&lv
  let ts = 201e-9 + (codes_coarse[k] * 1.2 + 15) * 20e-9
  tran 0.5n $&ts 0 2n
  write bottom.raw v(in) v(rst) v(cmp)
  destroy all
  let k = k + 1
  let n = n + 1
end
echo RESULT conversions $&n
.endc
.end
