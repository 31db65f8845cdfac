* rf drop: tank swing of the whole chain at one code and tone, LO and clock stopped
.param rf_ac=0 rf_avail={avail} lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vdrst drst 0 0
vclk clk 0 0

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xfe.tp) v(xfe.tn)
tran 1p 8n 0 2p
let tank = v(xfe.tp) - v(xfe.tn)
wrdata rf.dat tank
.endc
.end
