"""Simulation steps shared by the chain, trim and loop benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
F_RF = 5.8e9
F_LO = 5.79e9
F_IF = 10e6
CLOCK_NS = 12.5

# tone levels at the antenna: the small-signal reference and the compression point
SMALL_DBM = -60.0
LARGE_DBM = -31.5


# what signoff sets for every run; any other SIGNOFF_ name is a condition of the row
RUN_NAMES = {"CAP", "CORNER", "DIR", "HBT", "HEADER", "NETLIST", "PROCESS", "RES", "SEED", "TEMP", "VDD"}


class Corner:
    """What signoff hands a command bench: corner, models, cells, run folder and the row's
    conditions. A bench names the conditions that it applies (tank_shift, lo_db), and any other
    condition fails it rather than run without it."""

    def __init__(self, environ=os.environ, applies=()):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from error
        conditions = {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items()
                      if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in RUN_NAMES}
        ignored = sorted(set(conditions) - set(applies))
        if ignored:
            raise MeasureError(f"this bench does not apply {', '.join(ignored)}")
        try:
            self.shift = float(conditions.get("tank_shift", "0"))
            self.lo_db = float(conditions.get("lo_db", "0"))
        except ValueError as error:
            raise MeasureError(f"condition: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def project_file(relative):
    """A project SPICE file with $ROOT resolved, as signoff does for decks."""
    return (ROOT / relative).read_text().replace("$ROOT", str(ROOT))


def models_and_cells(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"


# a bare {name} in a bench deck is a placeholder, except the supply that every run sets
PLACEHOLDER = re.compile(r"\{([A-Za-z_]\w*)\}")
SPICE_NAMES = {"vdd"}


def fill(text, values):
    """Deck text with every {name} placeholder replaced by str(values[name])."""
    found = set(PLACEHOLDER.findall(text)) - SPICE_NAMES
    missing = sorted(found - set(values))
    unused = sorted(set(values) - found)
    if missing or unused:
        raise MeasureError(f"deck placeholders: missing {missing}, not in the deck {unused}")
    return PLACEHOLDER.sub(lambda match: str(values.get(match.group(1), match.group(0))), text)


def bench_deck(corner, relative, values=None, shifted=False):
    """A bench deck file filled with `values` on this corner's models, cells and supply. A deck
    that drives the LO from {lo_db} gets the corner's LO level. With `shifted` the corner's tank
    shift goes in as the last element before the control block."""
    text = project_file(relative)
    values = dict(values or {})
    if "{lo_db}" in text:
        values.setdefault("lo_db", f"{corner.lo_db:g}")
    title, body = fill(text, values).split("\n", 1)
    if shifted:
        if "\n.control\n" not in body:
            raise MeasureError(f"{relative} has no control block")
        body = body.replace("\n.control\n", f"\n{shift_element(corner)}.control\n", 1)
    return f"{title}\n{models_and_cells(corner)}.param vdd={corner.vdd}\n{body}"


def core_lines(netlist_text):
    """Device lines of the rf_core subcircuit, lower case."""
    match = re.search(r"^\.subckt\s+rf_core\b.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not match:
        raise MeasureError("no rf_core subcircuit in the netlist")
    return [line.lower().split() for line in match.group(0).splitlines()[1:]]


def core_is_schematic(lines):
    """True where rf_core still holds its two leaf instances, false for the flat extracted core."""
    return any(fields and fields[0] == "xlna" for fields in lines)


def run_bench_deck(corner, name, body):
    """Run a bench deck's body (after its title line) on this corner's models and cells."""
    deck = f"* {name} at {corner.name}\n{models_and_cells(corner)}.param vdd={corner.vdd}\n{body}"
    return run_ngspice(corner, name, deck)


def run_ngspice(corner, name, deck):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    # ngspice expands $ROOT in the fixture's own includes from its environment
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True,
        env={**os.environ, "ROOT": str(ROOT)},
    )
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice {name} failed: {bad[:3] or result.returncode}")
    return log


def resonating_capacitance():
    """Capacitance across the tank that resonates its two coils at 5.8 GHz."""
    text = project_file("spice/rivtoll_fe.spice")
    for line in text.splitlines():
        if line.lower().startswith(".param lt_tank"):
            value = line.split("=", 1)[1].strip().lower().rstrip("h")
            inductance = float(value[:-1]) * 1e-9 if value.endswith("n") else float(value)
            return 1.0 / ((2 * math.pi * F_RF) ** 2 * 2 * inductance)
    raise MeasureError("spice/rivtoll_fe.spice has no .param lt_tank")


def shift_element(corner):
    if corner.shift == 0:
        return ""
    return f"cshift xfe.tp xfe.tn {corner.shift * resonating_capacitance():.6e}\n"


def ac_gains(corner, name="ac_gains"):
    """AC gain from the available source voltage to the tank, per code, in dB."""
    log = run_ngspice(corner, name, bench_deck(corner, "benches/tank_gain.sp", shifted=True))
    values = measure.parse_figures(log, [f"gain_{code}" for code in range(16)])
    return [measure.db20(values[f"gain_{code}"]) for code in range(16)]


# The trip is read from the transistors at the moment the logic decides, so it already holds
# the detector's settling, and the model's detector settles at once.
DETECTOR_TAU_NS = 1.0


def if_noise_mhz(corner):
    """Noise bandwidth of the IF at the detector, in MHz, from the mixer's differential IF
    impedance with the LO stopped (an .ac run of this corner), referred to the 10 MHz IF."""
    run_ngspice(corner, "if_band", bench_deck(corner, "benches/if_band.sp", {"name": "if_band"}))
    f, (z,) = measure.read_wrdata(corner.folder / "if_band.dat", 1)
    return measure.noise_bandwidth(f, z, F_IF) / 1e6


def write_model_params(path, gains_db, trip_mv, tau_ns, limit_mv, balance=(0.0, 0.0), noise_nv=0.0,
                       noise_mhz=1.0, latch_ns=1.0):
    """The model's parameter file, one value a line with its unit."""
    if len(gains_db) != 16:
        raise MeasureError("model needs 16 gains")
    values = [
        ("trip_mv", trip_mv, "mV"), ("tau_ns", tau_ns, "ns"), ("limit_mv", limit_mv, "mV"),
        ("latch_ns", latch_ns, "ns"), ("imbalance_db", balance[0], "dB"),
        ("phase_error_deg", balance[1], "deg"), ("noise_nv", noise_nv, "nV/rtHz"),
        ("noise_mhz", noise_mhz, "MHz"),
    ]
    values += [(f"gain_db_{code}", gain, "dB") for code, gain in enumerate(gains_db)]
    Path(path).write_text("".join(f"{name} {value:.6g} {unit}\n" for name, value, unit in values))


