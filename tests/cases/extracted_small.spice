* twd_cell written out element by element for the extracted-netlist tests, in the form Magic extracts it
.subckt twd_cell inp inn outp outn vcas gnd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ r0 r1 r2 r3 r4
XQ2p mp inp ep gnd npn13g2 nx=4
XQ2n mn inn en gnd npn13g2 nx=4
XQ1p outn bp mp gnd npn13g2 nx=4
XQ1n outp bn mn gnd npn13g2 nx=4
X1 ep__label2xt1 gnd__label32xt0 gnd rppd l=1u w=20.62u b=0 postsim=1
X2 ep__label2xt1 xrbp_rb0 gnd rppd l=4.225u w=1u b=0 postsim=1
X3 xrbp_rb0 r0__label27xt0 gnd__label32xt0 gnd sg13_lv_nmos w=4u l=0.13u
X4 ep__label2xt1 xrbp_rb1 gnd rppd l=4.225u w=1u b=0 postsim=1
X5 xrbp_rb1 r1__label28xt0 gnd__label32xt0 gnd sg13_lv_nmos w=4u l=0.13u
X6 en__label6xt1 gnd__label32xt0 gnd rppd l=1u w=20.62u b=0 postsim=1
X7 en__label6xt1 xrbn_rb0 gnd rppd l=4.225u w=1u b=0 postsim=1
X8 xrbn_rb0 r0__label27xt1 gnd__label32xt0 gnd sg13_lv_nmos w=4u l=0.13u
X9 en__label6xt2 xcbn_cb0 cap_cmim l=1.64u w=1.64u
Rw0 ep ep__label2xt1 1.0
Rw1 en en__label6xt1 2.0
Rw2 en__label6xt1 en__label6xt2 0.25
Rw3 gnd__label32xt0 gnd 0.5
Rfloat0 net_7 0 1e15
Cw0 inp inn 2e-15
Cw1 inp__label1xt0 gnd 4e-15
Cw2 mp en__label6xt1 6e-16
Cw3 ep__label2xt1 gnd__label32xt0 3e-15
Cw4 en gnd 1e-15
Cw5 ep mp 1e-15
Cw6 net_7 gnd 5e-15
.ends twd_cell
