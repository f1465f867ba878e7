* Independent check: esd_clamp_3v3 rc_constant from R and C by hand, with the resistor's TC applied by hand.
* The detector is XRdet (sky130_fd_pr__res_xhigh_po_0p35, l = 43 um) and XCdet (sky130_fd_pr__cap_mim_m3_1,
* 30 x 30 um) in both views (the test checks those sizes in the view's netlist). The test appends
* `.param tcorner=<corner temperature, C>` and `.param c_wire=<F>` to corner.spice: c_wire is the sum of the
* view's capacitors on the detector node ndet (0 on the schematic; the extracted wiring, 121 fF, read from the
* extracted netlist by the test: every net but ndet sits at a fixed level, so each adds to the pole's C).
* By hand, from the PDK's model cards (continuous/models_resistors.spice, models_capacitors.spice), with the
* corner's sheet values (the global .params of the corner's library):
*   R_body = rs * (l - 0.0592) / (w - 0.056 - 0.0672 * (0.69 - w)),  w = 0.35 um
*            * (1 + tc1 (T - 25) + tc2 (T - 25)^2),  tc1 = -1.47e-3 - 5e-7 rs,  tc2 = 2.7e-6  (resbody, tnom 25 C)
*   C      = ca * (w + dw) * (l + dw) + c_wire
* Left out (< 0.3 % together): the two heads (2 x 112 ohm of ~317 kohm) and the body's substrate voltage
* coefficient (0.18 % at 3.3 V).
* Beside it, the same two devices ALONE from the corner's library (the kit's model layer): R from a DC operating
* point (10 mV across, the body biased as in situ: both ends at VDD3 over the substrate at 0), C from the
* current of a 1 MHz AC source. R_sim against R_hand checks the model layer's TC correction against the card.
.include corner.spice
.param rs_sq = {sw_sky130_fd_pr__res_xhigh_po_rs}
.param dtc = {tcorner - 25}
.param tc1h = {-1.47e-3 - 5e-7 * rs_sq}
.param r_body27 = {rs_sq * (43 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))}
.param r_hand = {r_body27 * (1 + tc1h * dtc + 2.7e-6 * dtc * dtc)}
.param dw_um = {sw_cap_mim_dw * 1e6}
.param c_mim_hand = {sw_cap_mim_ca * (30 + dw_um) * (30 + dw_um)}
.param c_hand = {c_mim_hand + c_wire}
* the hand figures as node voltages (read once by an operating point)
Vrh rh 0 {r_hand}
Vch ch 0 {c_hand * 1e12}
Vcm cm 0 {c_mim_hand * 1e12}
* the devices alone
Vtop rtop 0 dc {vdd + 10m}
Vbot rbot 0 dc {vdd}
XRt rtop rbot 0 sky130_fd_pr__res_xhigh_po_0p35 l=43
Vc cp 0 dc 0 ac 1
XCt cp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.option gmin=1e-15
.control
op
let r_hand = v(rh)
let c_hand = v(ch) * 1e-12
let c_mim_hand = v(cm) * 1e-12
let r_sim = 10m / i(vbot)
let tau_hand = r_hand * c_hand
echo "RESULT r_hand_ohm $&r_hand"
echo "RESULT r_sim_ohm $&r_sim"
echo "RESULT c_hand_F $&c_hand"
echo "RESULT c_mim_hand_F $&c_mim_hand"
echo "RESULT tau_hand_s $&tau_hand"
ac lin 1 1meg 1meg
let c_sim = -imag(i(vc)) / (2 * 3.14159265358979 * 1e6)

echo "RESULT c_sim_F $&c_sim"
.endc
.end
