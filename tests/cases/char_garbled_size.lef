MACRO ecl_buf_rc
  SIZE 12.48o BY 22.680 ;
END ecl_buf_rc
