module ogslice_dice_srlatch_1 (SA, SB, RESET_BA, RESET_BB, Q, VDD, VSS);
  input SA;
  input SB;
  input RESET_BA;
  input RESET_BB;
  output Q;
  inout VDD;
  inout VSS;

  reg state;

  // reset dominant; a pair of pins that disagree neither sets nor resets
  always @(SA or SB or RESET_BA or RESET_BB)
    if (!RESET_BA && !RESET_BB)
      state = 1'b0;
    else if (SA && SB && RESET_BA && RESET_BB)
      state = 1'b1;

  assign Q = state;
endmodule
