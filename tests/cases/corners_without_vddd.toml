# Corner list written out for the device reader tests: the second corner names no vddd

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.6
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 3.42
temp = 100
params = {}
