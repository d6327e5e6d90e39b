chain_powerup: supplies ramped from 0 V with IREF, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param iref_delay=0
.include $ROOT/benches/chain_powerup.spice
.end
