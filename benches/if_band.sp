* if band: differential impedance at the IF with the LO stopped, for the model's noise bandwidth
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

* tank, LO, clock and detector reset at rest
rrfp rfp vdd 50
rrfn rfn vdd 50
rlop lop 0 50
rlon lon 0 50
vdrst drst 0 {vdd}
vclk clk 0 0

* unit differential current into the IF
iif ifn ifp dc 0 ac 1

.control
set num_threads=1
ac dec 40 100k 20g
let zif = mag(v(ifp) - v(ifn))
wrdata {name}.dat zif
.endc
.end
