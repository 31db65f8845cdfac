* headroom: VDS and VDSAT of the signal-path devices at -31.5 dBm, LO running, at the best code
.param rf_ac=0 rf_avail={avail} lo_on=1 lo_db={lo_db} code={code}
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code_drive.spice
vclk clk 0 0
vdrst drst 0 0

.control
set num_threads=1
* trapezoidal, because gear damps the 5.8 GHz tanks and read the swing small (3.7 mV optimistic at ff_cold)
option method=trap reltol=1e-4
set wr_singlescale
set wr_vecnames

* PSP reports vds after it swaps source and drain, so sdint is kept to give the sign back
save @n.xfe.xcore.xlna.xm1.nsg13_lv_nmos[vds] @n.xfe.xcore.xlna.xm1.nsg13_lv_nmos[vdss] @n.xfe.xcore.xlna.xm1.nsg13_lv_nmos[sdint]
save @n.xfe.xcore.xbalun.xm2.nsg13_lv_nmos[vds] @n.xfe.xcore.xbalun.xm2.nsg13_lv_nmos[vdss] @n.xfe.xcore.xbalun.xm2.nsg13_lv_nmos[sdint]
save @n.xfe.xcore.xbalun.xm3.nsg13_lv_nmos[vds] @n.xfe.xcore.xbalun.xm3.nsg13_lv_nmos[vdss] @n.xfe.xcore.xbalun.xm3.nsg13_lv_nmos[sdint]
save @n.xfe.xcore.xbalun.xm4.nsg13_lv_nmos[vds] @n.xfe.xcore.xbalun.xm4.nsg13_lv_nmos[vdss] @n.xfe.xcore.xbalun.xm4.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm5.nsg13_lv_nmos[vds] @n.xfe.xamp.xm5.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm5.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm6.nsg13_lv_nmos[vds] @n.xfe.xamp.xm6.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm6.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm7.nsg13_lv_nmos[vds] @n.xfe.xamp.xm7.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm7.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm8.nsg13_lv_nmos[vds] @n.xfe.xamp.xm8.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm8.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm9.nsg13_lv_nmos[vds] @n.xfe.xamp.xm9.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm9.nsg13_lv_nmos[sdint]
save @n.xfe.xamp.xm10.nsg13_lv_nmos[vds] @n.xfe.xamp.xm10.nsg13_lv_nmos[vdss] @n.xfe.xamp.xm10.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm1.nsg13_lv_nmos[vds] @n.xfe.xmix.xm1.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm1.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm2.nsg13_lv_nmos[vds] @n.xfe.xmix.xm2.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm2.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm3.nsg13_lv_nmos[vds] @n.xfe.xmix.xm3.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm3.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm4.nsg13_lv_nmos[vds] @n.xfe.xmix.xm4.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm4.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm5.nsg13_lv_nmos[vds] @n.xfe.xmix.xm5.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm5.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm6.nsg13_lv_nmos[vds] @n.xfe.xmix.xm6.nsg13_lv_nmos[vdss] @n.xfe.xmix.xm6.nsg13_lv_nmos[sdint]
save @n.xfe.xmix.xm7.nsg13_lv_pmos[vds] @n.xfe.xmix.xm7.nsg13_lv_pmos[vdss] @n.xfe.xmix.xm7.nsg13_lv_pmos[sdint]
save @n.xfe.xmix.xm8.nsg13_lv_pmos[vds] @n.xfe.xmix.xm8.nsg13_lv_pmos[vdss] @n.xfe.xmix.xm8.nsg13_lv_pmos[sdint]

* 150 ns left out of the file while the IF common-mode loop recovers from the LO's start, then one 10 MHz beat
tran 5p 250n 150n 5p
wrdata headroom.dat all
.endc
.end
