[library
cells = ["cell_one"]
