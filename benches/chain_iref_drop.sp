chain_iref_drop: supplies ramped from 0 V with IREF, IREF lost for 1 ms and back, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* IREF falls at 2.5 ms and returns at 3.5 ms, each with a 10 us edge. The hold restarts on the
* return and ends near 4.5 ms, and the first carrier of the word follows at 5 ms.
* the post script in signoff/wake.toml takes the loss and the word start
.param start=4.5m stop={start+4.5m}
IREF vdda iref pwl(0 0 100u 20n 2.5m 20n 2.51m 0 3.5m 0 3.51m 20n)
.include $ROOT/benches/chain_powerup.spice
.end
