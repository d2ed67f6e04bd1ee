// bias block: VREF_FIXED and VCS are analog outputs with no logic function
module ecl_bias_fixed (VCC, VEE, VREF_FIXED, VCS);
  inout VCC;
  inout VEE;
  inout VREF_FIXED;
  inout VCS;
endmodule
