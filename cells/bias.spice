* bourn-wake bias distribution
.subckt bias VDDA VSS IREF RANGE VCM IAMP IDET IRES ISLC IDLT

* nmos master, self-cascode, 20 nA from IREF
* unit of 5 nA: a 0.5/8 bottom in triode under a 2/2 top in saturation, density ratio 16, so the
* bottom drain sits about UT ln 17 (75 mV) up and an output complies down to about 0.2 V.
* ratios are set by m because narrow devices do not scale with W in this kit
XMN0T IREF IREF NS0 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ four units
XMN0B NS0 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4

* nmos outputs
XMN1T PG IREF NS1 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ pmos master feed, 10 nA
XMN1B NS1 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMN2T ISLC IREF NS2 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 $ slicer reference, 20 nA
XMN2B NS2 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMN3T IDLT IREF NS3 VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ slicer delta, 10 nA in both ranges
XMN3B NS3 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* pmos master, self-cascode, 10 nA
* unit of 5 nA: 1/8 bottom under a 4/2 top, density ratio 16 as in the nmos unit
XMP0T PG PG PS0 VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units
XMP0B PS0 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* pmos outputs
XMP1T IAMP PG PS1 VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ amplifier reference, 20 nA
XMP1B PS1 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMP2T IDET PG PS2 VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector sink, 5 nA in both ranges
XMP2B PS2 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3S IDET RANGE PD3 VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-range switch
XMP3T PD3 PG PS3 VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9 $ 45 nA more in low range
XMP3B PS3 PG PE3 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9
XMP3E PE3 RANGE VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source switch, the stack draws nothing in high range
* IRES is one long device with the unit's weak-inversion W/L (the bottom's 1/8 less the top's
* share, 17/16 of 8 um). Its output sits under three stacked nfet VGS in the detector, and at
* ss, 0 C, 1.62 V that leaves too little for a self-cascode's triode drop as well.
XMP4 IRES PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector resistor replicas, 5 nA within 2 %
XMP5T VCM PG PS5 VDDA sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ common-mode generator, 10 nA
XMP5B PS5 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* common mode for the coil centre tap
* VCM is the stage-1 pair VGS, body effect included, above a copy of the amplifier's tail-unit gate
* level. The stage-1 tail node then sits one cascode VGS above the tail units, and that level
* tracks the units and the pair over process and temperature, where a plain diode would fall hot.
XMV1 VCM VCM VM1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stage-1 pair density, 4 nA/um as 40 nA on W = 10
XMV2A VM1 VM1 VM2 VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail-unit density, 5 nA on 0.5/40
XMV2B VM2 VM1 VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, the models end at L = 20

* common-mode damping of the coil
* Without bias nothing damps the resonance of the coil's inductance with the input capacitance in
* common mode (near 40 MHz, 10 MOhm peak at VCM). The series RC holds that peak near R with no DC
* current, and the solver no longer takes nanosecond steps while IREF is absent.
XRV VCM VD VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, about the resonance's sqrt(L/C)
XCV VD VSS sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 mf=1 $ 0.5 pF, a short at 40 MHz and 2.5 MOhm at 125 kHz

* estimated wire loads, removed once drawn
CW2 PG VSS 5f
CW3 NS0 VSS 1f
CW4 PS0 VSS 1f
CW5 VM1 VSS 1f
CW6 PD3 VSS 1f
CW8 PE3 VSS 1f
CW7 VM2 VSS 1f
CW9 VD VSS 2f
.ends bias
