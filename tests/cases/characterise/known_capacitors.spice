* two input pins with known capacitors to VSS, and an output that a resistor holds low
.subckt known_capacitors A B Q VDD VSS
ca A VSS 10f
cb B VSS 20f
rq Q VSS 10k
.ends
