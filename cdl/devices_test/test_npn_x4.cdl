* npn13G2 with Nx = 4 and its substrate tie
.subckt test_npn_x4 c b e sub
X1 c b e sub npn13G2 Nx=4
.ends test_npn_x4
