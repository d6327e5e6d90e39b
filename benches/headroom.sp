headroom: operating points of every block, no carrier, both ranges
.param vdd=1.8
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice

VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range 0 {vdd}
xrx vdda 0 inp inn vcm iref range data slice wake_rx
xcoil inp inn vcm field coil emf=0
VFIELD field 0 0
CDATA data 0 5f

.control
op
let vdda = v(vdda)

* bias outputs, drain to the far rail
let bias_iamp_v = vdda - v(xrx.iamp)
let bias_idet_v = vdda - v(xrx.idet)
let bias_ires_v = vdda - v(xrx.ires)
let bias_islc_v = v(xrx.islc)
let bias_idlt_v = v(xrx.idlt)
let vcm_v = v(vcm)

* carrier amplifier: tail cascode, pair and bleed cascode of each stage
let amp_tail1_v = v(xrx.xamp.t1) - v(xrx.xamp.t1a)
let amp_pair1_v = v(xrx.xamp.o1p) - v(xrx.xamp.t1)
let amp_bleed1_v = v(xrx.xamp.b1pa) - v(xrx.xamp.o1p)
let amp_tail2_v = v(xrx.xamp.t2) - v(xrx.xamp.t2a)
let amp_pair2_v = v(xrx.outp) - v(xrx.xamp.t2)
let amp_bleed2_v = v(xrx.xamp.b2pa) - v(xrx.outp)
let amp_out_v = v(xrx.outp)

* detector sink and slicer tail
let env_v = v(xrx.env)
let ref_v = v(xrx.ref)
let slicer_tail_v = vdda - v(xrx.xslicer.s1)
let slicer_load_v = v(xrx.xslicer.d1)
print bias_iamp_v bias_idet_v bias_ires_v bias_islc_v bias_idlt_v vcm_v
print amp_tail1_v amp_pair1_v amp_bleed1_v amp_tail2_v amp_pair2_v amp_bleed2_v amp_out_v
print env_v ref_v slicer_tail_v slicer_load_v

* low range
alter VRANGE dc=0
op
let low_bias_idet_v = v(vdda) - v(xrx.idet)
let low_bias_idlt_v = v(xrx.idlt)
let low_amp_tail1_v = v(xrx.xamp.t1) - v(xrx.xamp.t1a)
let low_amp_tail2_v = v(xrx.xamp.t2) - v(xrx.xamp.t2a)
let low_env_v = v(xrx.env)
let low_slicer_tail_v = v(vdda) - v(xrx.xslicer.s1)
print low_bias_idet_v low_bias_idlt_v low_amp_tail1_v low_amp_tail2_v low_env_v low_slicer_tail_v
.endc
.end
