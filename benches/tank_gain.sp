* tank gain: AC gain from the available source voltage to the tank at 5.8 GHz, per code
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code=0
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vdrst drst 0 0
vclk clk 0 0

.control
set num_threads=1
option reltol=1e-4
alterparam code=0
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_0 = $&gain"
alterparam code=1
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_1 = $&gain"
alterparam code=2
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_2 = $&gain"
alterparam code=3
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_3 = $&gain"
alterparam code=4
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_4 = $&gain"
alterparam code=5
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_5 = $&gain"
alterparam code=6
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_6 = $&gain"
alterparam code=7
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_7 = $&gain"
alterparam code=8
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_8 = $&gain"
alterparam code=9
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_9 = $&gain"
alterparam code=10
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_10 = $&gain"
alterparam code=11
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_11 = $&gain"
alterparam code=12
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_12 = $&gain"
alterparam code=13
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_13 = $&gain"
alterparam code=14
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_14 = $&gain"
alterparam code=15
reset
ac lin 1 5.8g 5.8g
let gain = mag(v(xfe.tp) - v(xfe.tn)) / 0.5
echo "gain_15 = $&gain"
.endc
.end
