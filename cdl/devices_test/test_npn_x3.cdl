* npn13G2 with Nx = 3 and its substrate tie
.subckt test_npn_x3 c b e sub
X1 c b e sub npn13G2 Nx=3
.ends test_npn_x3
