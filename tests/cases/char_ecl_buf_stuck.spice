* a step source on a capacitor: the transient cannot follow it when A crosses 2.5 V, and its DC
* levels are those that the configuration states for A
.subckt ecl_buf_stuck A Y Y_N VCC VEE VTT VREF VCS
bstep x VEE v = v(A) > 2.5 ? 2.712 : 2.312
cx x VEE 1p
ry x Y 5k
vsum sum VEE 5.024
rsum sum VEE 1meg
en an sum A VEE -1
rn an Y_N 5k
rsupply VCC VEE 11.56k
rvtt VTT VEE 1meg
rvcs VCS VEE 1meg
rvref VREF VEE 1meg
.ends ecl_buf_stuck
