* the DICE latch with two write stacks in parallel on each storage node, each stack with its own series nodes
.subckt ogslice_dice_latch_1 D GATE_A GATE_B Q VDD VSS
* storage: each node pulled up by the previous node and down by the next
XPS0 X0 X3 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS1 X1 X0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS2 X2 X1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS3 X3 X2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS3 X3 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* clock phases, one NAND of GATE_A and GATE_B for the X0 and X1 drivers and one for the X2 and X3 drivers
XPGAA GATE_BA GATE_A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPGAB GATE_BA GATE_B VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNGAB GATE_BA GATE_B GATE_BA_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNGAA GATE_BA_N GATE_A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPGBA GATE_BB GATE_A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPGBB GATE_BB GATE_B VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNGBB GATE_BB GATE_B GATE_BB_N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNGBA GATE_BB_N GATE_A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* data complements, one for X0 and one for X2
XPD0 DB0 D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XND0 DB0 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPD2 DB2 D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XND2 DB2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* write drivers, two clocked inverters in parallel on each storage node, each with its own series nodes;
* the nmos clock devices of X0 and X1 take GATE_A and those of X2 and X3 take GATE_B, so that one pin alone
* pulls down only the one of its two nodes that D opposes
XPW0A W0P DB0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW0B X0 GATE_BA W0P VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW0B X0 GATE_A W0N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW0A W0N DB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW0A2 W0P2 DB0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW0B2 X0 GATE_BA W0P2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW0B2 X0 GATE_A W0N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW0A2 W0N2 DB0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW1A W1P D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW1B X1 GATE_BA W1P VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW1B X1 GATE_A W1N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW1A W1N D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW1A2 W1P2 D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW1B2 X1 GATE_BA W1P2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW1B2 X1 GATE_A W1N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW1A2 W1N2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW2A W2P DB2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW2B X2 GATE_BB W2P VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW2B X2 GATE_B W2N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW2A W2N DB2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW2A2 W2P2 DB2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW2B2 X2 GATE_BB W2P2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW2B2 X2 GATE_B W2N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW2A2 W2N2 DB2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW3A W3P D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW3B X3 GATE_BB W3P VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW3B X3 GATE_B W3N VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW3A W3N D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW3A2 W3P2 D VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPW3B2 X3 GATE_BB W3P2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNW3B2 X3 GATE_B W3N2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNW3A2 W3N2 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* C-element on X0 and X2, then the output inverter
XPC0 CP X0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPC2 QB X2 CP VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNC2 QB X2 CN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC0 CN X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPQ Q QB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNQ Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends ogslice_dice_latch_1
