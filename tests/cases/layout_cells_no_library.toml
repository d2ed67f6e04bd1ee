[[cell]]
name = "cell_one"
