det_env: ENV - REF under the stage-2 waveform at 3 mV peak, high range, steady carrier
.param vdd=1.8
.param peak=3m q=20 start=0.5m stop=2m

.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* receiver and coil, the carrier held on from start
xrx vdda 0 inp inn vcm iref range data slice wake_rx
xcoil inp inn vcm field coil emf={peak/q}
VFIELD field 0 pwl(0 0 {start} 0 {start+1u} 1)
CDATA data 0 1p
CSLICE slice 0 5f

.tran 0.2u {stop} 0 0.2u
.control
save v(xrx.env) v(xrx.ref) v(inp) v(inn)
run
let step = v(xrx.env) - v(xrx.ref)
let input = v(inp) - v(inn)
meas tran idle_step avg step from=0.4m to=0.5m
meas tran carrier_step avg step from=1.9m to=2m
meas tran env_level avg v(xrx.env) from=1.9m to=2m
meas tran ref_level avg v(xrx.ref) from=1.9m to=2m
meas tran input_peak max input from=1.9m to=2m

let env_ref_mv = carrier_step * 1000
let idle_env_ref_mv = idle_step * 1000
let env_v = env_level
let ref_v = ref_level
let input_peak_mv = input_peak * 1000
print env_ref_mv idle_env_ref_mv env_v ref_v input_peak_mv
.endc
.end
