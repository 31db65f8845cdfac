import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def uneven_time(stop, steps, seed=1):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, steps))))
    return t / t[-1] * stop


# tone

def test_tone_amplitude_and_phase_of_known_if():
    t = uneven_time(400e-9, 20000)
    v = 0.3 + 0.120 * np.cos(2 * np.pi * 10e6 * (t - 100e-9) + math.radians(30))
    amplitude, phase = measure.tone(t, v, 10e6, 100e-9, 2)
    assert amplitude == pytest.approx(0.120, rel=0.01)
    assert phase == pytest.approx(30, abs=1.0)


def test_tone_rejects_the_mixing_product():
    t = uneven_time(300e-9, 60000)
    v = 0.05 * np.cos(2 * np.pi * 10e6 * t) + 0.2 * np.cos(2 * np.pi * 5.79e9 * t)
    amplitude, _ = measure.tone(t, v, 10e6, 100e-9, 2)
    assert amplitude == pytest.approx(0.05, rel=0.05)


def test_tone_sign_shows_in_phase():
    t = uneven_time(300e-9, 20000)
    _, plus = measure.tone(t, np.sin(2 * np.pi * 10e6 * t), 10e6, 0, 2)
    _, minus = measure.tone(t, -np.sin(2 * np.pi * 10e6 * t), 10e6, 0, 2)
    assert abs(abs(plus - minus) - 180) < 1


def test_tone_window_outside_run_fails():
    t = uneven_time(100e-9, 1000)
    with pytest.raises(MeasureError):
        measure.tone(t, np.zeros_like(t), 10e6, 50e-9, 2)


def test_tone_unequal_vectors_fail():
    with pytest.raises(MeasureError):
        measure.tone([0, 1, 2, 3, 4], [0, 1, 2], 1.0, 0, 1)


# available voltage

def test_available_voltage_at_minus_40_dbm():
    assert measure.available_voltage(-40) == pytest.approx(3.162e-3, rel=1e-3)
    assert measure.available_voltage(-34) == pytest.approx(2 * 3.162e-3, rel=0.01)


# balance

def test_balance_ideal_outputs():
    imbalance, error = measure.balance(1 + 0j, -1 + 0j)
    assert imbalance == pytest.approx(0, abs=1e-9)
    assert error == pytest.approx(0, abs=1e-9)


def test_balance_known_imbalance_both_orders():
    a = 1.0
    b = -10 ** (-1 / 20) * complex(math.cos(math.radians(5)), math.sin(math.radians(5)))
    assert measure.balance(a, b)[0] == pytest.approx(1.0, abs=1e-6)
    assert measure.balance(b, a)[0] == pytest.approx(1.0, abs=1e-6)
    assert measure.balance(a, b)[1] == pytest.approx(5.0, abs=1e-6)
    assert measure.balance(b, a)[1] == pytest.approx(5.0, abs=1e-6)


def test_balance_in_phase_outputs_are_180_degrees_off():
    assert measure.balance(1, 1)[1] == pytest.approx(180.0)


def test_balance_zero_output_fails():
    with pytest.raises(MeasureError):
        measure.balance(0, 1)


# ringing

def kicked(t, kick, quality, offset=0.0, frequency=5.8e9):
    decay = math.pi * frequency / quality
    after = t - kick
    return offset + np.where(after > 0, np.exp(-decay * after) * np.sin(2 * np.pi * frequency * after), 0)


def test_ring_decay_of_damped_sines():
    t = np.linspace(0, 5e-9, 50001)
    ratio_10, quality_10 = measure.ring_decay(t, kicked(t, 1e-9, 10), 1e-9)
    assert ratio_10 == pytest.approx(math.exp(-math.pi * 5.8e9 * 2e-9 / 10), rel=0.1)
    assert ratio_10 == pytest.approx(0.03, abs=0.005)
    assert quality_10 == pytest.approx(10, rel=0.05)
    ratio_20, quality_20 = measure.ring_decay(t, kicked(t, 1e-9, 20), 1e-9)
    assert ratio_20 > 0.1
    assert quality_20 == pytest.approx(20, rel=0.05)


