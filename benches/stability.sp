* stability: ringing after a 20 ps current kick into X (1 ns), Y (6 ns) and the tank (11 ns)
.param rf_ac=0 rf_avail=0 lo_on=0 lo_db=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

ikickx 0 xfe.xcore.x pulse(0 1m 1n 5p 5p 20p 1)
ikicky 0 xfe.xcore.xbalun.y pulse(0 1m 6n 5p 5p 20p 1)
ikickt 0 xfe.tp pulse(0 1m 11n 5p 5p 20p 1)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p 15n 0 2p
let x = v(xfe.xcore.x)
let y = v(xfe.xcore.xbalun.y)
let tank = v(xfe.tp) - v(xfe.tn)
wrdata ring.dat x y tank
.endc
.end
