kind = "cells"

[[corner]]
name = "typ_27C"
process = "tt"
vdd = 3.4
temp = 27

[[corner]]
name = "slow_125C"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.4
temp = 125
