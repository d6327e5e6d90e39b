chain_20mv_low: wake word at 20 mV peak, low range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=20m range_level=0
.include $ROOT/benches/chain.spice
.end
