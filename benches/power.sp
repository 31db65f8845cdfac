* power: supply power at 1.2 V, mean over 100 to 200 ns, LO running, CLK stopped
* (with no RF the supply current repeats at the LO: in the current that the CI run of commit
* dd1769b wrote at tt, the mean over 100 to 200 ns was within 0.003% of that over 100 to 600 ns)
.param rf_ac=0 rf_avail=0 lo_on=1 lo_db=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
option method=gear reltol=1e-3
save vdd#branch
tran 5p 200n 0 10p
let supply = -i(vdd)
wrdata supply.dat supply
.endc
.end
