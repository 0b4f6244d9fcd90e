module ogslice_dice_latch_1 (D, GATE_A, GATE_B, Q, VDD, VSS);
  input D;
  input GATE_A;
  input GATE_B;
  output Q;
  inout VDD;
  inout VSS;

  reg state;

  // transparent while both gate pins are high; gate pins that disagree hold
  always @(D or GATE_A or GATE_B)
    if (GATE_A && GATE_B)
      state = D;

  assign Q = state;
endmodule
