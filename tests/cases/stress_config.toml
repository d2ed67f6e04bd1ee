[library]
cells = ["ecl_bias", "ecl_vtt", "ecl_bias_fixed"]
schematic = "cdl/{cell}.cdl"

[[cell]]
name = "ecl_bias"
ports = "VCC VEE VTT VREF VCS"

[[cell]]
name = "ecl_vtt"
ports = "VCC VEE VTT VREF VCS"

[[cell]]
name = "ecl_bias_fixed"
ports = "VCC VEE VREF_FIXED VCS"
