* fill slice: rails, guard bars and NWell, no devices
.subckt ogslice_fill_4 VDD VSS
.ends ogslice_fill_4
