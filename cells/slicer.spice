* bourn-wake slicer
.subckt slicer VDDA VSS ENV REF ISLC IDLT SLICE DATA

* reference masters
XMPM ISLC ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four 5 nA units, long for matching
XMPD IDLT IDLT VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 2.5 nA a unit in both ranges

* nmos bias line
XMPN NG ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XMNN NG NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, 5 nA

* pair tails
XMT1 S1 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 nA, its mismatch enters only as R times the current error
XMT2 S2 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* threshold step
* a copy of IDLT is injected at the ENV side and half of it crosses RD to the REF side, so the pair
* balances with ENV exactly IDLT*RD/2 above the average, whatever the pair current
XMI1 S1 IDLT VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ repeated for independent draws against the master
XMI2 S1 IDLT VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 S1 IDLT VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 S1 IDLT VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=802 $ 0p35 variant, 800 kOhm, the narrowest for the length

* input pair, each well tied to its own source
XM1A D1 ENV S1 S1 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 144 um2 a side for 0.7 mV sigma
XM1B D1 ENV S1 S1 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1C D1 ENV S1 S1 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1D D1 ENV S1 S1 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2A D2 AVG S2 S2 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2B D2 AVG S2 S2 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2C D2 AVG S2 S2 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2D D2 AVG S2 S2 sky130_fd_pr__pfet_01v8 L=6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 96 um2 a side, weak inversion
XM3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp on D2
* D2 would otherwise rise to the pair sources while ENV is above the threshold, and take about
* 100 us to return when the carrier stops
XMC D2 D2 D1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off at balance, where D2 equals D1

* second stage
XM5 O2 D2 VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on D2 for speed, its offset divides by the first-stage gain
XM6 O2 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA

* current-limited output
XMO1 OP ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA pull-up limit
XMO2 SLICE O2 OP VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, the 5 nA limits set the edges
XMO3 SLICE O2 ON VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO4 ON NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA pull-down limit

* gate of the averaging resistors
* MF and MD copy REF to Q at equal currents, so the replica's source sits at the level of the resistors
XMPP P ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 nA, 5 nA each in MF and MD
XMF VSS REF P P sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower from REF, as MD so that the two VSG cancel
XMD Q Q P P sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ Q NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 nA, MD and the replica
XMPR VG ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA
XMR VG VG Q VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=104 $ 104 resistor units in parallel

* averaging ladder
* AVG = REF + k avg(ENV - REF) with k = 1/4, from 3 units above and 1 below (538 MOhm each), and a
* time constant of 5 pF on 403 MOhm, about 2 ms. Few, narrow units are used because the junction
* leakage of the ladder nodes pulls AVG below REF (0.4 mV at tt, 0.6 mV at ff, 70 C).
XRA1 ENV VG RA1 VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA2 RA1 VG RA2 VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3 RA2 VG AVG VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB1 AVG VG REF VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA AVG REF sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, bottom plate on REF

* peak hold
* the peak comparator lets 10 nA onto PEAK while ENV lies above it. A 0.2 nA sink and a diode
* release it at about 0.07 mV/us near the ENV level, so PEAK keeps a chip's level through its
* tail, and far faster 100 mV up, so a strong burst leaves the slicer blind for under 1 ms
XMKT SK ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA
XMKA KA ENV SK SK sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, PEAK within 3 mV sigma of ENV
XMKB KB PEAK SK SK sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKC KA KA VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long for matching
XMKD KB KA VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ KB rises to charge
XMCS CS ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 10 nA charge limit
XMCH CS KB PEAK VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off with KB low
XMPS NR ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ 25 to 1 for a 0.2 nA sink, one shared draw is enough here
XMRL PEAK NR VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2 nA release
XMDP PEAK PEAK VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.1 nA at the high-range ENV level, e-fold every 35 to 43 mV above it
XCH PEAK VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 $ 4 pF, charged at 2.5 mV/us

* tail cut
* SLICE is held low while ENV lies more than about 15 mV below PEAK, from four units against three
XMBT SB ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ 20 nA, fast enough to cut a 300 mV tail
XMBA1 DB ENV SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ repeated units, the ratio sets the step
XMBA2 DB ENV SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBA3 DB ENV SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBB1 PB PEAK SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBB2 PB PEAK SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBB3 PB PEAK SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBB4 PB PEAK SB SB sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC PB PB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, as in the peak comparator
XMBD DB PB VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DB rises once ENV falls the step below PEAK
XMK SLICE DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the 5 nA pull-up of the output

