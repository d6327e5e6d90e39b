* bourn-wake current-bleeding gain stage
.subckt amp_stage VDDA VSS INP INN TAIL CLAMP OUTP OUTN pair_w=10

* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W={pair_w} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58} $ deep weak inversion for gm/ID
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W={pair_w} nf=1 ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}

* diode loads
XM3 OUTP OUTP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short and wide, deep weak inversion at 5 nA
XM4 OUTN OUTN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* swing clamps
* at the common mode each carries about 1 % of the diode current, and it takes the whole bleed
* current about 0.3 V above it, where an unclamped output would rise to VDDA
XM5 VSS CLAMP OUTP VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it loads the output little
XM6 VSS CLAMP OUTN VDDA sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, removed once drawn
CWOP OUTP VSS 3f
CWON OUTN VSS 3f
CWT TAIL VSS 2f
.ends amp_stage
