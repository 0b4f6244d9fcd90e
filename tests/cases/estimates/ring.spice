* the storage ring of a DICE cell. The pull-up of X0 is split into a device of half its width and one of a
* quarter with m=2, the pull-up of X3 is written source first, and a write pmos on X0 is gated from
* outside the ring.
.subckt ring X0 X1 X2 X3 VDD VSS
XPS0A X0 X3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 m=1
XPS0B X0 X3 VDD VDD sg13_lv_pmos w=0.11u l=0.13u ng=1 m=2
XNS0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS1 X1 X0 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS2 X2 X1 VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPS3 VDD X2 X3 VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNS3 X3 X0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPW0 X0 D VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ends ring
