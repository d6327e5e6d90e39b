model_detector: amplifier output and ENV - REF for carrier bursts at six amplitudes, high range, receiver on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/wake_rx.spice

* differential carrier at the terminals behind the coil's winding resistance, centre on VCM
* no tank here, so the burst edges reach the amplifier in 1 us and not through the coil's ring-up
.subckt drive INP INN CT ENV amplitude=1m frequency=125k resistance=283
R1 INP E1 {resistance/2}
B1 E1 CT v={amplitude/2*v(ENV)*sin(2*3.141592654*frequency*time)}
B2 CT E2 v={amplitude/2*v(ENV)*sin(2*3.141592654*frequency*time)}
R2 E2 INN {resistance/2}
.ends drive

* one receiver an amplitude
.subckt receiver VDDA ENV amplitude=1m
IREF VDDA IREF 20n
VRANGE RANGE_SOURCE 0 {vdd}
RRANGE RANGE_SOURCE RANGE 1k
CRANGE RANGE 0 50f
xrx VDDA 0 INP INN VCM IREF RANGE DATA SLICE wake_rx
xdrive INP INN VCM ENV drive amplitude={amplitude}
CDATA DATA 0 1p
CSLICE SLICE 0 5f
.ends receiver

VDDA vdda 0 {vdd}
VFIELD field 0 pwl(0 0 0.4m 0 0.401m 1 0.7m 1 0.701m 0)
x1 vdda field receiver amplitude=0.5m
x2 vdda field receiver amplitude=1m
x3 vdda field receiver amplitude=2m
x4 vdda field receiver amplitude=3m
x5 vdda field receiver amplitude=4m
x6 vdda field receiver amplitude=6m

.tran 0.2u 0.9m 0 0.2u
.control
save v(field) v(x1.inp) v(x1.inn) v(x1.xrx.outp) v(x1.xrx.outn) v(x1.xrx.env) v(x1.xrx.ref)
+ v(x2.inp) v(x2.inn) v(x2.xrx.outp) v(x2.xrx.outn) v(x2.xrx.env) v(x2.xrx.ref)
+ v(x3.inp) v(x3.inn) v(x3.xrx.outp) v(x3.xrx.outn) v(x3.xrx.env) v(x3.xrx.ref)
+ v(x4.inp) v(x4.inn) v(x4.xrx.outp) v(x4.xrx.outn) v(x4.xrx.env) v(x4.xrx.ref)
+ v(x5.inp) v(x5.inn) v(x5.xrx.outp) v(x5.xrx.outn) v(x5.xrx.env) v(x5.xrx.ref)
+ v(x6.inp) v(x6.inn) v(x6.xrx.outp) v(x6.xrx.outn) v(x6.xrx.env) v(x6.xrx.ref)
run
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(field) v(x1.inp) v(x1.inn) v(x1.xrx.outp) v(x1.xrx.outn) v(x1.xrx.env) v(x1.xrx.ref)
+ v(x2.inp) v(x2.inn) v(x2.xrx.outp) v(x2.xrx.outn) v(x2.xrx.env) v(x2.xrx.ref)
+ v(x3.inp) v(x3.inn) v(x3.xrx.outp) v(x3.xrx.outn) v(x3.xrx.env) v(x3.xrx.ref)
+ v(x4.inp) v(x4.inn) v(x4.xrx.outp) v(x4.xrx.outn) v(x4.xrx.env) v(x4.xrx.ref)
+ v(x5.inp) v(x5.inn) v(x5.xrx.outp) v(x5.xrx.outn) v(x5.xrx.env) v(x5.xrx.ref)
+ v(x6.inp) v(x6.inn) v(x6.xrx.outp) v(x6.xrx.outn) v(x6.xrx.env) v(x6.xrx.ref)
.endc
.end
