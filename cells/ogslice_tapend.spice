* tap and row end: closes the guard rings and carries the supply stacks, no devices
.subckt ogslice_tapend VDD VSS
.ends ogslice_tapend
