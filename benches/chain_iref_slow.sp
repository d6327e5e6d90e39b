chain_iref_slow: settled supplies, IREF falls to zero over 10 ms, stays off 0.5 ms and returns, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* IREF falls from 0.25 to 10.25 ms and returns from 10.75 to 10.76 ms. The hold restarts on the
* return, and the first carrier of the word follows 1.1 ms later.
* the post script in signoff/wake.toml takes the fall and the word start
.param start=11.375m stop={start+4.75m}
IREF vdda iref pwl(0 20n 0.25m 20n 10.25m 0 10.75m 0 10.76m 20n)
.include $ROOT/benches/chain_iref.spice
.end