def test_ring_decay_ignores_an_offset_and_reads_its_own_kick():
    t = np.linspace(0, 12e-9, 120001)
    v = kicked(t, 1e-9, 5, offset=0.5) + kicked(t, 6e-9, 30)
    ratio_first, quality_first = measure.ring_decay(t, v, 1e-9)
    ratio_second, quality_second = measure.ring_decay(t, v, 6e-9)
    assert ratio_first < 1e-3 and quality_first == pytest.approx(5, rel=0.05)
    assert ratio_second > 0.25 and quality_second == pytest.approx(30, rel=0.05)
    assert measure.worst([ratio_first, ratio_second]) == ratio_second
    assert measure.worst([ratio_second, ratio_first]) == ratio_second


def test_ring_decay_growing_and_short_runs():
    t = np.linspace(0, 5e-9, 5001)
    growing = np.where(t > 1e-9, np.exp((t - 1e-9) / 1e-9) * np.sin(2 * np.pi * 5.8e9 * t), 0)
    assert measure.ring_decay(t, growing, 1e-9)[1] == math.inf
    with pytest.raises(MeasureError):
        measure.ring_decay(t, kicked(t, 1e-9, 10), 3e-9)
    with pytest.raises(MeasureError):
        measure.ring_decay(t, kicked(t, 1e-9, 10), 0.2e-9)
    with pytest.raises(MeasureError):
        measure.ring_decay(t, np.zeros_like(t), 1e-9)
    with pytest.raises(MeasureError):
        measure.ring_decay(t, 1e-8 * kicked(t, 1e-9, 10), 1e-9)


# trim figures

def peaked(best):
    return [-abs(code - best) * 0.5 for code in range(16)]


def test_best_code_and_edge_margin():
    assert measure.best_code(peaked(4)) == 4
    assert measure.edge_margin(peaked(4)) == 4
    assert measure.edge_margin(peaked(13)) == 2
    assert measure.edge_margin(peaked(1)) == 1


def test_trim_loss_sign_and_size():
    gains = peaked(7)
    assert measure.trim_loss(gains, 7) == 0
    assert measure.trim_loss(gains, 9) == pytest.approx(1.0)
    assert measure.trim_loss(gains, 5) == pytest.approx(1.0)


def test_best_code_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.best_code([0.0] * 15)
    with pytest.raises(MeasureError):
        measure.best_code([float("nan")] + [0.0] * 15)


# decisions and scan

def test_wrong_decisions_counts_both_levels():
    assert measure.wrong_decisions([1, 1, 0, 1], 1) == 1
    assert measure.wrong_decisions([1, 1, 0, 1], 0) == 3
    with pytest.raises(MeasureError):
        measure.wrong_decisions([], 1)


def test_read_scan_msb_first():
    edges = [10e-9 * (i + 1) for i in range(13)]
    word = 0b1100000110101
    t = np.linspace(0, 140e-9, 14001)
    bits = [(word >> (12 - i)) & 1 for i in range(13)]
    v = np.zeros_like(t)
    for i, bit in enumerate(bits):
        v[(t > edges[i] - 5e-9) & (t <= edges[i] + 5e-9)] = 1.2 * bit
    assert measure.read_scan(t, v, edges, 0.6) == word


def test_sample_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.sample_decisions([0, 1e-9], [0, 1], [2e-9], 0.5)


# files

def test_read_wrdata_and_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    x, (a, b) = measure.read_wrdata(good, 2)
    assert list(a) == [1, 3] and list(b) == [2, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\nx y z\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(bad, 2)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)


def test_parse_figures_requires_every_name():
    text = "gain_db = 12.5\nnoise = 3e-3 V\n"
    assert measure.parse_figures(text, ["gain_db"]) == {"gain_db": 12.5}
    with pytest.raises(MeasureError):
        measure.parse_figures(text, ["gain_db", "missing"])
    with pytest.raises(MeasureError):
        measure.parse_figures("gain_db = abc\n", ["gain_db"])


# s11, worst, noise figure, mean

def test_s11_of_matched_open_and_short():
    with pytest.raises(MeasureError):
        measure.s11_db(0.5 + 0j, 1.0)
    assert measure.s11_db(1.0, 1.0) == pytest.approx(0.0)
    assert measure.s11_db(0.0, 1.0) == pytest.approx(0.0)
    # 100 ohm load: gamma = 1/3
    assert measure.s11_db(2 / 3, 1.0) == pytest.approx(20 * math.log10(1 / 3))
    # 25 ohm load: gamma = -1/3
    assert measure.s11_db(1 / 3, 1.0) == pytest.approx(20 * math.log10(1 / 3))


