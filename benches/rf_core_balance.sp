* rf_core alone: balance at 5.8 GHz from 50 ohm through the coils, outputs into the cascode stage's input
.include $ROOT/spice/coil.spice

vdd vdd 0 {vdd}
xcore rfg s outp outn ibn ibcg vdd 0 rf_core

* antenna and coils
vrf rfsrc 0 dc 0 ac 1
rrf rfsrc rfin 50
xlg rfin rfg coil l=4.3n
xls s 0 coil l=0.4n

* the bias block's three mirror outputs
.include $ROOT/benches/ibias.spice
bibn vdd ibn i=2*ibias_at_temp()
bibcg vdd ibcg i=ibias_at_temp()

* cascode stage input on each side: coupling MIM, gate bias resistor, pair device over its tail
xcp outp gp cap_cmim w=30u l=30u m=1
xcn outn gn cap_cmim w=30u l=30u m=1
xrp vb gp 0 rppd w=0.5u l=38.19u m=1 b=0
xrn vb gn 0 rppd w=0.5u l=38.19u m=1 b=0
xmp vdd gp sp 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=1
xmn vdd gn sn 0 sg13_lv_nmos w=100u l=0.13u ng=20 m=1
xrt sp sn 0 rppd w=2u l=0.45u m=1 b=0
itp sp 0 1.5m
itn sn 0 1.5m
vvb vb 0 0.75

.control
set num_threads=1
ac lin 1 5.8g 5.8g
let vp_re = real(v(outp))
let vp_im = imag(v(outp))
let vn_re = real(v(outn))
let vn_im = imag(v(outn))
echo "vp_re = $&vp_re"
echo "vp_im = $&vp_im"
echo "vn_re = $&vn_re"
echo "vn_im = $&vn_im"
.endc
.end
