* cm_loop: return ratio of the mixer's IF common-mode loop, broken at the bleed gates for AC only
vdd vdd 0 {vdd}
xmix vdd vdd lo lo ifp ifn ib_gm ib_bl vdd 0 mixer
xdet ifp ifn 0 ith ib_det det ref vdd 0 env_detector
xbias ibias ib_lna ib_cg ib_lna ib_cas ib_gm ib_bl ib_det vdd 0 bias
rlna ib_lna 0 10k
.include $ROOT/benches/ibias.spice
bibias vdd ibias i=ibias_at_temp()
iith vdd ith 10u
cifp ifp 0 1p
cifn ifn 0 1p
rlo lo 0 25

* the bleed gates sit on their own net, bgl, in the copy of the netlist this bench runs:
* the inductor closes the loop at DC and opens it for AC, and the test signal comes in through the capacitor
lbreak xmix.bg xmix.bgl 1e6
cinject xmix.bgl inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save xmix.bg xmix.bgl
op
ac dec 40 1k 1g
let ratio = -v(xmix.bg) / v(xmix.bgl)
wrdata return_ratio.dat real(ratio) imag(ratio)
.endc
.end
