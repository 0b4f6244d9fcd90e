module ogslice_fill_4 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
