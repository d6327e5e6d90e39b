det_slicer_offset: ENV - REF at idle and at the slicer trip, detector and slicer together, high range
.param vdd=1.8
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

xslicer vdda 0 env ref islc idlt data slicer
CDATA data 0 5f

.csparam supply={vdd} idle_from={idle_from} ramp_start={ramp_start} ramp_end={ramp_end}

.tran 2u {stop} 0 2u
.control
save v(env) v(ref) v(data)
run
let half = supply / 2
let step = v(env) - v(ref)

* idle level, and DATA there
meas tran idle_step avg step from=$&idle_from to=$&ramp_start
meas tran idle_data max v(data) from=$&idle_from to=$&ramp_start
let idle_env_ref_mv = idle_step * 1000
let data_idle_v = idle_data

* trip on the ramp, from the first high DATA sample; a die with DATA high at idle trips at the
* ramp start, and one that never trips reads at the ramp end with tripped = 0
let ramp = (time ge ramp_start) * (time le ramp_end)
let high = (v(data) gt half) * ramp
let tripped = vecmax(high)
let trip_time = vecmin(ramp * (high * time + (1 - high) * ramp_end) + (1 - ramp) * ramp_end)
meas tran trip_step find step at=$&trip_time
let trip_mv = trip_step * 1000
meas tran top_step find step at=$&ramp_end
let env_ref_top_mv = top_step * 1000
let margin_mv = trip_mv - idle_env_ref_mv
print idle_env_ref_mv data_idle_v trip_mv margin_mv tripped env_ref_top_mv
.endc
.end
