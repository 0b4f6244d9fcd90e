module ogslice_fill_2 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
