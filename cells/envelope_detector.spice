* bourn-wake envelope detector
.subckt envelope_detector VDDA VSS INP INN IDET IRES ENV REF

* coupling capacitors, bottom plates on the gates
XCP GP INP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1 $ 1 pF, 20 times the gate load
XCN GN INN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mf=1

* gate level
* IRES runs through the resistor replica and two diodes. The upper diode copies the followers at
* their own density, so ENV and REF sit one lower-diode VGS (about 0.3 V) above VSS.
XMRR IRES IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ eight resistor units, 0.63 nA each
XMB2 VB VB VM VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2 $ two followers
XMB1 VM VM VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ 0.30 V at 5 nA

* coupling resistors
* five units in series against eight in the replica, 40 UT/IRES, which simulates at about 270 MOhm
XMRP1 GP IRES RP1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP2 RP1 IRES RP2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP3 RP2 IRES RP3 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP4 RP3 IRES RP4 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP5 RP4 IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN1 GN IRES RN1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2 RN1 IRES RN2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN3 RN2 IRES RN3 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN4 RN3 IRES RN4 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN5 RN4 IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica gate resistor
* The replica gates take VB through a resistor like those of the followers. They then see the same
* leakage drop (about 1 mV at tt) and none of the carrier current that the coupling resistors return
* into VB. Tied straight to VB, REF sat 0.8 mV high at idle and rose another 0.7 mV under a carrier.
XMRG1 GR IRES RG1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRG2 RG1 IRES RG2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRG3 RG2 IRES RG3 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRG4 RG3 IRES RG4 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRG5 RG4 IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* max followers
XMFP VDDA GP ENV VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 14 um2 for 0.9 mV sigma of ENV - REF
XMFN VDDA GN ENV VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* replica followers
XMGP VDDA GR REF VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMGN VDDA GR REF VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* sinks, one to one from IDET
XMSM IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 for 0.4 mV sigma of ENV - REF
XMSE ENV IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSR REF IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold capacitors
XCE ENV VSS sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8 mf=1 $ 4 pF, 20 us at 5 nA
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8 mf=1

* estimated wire loads, removed once drawn
CWGP GP VSS 6f
CWGN GN VSS 6f
CWRP1 RP1 VSS 1f
CWRP2 RP2 VSS 1f
CWRP3 RP3 VSS 1f
CWRP4 RP4 VSS 1f
CWRN1 RN1 VSS 1f
CWRN2 RN2 VSS 1f
CWRN3 RN3 VSS 1f
CWRN4 RN4 VSS 1f
CWRG1 RG1 VSS 1f
CWRG2 RG2 VSS 1f
CWRG3 RG3 VSS 1f
CWRG4 RG4 VSS 1f
CWGR GR VSS 2f
CWVB VB VSS 3f
CWIR IRES VSS 3f
CWVM VM VSS 1f
CWID IDET VSS 2f
.ends envelope_detector
