* scr_stack -- BEHAVIOURAL comparison option, not a signed-off block: {{ n_stack }} nazap_scr cells in
* series between VDD and VSS, triggered by an RC detector like esd_clamp_1v8's (000_da145cfa8b1bb1fe.txt,
* Fig. 24: the cascoded SCRs with the RC-based control circuit). Rendered by nazap.scr with the
* fitted cell parameters, m_cells fitted cells in parallel per stage (the fit is to a small device
* whose holding current is mA-level; m_cells sets the on-resistance at ESD currents); node names ndet / gate follow esd_clamp_1v8 so that its benches apply.
.include {{ scr_cell }}
.subckt scr_stack VDD VSS
XRdet VDD ndet VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
XCdet ndet VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XP1 gate ndet VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.18 nf=2
XN1 gate ndet VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.18 nf=1
XP2 trig gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2
XN2 trig gate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=4
{% for k in range(n_stack) %}XS{{ k }} {{ "VDD" if k == 0 else "s" ~ k }} {{ ("s" ~ (k + 1)) if k + 1 < n_stack else "VSS" }} g{{ k }} nazap_scr {{ params }} m={{ m_cells }}
* trigger: a pfet from VDD into the cell's p-well while the detector fires (trig low)
XT{{ k }} g{{ k }} trig VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=8
{% endfor %}.ends scr_stack
