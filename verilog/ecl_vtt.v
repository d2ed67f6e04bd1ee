// VTT regulator: VTT is a regulated supply, VREF and VCS only bias its replica; no logic function
module ecl_vtt (VCC, VEE, VTT, VREF, VCS);
  inout VCC;
  inout VEE;
  inout VTT;
  inout VREF;
  inout VCS;
endmodule
