amp_noise: input-referred noise at 125 kHz, high range, coil as source, detector load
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

* coil, amplifier and its load
xtank inp inn vcm tank
xbias vdda 0 iref range vcm iamp idet ires islc idlt bias
xamp vdda 0 inp inn range iamp outp outn carrier_amp
xdet vdda 0 outp outn idet ires env ref envelope_detector

.control
* noise first, since a save list would leave the noise analysis nothing to write
* the EMF-referred figure is lower than the terminal-referred one by about Q, because the tank
* multiplies the EMF at resonance
noise v(outp, outn) v.xtank.vemf lin 1 125k 125k

* gain from the coil terminals, with the coil in place
save v(inp) v(inn) v(outp) v(outn)
ac lin 1 125k 125k
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let noise_nv = noise1.onoise_spectrum / gain * 1e9
let emf_referred_nv = noise1.inoise_spectrum * 1e9
print noise_nv emf_referred_nv
.endc
.end
