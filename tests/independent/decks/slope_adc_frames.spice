* Independent check: slope_adc whole 10 us frames (100 kS/s: RST high for the first 1 us, then the ramp), for
* supply_current, conversion_time (read directly) and the ramp's clock-period steps (dnl, missing_codes). Each
* frame is a transient of its own from the DC operating point with RST high and the input a held DC source (the
* kit's bench: 19 frames in one transient, its input moved during each reset).
*   frames.raw    16 frames at the code centres 8, 24, ... 248 (every 16 codes, mean 128: the converter's
*                 average over inputs spread evenly over its range), gear with a 10 ns step: the supply current
*                 averaged over whole frames
*   fullscale.raw one frame at 0.75 V (VREFN + 256 LSB: the top of the range): the conversion time read as the
*                 time from the frame's start to CMP's edge, 2 ns step
*   ramp.raw      one frame at 1.2 V, above every code at every corner (no CMP edge in 256 clock periods after
*                 the reset: the ramp unloaded by a switching comparator), 2 ns step: the ramp's steps
* Nothing is measured here: the waveforms are read in tests/independent/test_slope_adc.py.
.include corner.spice
.option reltol=1e-4 method=gear
Vdd vdd 0 {vdd}
Vrefn vrefn 0 0.25
Ib ib 0 1u
Vin in 0 dc 0.3
Vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
XA in vrefn ib rst cmp vdd 0 slope_adc
.control
set appendwrite
let lsb = 0.5 / 256
let codes_frames = 8 + 16 * vector(16)
let k = 0
while k < length(codes_frames)
  let lv = 0.25 + codes_frames[k] * lsb
  alter vin dc = $&lv
  tran 2n 10u 0 10n
  write frames.raw v(in) v(rst) v(cmp) i(vdd)
  destroy all
  let k = k + 1
end
alter vin dc = 0.75
tran 0.5n 8u 0 2n
write fullscale.raw v(in) v(rst) v(cmp)
destroy all
alter vin dc = 1.2
tran 0.5n 6.5u 0 2n
write ramp.raw v(in) v(rst) v(cmp) v(xa.ramp)
echo RESULT frames $&k
.endc
.end
