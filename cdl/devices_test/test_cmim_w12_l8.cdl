* cap_cmim 12 x 8 um
.subckt test_cmim_w12_l8 plus minus
X1 plus minus cap_cmim w=12u l=8u
.ends test_cmim_w12_l8
