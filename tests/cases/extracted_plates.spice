* C bank bottom plates of an extracted-style twd_cell, written for the plate capacitance test
.subckt twd_cell inp inn outp outn vcas gnd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 r0 r1 r2 r3 r4
Cw0 xcbp_cb3__a_100_200t0 gnd 2.0f
Cw1 xcbn_cb3 gnd__label32xt4 1.0f
Cw2 xcbn_cb3 en__label6xt1 0.5f
Cw3 xcbp_cb3 xcbp_cb4 0.4f
Cw4 xcbp_cb15 ep 0.3f
Cw5 xcbp_cb15 g15__label15xt0 0.2f
.ends twd_cell
