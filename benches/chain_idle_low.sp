chain_idle_low: analog supply current with no carrier, low range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice

VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 0
RRANGE range_source range 1k
CRANGE range 0 50f
xrx vdda 0 inp inn vcm iref range data slice wake_rx
xcoil inp inn vcm env coil emf=0
VENV env 0 0
CDATA data 0 1p
CSLICE slice 0 5f

* the average is taken from a transient after settling, since a failed operating point
* would fall back to a transient one without saying so
.tran 1u 3m 0 2u
.control
save i(VDDA) v(data)
run
meas tran current_avg avg i(VDDA) from=2m to=3m
meas tran data_max max v(data) from=2m to=3m
let current_ua = -current_avg * 1e6
let data_max_v = data_max
print current_ua data_max_v
.endc
.end
