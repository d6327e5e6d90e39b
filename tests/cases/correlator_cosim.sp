correlator d_cosim, four instances a quarter clock period apart

.param vddd=1.8
.include $ROOT/benches/correlator.spice

vsupply vddd 0 {vddd}

* five cases of 6 ms, each behind its own reset, the word from 1 ms on:
* clean word, chip 6 flipped, chips 6 and 11 flipped, no word, word twice (10 ms)
vdata data_source 0 pwl(
+ 0u 0 1499.5u 0 1500.5u {vddd} 1999.5u {vddd} 2000.5u 0 2249.5u 0
+ 2250.5u {vddd} 2499.5u {vddd} 2500.5u 0 2749.5u 0 2750.5u {vddd} 2999.5u {vddd}
+ 3000.5u 0 3249.5u 0 3250.5u {vddd} 3749.5u {vddd} 3750.5u 0 3999.5u 0
+ 4000.5u {vddd} 4499.5u {vddd} 4500.5u 0 7499.5u 0 7500.5u {vddd} 7999.5u {vddd}
+ 8000.5u 0 8249.5u 0 8250.5u {vddd} 8999.5u {vddd} 9000.5u 0 9249.5u 0
+ 9250.5u {vddd} 9749.5u {vddd} 9750.5u 0 9999.5u 0 10000.5u {vddd} 10499.5u {vddd}
+ 10500.5u 0 13499.5u 0 13500.5u {vddd} 13999.5u {vddd} 14000.5u 0 14249.5u 0
+ 14250.5u {vddd} 14999.5u {vddd} 15000.5u 0 15249.5u 0 15250.5u {vddd} 16499.5u {vddd}
+ 16500.5u 0 25499.5u 0 25500.5u {vddd} 25999.5u {vddd} 26000.5u 0 26249.5u 0
+ 26250.5u {vddd} 26499.5u {vddd} 26500.5u 0 26749.5u 0 26750.5u {vddd} 26999.5u {vddd}
+ 27000.5u 0 27249.5u 0 27250.5u {vddd} 27749.5u {vddd} 27750.5u 0 27999.5u 0
+ 28000.5u {vddd} 28499.5u {vddd} 28500.5u 0 29499.5u 0 29500.5u {vddd} 29999.5u {vddd}
+ 30000.5u 0 30249.5u 0 30250.5u {vddd} 30499.5u {vddd} 30500.5u 0 30749.5u 0
+ 30750.5u {vddd} 30999.5u {vddd} 31000.5u 0 31249.5u 0 31250.5u {vddd} 31749.5u {vddd}
+ 31750.5u 0 31999.5u 0 32000.5u {vddd} 32499.5u {vddd} 32500.5u 0
+ )
vreset reset_source 0 pwl(
+ 0u 0 199.5u 0 200.5u {vddd} 5999.5u {vddd} 6000.5u 0 6199.5u 0
+ 6200.5u {vddd} 11999.5u {vddd} 12000.5u 0 12199.5u 0 12200.5u {vddd} 17999.5u {vddd}
+ 18000.5u 0 18199.5u 0 18200.5u {vddd} 23999.5u {vddd} 24000.5u 0 24199.5u 0
+ 24200.5u {vddd}
+ )
rdata data_source data 10k
rreset reset_source rst_n 10k

* clocks an eighth period off the chip edges, then a quarter period apart
vclock0 clock_source0 0 pulse(0 {vddd} 7.8125u 100n 100n 31.15u 62.5u)
vclock1 clock_source1 0 pulse(0 {vddd} 23.4375u 100n 100n 31.15u 62.5u)
vclock2 clock_source2 0 pulse(0 {vddd} 39.0625u 100n 100n 31.15u 62.5u)
vclock3 clock_source3 0 pulse(0 {vddd} 54.6875u 100n 100n 31.15u 62.5u)
rclock0 clock_source0 clk0 1k
rclock1 clock_source1 clk1 1k
rclock2 clock_source2 clk2 1k
rclock3 clock_source3 clk3 1k

x0 vddd 0 clk0 rst_n data wake0 correlator_dcosim
x1 vddd 0 clk1 rst_n data wake1 correlator_dcosim_1
x2 vddd 0 clk2 rst_n data wake2 correlator_dcosim_2
x3 vddd 0 clk3 rst_n data wake3 correlator_dcosim_3

.control
set num_threads=1
save v(wake0) v(wake1) v(wake2) v(wake3)
tran 1u 34m
set wr_singlescale
set wr_vecnames
wrdata correlator_cosim.txt v(wake0) v(wake1) v(wake2) v(wake3)
.endc

.end
