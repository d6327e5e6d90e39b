* chain from power-up: VDDA, VDDD and RANGE ramp from 0 V with a 100 us edge, and the 3 mV word follows
* in high range. The deck gives IREF, the word start and the stop time.
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the correlators leave reset once the supplies are up, and the word starts on a clock edge
.param peak=3m q=20 chip=250u period=62.5u ramp=100u reset={ramp+20u}

* supplies and range
VDDA vdda 0 pwl(0 0 {ramp} {vdd})
VDDD vddd 0 pwl(0 0 {ramp} {vddd})
VRANGE range_source 0 pwl(0 0 {ramp} {vdd})
RRANGE range_source range 1k
CRANGE range 0 50f

* coil and field
xcoil inp inn vcm env coil emf={peak/q}
xfield env word_field start={start} chip={chip}

.include $ROOT/benches/chain_rx.spice

* The step is set by the truncation error, which the XSPICE devices hold at trtol = 1, so the
* stretches with no carrier take 2 us steps and the carrier about 0.3 us (doc/failures.rst). A
* minimum breakpoint spacing of 0.5 us keeps the word's 1 us edges apart.
* With the supplies near 0 V and no bias, the extracted amplifier's coupled nodes move a few uV
* between Newton iterations, so with the default vntol of 1 uV the first microsecond of the ramp
* took steps of 0.2 ns at about 24 iterations each. vntol is 10 uV here (doc/failures.rst).
.options minbreak=0.5u vntol=10u
.tran 2u {stop} 0 2u
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
