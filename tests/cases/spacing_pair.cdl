* the node spacing check's test structure: the four storage nodes of a DICE cell, each pulled up by the
* previous node and down by the next, with the nodes as ports so that the kit's LVS names them
.SUBCKT spacing_pair X0 X1 X2 X3 VDD VSS
MPS0 X0 X3 VDD VDD sg13_lv_pmos m=1 w=0.44u l=0.13u ng=1
MNS0 X0 X1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPS1 X1 X0 VDD VDD sg13_lv_pmos m=1 w=0.44u l=0.13u ng=1
MNS1 X1 X2 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPS2 X2 X1 VDD VDD sg13_lv_pmos m=1 w=0.44u l=0.13u ng=1
MNS2 X2 X3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPS3 X3 X2 VDD VDD sg13_lv_pmos m=1 w=0.44u l=0.13u ng=1
MNS3 X3 X0 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS spacing_pair
