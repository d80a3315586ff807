# twdriver design record for an unsupported kit

kit = "nokit"

[cbank]
units = 15
unit_target_ff = 4.3
unit_side_um = 1.64
small_side_um = 1.145
switch_w_um = 4.0
small_switch_w_um = 2.0
switch_l_um = 0.13

# Decoder output k engages unit fill_order[k], which the layout draws k-th.
fill_order = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]

[rbank]
bits = 5
span_ohm = [12.0, 16.0]
fixed_w_um = 20.62
fixed_l_um = 1.0

# Bit k scales the bit 0 resistor width and switch width by 2**k.
branch_w_um = 1.0
branch_l_um = 4.225
switch_w_um = 2.0
switch_l_um = 0.13
finger_w_um = 4.0

# sg13_lv_nmos at tt and 27 C, read from tests/test_devices.py
[devices]
switch_on_ohm_um = 660.0
switch_off_ff_per_um = 1.0

# One stage: each side has Q2 (input) under Q1 (cascode), with its own damping and decoupling at Q1's base
[cell]
q1_nx = 4
q2_nx = 4
damp_w_um = 10.0
damp_l_um = 0.5
decoupling_side_um = 14.0

# Inductance of the emitter path at about 1 pH a micrometre of drawn strap, from Q2's emitter to
# the middle of the C bank's top-plate bar (about 28 um). The fixed resistor's middle is about 17 um away.
emitter_path_ph = 28.0

# The replica takes IREF, so a half-stage carries IREF * q2_nx / replica_nx
[amplifier]
stages = 6
iref_ma = 1.5
replica_nx = 1
follower_nx = 1
pulldown_ohm = 2000.0
decoupling_pf = 100.0
vcas_drop_v = 1.35

# Line sections of the benches, one a stage and side. Both lines are z0_ohm with the same delay
# a section: base_l_ph = z0^2 * stage_input_ff, and the collector tap is padded up to the stage
# input. The stage capacitances are from an AC run of the schematic cell at tt and the default
# code, with its bases at the bench's bias of 0.98 V, between 5 GHz and 45 GHz.
[logic]
nmos_w_um = 0.5
pmos_w_um = 1.0
l_um = 0.13
rise_target_ns = 0.5
taper = 4.0
bus_um = 1000.0
wire_ff_per_um = 0.2
gate_ff_per_um = 1.6
pmos_sat_ua_per_um = 120.0

[line]
base_l_ph = 62.5
collector_l_ph = 62.5
series_ohm = 0.5
base_c_ff = 0.0
collector_c_ff = 0.0
padding_ff = 15.0
stage_input_ff = 25.0
stage_output_ff = 10.0
z0_ohm = 50.0
coupling_pf = 100.0
