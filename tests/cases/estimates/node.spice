* capacitors of a made-up extraction. X sees 1.5 fF to VSS, 0.25 fF to Y and 200 aF to VDD, 1.95 fF in all,
* and a capacitor from X to X adds nothing. Y sees 0.25 fF to X and 0.5 fF to VSS, 0.75 fF in all. Z has
* no capacitor.
.subckt node A Z VDD VSS
X0 X A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
X1 X A VDD VDD sg13_lv_pmos ad=0.15p pd=1.5u as=0.15p ps=1.5u w=0.44u l=0.13u
X2 Y X VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
X3 Z Y VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u
Cw0 X VSS 1.5f
Cw1 x Y 0.25e-15
Cw2 VDD X 200a
Cw3 Y VSS 0.0005p
Cw4 X X 3f
.ends node
