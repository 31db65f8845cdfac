* cm_startup: IF common mode 2 us after the supply and the bias current rise from 0 in 1 us, LO running
vdd vdd 0 pwl(0 0 1u {vdd})
xmix rfp rfn lop lon ifp ifn ib_gm ib_bl vdd 0 mixer
xdet ifp ifn 0 ith ib_det det ref vdd 0 env_detector
xbias ibias ib_lna ib_cg ib_lna ib_cas ib_gm ib_bl ib_det vdd 0 bias
rlna ib_lna 0 10k
.include $ROOT/benches/ibias.spice
bibias vdd ibias i=ibias_at_temp()*min(time/1u, 1)
iith vdd ith pwl(0 0 1u 10u)
cifp ifp 0 1p
cifn ifn 0 1p

* tank nodes held at the supply through 50 ohm, as the coils hold them
rrfp vdd rfp 50
rrfn vdd rfn 50

* LO at its nominal level, running from the start
.param lo_on=1 lo_db=0
.include $ROOT/benches/lo.spice

.control
set num_threads=1
* gear at 20 ps: the LO only has to switch the quad here, and a 3.2 us run at the mixer bench's steps takes an hour
option method=gear reltol=1e-4
save ifp ifn
tran 20p 3.2u 0 20p uic
let cm = (v(ifp) + v(ifn)) / 2
wrdata startup.dat cm
.endc
.end
