* chain from settled supplies and bias, with IREF given by the deck, then the 3 mV word in high range.
* The deck gives IREF, the word start and the stop time.
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

.param peak=3m q=20 chip=250u period=62.5u reset=20u

* supplies and range
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil and field
xcoil inp inn vcm env coil emf={peak/q}
xfield env word_field start={start} chip={chip}

.include $ROOT/benches/chain_rx.spice

* The step is set by the truncation error, which the XSPICE devices hold at trtol = 1, so the
* stretches with no carrier take 2 us steps and the carrier about 0.3 us (doc/failures.rst). A
* minimum breakpoint spacing of 0.5 us keeps the word's 1 us edges apart.
.options minbreak=0.5u klu
.tran 2u {stop} 0 2u
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
run
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
