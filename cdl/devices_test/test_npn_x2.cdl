* npn13G2 with Nx = 2 and its substrate tie
.subckt test_npn_x2 c b e sub
X1 c b e sub npn13G2 Nx=2
.ends test_npn_x2
