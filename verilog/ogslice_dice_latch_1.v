module ogslice_dice_latch_1 (D, GATE, Q, VDD, VSS);
  input D;
  input GATE;
  output Q;
  inout VDD;
  inout VSS;

  reg state;

  always @(D or GATE)
    if (GATE)
      state = D;

  assign Q = state;
endmodule
