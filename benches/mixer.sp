* mixer: conversion gain from the tank nodes to the IF, driven from 50 ohm a side with the LO running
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

* tank drive, rf_peak a side
vrfp rfps vdd dc 0 sin(0 {rf_peak} 5.8g 0 0 0)
rrfp rfps rfp 50
vrfn rfns vdd dc 0 sin(0 -{rf_peak} 5.8g 0 0 0)
rrfn rfns rfn 50

.param lo_on=1 lo_db={lo_db}
.include $ROOT/benches/lo.spice

* detector reset and clock
vdrst drsts 0 pulse({vdd} 0 40n 50p 50p 1 2)
rdrst drsts drst 1k
vclk clks 0 pulse(0 {vdd} 0 50p 50p 6.2n 12.5n)
rclk clks clk 100

.control
set num_threads=1
* the trapezoidal rule, because gear loses 0.16 dB where the mixer runs at 5.8 GHz
option method=trap reltol=1e-4
save v(ifp) v(ifn) v(det) v(ref) v(cmp)
tran 5p 250n 0 8p
let vif = v(ifp) - v(ifn)
let margin = v(det) - v(ref)
wrdata {name}.dat vif margin v(cmp)
.endc
.end
