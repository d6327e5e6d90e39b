amp_sweep: carrier gain from 1 kHz to 10 MHz in both ranges, loaded by the detector
.param vdd=1.8
.include $ROOT/cells/bias.spice
.include $ROOT/cells/carrier_amp.spice
.include $ROOT/cells/amp_stage.spice
.include $ROOT/cells/envelope_detector.spice
.include $ROOT/benches/tank.spice

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* coil, amplifier and its load, as in amp_ac
xtank inp inn vcm tank
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias
xamp vdda 0 inp inn range iamp outp outn carrier_amp
xdet vdda 0 outp outn idet ires env ref envelope_detector

.control
save v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* high range
ac dec 20 1k 10meg
wrdata gain_high.txt v(inp) v(inn) v(outp) v(outn)
let gain_high_125k_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain_high_db find gain_high_125k_db at=125k
print gain_high_db

* low range
alter vrange dc = 0
ac dec 20 1k 10meg
wrdata gain_low.txt v(inp) v(inn) v(outp) v(outn)
let gain_low_125k_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
meas ac gain_low_db find gain_low_125k_db at=125k
print gain_low_db
.endc
.end
