* cap_cmim 5 x 5 um
.subckt test_cmim_w5_l5 plus minus
X1 plus minus cap_cmim w=5u l=5u
.ends test_cmim_w5_l5
