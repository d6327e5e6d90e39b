burst_recovery: 300 mV burst of 1 ms, then a 3 mV word 0.5 ms after it, high range, whole chain on transistors
.param vdd=1.8 vddd=1.8
.param peak=3m burst_peak=300m q=20 chip=250u period=62.5u
.include $ROOT/cells/wake_rx.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/correlator.spice

* the word starts 0.5 ms after the burst ends, on a clock edge
.param burst_start=1m burst_end=2m
.param start={burst_end+0.5m} carrier={start+2*chip} stop={start+16*chip+1m}

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 20n
VRANGE range_source 0 {vdd}
RRANGE range_source range 1k
CRANGE range 0 50f

* receiver, coil and field
* env holds the word alone, so that the wake measurement sees only the word's bursts
xrx vdda 0 inp inn vcm iref range data wake_rx
xcoil inp inn vcm field coil emf={peak/q}
xfield env word_field start={start} chip={chip}
VBURST burst 0 pwl(0 0 {burst_start} 0 {burst_start+1u} 1 {burst_end} 1 {burst_end+1u} 0)
BFIELD field 0 v=v(env)+{burst_peak/peak}*v(burst)
CDATA data 0 5f

* four correlators a quarter clock apart
xcorrelators vddd 0 data wake0 wake1 wake2 wake3 correlators period={period}

.csparam vddd={vddd} burst_end={burst_end} carrier={carrier}

.tran 0.2u {stop} 0 0.2u
.control
save v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3) v(xrx.xamp.g2p) v(xrx.xamp.g2n) v(xrx.xamp.vb2)
run
let half = vddd / 2
let gap = (time ge burst_end) * (time le carrier)

* DATA tail after the burst, from its last high sample before the word's first carrier
let high = v(data) gt half
let data_tail_us = (vecmax(gap * (high * time + (1 - high) * burst_end)) - burst_end) * 1e6

* stage-2 gate recovery on the common mode, which the burst pumps up through the coupling resistors
* the time runs to the last sample more than 20 mV above the gate bias, at most the 1 ms gap
let common = (v(xrx.xamp.g2p) + v(xrx.xamp.g2n)) / 2 - v(xrx.xamp.vb2)
let away = common gt 0.02
let gate_recovery_us = (vecmax(gap * (away * time + (1 - away) * burst_end)) - burst_end) * 1e6
let gate_common_peak_mv = vecmax(common * gap) * 1000

* gate level and split just before the word's first carrier, over two carrier cycles
let split = v(xrx.xamp.g2p) - v(xrx.xamp.g2n)
let word_from = carrier - 16u
meas tran common_word avg common from=$&word_from to=$&carrier
meas tran split_word avg split from=$&word_from to=$&carrier
let gate_common_word_mv = common_word * 1000
let gate_split_word_mv = split_word * 1000
print data_tail_us gate_recovery_us gate_common_peak_mv gate_common_word_mv gate_split_word_mv

set wr_singlescale
set wr_vecnames
wrdata chain.txt v(env) v(data) v(wake0) v(wake1) v(wake2) v(wake3)
.endc
.end
