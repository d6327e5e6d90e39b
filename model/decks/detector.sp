model_detector: amplifier output and ENV - REF for a carrier burst, high range, receiver on transistors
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

* one receiver a deck, so that the amplitudes run side by side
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
x@INDEX@ vdda field receiver amplitude=@AMPLITUDE@

.tran 0.2u 0.9m 0 0.2u
.control
save v(field) v(x@INDEX@.inp) v(x@INDEX@.inn) v(x@INDEX@.xrx.outp) v(x@INDEX@.xrx.outn) v(x@INDEX@.xrx.env) v(x@INDEX@.xrx.ref)
run
set wr_singlescale
set wr_vecnames
wrdata detector_@INDEX@.txt v(field) v(x@INDEX@.inp) v(x@INDEX@.inn) v(x@INDEX@.xrx.outp) v(x@INDEX@.xrx.outn) v(x@INDEX@.xrx.env) v(x@INDEX@.xrx.ref)
.endc
.end
