include = "tests/cases/char_limits.toml"

[library]
cells = ["ecl_buf_rc", "ecl_buf_bad", "ecl_buf_stuck", "ecl_buf_open", "ecl_buf_garbled", "ecl_buf_none"]

[[corner]]
name = "typ_27C"
lib = ["build/lib/ecl_typ_27C.lib"]

[[cell]]
name = "ecl_buf_rc"
ports = "A Y Y_N VCC VEE VTT VREF VCS"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}
bias = {VTT = "open", VREF = "open", VCS = "open"}
fixture = "vfixed vref 0 2.462"

[[cell]]
name = "ecl_buf_bad"
ports = "A Y Y_N VCC VEE VTT VREF VCS"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}
bias = {VTT = "open", VREF = "open", VCS = "open"}
fixture = "vfixed vref 0 2.462"

[[cell]]
name = "ecl_buf_stuck"
ports = "A Y Y_N VCC VEE VTT VREF VCS"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}
bias = {VTT = "open", VREF = "open", VCS = "open"}
fixture = "vfixed vref 0 2.462"

[[cell]]
name = "ecl_buf_open"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}

[[cell]]
name = "ecl_buf_garbled"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}

[[cell]]
name = "ecl_buf_none"
levels = {A = ["vdd - 1.088", "vdd - 0.688"], Y = ["vdd - 0.90", "vdd - 0.85"], Y_N = ["vdd - 0.90", "vdd - 0.85"]}
