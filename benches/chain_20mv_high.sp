chain_20mv_high: wake word at 20 mV peak, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=20m range_level={vdd}
.include $ROOT/benches/chain.spice
.end
