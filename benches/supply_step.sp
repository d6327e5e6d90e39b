supply_step: VDDA steps of 50 mV each way with 1 us edges while idle, high range, no carrier, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param q=20 period=62.5u reset=20u
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the first step goes toward mid-range and the second returns, so VDDA stays within 1.62 to 1.98 V
* the post script in signoff/wake.toml counts DATA edges from 0.15 ms to the end
.param step={vdd > 1.9 ? -50m : 50m} first=0.25m second=1.25m stop=2.25m maxstep=0.5u

* supplies and references, VDDD unchanged
VDDA vdda 0 pwl(0 {vdd} {first} {vdd} {first+1u} {vdd+step} {second} {vdd+step} {second+1u} {vdd})
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil with no field
xcoil inp inn vcm env coil emf=0
VENV env 0 0

.include $ROOT/benches/chain_rx.spice

.options klu
.tran 0.5u {stop} 0 {maxstep}
.control
save v(data) v(wake0) v(wake1) v(wake2) v(wake3)
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
.end
