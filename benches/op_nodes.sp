* op_nodes: operating point of the whole chain with the LO still, every node voltage
.param rf_ac=0 rf_avail=0 lo_on=0 lo_db=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vdrst drst 0 0
vclk clk 0 0

.control
set num_threads=1
option reltol=1e-4
op
print all
.endc
.end