def balun_balance(corner):
    """Imbalance (dB) and phase error (deg) of the balun's outputs, from the balun deck."""
    log = run_bench_deck(corner, "balun", project_file("benches/balun.sp").split("\n", 1)[1])
    v = measure.parse_figures(log, ["vp_re", "vp_im", "vn_re", "vn_im"])
    return measure.balance(complex(v["vp_re"], v["vp_im"]), complex(v["vn_re"], v["vn_im"]))


# the cap bank's middle code, at which the noise runs are made
NOISE_CODE = 8


def rf_noise(corner, name="noise"):
    """Input-referred noise densities (V/sqrt(Hz), to the source EMF) of the LNA to the balun
    output and of the RF part to the tank, from noise.sp at NOISE_CODE with the tank shift."""
    log = run_ngspice(corner, name, bench_deck(corner, "benches/noise.sp", {"code": NOISE_CODE}, shifted=True))
    return measure.parse_figures(log, ["lna_inoise", "tank_inoise"])


def input_noise_nv(corner):
    """Noise of the RF part up to the tank, referred to the available source voltage, in
    nV/sqrt(Hz), from the noise deck's .noise (the mixer's own noise is left out)."""
    # ngspice refers it to the source EMF, which is twice the available voltage
    return rf_noise(corner)["tank_inoise"] / 2 * 1e9


