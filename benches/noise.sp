* noise: LNA and RF-part noise at 5.8 GHz from .noise, to the balun output and to the tank
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
* LNA (input stage and balun) at its differential output
noise v(xfe.outp, xfe.outn) vrf lin 1 5.8g 5.8g
setplot noise1
let lna_in = inoise_spectrum
echo "lna_inoise = $&lna_in"
* RF part to the tank
noise v(xfe.tp, xfe.tn) vrf lin 1 5.8g 5.8g
setplot noise2
let tank_in = inoise_spectrum
echo "tank_inoise = $&tank_in"
.endc
.end
