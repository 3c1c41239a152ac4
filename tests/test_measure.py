import math
from pathlib import Path

import numpy as np
import pytest

from illo import measure, spice
from illo.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def jittered_time(stop, points, seed=1):
    """Sorted, nonuniform time points from 0 to stop, like an ngspice transient."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, points - 1)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


def single_pole(freq, fc, gain=1.0):
    return gain / (1 + 1j * freq / fc)


# read_table

def test_read_table_transient():
    t, va, vb = measure.read_table(CASES / "rc_tran.dat", ("time", "va", "vb"))
    assert t.size == va.size == vb.size > 100
    assert np.all(np.diff(t) > 0)
    assert va[-1] == pytest.approx(1.0)
    assert vb[-1] == pytest.approx(1.0, abs=1e-3)


def test_read_table_ac_gives_ngspice_cutoff():
    freq, vb, vc = measure.read_table(CASES / "rc_ac.dat", ("frequency", "vb", "vc"), complex_data=True)
    assert np.iscomplexobj(vb)
    assert measure.cutoff_hz(freq, vb) == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-9), rel=0.002)
    assert measure.cutoff_hz(freq, vc) == pytest.approx(1 / (2 * math.pi * 1e3 * 2e-9), rel=0.002)


def test_read_table_by_vector_count():
    t, va, vb = measure.read_table(CASES / "rc_tran.dat", 2)
    assert vb[-1] == pytest.approx(1.0, abs=1e-3)
    freq, vb, vc = measure.read_complex(CASES / "rc_ac.dat", 2)
    assert abs(vb[0]) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "rc_tran.dat", 0)


def test_read_table_settle_of_ngspice_step():
    t, _, vb = measure.read_table(CASES / "rc_tran.dat", ("time", "va", "vb"))
    assert measure.settle_time(t, vb, 1e-6, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def garble(tmp_path, edit):
    lines = (CASES / "rc_tran.dat").read_text().splitlines()
    lines = edit(lines)
    path = tmp_path / "record.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines[:10] + [" ".join(lines[10].split()[:-1])] + lines[11:],
        lambda lines: lines[:10] + [replace_field(lines[10], 3, "1.0e-0x")] + lines[11:],
        lambda lines: lines[:10] + [replace_field(lines[10], 3, "nan")] + lines[11:],
        lambda lines: lines[:10] + [replace_field(lines[10], 2, "5e-6")] + lines[11:],
        lambda lines: lines[:10] + [lines[10] + " 1.0"] + lines[11:],
        lambda lines: [],
    ],
    ids=["short line", "garbled number", "nan", "scale differs", "long line", "empty"],
)
def test_read_table_refuses_bad_records(tmp_path, edit):
    with pytest.raises(MeasureError):
        measure.read_table(garble(tmp_path, edit), ("time", "va", "vb"))


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.dat", ("time", "va"))


def test_read_table_refuses_wrong_vector_count():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "rc_tran.dat", ("time", "va"))
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "rc_tran.dat", ("time", "va", "vb"), complex_data=True)


# frequency response

FREQ = np.logspace(2, 7, 501)


def test_cutoff_single_pole():
    assert measure.cutoff_hz(FREQ, np.abs(single_pole(FREQ, 10e3, 0.5))) == pytest.approx(10e3, rel=1e-3)


def test_cutoff_butterworth():
    mag = 0.5 / np.sqrt(1 + (FREQ / 250e3) ** 6)
    assert measure.cutoff_hz(FREQ, mag) == pytest.approx(250e3, rel=1e-3)


def test_cutoff_refuses_flat_response():
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff_hz(FREQ, np.ones_like(FREQ))


def test_gain_and_attenuation():
    mag = 1e3 / FREQ
    assert measure.gain_at(FREQ, mag, 3e4) == pytest.approx(1 / 30, rel=1e-9)

    mag = np.abs(single_pole(FREQ, 10e3, 0.5))
    assert measure.gain_at(FREQ, mag, 100e3) == pytest.approx(0.5 / math.sqrt(101), rel=1e-3)
    assert measure.atten_db(FREQ, mag, 100e3) == pytest.approx(10 * math.log10(101), abs=0.01)


def test_gain_refuses_frequency_outside_record():
    with pytest.raises(MeasureError):
        measure.gain_at(FREQ, np.ones_like(FREQ), 20e6)


@pytest.mark.parametrize("function", [measure.cutoff_hz, lambda f, m: measure.atten_db(f, m, 1e4)])
def test_response_refuses_bad_input(function):
    good = np.abs(single_pole(FREQ, 10e3))
    with pytest.raises(MeasureError):
        function(None, good)
    with pytest.raises(MeasureError):
        function(np.array([]), np.array([]))
    with pytest.raises(MeasureError):
        function(FREQ[:1], good[:1])
    with pytest.raises(MeasureError):
        function(FREQ, np.where(FREQ > 1e5, np.nan, good))
    with pytest.raises(MeasureError):
        function(FREQ[::-1], good)
    with pytest.raises(MeasureError):
        function(FREQ, good[:-1])
    with pytest.raises(MeasureError):
        function(FREQ, -good)


# periodic records

def test_thd_known_harmonics():
    f0 = 50e3
    t = jittered_time(10 / f0, 4000)
    phase = 2 * np.pi * f0 * t
    y = 1e-6 + 5e-6 * np.sin(phase) + 0.15e-6 * np.sin(2 * phase + 0.3) + 0.2e-6 * np.sin(3 * phase - 1)
    assert measure.thd_pct(t, y, f0, 8) == pytest.approx(5.0, abs=0.02)
    assert measure.thd_pct(t, 5e-6 * np.sin(phase), f0, 8) < 0.01


def test_thd_wrong_frequency_reads_wrong():
    f0 = 50e3
    t = jittered_time(10 / f0, 4000)
    y = np.sin(2 * np.pi * f0 * t) + 0.05 * np.sin(4 * np.pi * f0 * t)
    assert measure.thd_pct(t, y, f0, 4) == pytest.approx(5.0, abs=0.02)
    assert abs(measure.thd_pct(t, y, f0 / 2, 4) - 5.0) > 1.0


def test_thd_refuses_bad_input():
    t = jittered_time(2e-5, 400)
    y = np.sin(2 * np.pi * 50e3 * t)
    with pytest.raises(MeasureError):
        measure.thd_pct(t, y, 50e3, 2)
    with pytest.raises(MeasureError):
        measure.thd_pct(t, y, 50e3, 0)
    with pytest.raises(MeasureError):
        measure.thd_pct(t, np.where(t > 1e-5, np.nan, y), 50e3, 1)
    with pytest.raises(MeasureError):
        measure.thd_pct(t[::-1], y, 50e3, 1)


def tone_record(ripple_out):
    t = jittered_time(200e-6, 30000)
    signal = 2 * np.pi * 50e3 * t
    ripple = 2 * np.pi * 2e6 * t
    iin = 4e-6 * np.sin(signal) + 2e-6 * np.sin(ripple)
    iout = 2e-6 * np.sin(signal - 0.4) + ripple_out * np.sin(ripple + 1.0)
    return t, iin, iout


def test_tone_gain_and_ripple():
    t, iin, iout = tone_record(0.01e-6)
    gain, ripple_db = measure.tone(t, iin, iout, 50e3, 2e6, 5)
    assert gain == pytest.approx(0.5, rel=1e-3)

    # ripple/signal is 0.5 at the input and 0.005 at the output
    assert ripple_db == pytest.approx(40.0, abs=0.05)


def test_tone_sign_of_suppression():
    t, iin, iout = tone_record(0.01e-6)
    _, ripple_db = measure.tone(t, iout, iin, 50e3, 2e6, 5)
    assert ripple_db == pytest.approx(-40.0, abs=0.05)


def test_tone_refuses_bad_input():
    t, iin, iout = tone_record(0.01e-6)
    with pytest.raises(MeasureError):
        measure.tone(t, iin, iout, 50e3, 2e6, 20)
    with pytest.raises(MeasureError):
        measure.tone(t, iin, iout[:-1], 50e3, 2e6, 5)
    with pytest.raises(MeasureError):
        measure.tone(t, iin, np.zeros_like(iout), 50e3, 2e6, 5)
    with pytest.raises(MeasureError):
        measure.tone(t, iin, iout, -50e3, 2e6, 5)


# step response

def second_order_step(t, t_step, initial, final, zeta=0.5, wn=2 * np.pi * 1e6):
    x = np.clip(t - t_step, 0, None)
    wd = wn * math.sqrt(1 - zeta**2)
    shape = 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * x))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(0.2, 1.2), (1.2, 0.2), (-3e-6, 5e-6)])
def test_overshoot_both_directions(initial, final):
    t = jittered_time(20e-6, 20000)
    y = second_order_step(t, 2e-6, initial, final)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert measure.overshoot_pct(t, y, 2e-6) == pytest.approx(expected, abs=0.05)


def test_overshoot_refuses_zero_step():
    t = jittered_time(20e-6, 2000)
    with pytest.raises(MeasureError, match="zero size"):
        measure.overshoot_pct(t, np.full_like(t, 0.7), 2e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, np.full_like(t, 0.7), 30e-6)


def test_settle_first_order():
    t = jittered_time(20e-6, 5000)
    y = 1.0 - np.exp(-np.clip(t - 2e-6, 0, None) / 1e-6)
    assert measure.settle_time(t, y, 2e-6, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=2e-3)
    assert measure.settle_time(t, y, 2e-6, 0.1) == pytest.approx(math.log(10) * 1e-6, rel=2e-3)


def test_settle_refuses_unsettled_record():
    t = jittered_time(20e-6, 5000)
    ramp = t / 20e-6
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(t, ramp, 2e-6, 0.001)
    with pytest.raises(MeasureError):
        measure.settle_time(t, ramp, 2e-6, 0.0)


# loop gain

def test_phase_margin_integrator_with_pole():
    wu, p2 = 2 * np.pi * 1e6, 2 * np.pi * 2e6
    freq = np.logspace(3, 9, 3001)
    s = 2j * np.pi * freq
    loop = wu / s / (1 + s / p2)
    crossing = math.sqrt(p2**2 * (-1 + math.sqrt(1 + 4 * wu**2 / p2**2)) / 2)
    expected = 90 - math.degrees(math.atan(crossing / p2))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_past_180():
    freq = np.logspace(-2, 3, 2001)
    loop = 100 / (1 + 1j * freq) ** 3
    crossing = math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing))
    assert expected < 0
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.1)


def three_crossings(phase_start, phase_stop):
    freq = np.logspace(1, 5, 2001)
    log_f = np.log10(freq)
    level = np.interp(log_f, [1, 2, np.log10(300), 3, np.log10(2e3), 4, 5], [20, 0, -10, 0, 10, 0, -20])
    phase = np.interp(log_f, [1, 5], [phase_start, phase_stop])
    return freq, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("start, stop", [(-100, -160), (-160, -100)])
def test_phase_margin_takes_the_worst_crossing(start, stop):
    freq, loop = three_crossings(start, stop)
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(35.0, abs=0.05)


def test_phase_margin_ignores_a_rising_crossing():
    # held at low frequency by an outer loop (+90 degrees), then a local loop with one pole
    freq = np.logspace(3, 9, 3001)
    s = 2j * np.pi * freq
    wu, p2 = 2 * np.pi * 10e6, 2 * np.pi * 20e6
    loop = (s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 1e6)) * (wu / s) / (1 + s / p2) * 10
    margin = measure.phase_margin_deg(freq, loop)
    level = np.abs(loop)
    falling = np.nonzero((level[:-1] > 1) & (level[1:] <= 1))[0]
    assert falling.size == 1
    expected = 180 + np.degrees(np.angle(loop[falling[0]]))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 0 < margin < 90


def test_phase_margin_of_a_lead_at_crossover_is_negative():
    freq = np.logspace(0, 4, 2001)
    loop = 100 / (1j * freq) * np.exp(1j * np.radians(200))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(180 + 110 - 360, abs=0.1)


def test_phase_margin_refuses_bad_input():
    freq = np.logspace(1, 5, 101)
    with pytest.raises(MeasureError, match="never falls through"):
        measure.phase_margin_deg(freq, 0.5 * np.exp(-1j * freq / 1e5))
    with pytest.raises(MeasureError, match="complex"):
        measure.phase_margin_deg(freq, 1e3 / freq)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, np.full(101, np.nan + 0j))


def test_crossover_of_an_integrator_with_pole():
    wu, p2 = 2 * np.pi * 1e6, 2 * np.pi * 2e6
    freq = np.logspace(3, 9, 3001)
    s = 2j * np.pi * freq
    loop = wu / s / (1 + s / p2)
    crossing = math.sqrt(p2**2 * (-1 + math.sqrt(1 + 4 * wu**2 / p2**2)) / 2)
    assert measure.crossover_hz(freq, loop) == pytest.approx(crossing / (2 * np.pi), rel=1e-3)


@pytest.mark.parametrize("start, stop, worst_hz", [(-100, -160, 1e4), (-160, -100, 1e2)])
def test_crossover_is_the_one_with_the_worst_margin(start, stop, worst_hz):
    freq, loop = three_crossings(start, stop)
    assert measure.crossover_hz(freq, loop) == pytest.approx(worst_hz, rel=1e-3)


def test_crossover_refuses_a_zero_frequency():
    freq = np.linspace(0, 1e5, 101)
    with pytest.raises(MeasureError, match="positive"):
        measure.crossover_hz(freq, 1e3 / (1j * (freq + 1)))


# trim range

def linear_law(fc_at_13=250e3):
    return fc_at_13 * (32 + np.arange(32)) / 45


def test_trim_range_linear_law():
    result = measure.trim_range(linear_law())
    assert result["step_max_pct"] == pytest.approx(100 / 32, rel=1e-9)
    assert result["best_code"] == 13
    assert result["spare_low"] == 13
    assert result["spare_high"] == 18


def test_trim_range_nearest_code():
    fc = linear_law()
    assert measure.trim_range(fc, target_hz=251e3)["best_code"] == 13
    assert measure.trim_range(fc, target_hz=253.5e3)["best_code"] == 14
    assert measure.trim_range(fc, target_hz=100e3)["spare_low"] == 0
    assert measure.trim_range(fc, target_hz=500e3)["spare_high"] == 0


@pytest.mark.parametrize("code", [2, 25])
def test_trim_range_finds_the_largest_step(code):
    fc = 200e3 * 1.02 ** np.arange(32)
    fc[code + 1:] *= 1.05 / 1.02
    assert measure.trim_range(fc)["step_max_pct"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize(
    "fc",
    [
        linear_law()[:31],
        np.concatenate([linear_law(), [400e3]]),
        linear_law()[::-1],
        np.where(np.arange(32) == 5, linear_law()[4], linear_law()),
        np.where(np.arange(32) == 5, np.nan, linear_law()),
        [],
        None,
    ],
    ids=["31 codes", "33 codes", "falling", "flat step", "nan", "empty", "missing"],
)
def test_trim_range_refuses_bad_list(fc):
    with pytest.raises(MeasureError):
        measure.trim_range(fc)


@pytest.mark.parametrize("values, worst", [
    ([240e3, 265e3], 265e3),
    ([265e3, 240e3], 265e3),
    ([230e3, 255e3], 230e3),
    ([255e3, 230e3], 230e3),
])
def test_furthest_picks_the_worst_in_either_order(values, worst):
    assert measure.furthest(values, 250e3) == worst


@pytest.mark.parametrize("values", [[], [float("nan"), 250e3], "garbled"])
def test_furthest_refuses_bad_input(values):
    with pytest.raises(MeasureError):
        measure.furthest(values, 250e3)


# loop gain by double injection

GM, RA, CA, CL = 40e-6, 250e3, 1e-12, 1e-12


def loaded_loop(freq):
    s = 2j * np.pi * np.asarray(freq)
    z_source = RA / (1 + s * RA * CA)
    z_load = 1 / (s * CL)
    gain = GM * z_source
    t_voltage = gain + z_source / z_load
    node = 1 / (1 / z_load + (1 + gain) / z_source)
    i_break = -node * (1 + gain) / z_source
    expected = GM / (1 / RA + s * (CA + CL))
    return t_voltage, i_break, expected


def test_double_injection_removes_the_loading():
    freq = np.logspace(4, 9, 51)
    t_voltage, i_break, expected = loaded_loop(freq)
    assert np.allclose(measure.double_injection(t_voltage, i_break), expected, rtol=1e-9)
    # the voltage run alone reads about 0 dB at high frequency, where the true loop has fallen
    assert abs(t_voltage[-1]) > 0.9 and abs(expected[-1]) < 0.01


def test_double_injection_sees_a_swapped_current():
    freq = np.logspace(4, 9, 51)
    t_voltage, i_break, expected = loaded_loop(freq)
    wrong = measure.double_injection(t_voltage, -i_break)
    assert not np.allclose(wrong, expected, rtol=0.1)


@pytest.mark.parametrize("t_voltage, i_break", [
    ([1.0, 2.0], [0.1]),
    ([1.0, 2.0], [-1.0, 0.2]),
    (None, [0.1, 0.2]),
    ([1.0, "x"], [0.1, 0.2]),
])
def test_double_injection_refuses_bad_input(t_voltage, i_break):
    with pytest.raises(MeasureError):
        measure.double_injection(t_voltage, i_break)


def test_double_injection_on_ngspice(tmp_path):
    spice.run((CASES / "loop_break.sp").read_text(), tmp_path, "loop_break")
    freq, t_voltage = measure.read_table(tmp_path / "voltage.txt", ["freq", "t"], complex_data=True)
    _, i_break = measure.read_table(tmp_path / "current.txt", ["freq", "i"], complex_data=True)
    _, _, expected = loaded_loop(freq)
    assert np.allclose(measure.double_injection(t_voltage, i_break), expected, rtol=1e-3)
    margin = measure.phase_margin_deg(freq, measure.double_injection(t_voltage, i_break))
    crossing = math.sqrt(GM**2 - 1 / RA**2) / (CA + CL)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossing * RA * (CA + CL))), abs=0.5)


@pytest.mark.parametrize("values, low, high", [
    ([61.0, 48.0, 75.0], 48.0, 75.0),
    ([75.0, 48.0, 61.0], 48.0, 75.0),
])
def test_least_and_greatest_in_either_order(values, low, high):
    assert measure.least(values) == low
    assert measure.greatest(values) == high


@pytest.mark.parametrize("values", [[], None, [1.0, float("nan")]])
def test_least_and_greatest_refuse_bad_input(values):
    with pytest.raises(MeasureError):
        measure.least(values)
    with pytest.raises(MeasureError):
        measure.greatest(values)
