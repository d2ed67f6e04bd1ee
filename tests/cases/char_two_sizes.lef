MACRO ecl_buf_rc
  SIZE 12.480 BY 22.680 ;
  SIZE 10.000 BY 22.680 ;
END ecl_buf_rc
