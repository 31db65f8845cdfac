* trip: detector margin over the comparator reference with a 10 MHz tone fed into the IF, LO stopped
vdd vdd 0 {vdd}
xmix rfp rfn lop lon ifp ifn ib_gm ib_bl vdd 0 mixer
xdet ifp ifn drst ith ib_det det ref vdd 0 env_detector
xcmp det ref clk cmp vdd 0 comparator
xbias ibias ib_lna ib_cg ib_lna ib_cas ib_gm ib_bl ib_det vdd 0 bias
rlna ib_lna 0 10k
.include $ROOT/benches/ibias.spice
bibias vdd ibias i=ibias_at_temp()
iith vdd ith 10u
cifp ifp 0 1p
cifn ifn 0 1p
ccmp cmp 0 5f

* tank and LO drives at rest
vrfp rfps vdd dc 0 sin(0 0 5.8g 0 0 0)
rrfp rfps rfp 50
vrfn rfns vdd dc 0 sin(0 0 5.8g 0 0 0)
rrfn rfns rfn 50
vlop lops 0 dc 0 sin(0 0 5.79g 0 0 0)
rlop lops lop 50
vlon lons 0 dc 0 sin(0 0 5.79g 0 0 0)
rlon lons lon 50

* detector released at release_ns, clock running
vdrst drsts 0 pulse({vdd} 0 {release_ns}n 50p 50p 1 2)
rdrst drsts drst 1k
vclk clks 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
rclk clks clk 100

* The IF tone (EMF if_peak a side) comes in through 20 kohm a side with the LO stopped, which
* keeps GHz steps out of the detector's runs.
vifp ifps 0 dc 0 sin(0 {if_peak} 10meg 0 0 0)
rifp ifps ifpc 20k
cifpc ifpc ifp 20p
vifn ifns 0 dc 0 sin(0 -{if_peak} 10meg 0 0 0)
rifn ifns ifnc 20k
cifnc ifnc ifn 20p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(ifp) v(ifn) v(det) v(ref) v(cmp)
tran 20p 170n 0 100p
let vif = v(ifp) - v(ifn)
let margin = v(det) - v(ref)
wrdata {name}.dat vif margin v(cmp)
.endc
.end
