* bourn-wake envelope detector
.subckt envelope_detector VDDA VSS INP INN IDET IRES ENV REF

* coupling capacitors, top plates on the gates
* the kit takes the top plate first, so each metal3 bottom plate and its substrate capacitance sit
* on a stage-2 output, away from the high-impedance gate
XCP GP INP sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 mf=1 $ 0.5 pF, ten times the gate load
XCN GN INN sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 mf=1

* gate level
* IRES runs through the resistor replica and two diodes. The upper diode copies the followers at
* their own density, so ENV and REF sit one lower-diode VGS (about 0.3 V) above VSS.
XMRR IRES IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ eight resistor units, 0.63 nA each
XMB2 VB VB VM VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=2 $ two followers
XMB1 VM VM VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 $ 0.26 to 0.39 V at 5 nA, high enough for the sinks in low range at ff, 70 C

* coupling resistors
* one unit against eight in the replica, 8 UT/IRES (about 54 MOhm). A saturated stage 2 pumps the
* gates up by about 120 mV, and the unit drains that at its saturated current, so the resistance is
* kept low for a recovery within a chip. Lower still, it takes gain off the stage-2 output.
XMRP GP IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 27 us with the coupling capacitor
XMRN GN IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica gate
* GR takes VB through resistors like those of the followers, so it sees the same leakage drop and
* none of the carrier current that the coupling resistors return into VB. It drives two followers,
* so it has the capacitors and resistors of GP and GN together.
XMRG1 GR IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one resistor unit for each replica follower
XMRG2 GR IRES VB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The stage-2 outputs sit one load-diode VSG below VDDA, so a supply step reaches GP and GN through
* their couplings. GR takes the same step straight from VDDA. The outputs lag VDDA by about 0.5 us,
* which ENV and REF cannot follow downward at the 1.25 mV/us slew of their sinks.
XCG1 GR VDDA sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 mf=1 $ as XCP, bottom plate on VDDA
XCG2 GR VDDA sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 mf=1

* max followers
XMFP VDDA GP ENV VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 14 um2 for 0.9 mV sigma of ENV - REF
XMFN VDDA GN ENV VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* replica followers
XMGP VDDA GR REF VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ identical to the followers, so REF is ENV with no carrier
XMGN VDDA GR REF VSS sky130_fd_pr__nfet_01v8 L=4 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* sinks, one to one from IDET
XMSM IDET IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 for 0.4 mV sigma of ENV - REF
XMSE ENV IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSR REF IDET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* discharge diodes
* each idles near 0.8 nA at the level of ENV and REF and rises e-fold every n UT above it, so a
* saturated carrier leaves ENV about 150 mV up rather than 240 mV, and it drains faster
XMDE ENV ENV VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ a sixth of IRES at idle, matched on REF
XMDR REF REF VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold capacitors
XCE ENV VSS sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8 mf=1 $ 4 pF, 20 us at 5 nA
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 w=44.8 l=44.8 mf=1

* estimated wire loads, removed once drawn
CWIP INP VSS 3f $ bottom plate of XCP to substrate
CWIN INN VSS 3f
CWGP GP VSS 3f
CWGN GN VSS 3f
CWGR GR VSS 6f
CWVB VB VSS 3f
CWIR IRES VSS 3f
CWVM VM VSS 1f
CWID IDET VSS 2f
.ends envelope_detector
