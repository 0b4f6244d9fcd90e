* schematic of ogslice_tapend for the kit-tap check, written directly, not generated from the layout
* The devices use the kit's R form with area A and perimeter P, since the deck reads the "X... / ptap1" form as an empty schematic.
* The ntap1 well node is a net of its own and not VDD, because the deck extracts the NWell as the second terminal of the ntap1 device.
.SUBCKT ogslice_tapend VDD VSS
* p+ ring of row 0, 1.44 x 1.73 um
Rptap0 VSS sub! ptap1 A=2.4912p P=6.34u
* p+ ring of row 1, 1.44 x 1.73 um
Rptap1 VSS sub! ptap1 A=2.4912p P=6.34u
* shared n+ region, 1.44 x 3.44 um
Rntap VDD well ntap1 A=4.9536p P=9.76u
.ENDS ogslice_tapend