def test_worst_both_orders_and_garbled():
    assert measure.worst([0.02, 0.3]) == 0.3
    assert measure.worst([0.3, 0.02]) == 0.3
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([float("nan"), 0.1])


def test_noise_figure_of_noiseless_and_3db_amplifier():
    source = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    assert measure.noise_figure_db(source, 290, 290, 50) == pytest.approx(0.0, abs=1e-9)
    assert measure.noise_figure_db(2**0.5 * source, 290, 290, 50) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(2 * source, 290, 290, 50) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.noise_figure_db(0.0, 290, 290, 50)


def test_mean_over_uneven_steps():
    t = uneven_time(500e-9, 5000)
    v = 10e-3 + 2e-3 * np.sin(2 * np.pi * 10e6 * t)
    assert measure.mean_over(t, v, 100e-9, 500e-9) == pytest.approx(10e-3, rel=1e-3)
    step = np.where(t > 250e-9, 2.0, 1.0)
    assert measure.mean_over(t, step, 0, 500e-9) == pytest.approx(1.5, rel=0.01)
    with pytest.raises(MeasureError):
        measure.mean_over(t, v, 100e-9, 700e-9)


def test_zero_crossing_between_levels():
    # margin -10 mV at 40 dB and +30 mV at 44 dB cross at 41 dB, not at the midpoint
    assert measure.zero_crossing_db((40.0, -0.010), (44.0, 0.030)) == pytest.approx(41.0)
    assert measure.zero_crossing_db((40.0, -0.030), (44.0, 0.010)) == pytest.approx(43.0)
    assert measure.zero_crossing_db((40.0, 0.0), (44.0, 0.01)) == pytest.approx(40.0)


def test_zero_crossing_refuses_no_bracket_or_swapped_levels():
    with pytest.raises(MeasureError):
        measure.zero_crossing_db((40.0, 0.01), (44.0, 0.03))
    with pytest.raises(MeasureError):
        measure.zero_crossing_db((44.0, -0.01), (40.0, 0.03))
    with pytest.raises(MeasureError):
        measure.zero_crossing_db((40.0, 0.03), (44.0, -0.01))


# noise of a switching mixer

# A made-up noise plot in ngspice's ascii raw format, with a per-device summary as
# `.noise ... 1` writes it (a device's total, then its parts, one part named twice as ngspice
# does): three devices of 3, 4 and 12 nV/sqrt(Hz) whose powers add up to the 13 nV/sqrt(Hz)
# of onoise_spectrum.
NOISE_SUMMARY = """Title: * made-up noise plot with a per-device summary, in ngspice's ascii raw format
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 10
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xfe.xmix.xm3.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xfe.xmix.xm3.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xfe.xmix.xm3.nsg13_lv_nmos_flicker\tvoltage-density
\t5\tonoise_n.xfe.xmix.xm3.nsg13_lv_nmos_idid\tvoltage-density
\t6\tonoise_n.xfe.xmix.xr7.nr1\tvoltage-density
\t7\tonoise_n.xfe.xmix.xr7.nr1_body\tvoltage-density
\t8\tonoise_rrf\tvoltage-density
\t9\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+07
\t2.000000000000000e-10
\t3.000000000000000e-09
\t1.000000000000000e-09
\t0.000000000000000e+00
\t2.828427124746190e-09
\t4.000000000000000e-09
\t4.000000000000000e-09
\t1.200000000000000e-08
\t1.300000000000000e-08

"""


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise_summary.raw"
    path.write_text(NOISE_SUMMARY)
    return path


def test_ascii_raw_reads_names_and_values_in_order(noise_raw):
    vectors = measure.read_ascii_raw(noise_raw)
    assert [name for name, _ in vectors][:3] == ["frequency", "inoise_spectrum", "onoise_n.xfe.xmix.xm3.nsg13_lv_nmos"]
    assert dict(vectors)["frequency"] == [1e7]
    assert dict(vectors)["onoise_spectrum"] == [pytest.approx(13e-9)]


def test_ascii_raw_missing_or_garbled_fails(tmp_path, noise_raw):
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(tmp_path / "none.raw")
    text = NOISE_SUMMARY
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(short)
    complex_values = tmp_path / "complex.raw"
    complex_values.write_text(text.replace("1.300000000000000e-08", "1.3e-08,0.0"))
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(complex_values)
    no_header = tmp_path / "header.raw"
    no_header.write_text(text.replace("No. Variables: 10", ""))
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(no_header)


