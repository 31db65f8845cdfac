* chain: whole chain at one code and tone, LO and clock running, detector released at release_ns
.param rf_ac=0 rf_avail={avail} lo_on=1 lo_db={lo_db} code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vdrst drsts 0 pulse({vdd} 0 {release_ns}n 50p 50p 1 2)
rdrst drsts drst 1k
vclk clks 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
rclk clks clk 100

.control
set num_threads=1
* Gear damps the 5.8 GHz resonators at 8 ps steps and read the IF 1 dB low, so the
* trapezoidal rule is used, 0.1 dB under a run with 2 ps steps.
option method=trap reltol=1e-3
save v(ifp) v(ifn) v(cmp) v(clk)
tran 5p {stop_ns}n 0 8p
let vif = v(ifp) - v(ifn)
wrdata {name}.dat vif v(cmp)
.endc
.end
