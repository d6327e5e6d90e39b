model_detector_model: ENV - REF of the amplifier and detector models for the bursts of the detector deck
.param vdd=@VDD@
.include @ROOT@/model/wake_rx_model.spice

.subckt drive INP INN CT ENV amplitude=1m frequency=125k resistance=283
R1 INP E1 {resistance/2}
B1 E1 CT v={amplitude/2*v(ENV)*sin(2*3.141592654*frequency*time)}
B2 CT E2 v={amplitude/2*v(ENV)*sin(2*3.141592654*frequency*time)}
R2 E2 INN {resistance/2}
.ends drive

VDDA vdda 0 {vdd}
VRANGE range 0 {vdd}
VFIELD field 0 pwl(0 0 0.4m 0 0.401m 1 0.7m 1 0.701m 0)
@INSTANCES@

.tran 0.2u 0.9m 0 0.2u
.control
run
set wr_singlescale
set wr_vecnames
wrdata model_detector.txt @VECTORS@
.endc
.end
