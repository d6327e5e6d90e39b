chain_iref_late: supplies ramped from 0 V with IREF 1 ms late, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* the post script in signoff/wake.toml takes the same word start
.param start=3m stop={start+5m}
IREF vdda iref pwl(0 0 1m 0 1.1m 20n)
.include $ROOT/benches/chain_powerup.spice
.end
