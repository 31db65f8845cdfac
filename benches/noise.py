"""noise bench: the LNA's noise figure at 5.8 GHz, and an estimate of the front end's
double-sideband noise figure with the mixer in it.

ngspice has no periodic noise analysis, so the mixer's part is estimated in two shares.
- Before the switches: .noise at 5.8 GHz to the quad's sources gives the figure of the RF part
  and the mixer's transconductor, bleed and their bias, with the quad's and loads' own noise
  taken out. The signal and this noise are converted alike; what the LO's odd harmonics fold
  in is counted as for a hard-switched quad and white noise (pi^2/8 times), an upper bound.
- The switches and loads: .noise at the IF with the LO held at fixed phases (equal and
  opposite currents into the quad's gate nodes through their bias resistors), averaged in
  power over the phases. For white sources this is the time average that a periodic analysis
  gives; flicker noise is taken as if the LO did not move it, which overstates it.
The conversion gain that refers the IF noise to the antenna comes from a small-tone transient
of the whole front end at the same code. Noise of the transconductor side at the IF itself
(baseband, which a balanced quad rejects) is left out, as are the capacitances' effect on the
switches' noise at the LO's harmonics.
"""

import math
import sys

import chainlib
import measure
from chainlib import MeasureError

T0 = 290.0
SOURCE_OHM = 50.0

# every stimulus level of this bench
CODE = chainlib.NOISE_CODE   # the cap bank's code, the same in every run of the bench
TONE_DBM = -60.0             # tone for the conversion gain, far below compression
STOP_NS = 150                # transient length: 50 ns to settle, then one IF period
SETTLE_NS = 50
TRIAL_UA = 10.0              # gate current of the run that reads the gate bias resistance
PHASES = 6                   # LO phases over a quarter period, at the midpoints of equal steps

# the mixer's devices after the transconductor: the quad, its gate feeds and LB's diodes and
# feed, the IF loads and the common-mode sense resistors across them
MIXER = "xfe.xmix."
SWITCH_SIDE = [MIXER + name for name in (
    "xm3", "xm4", "xm5", "xm6", "xr5", "xr6", "xr16", "xm28", "xm29",
    "xr7", "xr8", "xc5", "xc6", "xr14", "xr15")]


def conversion(corner):
    """Conversion gain (IF differential peak over available peak) and the LO's differential
    peak at the quad gates, from one transient."""
    avail = measure.available_voltage(TONE_DBM)
    name = "noise_conv"
    values = {"avail": f"{avail:.6e}", "code": CODE, "name": name, "stop_ns": STOP_NS}
    chainlib.run_ngspice(corner, name, chainlib.bench_deck(corner, "benches/noise_conv.sp", values, shifted=True))
    t, (vif, vgate) = measure.read_wrdata(corner.folder / f"{name}.dat", 2)
    if_peak, _ = measure.tone(t, vif, chainlib.F_IF, SETTLE_NS * 1e-9, 1)
    gate_peak, _ = measure.tone(t, vgate, chainlib.F_LO, SETTLE_NS * 1e-9, 100)
    return if_peak / avail, gate_peak


def mixer_run(corner, name, current):
    """One .noise run of the front end at the IF with `current` into the quad's gates:
    the gate differential it set, and the mixer's own IF noise density."""
    values = {"code": CODE, "name": name, "i_gate": f"{current:.6e}", "f_if": f"{chainlib.F_IF:g}"}
    log = chainlib.run_ngspice(corner, name, chainlib.bench_deck(corner, "benches/noise_mixer.sp", values, shifted=True))
    gate_dv = measure.parse_figures(log, ["gate_dv"])["gate_dv"]
    totals = measure.device_noise(measure.read_ascii_raw(corner.folder / f"{name}.raw"))
    return gate_dv, measure.noise_of(totals, SWITCH_SIDE)


def switch_figure(corner, temperature):
    """Noise figure at 5.8 GHz to the quad's sources, without the switch side's own noise."""
    name = "noise_quad"
    values = {"code": CODE, "name": name, "f_rf": f"{chainlib.F_RF:g}"}
    chainlib.run_ngspice(corner, name, chainlib.bench_deck(corner, "benches/noise_quad.sp", values, shifted=True))
    vectors = measure.read_ascii_raw(corner.folder / f"{name}.raw")
    totals = measure.device_noise(vectors)
    first = {vector: values[0] for vector, values in reversed(vectors)}
    output, referred = first["onoise_spectrum"], first["inoise_spectrum"]
    switch_side = measure.noise_of(totals, SWITCH_SIDE)
    before = referred * math.sqrt(1.0 - (switch_side / output) ** 2)
    return measure.noise_figure_db(before, temperature, T0, SOURCE_OHM), (switch_side / output) ** 2


def main():
    corner = chainlib.Corner(applies=("tank_shift",))
    temperature = corner.temp + 273.15

    v = chainlib.rf_noise(corner, "noise_rf")
    lna_db = measure.noise_figure_db(v["lna_inoise"], temperature, T0, SOURCE_OHM)
    tank_db = measure.noise_figure_db(v["tank_inoise"], temperature, T0, SOURCE_OHM)

    switch_db, switch_share = switch_figure(corner, temperature)
    gain, gate_peak = conversion(corner)

    trial_dv, _ = mixer_run(corner, "noise_trial", TRIAL_UA * 1e-6)
    ohms = trial_dv / (2 * TRIAL_UA * 1e-6)
    if not 1e3 < ohms < 1e5:
        raise MeasureError(f"gate bias resistance of {ohms:.4g} ohm read from the trial run")

    densities = []
    for index in range(PHASES):
        phase = (index + 0.5) * 90.0 / PHASES
        target = gate_peak * math.cos(math.radians(phase))
        gate_dv, density = mixer_run(corner, f"noise_phase{index}", target / (2 * ohms))
        if abs(gate_dv - target) > 0.01 * gate_peak:
            raise MeasureError(f"phase {phase:g} deg: gate differential {gate_dv:.4g} V, wanted {target:.4g} V")
        densities.append(density)
        print(f"switch_noise_{index}_nv = {density * 1e9:.3f}")
    mixer_noise = measure.phase_average(densities)

    # ngspice refers noise to the source EMF, twice the available voltage
    fe_db = measure.dsb_noise_figure_db(tank_db, switch_db, mixer_noise, gain / 2, T0, SOURCE_OHM)
    print(f"lna_nf_db = {lna_db:.3f}")
    print(f"tank_nf_db = {tank_db:.3f}")
    print(f"quad_source_nf_db = {switch_db:.3f}")
    print(f"switch_share_at_rf = {switch_share:.4f}")
    print(f"conv_gain_db = {measure.db20(gain):.3f}")
    print(f"lo_gate_peak_mv = {gate_peak * 1e3:.1f}")
    print(f"gate_bias_ohm = {ohms:.1f}")
    print(f"switch_noise_nv = {mixer_noise * 1e9:.3f}")
    print(f"fe_nf_db = {fe_db:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
