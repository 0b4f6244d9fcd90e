* a node whose critical charge is known: 200 fF on N that a regenerative source drives to the rail on its side
* of VDD/2, switched on 4 ns after a strike at 1 ns, when the strike has delivered all but 0.2 % of its charge
.subckt capacitor_latch OUT VDD VSS
C1 N VSS 200f
* 100 Mohm keeps the operating point defined and moves N by under 0.03 fC before the source switches on
R1 N VDD 100meg
X1 N OUT VSS regenerator
.ends capacitor_latch

.subckt regenerator N OUT VSS
B1 VSS N I = 0.5*(1+tanh((time-5n)/50p)) * 1m * (0.6*(1+tanh(100*(V(N)-0.6))) - V(N))
E1 OUT VSS N VSS 1
.ends regenerator
