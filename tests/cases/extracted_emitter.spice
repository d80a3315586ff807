* twd_cell's emitter side cut down to one C bank unit and the fixed rppd a side, written for the emitter network tests
.subckt twd_cell inp inn outp outn vcas gnd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15
+ r0 r1 r2 r3 r4
XQ2p mp inp ep gnd__label32xt1 npn13g2 nx=4
XQ2n mn inn en gnd__label32xt1 npn13g2 nx=4
XQ1p outn bp mp gnd npn13g2 nx=4
XQ1n outp bn mn gnd npn13g2 nx=4
XDp bp gnd__label32xt1 cap_cmim l=14u w=14u
X1 ep__label2xt1 gnd__label32xt0 gnd rppd l=1u w=20.62u b=0 postsim=1
X2 ep__label2xt1 xcbp_cb0 cap_cmim l=1.64u w=1.64u
X3 xcbp_cb0 g0__label20xt0 gnd__label32xt0 gnd sg13_lv_nmos w=4u l=0.13u
X4 en__label6xt1 gnd__label32xt0 gnd rppd l=1u w=20.62u b=0 postsim=1
X5 en__label6xt1 xcbn_cb0 cap_cmim l=1.64u w=1.64u
X6 gnd__label32xt0 g0__label20xt1 xcbn_cb0 gnd sg13_lv_nmos w=4u l=0.13u
Rw0 ep ep__label2xt1 1.0
Rw1 en en__label6xt1 1.0
Rw2 gnd__label32xt0 gnd 0.5
Rw3 gnd__label32xt1 gnd 0.2
Rw4 g0__label20xt0 g0 3.0
Rw5 g0__label20xt1 g0 3.0
Cw0 ep__label2xt1 gnd__label32xt0 10f
Cw1 en__label6xt1 gnd__label32xt0 10f
Cw2 ep inp 2f
.ends twd_cell
