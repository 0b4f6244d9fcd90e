module ogslice_fill_1 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
