* whole chain under a word: receiver, coil, field and four correlators
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the word starts on a clock edge, so clock 0 samples just after every chip edge
* offset moves the word against all four clocks for the phase sweep
* the operating point is the idle state, so the word needs no settling time before it
.param offset=0 chip=250u period=62.5u q=20 start={offset} reset=20u maxstep=0.2u

* A match needs one of the two newest chip samples of the history high (the word ends 1100), so
* no wake can come 15 clock periods after SLICE falls for good. The run ends 1.25 ms after the
* last carrier, and the post script checks that DATA stays low for the last 1 ms of it.
.param stop={start+19*chip}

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

* input and detector step late in the first burst
.csparam burst_from={start+2*chip+200u} burst_to={start+4*chip}

.options klu
.tran 0.2u {stop} 0 {maxstep}
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3) v(inp) v(inn) v(xrx.env) v(xrx.ref)
run
let input = v(inp) - v(inn)
let step = v(xrx.env) - v(xrx.ref)
meas tran input_peak max input from=$&burst_from to=$&burst_to
meas tran step_peak max step from=$&burst_from to=$&burst_to
let input_peak_mv = input_peak * 1000
let env_ref_mv = step_peak * 1000
print input_peak_mv env_ref_mv
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
