[[corner]]
name = "typ_27C"
params = {window_low = 1.0}

[[cell]]
name = "ecl_buf_conv_p1"
levels = {A = ["vdd - window_low", "vdd - 0.6"]}

[[cell]]
name = "ecl_buf_conv_p3"
levels = {A = ["vdd - window_low", "vdd - 0.6"]}
