* DICE SR latch, reset dominant; sets only when SA and SB are both high, resets only when RESET_BA and
* RESET_BB are both low, and holds when the two pins of a pair disagree; Q follows X0 and X2
.subckt ogslice_dice_srlatch_1 SA SB RESET_BA RESET_BB Q VDD VSS
* storage: each node pulled up by the previous node and down by the next
XPS0 X0 X3 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS1 X1 X0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS2 X2 X1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS3 X3 X2 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS3 X3 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* set of X1: three parallel stacks of SA, SB and RESET_BA
XNA1X1 X1 SA X1_SA1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB1X1 X1_SA1 SB X1_SB1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR1X1 X1_SB1 RESET_BA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNA2X1 X1 SA X1_SA2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB2X1 X1_SA2 SB X1_SB2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR2X1 X1_SB2 RESET_BA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNA3X1 X1 SA X1_SA3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB3X1 X1_SA3 SB X1_SB3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR3X1 X1_SB3 RESET_BA VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* set of X3: the same stacks with RESET_BB
XNA1X3 X3 SA X3_SA1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB1X3 X3_SA1 SB X3_SB1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR1X3 X3_SB1 RESET_BB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNA2X3 X3 SA X3_SA2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB2X3 X3_SA2 SB X3_SB2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR2X3 X3_SB2 RESET_BB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNA3X3 X3 SA X3_SA3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNB3X3 X3_SA3 SB X3_SB3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNR3X3 X3_SB3 RESET_BB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* reset of X1: three parallel stacks of RESET_BA at VDD and RESET_BB at X1
XPA1X1 X1_RA1 RESET_BA VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPB1X1 X1 RESET_BB X1_RA1 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPA2X1 X1_RA2 RESET_BA VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPB2X1 X1 RESET_BB X1_RA2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPA3X1 X1_RA3 RESET_BA VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPB3X1 X1 RESET_BB X1_RA3 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
* reset of X3: RESET_BB at VDD and RESET_BA at X3
XPB1X3 X3_RB1 RESET_BB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPA1X3 X3 RESET_BA X3_RB1 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPB2X3 X3_RB2 RESET_BB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPA2X3 X3 RESET_BA X3_RB2 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPB3X3 X3_RB3 RESET_BB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPA3X3 X3 RESET_BA X3_RB3 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
* C-element on X0 and X2, then the output inverter
XPC0 CP X0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XPC2 QB X2 CP VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNC2 QB X2 CN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNC0 CN X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPQ Q QB VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNQ Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends ogslice_dice_srlatch_1
