model_slicer: trip against the average, averaging step, tail cut, peak release and delays of the slicer, high range
.param ref_level=0.28
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/slicer_fixture.spice

* ENV against REF, in six parts: a slow ramp through the threshold (delta), a hold at 20 mV (k and
* the averaging time constant), a step to 150 mV (peak charge rate), a drop to 60 mV that the tail
* cut holds low until the peak has released to within its step of ENV, a rest at REF (peak release),
* and a 20 mV pulse (delays)
VENV env_source 0 pwl(0 {ref_level-24m} 0.5m {ref_level-24m} 3.5m {ref_level+24m}
+ 3.501m {ref_level+20m} 7m {ref_level+20m} 7.001m {ref_level+150m} 7.2m {ref_level+150m}
+ 7.201m {ref_level+60m} 8.2m {ref_level+60m} 8.3m {ref_level} 14m {ref_level}
+ 14.001m {ref_level+20m} 14.5m {ref_level+20m} 14.501m {ref_level})

.tran 1u 15m 0 1u
.control
save v(vdda) v(slice) v(env) v(ref) v(xslicer.avg) v(xslicer.peak)
run
set wr_singlescale
set wr_vecnames
wrdata slicer.txt v(vdda) v(slice) v(env) v(ref) v(xslicer.avg) v(xslicer.peak)
.endc
.end
