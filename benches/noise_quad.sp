* noise_quad: noise at 5.8 GHz to the quad's sources, the RF part and the mixer's transconductor, device by device
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
* one point with its per-device summary, so that the quad's own share can be taken out
noise v(xfe.xmix.qsp, xfe.xmix.qsn) vrf lin 1 {f_rf} {f_rf} 1
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
