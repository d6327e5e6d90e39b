* extracted netlist with known capacitances: OUT 13 fF, B 6.5 fF, A 3.5 fF
.subckt amp A B OUT VSS
X0 OUT A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=1
C0 OUT VSS 1e-14
C1 OUT B
+ 2.5e-15
Cw2 a out 0.5f
C3 B VSS 1e-15
C4 a b 3f
.ends
