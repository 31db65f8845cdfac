"""Measurements on ngspice results for the rivtoll benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with `columns` vectors: returns (x, [y1, y2, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    x = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return x, [data[:, 2 * i + 1] for i in range(columns)]


def tone(t, v, frequency, start, periods):
    """Amplitude and phase (degrees) of one tone over whole periods from `start`.

    The waveform is resampled on a uniform grid, because ngspice's time steps are not.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 4:
        raise MeasureError("time and value vectors are short or of unequal length")
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    samples = max(64, int(periods * 64))
    grid = start + np.arange(samples) * (stop - start) / samples
    resampled = np.interp(grid, t, v)
    phasor = 2.0 / samples * np.sum(resampled * np.exp(-2j * np.pi * frequency * (grid - start)))
    return abs(phasor), math.degrees(np.angle(phasor))


def db20(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio}")
    return 20.0 * math.log10(ratio)


def available_voltage(dbm, resistance=50.0):
    """Peak available voltage of a source delivering `dbm` into a matched load."""
    return math.sqrt(2.0 * resistance * 10.0 ** ((dbm - 30.0) / 10.0))


def balance(positive, negative):
    """Amplitude imbalance (dB) and phase error from 180 degrees of two complex outputs."""
    positive = complex(positive)
    negative = complex(negative)
    if positive == 0 or negative == 0:
        raise MeasureError("an output is zero")
    imbalance = abs(db20(abs(positive) / abs(negative)))
    phase = math.degrees(np.angle(positive / negative))
    error = abs(abs(phase) - 180.0)
    return imbalance, error


def ring_decay(t, v, kick, window=(2e-9, 3e-9), carrier=5.8e9):
    """Ringing left `window` after a kick at `kick`, over the first peak, and the effective Q.

    Deviations are taken from the mean of the 0.5 ns before the kick. The effective Q is the Q
    of a resonator at `carrier` that decays from the first peak to what is left in the window,
    in the time between the two.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 4:
        raise MeasureError("time and value vectors are short or of unequal length")
    before = (t >= kick - 0.5e-9) & (t < kick)
    if t[0] > kick - 0.5e-9 or np.count_nonzero(before) < 2 or t[-1] < kick + window[1]:
        raise MeasureError("the run does not cover the kick and its ringing window")
    deviation = np.abs(v - np.mean(v[before]))

    early = (t >= kick) & (t < kick + window[0])
    late = (t >= kick + window[0]) & (t <= kick + window[1])
    first = int(np.flatnonzero(early)[np.argmax(deviation[early])])
    left = int(np.flatnonzero(late)[np.argmax(deviation[late])])
    # a 20 fC kick moves any node it reaches by millivolts
    if deviation[first] < 1e-6:
        raise MeasureError("no response to the kick")
    ratio = deviation[left] / deviation[first]
    if ratio >= 1:
        return ratio, math.inf
    if ratio <= 0:
        return ratio, 0.0
    return ratio, math.pi * carrier * (t[left] - t[first]) / math.log(1 / ratio)


def best_code(gains):
    """Index of the largest gain; the lower code wins a tie."""
    if len(gains) != 16:
        raise MeasureError(f"expected 16 gains, got {len(gains)}")
    if not all(math.isfinite(g) for g in gains):
        raise MeasureError("a gain is not finite")
    return max(range(16), key=lambda code: (gains[code], -code))


def edge_margin(gains):
    """Distance of the best code from the nearer end of the array."""
    code = best_code(gains)
    return min(code, 15 - code)


def trim_loss(gains, code):
    """Gain of `code` below the best code's, dB."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} out of range")
    return gains[best_code(gains)] - gains[code]


def wrong_decisions(decisions, expected):
    """Count decisions that differ from the expected level (0 or 1)."""
    if expected not in (0, 1):
        raise MeasureError("expected level must be 0 or 1")
    if len(decisions) == 0:
        raise MeasureError("no decisions")
    return sum(1 for d in decisions if d != expected)


