chain_powerup: supplies ramped from 0 V with IREF, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* IREF is up at 0.1 ms, and the first carrier of the word follows 1.15 ms later, after the hold
* the post script in signoff/wake.toml takes the same word start
.param start=0.75m stop={start+4.75m}
IREF vdda iref pwl(0 0 100u 20n)
.include $ROOT/benches/chain_powerup.spice
.end
