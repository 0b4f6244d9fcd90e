`timescale 1ns/1ps
module case_srlatch (S, RB, Q);
  input S;
  input RB;
  output Q;

  reg state;

  always @(S or RB)
    if (!RB)
      state = 1'b0;
    else if (S)
      state = 1'b1;

  assign Q = state;
endmodule
