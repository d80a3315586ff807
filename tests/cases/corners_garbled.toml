# Corner list written out for the device reader tests: a corner table that does not close

kind = "analog"
kit = "ihp-sg13g2"

[[corner]
name = "tt"
process = "tt"
vdd = 3.6
temp = 27
params = {vddd = 1.2}
