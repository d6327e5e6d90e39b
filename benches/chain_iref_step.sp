chain_iref_step: settled supplies, IREF falls to zero in 10 us, stays off 0.5 ms and returns, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* IREF falls from 0.25 to 0.26 ms and returns from 0.76 to 0.77 ms. The hold restarts on the return,
* and the first carrier of the word follows 1.1 ms later.
* the post script in signoff/wake.toml takes the fall and the word start
.param start=1.375m stop={start+4.75m}
IREF vdda iref pwl(0 20n 0.25m 20n 0.26m 0 0.76m 0 0.77m 20n)
.include $ROOT/benches/chain_iref.spice
.end
