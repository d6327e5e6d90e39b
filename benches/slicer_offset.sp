slicer_offset: trip point of the slicer against a slow ramp of ENV, high range
.param vdd=1.8 vddd=1.8
.param ref_level=0.28
.include $ROOT/cells/bias.spice
.include $ROOT/cells/slicer.spice

.include $ROOT/benches/slicer_fixture.spice

* ramp from 24 mV below REF to 24 mV above it in 3 ms
* The ramp starts below REF so that a die whose offset is beneath -delta still starts low and trips.
VENV env_source 0 pwl(0 {ref_level-24m} 0.5m {ref_level-24m} 3.5m {ref_level+24m} 4m {ref_level+24m})

.tran 2u 3.6m 0 5u
.save v(vdda) v(data) v(env) v(ref) v(xslicer.avg) v(xslicer.peak) v(xslicer.db)

.control
run
let half = v(vdda)[0] / 2

* trip on the ramp, against the average, which trip_measure.py reads from trip.txt
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(env) v(ref) v(data) v(xslicer.avg)

* PEAK follows the rising ramp, so the tail cut must be idle at the trip and the trip is the
* input offset of the pair alone
meas tran trip_time when v(data)=$&half rise=1
meas tran env_trip find v(env) at=$&trip_time
meas tran peak_trip find v(xslicer.peak) at=$&trip_time
meas tran cut_trip find v(xslicer.db) at=$&trip_time
let peak_env_mv = (peak_trip - env_trip) * 1000
let cut_trip_v = cut_trip
print peak_env_mv cut_trip_v
.endc
.end
