[library
cells = ["ecl_buf_rc"]
