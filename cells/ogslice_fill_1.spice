* fill slice: rails, guard bars and NWell, no devices
.subckt ogslice_fill_1 VDD VSS
.ends ogslice_fill_1
