* whole chain under a word: receiver, coil, field and four correlators
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the word starts on a clock edge, so clock 0 samples just after every chip edge
* offset moves the word against all four clocks for the phase sweep
.param offset=0 chip=250u period=62.5u q=20 start={1m+offset} reset=20u

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 {range_level}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil and field
xcoil inp inn vcm env coil emf={peak/q}
xfield env word_field start={start} chip={chip}

.include $ROOT/benches/chain_rx.spice

.tran 0.2u 6m 0 0.2u
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3) v(inp) v(inn)
run
let input = v(inp) - v(inn)
meas tran input_peak max input from=1.7m to=2m
let input_peak_mv = input_peak * 1000
print input_peak_mv
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
