* rivtoll_fe with its supply, antenna, LO, bias currents and IF loads
.include $ROOT/spice/coil.spice
.include $ROOT/spice/rivtoll_fe.spice

vdd vdd 0 {vdd}
xfe rfin lop lon ifp ifn ibias ith clk b0 b1 b2 b3 drst cmp vdd 0 rivtoll_fe

* antenna: DC-grounded 50 ohm source, tone given by its available peak voltage
vrf rfsrc 0 dc 0 ac {rf_ac} sin(0 {2*rf_avail} 5.8g 0 0 0)
rrf rfsrc rfin 50

.include $ROOT/benches/lo.spice

* reference currents drawn from VDD
.include $ROOT/benches/ibias.spice
bibias vdd ibias i=ibias_at_temp()
iith vdd ith 10u

* next stage on the IF, logic input on CMP
cifp ifp 0 1p
cifn ifn 0 1p
ccmp cmp 0 5f
