* fill slice: rails, guard bars and NWell, no devices
.subckt ogslice_fill_2 VDD VSS
.ends ogslice_fill_2
