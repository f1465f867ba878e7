* slope_adc -- 8-bit single-slope ADC front end (ramp, reset switch, continuous-time comparator), SKY130 1.8 V
* Written analysis: docs/slope_adc_analysis.md. 100 kS/s (10 us frame: 1 us reset, 256 counts of a
* 50 MHz counter = 5.12 us ramp window, the rest margin for gain error), input range VREFN .. VREFN + 0.5 V
* (0.25 .. 0.75 V, LSB 1.953 mV), input held by its source for the whole conversion (no sample-and-hold).
* The counter is not in this block: the bench's post-processing counts 50 MHz clock periods from the
* falling edge of RST to the rising edge of CMP (docs/slope_adc_analysis.md section 1).
* Pins:
*   VIN    analog input (held during the conversion); gate of the comparator's input-side pfet
*   VREFN  ramp start (reset) level = bottom of the input range, 0.25 V from the bench
*   IBIAS  bias current input: the bench sinks 1 uA out of this pin (self-cascoded pfet diode, 2 units)
*   RST    reset, active high: the ramp capacitor is shorted to VREFN; the ramp runs while RST is low
*   CMP    comparator output, rises when the ramp passes VIN (digital, 0 / VDD)
*   VDD    1.8 V supply; VSS ground
* Unit pfet current source w=1 l=8 carries 0.5 uA. Ramp: 1 unit with a self-cascode (w=4 l=1 below it,
* same gate) into 2 x MIM 38.46 x 38.46 um (about 6.0 pF): slope 97.7 mV/us = 1 LSB per 20 ns.
.subckt slope_adc VIN VREFN IBIAS RST CMP VDD VSS
* ---- reference: IBIAS = 1 uA into a self-cascoded diode, 2 units ----
XMB0 bm IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8
XMB0C IBIAS IBIAS bm VDD sky130_fd_pr__pfet_01v8 w=8 l=1
* ---- ramp: 0.5 uA self-cascoded source into the MIM capacitor, nfet reset switch to VREFN ----
XMR rm IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8
XMRC ramp IBIAS rm VDD sky130_fd_pr__pfet_01v8 w=4 l=1
XCR1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=38.46 l=38.46
XCR2 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=38.46 l=38.46
XSW ramp RST VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- comparator bias: 1 uA copied into an nfet mirror (x2), then a wide pfet diode (w/l = 4) so that
* the tail and stage-2 sources need only ~0.15 V of headroom (the input range's top at 1.62 V, -40 C) ----
XMBX nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8
XMN0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XMN1 pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XMPD pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
* ---- comparator stage 1: low-Vt pfet pair, bulk tied to the tail (the ramp-side gate is bootstrapped
* by its source: the ramp sees little input capacitance), 10 uA tail, wide low-Vt nfet mirror load
* (low Vgs keeps the pair saturated at the bottom of the range, 125 C) ----
XMT tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1
XM1 d1 VIN tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XM2 d2 ramp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1
XM4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1
* ---- stage 2: common source M5 = M3 at 5 uA (no systematic offset), then two inverters ----
XM6 o2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
XM5 o2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1
XI1P o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI1N o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI2P CMP o3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2N CMP o3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends slope_adc
