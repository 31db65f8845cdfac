* noise sweep: input noise to the balun output and to the tank from 5.0 to 6.6 GHz
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
noise v(xfe.outp, xfe.outn) vrf lin 33 5.0g 6.6g
setplot noise1
wrdata lna.dat inoise_spectrum
noise v(xfe.tp, xfe.tn) vrf lin 33 5.0g 6.6g
setplot noise3
wrdata tank.dat inoise_spectrum
.endc
.end
