* two cross-coupled inverters, which hold a value but form no DICE ring
.subckt pair A B VDD VSS
XPA A B VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNA A B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XPB B A VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNB B A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends pair
