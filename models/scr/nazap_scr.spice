* nazap_scr -- BEHAVIOURAL SCR cell from the two-transistor equivalent of the DHVSCR paper's
* Fig. 1(a) (001_343e2a2c80351562.txt): Qpnp and Qnpn with R_well, R_sub, R_s1, R_s2 and an
* optional shunt R_ext. Bipolar models with nazap's own parameters, fitted by nazap.scr to the
* single NCLSCR figures of 000_da145cfa8b1bb1fe.txt. NEVER part of a signed-off block: SKY130's
* models have no SCR; this cell exists to compare the stacked-SCR option, not to pass a spec row.
* Pins: A (anode), K (cathode), G (p-well trigger node). vt1: avalanche (trigger-on) voltage.
* Dbyp/ron: conductivity modulation of the cathode-side p-well at high current. The emitter resistance
* R_s2 that sets the holding point (equation (1)) is bypassed, above a few tens of mA, by a junction with
* series resistance ron: the on-resistance (the reference's slope from 20 to 200 mA) is fitted with it.
* isb = 1e-30 switches the bypass off (the plain two-transistor cell).
.subckt nazap_scr A K G rwell=400 rsub=120 rs1=1 rs2=2 rext=1e12 isn=1e-15 isp=1e-15 bfn=50 bfp=10 tcr=2e-3 vt1=10 isb=1e-30 ron=1
Rs1 A ae {rs1}
Rwell A nw {rwell} tc1={tcr}
Qp G nw ae nazap_scr_pnp
Qn nw G ke nazap_scr_npn
Rs2 ke K {rs2}
Dbyp ke K nazap_scr_byp
Rsub G K {rsub} tc1={tcr}
Rext G K {rext}
* avalanche of the n-well / p-well junction: the trigger-on voltage of an untriggered cell
Dav G nw nazap_scr_av
.model nazap_scr_av d is=1e-16 bv={vt1} ibv=1e-6
.model nazap_scr_byp d is={isb} rs={ron} n=1
.model nazap_scr_pnp pnp is={isp} bf={bfp} br=1 xti=3 eg=1.11 xtb=1.5
.model nazap_scr_npn npn is={isn} bf={bfn} br=1 xti=3 eg=1.11 xtb=1.5
.ends nazap_scr
