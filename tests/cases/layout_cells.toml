[library]
cells = ["cell_one", "cell_block", "cell_two"]

[[cell]]
name = "cell_block"
row = false

[[cell]]
name = "cell_two"
row = true
bench = "tail"
