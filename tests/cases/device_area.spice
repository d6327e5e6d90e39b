* device area case: two blocks with known totals
.subckt first VDD VSS A B
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 m=4 $ 24 um2
XM2 A A VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=1 nf=2 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 $ 8 um2, nf splits W and does not multiply
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=5 mf=2 $ 100 um2
CW1 A VSS 3f
.ends first

.subckt second A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 35 um2
XR2 A B VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=10 m=3 $ 20.7 um2
XC2 A B sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 400 um2
.ends second
