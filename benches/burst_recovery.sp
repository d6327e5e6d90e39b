burst_recovery: 300 mV burst of 1 ms, then a 3 mV word 0.5 ms after it, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=3m burst_peak=300m q=20 chip=250u period=62.5u reset=20u
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the word starts 0.5 ms after the burst ends, on a clock edge
* the post script in signoff/wake.toml takes the DATA tail from the burst's end to the first carrier
* the run ends as chain.spice does, 1.25 ms after the last carrier
.param burst_start=0.25m burst_end=1.25m
.param start={burst_end+0.5m} carrier={start+2*chip} stop={start+19*chip} maxstep=0.2u

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil and field
* env holds the word alone, so that the wake measurement sees only the word's bursts
xcoil inp inn vcm field coil emf={peak/q}
xfield env word_field start={start} chip={chip}
VBURST burst 0 pwl(0 0 {burst_start} 0 {burst_start+1u} 1 {burst_end} 1 {burst_end+1u} 0)
BFIELD field 0 v=v(env)+{burst_peak/peak}*v(burst)

.include $ROOT/benches/chain_rx.spice

.options klu
.tran 0.2u {stop} 0 {maxstep}
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
.end
