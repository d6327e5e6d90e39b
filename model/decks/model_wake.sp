model_wake: words through the coil into the receiver model, input noise from a seeded source, one correlator
.param vdd=@VDD@ vddd=@VDDD@
.param q=20 peak=@PEAK@ period=62.5u reset=20u
.include @ROOT@/benches/stimulus.spice
@CORRELATOR@
.include @ROOT@/model/wake_rx_model.spice
@CARDS@

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VRANGE range 0 {vdd}

* field of every word in the run, through the coil
VFIELD field 0 pwl(@FIELD@)
xcoil inp inn 0 field coil emf={peak/q}

* input-referred noise of the amplifier, in series with INP, held for @STEP@ s a value
VNOISE inp_model inp dc 0 trrandom(2 @STEP@ 0 @SIGMA@ 0)

xrx vdda 0 inp_model inn range data wake_rx_model
CDATA data 0 5f

* one correlator; the word starts walk through the clock phases
VRST rst_source 0 pwl(0 0 {reset} 0 {reset+100n} {vddd})
RRST rst_source rst_n 1k
CRST rst_n 0 50f
xclock clk vddd 0 clock delay=0 period={period}
xcorrelator vddd 0 clk rst_n data wake correlator_dcosim

.options interp seed=@SEED@
.tran @OUTPUT_STEP@ @STOP@ 0 @STEP@
.control
save v(data) v(wake)
run
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt v(data) v(wake)
.endc
.end
