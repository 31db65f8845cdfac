* loop: closed trim loop, every block on transistors and rivtoll_trim in d_cosim
.param rf_ac=0 rf_avail={avail} lo_on=1 lo_db={lo_db} code=8
.include $ROOT/benches/fixture.spice

* clock, shared by the comparator and the logic
vclk clka 0 pulse(0 {supply} 0 50p 50p 6.2n 12.5n)
rclk clka clk 100

* tester pins
vrst rsta 0 pwl(0 0 20n 0 20.05n {supply})
vstart starta 0 pulse(0 {supply} 50n 50p 50p 50n 1)
vscan scana 0 pulse(0 {supply} {scan_ns}n 50p 50p 1 2)
vlow lowa 0 0

* logic in Icarus between bridges with 1 ps delays
aadc [clka rsta starta cmp scana lowa lowa] [dclk drstn dstart dcmp dscan dsin dload] tobits
.model tobits adc_bridge in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p
alogic [dclk drstn dstart dcmp dscan dsin dload] [dc3 dc2 dc1 dc0 ddrst ddone dsout] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]
adac [dc3 dc2 dc1 dc0 ddrst ddone dsout] [b3l b2l b1l b0l drstl donel soutl] tolevels
.model tolevels dac_bridge out_low=0 out_high={supply} out_undef={threshold} t_rise=50p t_fall=50p

* code and reset lines into the chain's own buffers
rb3 b3l b3 1k
rb2 b2l b2 1k
rb1 b1l b1 1k
rb0 b0l b0 1k
rdrst drstl drst 1k
cdone donel 0 5f
csout soutl 0 5f

.control
set num_threads=1
* The trapezoidal rule, because gear damps the 5.8 GHz resonators (1.1 dB low on the IF
* at 8 ps). Steps of 12 ps read the IF 0.2 dB low (0.7 dB at worst) against 4 ps steps, in
* two thirds of the time of 8 ps steps. The error is inside the 2.5 to 3.5 dB that the tone
* stands over the trip, but it can latch one code lower than a fine run (6 against 7 at tt).
option method=trap reltol=1e-3 xtrtol=7
save v(soutl) v(donel) v(cmp)
tran 5p {stop_ns}n 0 12p
wrdata loop.dat v(soutl) v(donel)
.endc
.end
