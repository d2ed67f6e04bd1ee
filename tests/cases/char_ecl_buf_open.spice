* a subcircuit that is never closed
.subckt ecl_buf_open A Y Y_N VCC VEE VTT VREF VCS
ry A Y 5k
rn A Y_N 5k
