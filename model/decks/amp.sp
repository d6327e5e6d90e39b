model_amp: carrier amplifier swept from 100 Hz to 10 MHz in both ranges, and its noise at 125 kHz, detector load
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/tank.spice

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
noise v(outp, outn) v.xtank.vemf lin 1 125k 125k

save v(inp) v(inn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
ac dec 20 100 10meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = mag(gain)
wrdata amp_high.txt gain_mag

* noise referred to the terminals, as amp_noise gives it
ac lin 1 125k 125k
let noise_terminal_nv = noise1.onoise_spectrum / mag((v(outp) - v(outn)) / (v(inp) - v(inn))) * 1e9
print noise_terminal_nv

alter vrange dc = 0
ac dec 20 100 10meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_mag = mag(gain)
wrdata amp_low.txt gain_mag
.endc
.end
