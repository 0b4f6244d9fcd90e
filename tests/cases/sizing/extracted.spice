* ogslice_dice_latch_1 in the style of Magic's extraction: devices numbered in no order, internal nets in
* lower case, two series nodes named after a point, sources and drains either way round, the nmos clock
* device of X2 as two parallel fingers, diffusion areas, continuation lines and wiring capacitors; the
* clock-phase NANDs are left out
.subckt ogslice_dice_latch_1 D GATE_A GATE_B Q VDD VSS
X0 VSS x1 x0 VSS sg13_lv_nmos ad=0.11925p pd=1.095u as=0.10275p ps=0.985u w=0.3u l=0.13u
X1 x2 x3 VSS VSS sg13_lv_nmos ad=96f pd=0.94u as=0.102p ps=1.28u w=0.3u l=0.13u
X2 x1 GATE_A w1n VSS sg13_lv_nmos ad=0.105p pd=1u as=27f ps=0.48u w=0.3u l=0.13u
X3 VDD x3 x0 VDD sg13_lv_pmos ad=0.1749p pd=1.235u as=0.1507p ps=1.125u w=0.44u l=0.13u
X4 x2 x1 VDD VDD sg13_lv_pmos ad=0.1408p pd=1.08u as=0.1496p ps=1.56u w=0.44u l=0.13u
X5 VSS x2 x1 VSS sg13_lv_nmos ad=0.1065p pd=1.01u as=0.105p ps=1u w=0.3u l=0.13u
X6 VDD x0 x1 VDD sg13_lv_pmos ad=0.1562p pd=1.15u as=0.154p ps=1.14u w=0.44u l=0.13u
X7 VSS x0 x3 VSS sg13_lv_nmos ad=0.105p pd=1u as=0.1035p ps=0.99u w=0.3u l=0.13u
X8 VDD x2 x3 VDD sg13_lv_pmos ad=0.154p pd=1.14u as=0.1518p ps=1.13u w=0.44u l=0.13u
X9 net_1_23_0_55 db0 VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=93.75f ps=0.925u w=0.3u l=0.13u
X10 x0 GATE_A net_1_23_0_55 VSS sg13_lv_nmos ad=0.10275p pd=0.985u as=27f ps=0.48u w=0.3u l=0.13u
X11 w0p db0 VDD VDD sg13_lv_pmos ad=39.6f pd=0.62u as=0.1375p ps=1.065u w=0.44u l=0.13u
X12 x0 gate_ba w0p VDD sg13_lv_pmos ad=0.1507p pd=1.125u as=39.6f ps=0.62u w=0.44u l=0.13u
X13 w1n D VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.111p ps=1.04u w=0.3u l=0.13u
X14 w1p D VDD VDD sg13_lv_pmos ad=39.6f pd=0.62u as=0.1628p ps=1.18u w=0.44u l=0.13u
X15 x1 gate_ba w1p VDD sg13_lv_pmos ad=0.154p pd=1.14u as=39.6f ps=0.62u w=0.44u l=0.13u
X16 VSS db2 w2n VSS sg13_lv_nmos ad=0.11025p pd=1.035u as=27f ps=0.48u w=0.3u l=0.13u
X17 w2n GATE_B x2 VSS sg13_lv_nmos ad=27f pd=0.48u as=48f ps=0.47u w=0.3u l=0.13u
X18 x2 GATE_B w2n VSS sg13_lv_nmos ad=48f pd=0.47u as=27f ps=0.48u w=0.3u l=0.13u
X19 VDD db2 w2p VDD sg13_lv_pmos ad=0.1617p pd=1.175u as=39.6f ps=0.62u w=0.44u l=0.13u
X20 w2p gate_bb x2 VDD sg13_lv_pmos ad=39.6f pd=0.62u as=0.1408p ps=1.08u w=0.44u l=0.13u
X21 VSS D net_8_4_0_55 VSS sg13_lv_nmos ad=0.111p pd=1.04u as=27f ps=0.48u w=0.3u l=0.13u
X22 x3 GATE_B net_8_4_0_55 VSS sg13_lv_nmos ad=0.1035p pd=0.99u as=27f ps=0.48u w=0.3u l=0.13u
X23 w3p D VDD VDD sg13_lv_pmos ad=39.6f pd=0.62u as=0.1496p ps=1.56u w=0.44u l=0.13u
X24 x3 gate_bb w3p VDD sg13_lv_pmos ad=0.1518p pd=1.13u as=39.6f ps=0.62u w=0.44u l=0.13u
X25 VDD D db0 VDD sg13_lv_pmos ad=0.1375p pd=1.065u as=0.2244p ps=1.9u w=0.44u l=0.13u
X26 VSS D db0 VSS sg13_lv_nmos ad=93.75f pd=0.925u as=0.153p ps=1.62u w=0.3u l=0.13u
X27 db2 D VDD VDD sg13_lv_pmos ad=0.198p pd=1.78u as=0.1617p ps=1.175u w=0.44u l=0.13u
X28 db2 D VSS VSS sg13_lv_nmos ad=0.135p pd=1.5u as=0.11025p ps=1.035u w=0.3u l=0.13u
X29 cp x0 VDD VDD sg13_lv_pmos ad=39.6f pd=0.62u as=0.1749p ps=1.235u w=0.44u l=0.13u
X30 qb x2 cp VDD sg13_lv_pmos ad=0.2838p pd=2.17u as=39.6f ps=0.62u w=0.44u l=0.13u
X31 qb x2 cn VSS sg13_lv_nmos ad=0.1935p pd=1.89u as=27f ps=0.48u w=0.3u l=0.13u
X32 cn x0 VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.11925p ps=1.095u w=0.3u l=0.13u
X33 Q qb VDD VDD sg13_lv_pmos ad=0.187p pd=1.73u as=0.1562p ps=1.15u
+ w=0.44u l=0.13u
X34 VSS qb Q VSS sg13_lv_nmos ad=0.1065p pd=1.01u as=0.1275p ps=1.45u
+ w=0.3u l=0.13u
Cw0 D GATE_A 1.13252e-15
Cw1 x0 VSS 2.1e-15
Cw2 x2 w2n 3.4e-17
Cw3 Q VSS 4.1e-16
.ends
