chain_iref_late: supplies ramped from 0 V with IREF 1 ms late, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param iref_delay=1m
.include $ROOT/benches/chain_powerup.spice
.end
