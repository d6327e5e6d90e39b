range_toggle: RANGE toggled high-low-high while idle and once more just before a 3 mV word, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=3m q=20 chip=250u period=62.5u reset=20u
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* range low from 0.25 ms to 0.75 ms with no carrier, then low again from 1.55 ms to 1.75 ms
* the post script in signoff/wake.toml counts DATA edges from 0.15 ms to the first carrier at 2.55 ms
* the word starts 0.3 ms after the last return to high range, 50 us after a clock 0 edge
* the run ends as chain.spice does, 1.25 ms after the last carrier
.param first_low=0.25m first_high=0.75m second_low=1.55m second_high=1.75m
.param start={second_high+0.3m} carrier={start+2*chip} stop={start+19*chip} maxstep=0.2u

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 pwl(0 {vdd} {first_low} {vdd} {first_low+1u} 0 {first_high} 0 {first_high+1u} {vdd}
+ {second_low} {vdd} {second_low+1u} 0 {second_high} 0 {second_high+1u} {vdd})
RRANGE range_source range 1k
CRANGE range 0 50f

* coil and field
xcoil inp inn vcm env coil emf={peak/q}
xfield env word_field start={start} chip={chip}

.include $ROOT/benches/chain_rx.spice

.csparam vddd={vddd} first_low={first_low} carrier={carrier}

.options klu
.tran 0.2u {stop} 0 {maxstep}
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3) v(xrx.env) v(xrx.ref)
run
let half = vddd / 2
let idle_from = first_low - 0.1m
let idle_to = carrier

* DATA edges in the same window are counted by the post script, from chain.txt
let high = v(data) gt half
meas tran idle_high integ high from=$&idle_from to=$&idle_to
let data_high_idle_us = idle_high * 1e6

* detector step from the range changes, against its level before them
let step = v(xrx.env) - v(xrx.ref)
meas tran rest_step avg step from=$&idle_from to=$&first_low
meas tran idle_step_max max step from=$&idle_from to=$&idle_to
meas tran idle_step_min min step from=$&idle_from to=$&idle_to
let env_ref_rest_mv = rest_step * 1000
let env_ref_idle_max_mv = idle_step_max * 1000
let env_ref_idle_min_mv = idle_step_min * 1000
print data_high_idle_us env_ref_rest_mv env_ref_idle_max_mv env_ref_idle_min_mv

set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
.end
