PINS = {"VCC": ("INOUT", "POWER"), "VEE": ("INOUT", "GROUND")}
ROW = True
