* rf_core: input stage and cross-coupled balun, the drawn core

* M1 and M2 hang on one pair of reference diodes, so a diode's mismatch moves both
* currents alike and the common-gate currents keep their ratio
.subckt rf_core RFG S OUTP OUTN IBN IBCG VDD VSS
xlna RFG x S IBN VSS lna_input
xbalun x OUTP OUTN IBCG IBN VDD VSS balun
.ends rf_core
