amp_bleed: bleed ratios, amplifier current and coupling corners, high range, loaded by the detector
.param vdd=1.8
.include $ROOT/cells/bias.spice
.include $ROOT/cells/carrier_amp.spice
.include $ROOT/cells/amp_stage.spice
.include $ROOT/cells/envelope_detector.spice
.include $ROOT/benches/tank.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSAMP vss_amp 0 0 $ the amplifier current, IAMP included, returns here
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil, amplifier and its load
xtank inp inn vcm tank
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias
xamp vdda vss_amp inp inn range iamp outp outn carrier_amp
xdet vdda 0 outp outn idet ires env ref envelope_detector

.control
save v(outp) v(outn) v(xamp.o1p) v(xamp.o1n) v(xamp.g2p) v(xamp.g2n) v(xdet.gp) v(xdet.gn) i(vssamp)
+ @m.xamp.x1.xm1.msky130_fd_pr__nfet_01v8[id] @m.xamp.x1.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xamp.xmc1p.msky130_fd_pr__pfet_01v8[id] @m.xamp.xmc1n.msky130_fd_pr__pfet_01v8[id]
+ @m.xamp.x2.xm1.msky130_fd_pr__nfet_01v8[id] @m.xamp.x2.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xamp.xmc2p.msky130_fd_pr__pfet_01v8[id] @m.xamp.xmc2n.msky130_fd_pr__pfet_01v8[id]

* bleed ratios and supply current
* the bleed and pair currents are read by device name, which holds on the schematic only
op
let side1 = @m.xamp.x1.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x1.xm2.msky130_fd_pr__nfet_01v8[id]
let bleed1 = @m.xamp.xmc1p.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xmc1n.msky130_fd_pr__pfet_01v8[id]
let side2 = @m.xamp.x2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x2.xm2.msky130_fd_pr__nfet_01v8[id]
let bleed2 = @m.xamp.xmc2p.msky130_fd_pr__pfet_01v8[id] + @m.xamp.xmc2n.msky130_fd_pr__pfet_01v8[id]
let b_stage1 = bleed1 / side1
let b_stage2 = bleed2 / side2
let amp_current_na = i(vssamp) * 1e9
print b_stage1 b_stage2 amp_current_na

* high-pass corners of the interstage and detector couplings, -3 dB from the largest transfer
ac dec 20 10 1meg
let coupling_db = db(v(xamp.g2p) - v(xamp.g2n)) - db(v(xamp.o1p) - v(xamp.o1n))
let target = vecmax(coupling_db) - 3
meas ac coupling_corner when coupling_db=$&target rise=1
let coupling_corner_hz = coupling_corner
let detector_db = db(v(xdet.gp) - v(xdet.gn)) - db(v(outp) - v(outn))
let detector_target = vecmax(detector_db) - 3
meas ac detector_corner when detector_db=$&detector_target rise=1
let detector_corner_hz = detector_corner
print coupling_corner_hz detector_corner_hz
.endc
.end
