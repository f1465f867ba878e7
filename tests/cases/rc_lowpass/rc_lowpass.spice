* throw-away example block for the kit's own tests: a first-order RC low-pass
* R = 10 kOhm, C = 100 pF: tau = 1 us, f_-3dB = 1/(2 pi tau) = 159.155 kHz
.subckt rc_lowpass IN OUT GND
R1 IN OUT 10k
C1 OUT GND 100p
.ends rc_lowpass
