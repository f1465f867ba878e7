* throw-away Monte Carlo case for the kit's own tests: one small nfet_01v8, whose drain current near
* threshold moves with every mismatch draw (A_VT 3.4 mV·µm: sigma(Vth) ~ 9 mV at 1 x 0.15 µm)
.subckt mc_nfet D G S
XM1 D G S S sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mc_nfet
