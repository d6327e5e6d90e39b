chain_3mv: wake word at 3 mV peak, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=3m range_level={vdd}
.include $ROOT/benches/chain.spice
.end
