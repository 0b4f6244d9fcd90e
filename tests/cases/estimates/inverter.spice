* an inverter of sg13g2_inv_1's device sizes. The nmos is written source first and its two diffusions
* differ, so a drain and source taken in the netlist's order instead of the model's put the wrong junction on Y
.subckt inverter A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.3p as=0.2p pd=2.2u ps=1.5u
XN VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.4p as=0.05p pd=2.6u ps=0.9u
.ends inverter
