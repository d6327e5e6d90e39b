amp_ac: carrier gain at 125 kHz in both ranges, loaded by the detector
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
save v(inp) v(inn) v(outp) v(outn)

* gain, high range
ac lin 1 125k 125k
let gain_high_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
print gain_high_db

* gain, low range, same mismatch draw
alter vrange dc = 0
ac lin 1 125k 125k
let gain_low_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
print gain_low_db
let step_db = ac1.gain_high_db - gain_low_db
print step_db
.endc
.end
