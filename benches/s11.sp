* s11: input reflection at 5.8 GHz against 50 ohm, whole chain at code 8
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
ac lin 1 5.8g 5.8g
let vin_re = real(v(rfin))
let vin_im = imag(v(rfin))
echo "vin_re = $&vin_re"
echo "vin_im = $&vin_im"
.endc
.end
