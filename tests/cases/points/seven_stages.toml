# twdriver design point seven_stages: seven stages at IREF 1.25 mA on 80 pH lines

# The stage figures are the sizing tool's for the extracted twd_cell at tt and the default code, at
# 50 GHz and this point's IREF. The lines follow the record's rule: z0_ohm is the base section's
# inductance over its tap capacitance, and the collector tap is padded to the base tap. The line is 52.3 ohm.

kit = "ihp-sg13g2"

[cbank]
units = 15
unit_target_ff = 4.3
unit_side_um = 1.64
small_side_um = 1.145
switch_w_um = 4.0
small_switch_w_um = 2.0
switch_l_um = 0.13
fill_order = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]

[rbank]
bits = 5
span_ohm = [12.0, 16.0]
fixed_w_um = 20.62
fixed_l_um = 1.0
branch_w_um = 1.0
branch_l_um = 4.225
switch_w_um = 2.0
switch_l_um = 0.13
finger_w_um = 4.0

[devices]
switch_on_ohm_um = 660.0
switch_off_ff_per_um = 1.0

[cell]
q1_nx = 4
q2_nx = 4
damp_w_um = 10.0
damp_l_um = 0.5
decoupling_side_um = 14.0
emitter_path_ph = 28.0

[amplifier]
stages = 7
iref_ma = 1.25
replica_nx = 1
follower_nx = 1
pulldown_ohm = 2000.0
decoupling_pf = 100.0
vcas_drop_v = 1.35

[logic]
nmos_w_um = 0.5
pmos_w_um = 1.0
l_um = 0.13
rise_target_ns = 0.5
taper = 4.0
bus_um = 1000.0
wire_ff_per_um = 0.2
gate_ff_per_um = 1.58
pmos_sat_ua_per_um = 120.6

[line]
base_l_ph = 80.0
collector_l_ph = 80.0
series_ohm = 0.5
base_c_ff = 0.0
collector_c_ff = 0.0
padding_ff = 17.5
stage_input_ff = 29.2
stage_output_ff = 11.7
z0_ohm = 52.3
coupling_pf = 100.0
