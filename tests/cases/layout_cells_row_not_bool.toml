[library]
cells = ["cell_one", "cell_block"]

[[cell]]
name = "cell_block"
row = "no"