def sample_decisions(t, v, edges, threshold):
    """Logic level of `v` at each time in `edges`."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no sampling times")
    if min(edges) < t[0] or max(edges) > t[-1]:
        raise MeasureError("a sampling time lies outside the run")
    return [int(np.interp(edge, t, v) > threshold) for edge in edges]


def read_scan(t, v, edges, threshold):
    """Bits of SCAN_OUT sampled just before each rising clock edge, MSB first, as an integer."""
    bits = sample_decisions(t, v, edges, threshold)
    word = 0
    for bit in bits:
        word = (word << 1) | bit
    return word


def parse_figures(text, names):
    """Values of `name = number` lines; every name must be present."""
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, value = line.partition("=")
        key = key.strip()
        if key in names:
            try:
                values[key] = float(value.split()[0])
            except (ValueError, IndexError) as error:
                raise MeasureError(f"unreadable value in line {line!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return values


def s11_db(v_input, emf):
    """S11 in dB from the input voltage of a 50 ohm source with the given EMF."""
    if emf == 0:
        raise MeasureError("source EMF is zero")
    return db20(abs(2.0 * complex(v_input) / emf - 1.0))


def worst(values):
    """Largest of a list of figures where a larger one is worse."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no figures, or a figure that is not finite")
    return max(values)


def noise_figure_db(input_noise, temperature, reference, resistance):
    """Noise figure from ngspice's input-referred noise density (V/sqrt(Hz) at the source EMF).

    The source resistor at `temperature` is part of that noise; the figure is referred to a
    source at `reference`.
    """
    if input_noise <= 0 or temperature <= 0 or reference <= 0:
        raise MeasureError("noise density and temperatures must be positive")
    source = 4.0 * 1.380649e-23 * temperature * resistance
    added = input_noise**2 - source
    return 10.0 * math.log10(1.0 + added / (4.0 * 1.380649e-23 * reference * resistance))


def mean_over(t, v, start, stop):
    """Time average of `v` from `start` to `stop` on ngspice's uneven steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise MeasureError("time and value vectors are short or of unequal length")
    if start < t[0] or stop > t[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, t, v)))


def read_named_wrdata(path, names):
    """Read the named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns (x, [y for each of `names`]); every name must be in the header.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names over data of shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors: {', '.join(missing)}")
    # `wrdata all` repeats the time scale, so only the names asked for must be unique
    repeated = [name for name in names if header.count(name) > 1]
    if repeated:
        raise MeasureError(f"{path}: vectors named twice: {', '.join(repeated)}")
    return data[:, 0], [data[:, header.index(name)] for name in names]


def terminal_vds(vds, sdint):
    """Drain-source voltage at the terminals from PSP's vds and sdint.

    PSP reports vds after swapping source and drain, so a reversed device shows a positive vds
    and sdint = -1. For a PMOS both are in the NMOS sense, so the result is VSD.
    """
    vds = np.asarray(vds, dtype=float)
    sdint = np.asarray(sdint, dtype=float)
    if vds.shape != sdint.shape:
        raise MeasureError("vds and sdint are of unequal length")
    if not np.all(np.abs(np.abs(sdint) - 1.0) < 1e-6):
        raise MeasureError("sdint holds values other than +1 and -1")
    return sdint * vds


def headroom(t, vds, vdsat, start, stop):
    """Smallest VDS - VDSAT from `start` to `stop`, and its time."""
    t = np.asarray(t, dtype=float)
    vds = np.asarray(vds, dtype=float)
    vdsat = np.asarray(vdsat, dtype=float)
    if not t.size == vds.size == vdsat.size or t.size < 2:
        raise MeasureError("time and value vectors are short or of unequal length")
    if stop <= start:
        raise MeasureError("the window is empty")
    # the run may start one step after a tran tstart
    slack = 1e-4 * (stop - start)
    if t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (t >= start - slack) & (t <= stop + slack)
    margin = vds[inside] - vdsat[inside]
    index = int(np.argmin(margin))
    return float(margin[index]), float(t[inside][index])


