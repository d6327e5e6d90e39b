slicer_offset: trip point of the slicer against a slow ramp of ENV, high range
.param vdd=1.8 vddd=1.8
.param ref_level=0.28
.include $ROOT/cells/bias.spice
.include $ROOT/cells/slicer.spice

* supplies, the slicer on its own so that its current is seen alone
VDDA vdda 0 {vdd}
VSLICER vdda_slicer 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* the other bias outputs sink into levels near their blocks' own
VAMP iamp 0 0.9
VDET idet 0 0.3
VRES ires 0 0.8
CVCM vcm 0 10p
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias

* detector followers as sources: about 7 MOhm (1/gm at 5 nA) on the 4 pF hold capacitors
VREF ref_source 0 {ref_level}
RREF ref_source ref 7meg
CREF ref 0 4p
* ramp from 24 mV below REF to 24 mV above it in 3 ms, back to REF, then a 10 mV step for the delay
* once the average has settled and PEAK has fallen back
* The ramp starts below REF so that a die whose offset is beneath -delta still starts low and trips.
VENV env_source 0 pwl(0 {ref_level-24m} 0.5m {ref_level-24m} 3.5m {ref_level+24m} 4m {ref_level+24m} 4.01m {ref_level}
+ 9m {ref_level} 9.001m {ref_level+10m} 9.4m {ref_level+10m} 9.401m {ref_level})
RENV env_source env 7meg
CENV env 0 4p

xslicer vdda_slicer 0 env ref islc idlt slice data slicer
* correlator input and wire, and the pin rating
CSLICE slice 0 5f
CDATA data 0 1p

.tran 2u 9.8m 0 5u
.save v(vdda) v(data) v(env) v(ref) v(xslicer.avg) v(xslicer.s1) v(xslicer.s2) v(xslicer.peak) v(xslicer.db) i(VSLICER)

.control
run
let half = v(vdda)[0] / 2

* trip on the ramp, against the average, which trip_measure.py reads from trip.txt
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(env) v(ref) v(data) v(xslicer.avg)
meas tran trip_time when v(data)=$&half rise=1
meas tran env_trip find v(env) at=$&trip_time
let step_voltage = v(xslicer.s1) - v(xslicer.s2)
meas tran step_trip find step_voltage at=$&trip_time

* PEAK follows the rising ramp, so the tail cut must be idle at the trip and the trip is the
* input offset of the pair alone
meas tran peak_trip find v(xslicer.peak) at=$&trip_time
meas tran cut_trip find v(xslicer.db) at=$&trip_time

* delay for a 10 mV step, from ENV at the pin passing half the step to DATA at half the supply
let envelope = v(env) - v(ref)
meas tran step_start when envelope=5m rise=1 td=8.9m
meas tran step_rise when v(data)=$&half rise=1 td=8.9m
meas tran step_end when envelope=5m fall=1 td=9.3m
meas tran step_fall when v(data)=$&half fall=1 td=9.3m
meas tran idle_current avg i(VSLICER) from=0.1m to=0.5m

let delta_mv = step_trip * 1000
let trip_delay_us = (step_rise - step_start) * 1e6
let release_delay_us = (step_fall - step_end) * 1e6
let slicer_current_na = -idle_current * 1e9
let peak_env_mv = (peak_trip - env_trip) * 1000
let cut_trip_v = cut_trip
print delta_mv trip_delay_us release_delay_us slicer_current_na peak_env_mv cut_trip_v
.endc
.end
