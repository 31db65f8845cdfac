* noise_mixer: the mixer's own IF noise at 10 MHz, with the LO held at one phase by currents into the quad gates
.param rf_ac=1 rf_avail=0 lo_on=0 lo_db=0 code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

* equal and opposite currents through the gate bias resistors set the gates' differential
* voltage and leave the bias node LB where it is; ideal current sources add no noise
ilgp 0 xfe.xmix.lgp dc {i_gate}
ilgn xfe.xmix.lgn 0 dc {i_gate}

.control
set num_threads=1
op
let gate_dv = v(xfe.xmix.lgp) - v(xfe.xmix.lgn)
echo "gate_dv = $&gate_dv"
* one point with its per-device summary, so that each device's share is in the noise plot
noise v(ifp, ifn) vrf lin 1 {f_if} {f_if} 1
setplot noise1
set filetype=ascii
write {name}.raw
.endc
.end
