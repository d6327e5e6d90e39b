chain_iref_partial: settled supplies, IREF drops to 30 % in 10 us, stays there 1 ms and returns, then a 3 mV word, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8

* IREF drops from 0.25 to 0.26 ms and returns from 1.26 to 1.27 ms. The hold restarts on the
* return, and the first carrier of the word follows 1.1 ms later.
* the post script in signoff/wake.toml takes the drop and the word start
.param start=1.875m stop={start+4.75m}
IREF vdda iref pwl(0 20n 0.25m 20n 0.26m 6n 1.26m 6n 1.27m 20n)
.include $ROOT/benches/chain_iref.spice
.end
