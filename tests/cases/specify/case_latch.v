`timescale 1ns/1ps
module case_latch (D, G, Q);
  input D;
  input G;
  output Q;

  reg state;

  always @(D or G)
    if (G)
      state = D;

  assign Q = state;
endmodule
