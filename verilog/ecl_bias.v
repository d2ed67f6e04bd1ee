// bias cell: VREF and VCS are analog outputs with no logic function
module ecl_bias (VCC, VEE, VTT, VREF, VCS);
  inout VCC;
  inout VEE;
  inout VTT;
  inout VREF;
  inout VCS;
endmodule
