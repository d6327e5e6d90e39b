model_amp_model: the amplifier model swept in both ranges
.param vdd=@VDD@
VDDA vdda 0 {vdd}
VRANGE range 0 {vdd}
VINN inn 0 0
VIN inp inn dc 0 ac 1
NAMP vdda 0 inp inn range outp outn amplifier
.model amplifier carrier_amp_model @AMPLIFIER@

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100 10meg
let gain_mag = mag(v(outp) - v(outn))
wrdata model_amp_high.txt gain_mag
alter vrange dc = 0
ac dec 20 100 10meg
let gain_mag = mag(v(outp) - v(outn))
wrdata model_amp_low.txt gain_mag
.endc
.end
