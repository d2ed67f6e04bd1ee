VERSION 5.8 ;
MACRO ecl_buf_rc
  CLASS CORE ;
  SIZE 12.480 BY 22.680 ;
END ecl_buf_rc
MACRO ecl_buf_bad
  CLASS CORE ;
  SIZE 12.480 BY 22.680 ;
END ecl_buf_bad
MACRO ecl_buf_stuck
  CLASS CORE ;
  SIZE 12.000 BY 22.680 ;
END ecl_buf_stuck
END LIBRARY
