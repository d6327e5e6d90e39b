peak_hold: slicer peak hold under a steady carrier, 3 mV in high range and 300 mV in low range, receiver on transistors
.param vdd=1.8
.param q=20 start=0.5m stop=2m
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice

* one receiver a case, the carrier on from start
* the post script in signoff/wake.toml takes the same start and a settled window before stop
VDDA vdda 0 {vdd}
VFIELD field 0 pwl(0 0 {start} 0 {start+1u} 1)

* 3 mV, high range
IREF_HIGH vdda iref_high 20n
VRANGE_HIGH range_high_source 0 {vdd}
RRANGE_HIGH range_high_source range_high 1k
CRANGE_HIGH range_high 0 50f
xhigh vdda 0 inp_high inn_high vcm_high iref_high range_high data_high slice_high wake_rx
xcoil_high inp_high inn_high vcm_high field coil emf={3m/q}
CDATA_HIGH data_high 0 1p
CSLICE_HIGH slice_high 0 5f

* 300 mV, low range
IREF_LOW vdda iref_low 20n
VRANGE_LOW range_low_source 0 0
RRANGE_LOW range_low_source range_low 1k
CRANGE_LOW range_low 0 50f
xlow vdda 0 inp_low inn_low vcm_low iref_low range_low data_low slice_low wake_rx
xcoil_low inp_low inn_low vcm_low field coil emf={300m/q}
CDATA_LOW data_low 0 1p
CSLICE_LOW slice_low 0 5f

.tran 0.2u {stop} 0 0.2u
.control
save v(xhigh.env) v(xhigh.xslicer.peak) v(xlow.env) v(xlow.xslicer.peak)
run
set wr_singlescale
set wr_vecnames
let env = v(xhigh.env)
let peak = v(xhigh.xslicer.peak)
wrdata peak_high.txt env peak
let env = v(xlow.env)
let peak = v(xlow.xslicer.peak)
wrdata peak_low.txt env peak
.endc
.end
