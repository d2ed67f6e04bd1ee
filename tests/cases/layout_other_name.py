from ecl import cell

CELL = cell.Script("ecl_other", {"VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND")}, lambda: None)
