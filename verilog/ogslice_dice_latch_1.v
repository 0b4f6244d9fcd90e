`timescale 1ns/1ps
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

  // make verilog writes this block from ogslice_tt_1p20V_27C.lib; do not edit
  // delays in ns at a slew of 0.0186 ns and a load of 0.0234 pF
  // setup and hold in ns at a slew of 0.0186 ns, the greater of the rise and fall limits
  // pulse widths in ns, the greatest of each table over its slews
  specify
    (D => Q) = (0.555, 0.577);
    (posedge GATE_A => (Q +: D)) = (0.588, 0.563);
    (posedge GATE_B => (Q +: D)) = (0.588, 0.563);
    $setuphold(negedge GATE_A, D, 0.329, -0.166);
    $setuphold(negedge GATE_B, D, 0.329, -0.166);
    $width(posedge GATE_A, 1.616);
    $width(posedge GATE_B, 1.616);
  endspecify
endmodule
