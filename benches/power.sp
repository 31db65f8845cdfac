* power: supply power at 1.2 V over 5 IF periods, LO running, CLK stopped
.param rf_ac=0 rf_avail=0 lo_on=1 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
option method=gear reltol=1e-3
save vdd#branch
tran 5p 600n 0 10p
let supply = -i(vdd)
wrdata supply.dat supply
.endc
.end
