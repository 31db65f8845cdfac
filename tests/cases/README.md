# Test cases

`logic_cases.txt` holds the cases of the logic testbench, one a line, with these columns:

| column | meaning |
|---|---|
| name | case name |
| peak | tank peak, in codes (fractional) |
| q | loaded Q of the tank |
| tone_db | test tone above the comparator trip at the peak, dB |
| wrong_ns | comparator decisions taken sooner than this after the detector reset are inverted |
| latch_ns | comparator clock to latch output, ns (0 takes the default of 1 ns) |
| noise_nv | the chain's input noise density referred to the available source voltage, nV/sqrt(Hz), added to every decision from the model's seeded sequence (0 for none) |

The tank gain per code follows a parallel resonance at 5.8 GHz with one unit of the cap bank at 4.5% of the resonating capacitance. `logic_misses.txt` lists the cases that are known to miss, with the reason; they are printed as misses and do not count as failures.

The noise cases use 0.857 nV/sqrt(Hz), the figure that the model's parameters held at tt in `make model-drop` on commit 984d70f (extracted core), at the tone the datasheet's procedure sets.

The `flow_*` files are made-up excerpts of the flow's reports for `tests/test_flowreport.py`. `flow_sta_slow.rpt` and `flow_sta_fast.rpt` are OpenSTA corner reports (the fast one with a hold violation), `flow_sta_garbled.rpt` is one whose timer never read its Liberty, and `flow_route.log` with `flow_route_drc.rpt` is a detailed route that ended with 2 violations.
