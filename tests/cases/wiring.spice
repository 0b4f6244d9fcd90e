* capacitors of a made-up extraction: A sees 1 fF to ground and 2.5 fF to B, B sees 3 fF more to ground
.subckt wiring A B
C1 A 0 1f
C2 A B 2.5e-15
C3 b 0 0.003p
C4 A A 9f
R1 B 0 1k
.ends wiring
