module ogslice_block (D, GATE_A1, GATE_B1, GATE_A2, GATE_B2, SA, SB, RESET_BA, RESET_BB, Q, LOCK);
  input D, GATE_A1, GATE_B1, GATE_A2, GATE_B2, SA, SB, RESET_BA, RESET_BB;
  output Q;
  output [7:0] LOCK;
  wire [30:0] stage;

  // shift register: even stages on the first gate pair, odd stages on the second
  ogslice_dice_latch_1 latch_00 (.D(D), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[0]));
  ogslice_dice_latch_1 latch_01 (.D(stage[0]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[1]));
  ogslice_dice_latch_1 latch_02 (.D(stage[1]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[2]));
  ogslice_dice_latch_1 latch_03 (.D(stage[2]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[3]));
  ogslice_dice_latch_1 latch_04 (.D(stage[3]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[4]));
  ogslice_dice_latch_1 latch_05 (.D(stage[4]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[5]));
  ogslice_dice_latch_1 latch_06 (.D(stage[5]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[6]));
  ogslice_dice_latch_1 latch_07 (.D(stage[6]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[7]));
  ogslice_dice_latch_1 latch_08 (.D(stage[7]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[8]));
  ogslice_dice_latch_1 latch_09 (.D(stage[8]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[9]));
  ogslice_dice_latch_1 latch_10 (.D(stage[9]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[10]));
  ogslice_dice_latch_1 latch_11 (.D(stage[10]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[11]));
  ogslice_dice_latch_1 latch_12 (.D(stage[11]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[12]));
  ogslice_dice_latch_1 latch_13 (.D(stage[12]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[13]));
  ogslice_dice_latch_1 latch_14 (.D(stage[13]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[14]));
  ogslice_dice_latch_1 latch_15 (.D(stage[14]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[15]));
  ogslice_dice_latch_1 latch_16 (.D(stage[15]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[16]));
  ogslice_dice_latch_1 latch_17 (.D(stage[16]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[17]));
  ogslice_dice_latch_1 latch_18 (.D(stage[17]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[18]));
  ogslice_dice_latch_1 latch_19 (.D(stage[18]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[19]));
  ogslice_dice_latch_1 latch_20 (.D(stage[19]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[20]));
  ogslice_dice_latch_1 latch_21 (.D(stage[20]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[21]));
  ogslice_dice_latch_1 latch_22 (.D(stage[21]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[22]));
  ogslice_dice_latch_1 latch_23 (.D(stage[22]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[23]));
  ogslice_dice_latch_1 latch_24 (.D(stage[23]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[24]));
  ogslice_dice_latch_1 latch_25 (.D(stage[24]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[25]));
  ogslice_dice_latch_1 latch_26 (.D(stage[25]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[26]));
  ogslice_dice_latch_1 latch_27 (.D(stage[26]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[27]));
  ogslice_dice_latch_1 latch_28 (.D(stage[27]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[28]));
  ogslice_dice_latch_1 latch_29 (.D(stage[28]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(stage[29]));
  ogslice_dice_latch_1 latch_30 (.D(stage[29]), .GATE_A(GATE_A1), .GATE_B(GATE_B1), .Q(stage[30]));
  ogslice_dice_latch_1 latch_31 (.D(stage[30]), .GATE_A(GATE_A2), .GATE_B(GATE_B2), .Q(Q));

  // set and reset latches on the shared control ports
  ogslice_dice_srlatch_1 lock_0 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[0]));
  ogslice_dice_srlatch_1 lock_1 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[1]));
  ogslice_dice_srlatch_1 lock_2 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[2]));
  ogslice_dice_srlatch_1 lock_3 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[3]));
  ogslice_dice_srlatch_1 lock_4 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[4]));
  ogslice_dice_srlatch_1 lock_5 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[5]));
  ogslice_dice_srlatch_1 lock_6 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[6]));
  ogslice_dice_srlatch_1 lock_7 (.SA(SA), .SB(SB), .RESET_BA(RESET_BA), .RESET_BB(RESET_BB), .Q(LOCK[7]));
endmodule