* bias-good hold
* A quarter of an ISLC unit charges READY, and HOLD falls when READY comes within 0.6 to 0.8 V of
* VDDA, 0.9 to 1.2 ms after the bias comes up. While READY is low, XMHP drives HOLD high, SLICE is
* pulled low and AVG is tied to REF. This gives the detector gates time to return to VB after the
* supply ramp or a loss of IREF has pumped them.
XMRT1 READY ISLC RT1 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units in series, 1.25 nA
XMRT2 RT1 ISLC RT2 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRT3 RT2 ISLC RT3 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRT4 RT3 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCT READY VSS sky130_fd_pr__cap_mim_m3_1 W=27 L=27 $ 1.5 pF, for the hold time above
XMRD1 READY READY RD1 VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four diodes: READY stays under 0.6 V on leakage alone, and comes within 0.1 V of VDDA on 1.25 nA
XMRD2 RD1 RD1 RD2 VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD3 RD2 RD2 RD3 VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD4 RD3 RD3 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP HOLD READY VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short and wide, so it passes 5 nA until READY is 0.6 to 0.8 V from VDDA
XMHN HOLD NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 nA, the most the timer draws while READY passes the trip
XMHD SLICE HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ far stronger than the 5 nA pull-up
XMHA AVG HOLD REF VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, for little charge and leakage on AVG

* bias monitor
* HG holds the gate of an NMOS copy of the live current. XMTD lifts it whenever the live stack gives
* more than the held copy sinks, so the copy follows the bias up within about 0.7 ms. Only leakage
* lets it back, and the only diffusion on HG is an n-diffusion in the substrate, so leakage can only
* lower the held copy. PRESENT falls once the live current drops below 3/4 of the held copy, at any
* rate of fall, and ABSENT then turns XMBR on to empty READY until the bias returns.
XMTP1 TR ISLC TP1 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four ISLC units in series, 1.25 nA
XMTP2 TP1 ISLC TP2 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP3 TP2 ISLC TP3 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP4 TP3 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTH TR HG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ held copy
XMTD TR TR HG VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for little off current, conducts only while TR is a threshold above HG
XCG HG VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, the droop on leakage stays under 2 % a ms
XMBP1 PRESENT ISLC BP1 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three ISLC units in series, 1.67 nA, so the trip is at 3/4
XMBP2 BP1 ISLC BP2 VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP3 BP2 ISLC VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN PRESENT HG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 nA from the held copy
XMBI ABSENT PRESENT VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while PRESENT is near VDDA
XMBS ABSENT NG VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ live unit, so ABSENT stays low while HG follows the bias up
XMBR READY ABSENT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 1.5 pF in a few us

* pin buffer
* SLICE moves at the 5 nA limits, so the first inverter is long for little through-current and a
* light load on SLICE. The second is sized for the pin's 1 pF.
XMU1P SLICE_B SLICE VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, little crowbar current as SLICE slews
XMU1N SLICE_B SLICE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMU1P
XMU2P DATA SLICE_B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, twice the nfet width for even edges into 1 pF
XMU2N DATA SLICE_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum length for the pin edge

* estimated wire loads, removed once drawn
CW1 S1 VSS 3f
CW2 S2 VSS 3f
CW3 D1 VSS 3f
CW4 D2 VSS 3f
CW5 O2 VSS 2f
CW6 OP VSS 1f
CW7 ON VSS 1f
CW8 NG VSS 3f
CW9 SK VSS 2f
CW10 KA VSS 2f
CW11 KB VSS 2f
CW12 CS VSS 1f
CW13 NR VSS 2f
CW14 PEAK VSS 5f
CW15 SB VSS 2f
CW16 PB VSS 2f
CW17 DB VSS 2f
CW18 P VSS 1f
CW19 Q VSS 2f
CW20 VG VSS 3f
CW21 AVG VSS 5f
CW22 REF VSS 31f $ bottom plate of the 5 pF capacitor to substrate
CW23 READY VSS 2f
CW24 RD1 VSS 1f
CW25 RD2 VSS 1f
CW29 RD3 VSS 1f
CW30 RT1 VSS 1f
CW31 RT2 VSS 1f
CW32 RT3 VSS 1f
CW26 HOLD VSS 3f
CW27 SLICE VSS 3f
CW28 SLICE_B VSS 2f
CW33 HG VSS 3f
CW34 TP1 VSS 1f
CW35 TP2 VSS 1f
CW36 TP3 VSS 1f
CW37 ABSENT VSS 2f
CW38 TR VSS 2f
CW39 BP1 VSS 1f
CW40 BP2 VSS 1f
CW41 PRESENT VSS 2f
.ends slicer
