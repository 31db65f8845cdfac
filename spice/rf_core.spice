* rf_core: input stage and cross-coupled balun with estimated wire loads

* M1 and M2 hang on one pair of reference diodes, so a diode's mismatch moves both
* currents alike and the common-gate currents keep their ratio
.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
xlna RFG x S IBN VSS lna_input
xbalun x OUTP OUTN IBCG IBN VDD VSS balun

* wire loads until the core is extracted
xwire_x x VSS cparasitic c=30f
xwire_outp OUTP VSS cparasitic c=20f
xwire_outn OUTN VSS cparasitic c=20f
.ends rf_core
