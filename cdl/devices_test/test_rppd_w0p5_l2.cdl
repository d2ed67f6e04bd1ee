* rppd 0.5 x 2 um
.subckt test_rppd_w0p5_l2 plus minus
X1 plus minus sub rppd w=0.5u l=2u b=0
.ends test_rppd_w0p5_l2
