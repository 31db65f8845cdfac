* balun sweep: both balun outputs from 5.0 to 6.6 GHz
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
ac lin 33 5.0g 6.6g
let vp_re = real(v(xfe.outp))
let vp_im = imag(v(xfe.outp))
let vn_re = real(v(xfe.outn))
let vn_im = imag(v(xfe.outn))
wrdata balun.dat vp_re vp_im vn_re vn_im
.endc
.end
