* IBIAS as the datasheet gives it: 28 uA flat plus 20.5 uA proportional to absolute temperature, 48.5 uA at 27 C
.param ibias_flat=28u ibias_ptat=20.5u
.func ibias_at_temp() {ibias_flat + ibias_ptat*(temper + 273.15)/300.15}
