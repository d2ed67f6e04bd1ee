[library]
cells = "cell_one cell_two"
