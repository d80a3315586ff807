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
