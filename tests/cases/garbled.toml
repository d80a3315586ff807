# twdriver design record with a broken table header

kit = "ihp-sg13g2"

[cbank
units = 15
unit_target_ff = 4.3
