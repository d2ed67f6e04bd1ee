* npn13G2 with Nx = 1 and its substrate tie
.subckt test_npn_x1 c b e sub
X1 c b e sub npn13G2 Nx=1
.ends test_npn_x1
