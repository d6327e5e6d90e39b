slicer_delay: threshold step, delay and current of the slicer for a 10 mV step of ENV, high range
.param vdd=1.8 vddd=1.8
.param ref_level=0.28
.include $ROOT/cells/bias.spice
.include $ROOT/cells/slicer.spice

.include $ROOT/benches/slicer_fixture.spice

* ENV at REF, then 10 mV above it for 0.4 ms
VENV env_source 0 pwl(0 {ref_level} 2m {ref_level} 2.001m {ref_level+10m} 2.4m {ref_level+10m} 2.401m {ref_level})

.tran 2u 2.8m 0 5u
.save v(vdda) v(data) v(env) v(ref) v(xslicer.s1) v(xslicer.s2) i(VSLICER)

.control
run
let half = v(vdda)[0] / 2

* threshold step across RD and idle current, before the step
let step_voltage = v(xslicer.s1) - v(xslicer.s2)
meas tran step_idle avg step_voltage from=1.5m to=1.9m
meas tran idle_current avg i(VSLICER) from=1.5m to=1.9m

* delay from ENV at the pin passing half the step to DATA at half the supply
let envelope = v(env) - v(ref)
meas tran step_start when envelope=5m rise=1 td=1.9m
meas tran step_rise when v(data)=$&half rise=1 td=1.9m
meas tran step_end when envelope=5m fall=1 td=2.3m
meas tran step_fall when v(data)=$&half fall=1 td=2.3m

let delta_mv = step_idle * 1000
let trip_delay_us = (step_rise - step_start) * 1e6
let release_delay_us = (step_fall - step_end) * 1e6
let slicer_current_na = -idle_current * 1e9
print delta_mv trip_delay_us release_delay_us slicer_current_na
.endc
.end
