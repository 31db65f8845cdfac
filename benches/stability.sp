* stability: ringing after a 20 ps current kick into the balun (at 1 ns) and into the tank (at 26 ns)
.param rf_ac=0 rf_avail=0 lo_on=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

ikickx 0 xfe.xcore.x pulse(0 1m 1n 5p 5p 20p 1)
ikickt 0 xfe.tp pulse(0 1m 26n 5p 5p 20p 1)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2p 47n 0 4p
let balun = v(xfe.outp) - v(xfe.outn)
let tank = v(xfe.tp) - v(xfe.tn)
wrdata ring.dat balun tank
.endc
.end
