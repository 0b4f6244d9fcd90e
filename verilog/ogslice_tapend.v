module ogslice_tapend (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
