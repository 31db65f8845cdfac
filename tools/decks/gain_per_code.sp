* gain per code: tank gain and S11 from 4.5 to 7.5 GHz at a few codes
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={first_code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
foreach code {codes}
  alterparam code=$code
  reset
  ac lin 121 4.5g 7.5g
  let gain = db(v(xfe.tp) - v(xfe.tn)) - db(0.5)
  let s11 = db(2 * v(rfin) - 1)
  wrdata ac_{$code}.dat gain s11
end
.endc
.end
