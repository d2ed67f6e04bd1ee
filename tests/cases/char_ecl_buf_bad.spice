* a device line that ngspice cannot read
.subckt ecl_buf_bad A Y Y_N VCC VEE VTT VREF VCS
ry A Y 5k
rn A Y_N
qbroken Y_N VCC nomodel
rvtt VTT VEE 1meg
rvcs VCS VEE 1meg
.ends ecl_buf_bad
