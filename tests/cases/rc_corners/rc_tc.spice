* RC low-pass whose resistor has a temperature coefficient, so that its time constant differs between the corners
* of a set: tau(T) = 20k * (1 + 0.004 * (T - 27)) * 50p (ngspice TNOM 27 C):
* 1.000 us at 27 C, 1.392 us at 125 C, 0.732 us at -40 C. Used to test the kit, not a product block.
.subckt rc_tc IN OUT GND
R1 IN OUT 20k tc1=0.004
C1 OUT GND 50p
.ends rc_tc
