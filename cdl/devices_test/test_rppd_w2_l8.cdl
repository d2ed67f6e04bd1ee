* rppd 2 x 8 um
.subckt test_rppd_w2_l8 plus minus
X1 plus minus sub rppd w=2u l=8u b=0
.ends test_rppd_w2_l8