def tone_search(corner, params_path, probe=None):
    """Datasheet tone search and trim through the model and rivtoll_trim in Icarus, or with
    `probe` = (dBm, code) the model's conversion gain there."""
    binary = corner.folder / "search.vvp"
    sources = [ROOT / "benches/logic/tb_search.sv", ROOT / "rtl/rivtoll_trim.sv", ROOT / "model/rivtoll_model.sv"]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
        capture_output=True, text=True,
    )
    if compile_run.returncode != 0:
        raise MeasureError(f"iverilog: {compile_run.stderr.strip()}")
    arguments = ["vvp", "-n", str(binary), f"+params={params_path}"]
    if probe:
        arguments += [f"+probe_dbm={probe[0]:.4f}", f"+probe_code={probe[1]}"]
    run = subprocess.run(arguments, capture_output=True, text=True, cwd=corner.folder)
    (corner.folder / "search.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout.upper():
        raise MeasureError(f"tone search failed: {run.stdout.strip()[-300:]}")
    if probe:
        return measure.parse_figures(run.stdout, ["model_gain_db"])["model_gain_db"]
    integers = ["valid", "code", "first", "last", "best"]
    reals = ["tone_dbm", "tone_margin_db", "compression_db", "noise_mv"]
    values = measure.parse_figures(run.stdout, integers + reals)
    return {key: (int(v) if key in integers else v) for key, v in values.items()}


def if_block_run(corner, relative, name, values):
    """Mixer, detector, comparator and bias in one of their own decks (mixer.sp, trip.sp)."""
    run_ngspice(corner, name, bench_deck(corner, relative, {"name": name, **values}))
    t, (vif, margin, cmp) = measure.read_wrdata(corner.folder / f"{name}.dat", 3)
    return t, vif, margin, cmp


def mixer_gain(corner, amplitude):
    """Conversion gain, tank differential peak to IF differential peak, in dB, over one IF
    period after 150 ns, by which the IF common-mode loop has recovered from the LO's start."""
    t, vif, _, _ = if_block_run(corner, "benches/mixer.sp", f"mixer_{amplitude * 1e3:.3g}mv",
                                {"rf_peak": f"{amplitude / 2:.6e}"})
    if_peak, _ = measure.tone(t, vif, F_IF, 150e-9, 1)
    return measure.db20(if_peak / amplitude)


def detector_trip(corner, guess_mv=60.0, tries=6):
    """IF differential peak at which the detector output crosses the comparator reference
    when the logic decides, interpolated in dB between two runs that bracket it.

    The first two runs, at 0.7 and 1.4 times the guess, are the pair that bracketed the trip at
    each of the four corners in the CI run of commit dd1769b (as its third run, after a guess
    twice this one); a trip outside them takes more runs."""
    release_ns = 40

    def margin_at(factor):
        # the 20 kohm feed against the mixer load divides the EMF by about 15
        emf = guess_mv * factor * 1e-3 * 15
        t, vif, margin, _ = if_block_run(corner, "benches/trip.sp", f"trip_{factor:g}",
                                         {"if_peak": f"{emf / 2:.6e}", "release_ns": release_ns})
        if_peak, _ = measure.tone(t, vif, F_IF, 60e-9, 1)
        # the logic's majority rests on the middle of its three decisions, 112.5 ns after release
        at = release_ns * 1e-9 + 112.5e-9
        return measure.db20(if_peak * 1e3), float(measure.np.interp(at, t, margin))

    low, high = margin_at(0.7), margin_at(1.4)
    factor = 0.7
    for attempt in range(tries + 1):
        if high[1] <= low[1]:
            raise MeasureError(f"detector margin does not grow with the IF: {low}, {high}")
        if low[1] <= 0 <= high[1]:
            break
        if attempt == tries:
            raise MeasureError(f"no bracket of the trip after {tries} more runs: {low}, {high}")
        if low[1] > 0:
            factor /= 2
            high, low = low, margin_at(factor)
        else:
            factor *= 2
            low, high = high, margin_at(2 * factor)
    return 10 ** (measure.zero_crossing_db(low, high) / 20), (low, high)


def chain_model(corner, compression=True, merge=None):
    """Model parameters from block runs at this corner: tank gain per code (AC), the mixer's
    small-signal gain and the detector's trip (transients), the balun's balance (AC) and the
    input noise (.noise). With `compression` the mixer's and the RF part's drops at -31.5 dBm
    (transients) set the soft limit, and without it the model stays linear. `merge`, given the
    corner and the tank gains, returns the corner on which the whole chain's transients run
    (model["chain_corner"])."""
    tank_db = ac_gains(corner)
    best = measure.best_code(tank_db)
    small = measure.available_voltage(SMALL_DBM) * 10 ** (tank_db[best] / 20)
    mixer_db = mixer_gain(corner, small)
    gains = [g + mixer_db for g in tank_db]
    model = {"tank_db": tank_db, "best": best, "gains": gains, "mixer_db": mixer_db,
             "chain_corner": merge(corner, tank_db) if merge else corner}

    limit_mv = 1e6
    if compression:
        large = measure.available_voltage(LARGE_DBM) * 10 ** (tank_db[best] / 20)
        model["mixer_drop"] = mixer_db - mixer_gain(corner, large)
        model["range_drop"] = mixer_db - mixer_gain(corner, 1.5 * large)
        model["rf_drop"] = rf_compression(model["chain_corner"], best)
        linear_mv = measure.available_voltage(LARGE_DBM) * 10 ** (gains[best] / 20) * 1e3
        limit_mv = limit_for(model["rf_drop"] + model["mixer_drop"], linear_mv)

    model["trip_mv"], _ = detector_trip(corner)
    model["balance"] = balun_balance(corner)
    model["noise_nv"] = input_noise_nv(corner)
    model["params"] = corner.folder / "model.par"
    model["noise_mhz"] = if_noise_mhz(corner)
    write_model_params(model["params"], gains, model["trip_mv"], DETECTOR_TAU_NS, limit_mv,
                       model["balance"], model["noise_nv"], model["noise_mhz"])
    return model


def linear_model(corner):
    """The model with no compression (no large-signal runs), as a tuple."""
    model = chain_model(corner, compression=False)
    return model["tank_db"], model["best"], model["gains"], model["trip_mv"], model["params"]


def rf_deck(corner, code, dbm):
    avail = measure.available_voltage(dbm)
    return bench_deck(corner, "benches/rf_drop.sp", {"avail": f"{avail:.6e}", "code": code}, shifted=True)


def rf_compression(corner, code, large_dbm=LARGE_DBM, small_dbm=SMALL_DBM):
    """Gain drop to the tank at a large tone against a small one, whole chain, LO off."""
    gains = []
    for dbm in (small_dbm, large_dbm):
        avail = measure.available_voltage(dbm)
        run_ngspice(corner, f"rf_{abs(dbm):g}", rf_deck(corner, code, dbm))
        t, (tank,) = measure.read_wrdata(corner.folder / "rf.dat", 1)
        peak, _ = measure.tone(t, tank, F_RF, 5e-9, 17)
        gains.append(measure.db20(peak / avail))
    return gains[0] - gains[1]


def limit_for(compression_db, linear_mv):
    """Soft limit of the model that gives `compression_db` at an IF of `linear_mv` (linear)."""
    if compression_db <= 1e-4:
        return 1e6
    ratio = 10 ** (-compression_db / 20)
    return linear_mv / math.sqrt(1 / ratio ** 2 - 1)


def chain_transient_deck(corner, code, avail, name, stop_ns, release_ns):
    values = {"avail": f"{avail:.6e}", "code": code, "name": name, "stop_ns": stop_ns, "release_ns": release_ns}
    return bench_deck(corner, "benches/chain.sp", values, shifted=True)


def chain_transient(corner, code, tone_dbm, name, stop_ns=300, release_ns=60):
    """Whole chain on transistors at one code and tone, detector released at `release_ns`."""
    avail = measure.available_voltage(tone_dbm)
    run_ngspice(corner, name, chain_transient_deck(corner, code, avail, name, stop_ns, release_ns))
    t, (vif, cmp) = measure.read_wrdata(corner.folder / f"{name}.dat", 2)
    return t, vif, cmp, avail


def decisions_after(t, cmp, vdd, release_ns, count=8):
    """Comparator outputs just before the rising clock edges, from 100 ns after the release;
    the latch holds each decision through the next clock low phase."""
    first_edge = math.ceil((release_ns + 100) / CLOCK_NS)
    edges = [(first_edge + i) * CLOCK_NS * 1e-9 + 10e-9 for i in range(count)]
    return measure.sample_decisions(t, cmp, edges, vdd / 2)
