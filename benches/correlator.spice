* correlator as a Verilator model under d_cosim
*
* The Verilator shim of vlnggen keeps the last outputs in a static array, so
* one library serves one instance only. The four subcircuits below are the
* same correlator on the four copies that "make cosim" builds, and each takes
* its own irreversible place too, because ngspice crashes on two d_cosim
* instances with the same place. A deck gives each correlator a different
* subcircuit. A subcircuit parameter can't choose the copy, since numparam
* turns {index} inside the library path into a spaced number and drops the
* quotes.
*
* The 100 ns output delay lets d_cosim put a new output into the step that
* is being taken. With the 1 ns default it cuts the step short instead,
* after the other instances have already run to its end, and they warn that
* SPICE time is behind their own.

.subckt correlator_io VDDD VSS CLK RST_N DATA WAKE data_d rst_n_d clk_d wake_d
ain [%vd(DATA VSS) %vd(RST_N VSS) %vd(CLK VSS)] [data_d rst_n_d clk_d] sample
.model sample adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=100p fall_delay=100p
aout [wake_d] [%vd(WAKE VSS)] drive
.model drive dac_bridge out_low=0 out_high={vddd} t_rise=100n t_fall=100n
.ends

.subckt correlator_dcosim VDDD VSS CLK RST_N DATA WAKE
xio VDDD VSS CLK RST_N DATA WAKE data_d rst_n_d clk_d wake_d correlator_io
acore [data_d rst_n_d clk_d] [wake_d] core
.model core d_cosim simulation="$ROOT/build/cosim/correlator_cosim_0.so"
+ irreversible=1 delay=100n
.ends

.subckt correlator_dcosim_1 VDDD VSS CLK RST_N DATA WAKE
xio VDDD VSS CLK RST_N DATA WAKE data_d rst_n_d clk_d wake_d correlator_io
acore [data_d rst_n_d clk_d] [wake_d] core
.model core d_cosim simulation="$ROOT/build/cosim/correlator_cosim_1.so"
+ irreversible=2 delay=100n
.ends

.subckt correlator_dcosim_2 VDDD VSS CLK RST_N DATA WAKE
xio VDDD VSS CLK RST_N DATA WAKE data_d rst_n_d clk_d wake_d correlator_io
acore [data_d rst_n_d clk_d] [wake_d] core
.model core d_cosim simulation="$ROOT/build/cosim/correlator_cosim_2.so"
+ irreversible=3 delay=100n
.ends

.subckt correlator_dcosim_3 VDDD VSS CLK RST_N DATA WAKE
xio VDDD VSS CLK RST_N DATA WAKE data_d rst_n_d clk_d wake_d correlator_io
acore [data_d rst_n_d clk_d] [wake_d] core
.model core d_cosim simulation="$ROOT/build/cosim/correlator_cosim_3.so"
+ irreversible=4 delay=100n
.ends

* four correlators on one DATA, clocked a quarter period apart, so that one of them samples at
* every phase of the chips; the clock subcircuit is in stimulus.spice
.subckt correlators VDDD VSS DATA WAKE0 WAKE1 WAKE2 WAKE3 period=62.5u reset=20u
VRST RST_SOURCE VSS pwl(0 0 {reset} 0 {reset+100n} {vddd})
RRST RST_SOURCE RST_N 1k
CRST RST_N VSS 50f
xclock0 CLK0 VDDD VSS clock delay=0 period={period}
xclock1 CLK1 VDDD VSS clock delay={period/4} period={period}
xclock2 CLK2 VDDD VSS clock delay={period/2} period={period}
xclock3 CLK3 VDDD VSS clock delay={3*period/4} period={period}
xcorr0 VDDD VSS CLK0 RST_N DATA WAKE0 correlator_dcosim
xcorr1 VDDD VSS CLK1 RST_N DATA WAKE1 correlator_dcosim_1
xcorr2 VDDD VSS CLK2 RST_N DATA WAKE2 correlator_dcosim_2
xcorr3 VDDD VSS CLK3 RST_N DATA WAKE3 correlator_dcosim_3
.ends correlators
