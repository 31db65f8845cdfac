# Design failures

Each failure met while building the first cut, with its cause and the fix that went in.

## Tank resonating above 5.8 GHz at every code

With coils of 1.1 nH the AC run of the whole chain at tt put the tank peak at 8.1 GHz for code 0 and at 5.8 GHz only for code 15. The fixed capacitance on the tank (cascode drains, mixer coupling, wiring and the bank's off state) was smaller than the hand estimate. The coils were raised to 1.46 nH, which puts the peak at 5.85 GHz for code 7, and one unit is then about 4.3% of the resonating capacitance.

## Noise figure of 92 dB

The first noise bench printed an LNA noise figure of 92 dB at tt. ngspice gives the input-referred noise as a density in V/sqrt(Hz), and the measurement took it as V^2/Hz. The measurement now squares it, and its test checks a source with twice the noise power (3 dB) and with twice the noise voltage (6 dB). The deck also indexed a one-point noise vector, which ngspice refuses, and read the second analysis from a plot name that ngspice does not make.

## Balun imbalance over mismatch

Over 30 mismatch samples at tt the balun's amplitude imbalance reaches 3.9 dB (sigma 0.75 dB), although it is 0.36 dB without mismatch. The output currents of M3 and M4 follow the ratio of their gm, which follows their bias currents. Those are set by one-finger reference diodes of 2.5 um by 0.13 um for M1 and M2, and the bleed resistors take half of each current, which doubles the relative error in M3 and M4. This row is still open.
