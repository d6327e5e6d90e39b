model_amp_envelope: the baseband amplifier model with a steady carrier of 1 V amplitude in phase, both ranges
.param vdd=@VDD@
@CARDS@
VDDA vdda 0 {vdd}
VRANGE range 0 {vdd}
VINI ini 0 1
VINQ inq 0 0
NAMP vdda 0 ini inq range outi outq amplifier_envelope

.control
op
let magnitude_high = sqrt(v(outi)^2 + v(outq)^2)
print magnitude_high
alter vrange dc = 0
op
let magnitude_low = sqrt(v(outi)^2 + v(outq)^2)
print magnitude_low
.endc
.end
