* whole chain under a word: receiver, coil, field and four correlators
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the word starts on a clock edge, so clock 0 samples just after every chip edge
* offset moves the word against all four clocks for the phase sweep
.param offset=0 chip=250u period=62.5u q=20 start={1m+offset}

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 {range_level}
RRANGE range_source range 1k
CRANGE range 0 50f

* receiver, coil and field
xrx vdda 0 inp inn vcm iref range data wake_rx
xcoil inp inn vcm env coil emf={peak/q}
xfield env word_field start={start} chip={chip}
CDATA data 0 5f

* four correlators a quarter clock apart cover every sampling phase
VRST rst_source 0 pwl(0 0 20u 0 20.1u {vddd})
RRST rst_source rst_n 1k
CRST rst_n 0 50f
xclock0 clk0 vddd 0 clock delay=0 period={period}
xclock1 clk1 vddd 0 clock delay={period/4} period={period}
xclock2 clk2 vddd 0 clock delay={period/2} period={period}
xclock3 clk3 vddd 0 clock delay={3*period/4} period={period}
xcorr0 vddd 0 clk0 rst_n data wake0 correlator_dcosim
xcorr1 vddd 0 clk1 rst_n data wake1 correlator_dcosim_1
xcorr2 vddd 0 clk2 rst_n data wake2 correlator_dcosim_2
xcorr3 vddd 0 clk3 rst_n data wake3 correlator_dcosim_3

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
