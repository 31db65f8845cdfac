* rivtoll_fe: receive chain with its coils
.param lt_tank=1.46n
.subckt rivtoll_fe RFIN LOP LON IFP IFN IBIAS ITH CLK B0 B1 B2 B3 DRST CMP VDD VSS

* input match, coils outside the drawn core
xlg RFIN rfg coil l=3.3n
* 3.3 nH tunes the extracted core, whose gate node carries about 46 fF of wiring; 4.3 nH suited the schematic
xls s VSS coil l=0.4n

xcore rfg s outp outn ib_n ib_cg VDD VSS rf_core

* cascode stage and trimmed tank
xamp outp outn tp tn ib_cas VDD VSS cascode_amp
xltp tp VDD coil l={lt_tank}
xltn tn VDD coil l={lt_tank}
xbank tp tn B0 B1 B2 B3 VDD VSS cap_bank

* tank routing to the bank and the mixer
xwtp tp VSS cparasitic C=10f
xwtn tn VSS cparasitic C=10f

xmix tp tn LOP LON IFP IFN ib_gm ib_bl VDD VSS mixer

* trim detection
xdet IFP IFN DRST ITH ib_det det ref VDD VSS env_detector
xcmp det ref CLK CMP VDD VSS comparator

xbias IBIAS ib_n ib_cg ib_n ib_cas ib_gm ib_bl ib_det VDD VSS bias
.ends rivtoll_fe
