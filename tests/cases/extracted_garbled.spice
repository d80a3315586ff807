* twd_cell written out for the extracted-netlist tests: one capacitor has a value that does not read
.subckt twd_cell inp inn outp outn vcas gnd g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 r0 r1 r2 r3 r4
Rw0 ep ep__label2xt1 1.0
Cw0 inp gnd 2e-15
Cw1 a b 3.3x
.ends twd_cell
