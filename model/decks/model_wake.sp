model_wake: words at baseband through the coil into the receiver model, input noise from seeded sources, one correlator
.param vdd=@VDD@ vddd=@VDDD@
.param q=20 peak=@PEAK@ frequency=125k period=62.5u reset=20u
.include @ROOT@/benches/stimulus.spice
@CORRELATOR@
.include @ROOT@/model/wake_rx_model.spice
@CARDS@

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VRANGE range 0 {vdd}

* the carrier amplitude of the coil, tuned to the carrier, follows the field through one pole of 2 q / (2 pi f)
VFIELD field 0 pwl(@FIELD@)
BCOIL coil_drive 0 v={peak*v(field)}
RCOIL coil_drive coil 10k
CCOIL coil 0 {2*q/(2*3.141592654*frequency)/10k}

* input-referred noise of the amplifier in phase and in quadrature, held for @STEP@ s a value
* trrandom, not trnoise, because only trrandom repeats with the seed
VNOISEI ini coil trrandom(2 @STEP@ 0 @SIGMA@ 0)
VNOISEQ inq 0 trrandom(2 @STEP@ 0 @SIGMA@ 0)

xrx vdda 0 ini inq range data wake_rx_envelope
CDATA data 0 5f

* one correlator; the word starts walk through the clock phases
VRST rst_source 0 pwl(0 0 {reset} 0 {reset+100n} {vddd})
RRST rst_source rst_n 1k
CRST rst_n 0 50f
xclock clk vddd 0 clock delay=0 period={period}
xcorrelator vddd 0 clk rst_n data wake correlator_dcosim

* breakpoints closer than minbreak are merged; the default, 1e-10 of the largest step, is below one
* rounding step of the time late in a long deck (see doc/failures.rst)
.options interp seed=@SEED@ minbreak=@MIN_BREAK@
.tran @OUTPUT_STEP@ @STOP@ 0 @STEP@
.control
save v(data) v(wake)
run
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt v(data) v(wake)
.endc
.end