def test_device_noise_takes_totals_not_parts(noise_raw):
    totals = measure.device_noise(measure.read_ascii_raw(noise_raw))
    assert totals == {"n.xfe.xmix.xm3.nsg13_lv_nmos": pytest.approx(3e-9),
                      "n.xfe.xmix.xr7.nr1": pytest.approx(4e-9), "rrf": pytest.approx(12e-9)}


def test_device_noise_that_does_not_add_up_fails(noise_raw):
    vectors = [(name, [value[0] * 2]) if name == "onoise_spectrum" else (name, value)
               for name, value in measure.read_ascii_raw(noise_raw)]
    with pytest.raises(MeasureError):
        measure.device_noise(vectors)
    with pytest.raises(MeasureError):
        measure.device_noise([("frequency", [1e7]), ("onoise_spectrum", [1e-9])])


def test_noise_of_listed_devices_adds_power(noise_raw):
    totals = measure.device_noise(measure.read_ascii_raw(noise_raw))
    assert measure.noise_of(totals, ["xfe.xmix.xm3", "xfe.xmix.xr7"]) == pytest.approx(5e-9)
    assert measure.noise_of(totals, ["xfe.xmix.xr7"]) == pytest.approx(4e-9)
    with pytest.raises(MeasureError):
        measure.noise_of(totals, ["xfe.xmix.xm3", "xfe.xmix.xm4"])


def test_phase_average_is_a_power_mean():
    assert measure.phase_average([1e-9, 7e-9]) == pytest.approx(5e-9)
    assert measure.phase_average([7e-9, 1e-9]) == pytest.approx(5e-9)
    assert measure.phase_average([2e-9] * 6) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        measure.phase_average([])
    with pytest.raises(MeasureError):
        measure.phase_average([1e-9, -1e-9])


def test_dsb_noise_figure_known_answers():
    k = 1.380649e-23
    # a mixer that adds nothing keeps the tank's figure
    assert measure.dsb_noise_figure_db(3.0, 3.0, 0.0, 10.0, 290, 50) == pytest.approx(3.0)
    # switch noise equal to the source's, both sidebands, at the IF adds one to F
    source_at_if = math.sqrt(2 * 4 * k * 290 * 50) * 10.0
    assert measure.dsb_noise_figure_db(0.0, 0.0, source_at_if, 10.0, 290, 50) == pytest.approx(10 * math.log10(2))
    # twice the gain quarters the IF share
    assert measure.dsb_noise_figure_db(0.0, 0.0, source_at_if, 20.0, 290, 50) == pytest.approx(10 * math.log10(1.25))
    # what the transconductor adds is counted pi^2/8 times
    added = 10 * math.log10(3.0)
    expected = 10 * math.log10(2 + math.pi**2 / 8)
    assert measure.dsb_noise_figure_db(10 * math.log10(2), added, 0.0, 10.0, 290, 50) == pytest.approx(expected)
    assert measure.dsb_noise_figure_db(10 * math.log10(2), added, 0.0, 10.0, 290, 50, folding=1.0) == pytest.approx(added)


def test_dsb_noise_figure_bad_inputs_fail():
    with pytest.raises(MeasureError):
        measure.dsb_noise_figure_db(4.0, 3.0, 0.0, 10.0, 290, 50)
    with pytest.raises(MeasureError):
        measure.dsb_noise_figure_db(3.0, 3.0, 1e-9, 0.0, 290, 50)
    with pytest.raises(MeasureError):
        measure.dsb_noise_figure_db(3.0, 3.0, 1e-9, 10.0, 290, 50, folding=0.5)


def single_pole(pole, stop=1e11):
    f = np.logspace(3, math.log10(stop), 4000)
    return f, 1 / np.sqrt(1 + (f / pole) ** 2)


def test_noise_bandwidth_of_one_pole():
    f, h = single_pole(40e6)
    # pi/2 times the pole, over the response's power at the reference
    expected = math.pi / 2 * 40e6 * (1 + (10e6 / 40e6) ** 2)
    assert measure.noise_bandwidth(f, h, 10e6) == pytest.approx(expected, rel=5e-3)


