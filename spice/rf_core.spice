* rf_core: input stage and cross-coupled balun with estimated wire loads

.subckt rf_core RFG S OUTP OUTN IBLNA IBCG IBM2 VDD VSS
xlna RFG X S IBLNA VSS lna_input
xbalun X OUTP OUTN IBCG IBM2 VDD VSS balun

* wire loads until the core is extracted
xwire_x X VSS cparasitic c=30f
xwire_outp OUTP VSS cparasitic c=20f
xwire_outn OUTN VSS cparasitic c=20f
.ends rf_core
