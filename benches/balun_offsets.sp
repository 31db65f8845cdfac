* balun offsets: signed balance at 5.8 GHz at {corner} with one device offset, outputs loaded by the cascode stage, code 8
.lib {kit}/models/cornerMOSlv.lib mos_{process}
.lib {kit}/models/cornerRES.lib res_{passive}
.lib {kit}/models/cornerCAP.lib cap_{passive}
.option reltol=1e-4
.temp {temp}
.param vdd={supply}
{netlist}
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code=8
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
ac lin 1 5.8g 5.8g
let vp_re = real(v(xfe.outp))
let vp_im = imag(v(xfe.outp))
let vn_re = real(v(xfe.outn))
let vn_im = imag(v(xfe.outn))
echo "vp_re = $&vp_re"
echo "vp_im = $&vp_im"
echo "vn_re = $&vn_re"
echo "vn_im = $&vn_im"
.endc
.end
