* resistor and capacitor stand-in for a buffer: Y follows A and Y_N mirrors it, each through 5 kohm
.subckt ecl_buf_rc A Y Y_N VCC VEE VTT VREF VCS
ca A VEE 5f
ey ay VEE A VEE 1
ry ay Y 5k
vsum sum VEE 5.024
rsum sum VEE 1meg
en an sum A VEE -1
rn an Y_N 5k
rsupply VCC VEE 11.56k
rvtt VTT VEE 1meg
rvcs VCS VEE 1meg
rvref VREF VEE 1meg
.ends ecl_buf_rc
