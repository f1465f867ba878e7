* Independent check: esd_in_3v3 pad stress, both polarities, written apart from benches/pad_stress.spice.j2.
* (1) A TLP: a 50 ohm line charged to A volts (a voltage source behind 50 ohm, 10 ns rise, 400 ns flat),
*     V(PAD), V(CORE) and the line current averaged over 70-90 % of the flat top (TLP practice). Two shots:
*     A = 66.5 V (1.33 A into a short), then A = 66.5 V + the first shot's V(PAD); V at exactly 1.33 A is
*     interpolated in Python between the two (I, V) points: the quasi-static clamped voltage.
* (2) The row's own current (1.33 A, 6 ns rise) for the turn-on only (0-30 ns), trapezoidal integration,
*     maximum step 20 ps, reltol 1e-5 (the turn-on steps are a few ps, set by the error control): the overshoot
*     peak, printed for Python (wrdata).
* The kit drives a current source over the whole pulse (gear, 1 ns / 0.5 ns maximum steps) and reads meas.
* Loads as the row defines them: 1 pF on PAD (tester and pad), 2 pF on CORE (the input stage).
* VDD3 floats on the rail clamp's schematic (extra include: esd_clamp_3v3), VSS is ground.
.include corner.spice
.option reltol=1e-4 vntol=1e-5
* TLP: unit shape times an amplitude set from .control (alter vamp)
Vshape shape 0 pwl(0 0 10n 1 600n 1)
Vamp amp 0 0
Bline line 0 V = v(shape) * v(amp)
Rline line pad 50
* the row's current pulse, scaled from .control (alter viscale): 0 during the TLP shots
Vishape ishape 0 pwl(0 0 6n 1.33 406n 1.33 412n 0)
Viscale iscale 0 0
Bi 0 pad I = v(ishape) * v(iscale)
Cpad pad 0 1p
X1 pad core vdd 0 esd_in_3v3
XRAIL vdd 0 esd_clamp_3v3
Ccore core 0 2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach pol 1 -1
  * --- TLP shot 1: 66.5 V into the line
  alter rline = 50
  alter viscale dc = 0
  let a1 = 66.5 * $pol
  alter vamp dc = $&a1
  tran 0.5n 372n 0 2n
  let iline = (v(line) - v(pad)) / 50
  meas tran ia avg iline from=290n to=370n
  meas tran va avg v(pad) from=290n to=370n
  meas tran ca avg v(core) from=290n to=370n
  echo RESULT i_tlp1_$pol $&ia
  echo RESULT v_pad_tlp1_$pol $&va
  echo RESULT v_core_tlp1_$pol $&ca
  * --- TLP shot 2: the line charged to 66.5 V + the pad's first voltage
  let a2 = 66.5 * $pol + va
  alter vamp dc = $&a2
  tran 0.5n 372n 0 2n
  let iline = (v(line) - v(pad)) / 50
  meas tran ib avg iline from=290n to=370n
  meas tran vb avg v(pad) from=290n to=370n
  meas tran cb avg v(core) from=290n to=370n
  echo RESULT i_tlp2_$pol $&ib
  echo RESULT v_pad_tlp2_$pol $&vb
  echo RESULT v_core_tlp2_$pol $&cb
  * --- the row's current, turn-on only, fine steps
  alter vamp dc = 0
  alter rline = 1e12
  alter viscale dc = $pol
  option reltol=1e-5 method=trap
  tran 1p 30n 0 20p
  wrdata turnon_{$pol}.txt v(pad) v(core)
  option reltol=1e-4 method=gear
end
.endc
.end
