from ecl import cell

CELL = cell.Script("layout_garbled_pins", {"VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND"), "A": ("IN", "SIGNAL")},
                   lambda: None)
