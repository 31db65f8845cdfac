* noise_conv: small-tone conversion gain of the front end at one code, and the LO's swing at the quad gates
.param rf_ac=0 rf_avail={avail} lo_on=1 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
* the trapezoidal rule, as the chain's transients use it at 5.8 GHz
option method=trap reltol=1e-3
save v(ifp) v(ifn) v(xfe.xmix.lgp) v(xfe.xmix.lgn)
tran 5p {stop_ns}n 0 8p
let vif = v(ifp) - v(ifn)
let vgate = v(xfe.xmix.lgp) - v(xfe.xmix.lgn)
wrdata {name}.dat vif vgate
.endc
.end
