det_slicer_offset: ENV - REF at idle and at the slicer trip, detector and slicer together, high range
.param vdd=1.8
* the post script in signoff/wake.toml takes the same idle and ramp windows
.param idle_from=0.5m ramp_start=1m ramp_end=3m stop=3.1m push=5n
.include $ROOT/cells/bias.spice
.include $ROOT/cells/envelope_detector.spice
.include $ROOT/cells/slicer.spice

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* the amplifier reference sinks into its master's level, and the centre tap sees only its decoupling
VAMP iamp 0 0.57
CVCM vcm 0 10p
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias

* quiet stage-2 outputs: their common mode (VDDA - 0.68 V at tt) behind the 6 MOhm output
* resistance and its load
VOUTP outp_source 0 {vdd-0.68}
ROUTP outp_source outp 6meg
COUTP outp 0 20f
VOUTN outn_source 0 {vdd-0.68}
ROUTN outn_source outn 6meg
COUTN outn 0 20f
xdet vdda 0 outp outn idet ires env ref envelope_detector

* slow push of ENV by a current ramp, in place of a growing carrier
IPUSH 0 env pwl(0 0 {ramp_start} 0 {ramp_end} {push})

xslicer vdda 0 env ref islc idlt slice data slicer
CSLICE slice 0 5f
CDATA data 0 1p

.tran 2u {stop} 0 2u
.control
save v(env) v(ref) v(data)
run
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(env) v(ref) v(data)
.endc
.end
