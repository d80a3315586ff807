* Netlist written out for the extracted-netlist tests: it holds twd_rbank but no twd_cell
.subckt twd_rbank ep gnd r0
Rw0 ep gnd 1.0
Cw0 ep gnd 1e-15
.ends twd_rbank