def worst_device(minima):
    """Device with the smallest headroom from {name: (headroom, time)}; the first listed wins a tie."""
    if not minima:
        raise MeasureError("no devices")
    for name, (value, _) in minima.items():
        if not math.isfinite(value):
            raise MeasureError(f"headroom of {name} is not finite")
    name = min(minima, key=lambda device: minima[device][0])
    return name, minima[name]


def zero_crossing_db(low, high):
    """Level in dB where a margin crosses zero, interpolated linearly in dB between two
    (level_db, margin) points that bracket it, the lower level first."""
    (x0, y0), (x1, y1) = low, high
    if not x0 < x1:
        raise MeasureError(f"levels out of order: {x0} and {x1}")
    if not y0 <= 0 <= y1 or y0 == y1:
        raise MeasureError(f"margins {y0} and {y1} do not bracket zero")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def read_ascii_raw(path):
    """Vectors of a one-plot ngspice raw file written with filetype=ascii, as a list of
    (name, values) in file order (a name may repeat)."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = []
        for line in lines[values_at:]:
            fields = line.split()
            if not fields:
                continue
            # each point starts with its index, then its first value on the same line
            numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ascii raw file: {error}") from error
    if count < 1 or points < 1 or len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"{path}: values that are not finite")
    return [(name, [numbers[p * count + i] for p in range(points)]) for i, name in enumerate(names)]


def device_noise(vectors):
    """Each device's output noise density from a noise plot's summary, {device: V/sqrt(Hz)}.

    ngspice names a device's total onoise_<device> and its parts onoise_<device>_<part>; a
    name that extends another by '_' is a part. The totals must add up, in power, to
    onoise_spectrum within 1%.
    """
    first = {}
    for name, values in vectors:
        first.setdefault(name, values[0])
    if "onoise_spectrum" not in first:
        raise MeasureError("no onoise_spectrum in the noise plot")
    names = [name for name in first if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(name.startswith(other + "_") for other in names if other != name):
            totals[name[len("onoise_"):]] = first[name]
    if not totals:
        raise MeasureError("no per-device noise in the noise plot; was pts_per_summary given?")
    power = sum(value**2 for value in totals.values())
    if abs(power / first["onoise_spectrum"] ** 2 - 1.0) > 0.01:
        raise MeasureError(f"device noise adds up to {math.sqrt(power):.4g}, "
                           f"onoise_spectrum is {first['onoise_spectrum']:.4g}")
    return totals


def noise_of(totals, devices):
    """Output noise density of the listed device instances (hierarchical paths such as
    'xfe.xmix.xm3'), added in power; each must be in `totals`, once."""
    found = {}
    for key, value in totals.items():
        # a key is the device letter, the instance path, then the model or element name
        path = key.lower().split(".", 1)[-1].rsplit(".", 1)[0]
        found.setdefault(path, []).append(value)
    missing = [device for device in devices if device.lower() not in found]
    if missing:
        raise MeasureError(f"no noise of {', '.join(missing)}")
    twice = [device for device in devices if len(found[device.lower()]) > 1]
    if twice:
        raise MeasureError(f"more than one noise total for {', '.join(twice)}")
    return math.sqrt(sum(found[device.lower()][0] ** 2 for device in devices))


def phase_average(densities):
    """Time average of a noise power density over LO phases taken at equal steps of phase, from
    densities in V/sqrt(Hz); returns V/sqrt(Hz)."""
    densities = list(densities)
    if not densities or not all(math.isfinite(d) and d >= 0 for d in densities):
        raise MeasureError("no densities, or one that is negative or not finite")
    return math.sqrt(sum(d**2 for d in densities) / len(densities))


# all odd harmonics of a hard-switched quad against its fundamental, for white noise
FOLDING = math.pi**2 / 8


def dsb_noise_figure_db(tank_db, switch_db, post_noise, emf_gain, reference, resistance, folding=FOLDING):
    """Double-sideband noise figure of the RF part followed by a switching mixer.

    `tank_db` is the figure to the tank and `switch_db` the figure to the quad's sources, both
    from .noise at the RF; what the mixer adds before its switches is counted `folding` times,
    for the noise that the LO's odd harmonics fold in. `post_noise` is the IF noise density
    (V/sqrt(Hz)) of the switches and loads, `emf_gain` the conversion gain from the source EMF
    to the IF (V/V). The source's noise at `reference` reaches the IF from both sidebands.
    """
    if post_noise < 0 or emf_gain <= 0 or reference <= 0 or resistance <= 0 or folding < 1:
        raise MeasureError("noise, gain, temperature, resistance and folding out of range")
    if switch_db < tank_db - 0.01:
        raise MeasureError(f"the quad's sources ({switch_db:.3f} dB) are quieter than the tank ({tank_db:.3f} dB)")
    tank, switch = 10 ** (tank_db / 10), 10 ** (switch_db / 10)
    source_at_if = 2.0 * 4.0 * 1.380649e-23 * reference * resistance * emf_gain**2
    return 10.0 * math.log10(tank + folding * max(switch - tank, 0.0) + post_noise**2 / source_at_if)


def sweep(frequency, values, kind):
    """A frequency sweep and its values as arrays, at least three points, finite, rising."""
    f = np.asarray(frequency, dtype=float)
    v = np.asarray(values, dtype=kind)
    if f.size != v.size or f.size < 3:
        raise MeasureError("frequency and value vectors are short or of unequal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies not rising, or values that are not finite")
    return f, v


def noise_bandwidth(frequency, magnitude, reference):
    """Noise bandwidth (Hz) of a response sampled from near DC upward: the integral of its
    power over frequency, over its power at `reference`, trapezoidal in frequency."""
    f, h = sweep(frequency, magnitude, float)
    if not f[0] <= reference <= f[-1]:
        raise MeasureError(f"reference {reference:g} Hz outside {f[0]:g} to {f[-1]:g} Hz")
    if h[-1] ** 2 > 1e-3 * np.max(h) ** 2:
        raise MeasureError("the response has not fallen 30 dB by the last frequency")
    at_reference = np.interp(reference, f, h)
    if at_reference <= 0:
        raise MeasureError("no response at the reference frequency")
    power = h ** 2
    # the band below the first point is taken flat at its value
    return float((np.sum((power[1:] + power[:-1]) / 2 * np.diff(f)) + power[0] * f[0]) / at_reference ** 2)


def loop_margins(frequency, ratio):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a loop's return ratio, which is
    positive at the lowest frequency where the feedback is negative."""
    f, ratio = sweep(frequency, ratio, complex)
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if magnitude[0] <= 1:
        raise MeasureError(f"return ratio {magnitude[0]:.3g} at {f[0]:g} Hz, no loop gain")
    if abs(phase[0]) > 45:
        raise MeasureError(f"return ratio at {phase[0]:.0f} deg at {f[0]:g} Hz, so the feedback is positive")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"no unity-gain crossing up to {f[-1]:g} Hz")
    i = below[0] - 1
    share = math.log(magnitude[i]) / math.log(magnitude[i] / magnitude[i + 1])
    log_unity = math.log(f[i]) + share * math.log(f[i + 1] / f[i])
    unity = math.exp(log_unity)
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    return unity, 180.0 + phase_at


def settling_error(t, v, at, stop, window):
    """Mean of `v` over `window` seconds up to `at`, less its mean over the run's last `window`
    up to `stop`, its final value."""
    return mean_over(t, v, at - window, at) - mean_over(t, v, stop - window, stop)