def test_noise_bandwidth_follows_the_pole_not_the_scale():
    f, h = single_pole(20e6)
    narrow = measure.noise_bandwidth(f, 3.6e3 * h, 10e6)
    f, h = single_pole(40e6)
    wide = measure.noise_bandwidth(f, h, 10e6)
    assert wide / narrow == pytest.approx(2 * (1 + 1 / 16) / (1 + 1 / 4), rel=1e-2)


def test_noise_bandwidth_fails_on_a_response_still_up_at_the_end():
    f, h = single_pole(40e6, stop=1e8)
    with pytest.raises(MeasureError, match="30 dB"):
        measure.noise_bandwidth(f, h, 10e6)


def test_noise_bandwidth_fails_on_bad_input():
    f, h = single_pole(40e6)
    with pytest.raises(MeasureError):
        measure.noise_bandwidth(f[::-1], h[::-1], 10e6)
    with pytest.raises(MeasureError):
        measure.noise_bandwidth(f, h[:-1], 10e6)
    with pytest.raises(MeasureError):
        measure.noise_bandwidth(f, h, 1e12)
    h[5] = np.nan
    with pytest.raises(MeasureError):
        measure.noise_bandwidth(f, h, 10e6)


# loop margins

def two_pole_ratio(f, gain, first, second):
    s = 1j * f
    return gain / ((1 + s / first) * (1 + s / second))


def test_loop_margins_of_a_two_pole_loop():
    f = np.logspace(3, 9, 241)
    # 300 at DC, poles at 20 kHz and 40 MHz: unity near 6 MHz with 81.5 deg of margin
    unity, margin = measure.loop_margins(f, two_pole_ratio(f, 300, 20e3, 40e6))
    assert unity == pytest.approx(5.93e6, rel=0.02)
    assert margin == pytest.approx(81.5, abs=0.5)


def test_loop_margins_follow_the_gain():
    f = np.logspace(3, 9, 241)
    low, _ = measure.loop_margins(f, two_pole_ratio(f, 150, 20e3, 40e6))
    high, _ = measure.loop_margins(f, two_pole_ratio(f, 300, 20e3, 40e6))
    assert high / low == pytest.approx(2, rel=0.05)


def test_loop_margins_of_a_small_margin():
    f = np.logspace(3, 9, 241)
    # poles close together: unity at 30 MHz, near the second pole, about 53 deg
    unity, margin = measure.loop_margins(f, two_pole_ratio(f, 1500, 20e3, 40e6))
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(unity / 40e6)), abs=0.5)
    assert margin < 60


def test_loop_margins_refuse_positive_feedback():
    f = np.logspace(3, 9, 241)
    with pytest.raises(MeasureError):
        measure.loop_margins(f, -two_pole_ratio(f, 300, 20e3, 40e6))


def test_loop_margins_refuse_no_crossing_or_no_gain():
    f = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError):
        measure.loop_margins(f, two_pole_ratio(f, 300, 20e3, 40e6))
    with pytest.raises(MeasureError):
        measure.loop_margins(f, two_pole_ratio(f, 0.5, 20e3, 40e6))


def test_loop_margins_refuse_garbled_vectors():
    f = np.logspace(3, 9, 241)
    ratio = two_pole_ratio(f, 300, 20e3, 40e6)
    with pytest.raises(MeasureError):
        measure.loop_margins(f[:-1], ratio)
    with pytest.raises(MeasureError):
        measure.loop_margins(f[::-1], ratio)
    ratio[100] = np.nan
    with pytest.raises(MeasureError):
        measure.loop_margins(f, ratio)


# settling

def test_settling_error_of_an_exponential():
    t = uneven_time(3.5e-6, 40000)
    # 25 mV short of 0.9 V at 1 us, settling with 1 us, and ripple of whole periods in the windows
    v = 0.9 - 0.025 * np.exp(-(t - 1e-6) / 1e-6) + 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    error = measure.settling_error(t, v, 3e-6, 3.5e-6, 20e-9)
    expected = -0.025 * (math.exp(-1.99) - math.exp(-2.49))
    assert error == pytest.approx(expected, rel=0.02)
    assert measure.settling_error(t, 2 * v, 3e-6, 3.5e-6, 20e-9) == pytest.approx(2 * expected, rel=0.02)


def test_settling_error_outside_the_run_fails():
    t = uneven_time(2.5e-6, 1000)
    with pytest.raises(MeasureError):
        measure.settling_error(t, np.zeros_like(t), 3e-6, 3.5e-6, 20e-9)
