chain_300mv: wake word at 300 mV peak, low range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=300m range_level=0
.include $ROOT/benches/chain.spice
.end
