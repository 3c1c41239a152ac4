"""Figures of the ILLO benches from ngspice records."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """A record or an argument that cannot give a trustworthy figure."""


# input checks

def _array(name, values, minimum=2, allow_complex=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.dtype.kind not in "biufc":
        raise MeasureError(f"{name} is not numeric")
    if array.dtype.kind == "c" and not allow_complex:
        raise MeasureError(f"{name} must be real")
    array = array.astype(complex if array.dtype.kind == "c" else float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _axis(name, values, minimum=2):
    axis = _array(name, values, minimum)
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return axis


def _pair(axis_name, axis, value_name, values, minimum=2, allow_complex=False):
    axis = _axis(axis_name, axis, minimum)
    values = _array(value_name, values, minimum, allow_complex)
    if values.size != axis.size:
        raise MeasureError(f"{value_name} has {values.size} points but {axis_name} has {axis.size}")
    return axis, values


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {value!r}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def _magnitude(name, values):
    values = np.abs(values) if np.iscomplexobj(values) else values
    if np.any(values <= 0):
        raise MeasureError(f"{name} must be positive to be taken in dB")
    return values


# ngspice records

def read_table(path, columns, complex_data=False):
    """Read an ngspice wrdata file and return (scale, vector, ...) as arrays.

    columns names the scale and then each vector, or gives the number of vectors.
    wrdata writes the scale before every vector, so n real vectors take 2n columns and
    n complex ones (an .ac record) 3n columns, with the imaginary part after the real one.
    """
    if isinstance(columns, (int, np.integer)) and not isinstance(columns, bool):
        names = ["scale"] + [f"vector {k + 1}" for k in range(int(columns))]
    else:
        names = list(columns) if columns is not None else []
    if len(names) < 2:
        raise MeasureError("columns must name the scale and at least one vector")
    vectors = len(names) - 1
    width = 3 if complex_data else 2
    expected = width * vectors

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record {path} is missing")
    rows = []
    with path.open() as record:
        for number, line in enumerate(record, start=1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != expected:
                raise MeasureError(
                    f"{path}:{number} has {len(fields)} columns, {expected} expected for {vectors} vectors"
                )
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number} is garbled: {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"record {path} is empty")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"record {path} contains NaN or infinite values")

    scale = table[:, 0]
    result = [scale]
    for k in range(vectors):
        first = k * width
        if not np.array_equal(table[:, first], scale):
            raise MeasureError(f"record {path}: the scale before {names[k + 1]} differs from the first")
        if complex_data:
            result.append(table[:, first + 1] + 1j * table[:, first + 2])
        else:
            result.append(table[:, first + 1])
    return tuple(result)


def read_complex(path, columns=1):
    """Read a wrdata record of complex vectors, such as an .ac transfer function."""
    return read_table(path, columns, complex_data=True)


# frequency response

def _db(values):
    return 20.0 * np.log10(values)


def cutoff_hz(freq, mag):
    """-3 dB frequency against the lowest-frequency magnitude, interpolated in log frequency."""
    freq, mag = _pair("freq", freq, "mag", mag, allow_complex=True)
    level = _db(_magnitude("mag", mag))
    target = level[0] - 10.0 * np.log10(2.0)
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its lowest-frequency value")
    k = below[0]
    log_f = np.log10(freq)
    share = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(10 ** (log_f[k - 1] + share * (log_f[k] - log_f[k - 1])))


def gain_at(freq, mag, f):
    """Magnitude at f, interpolated in dB against log frequency."""
    freq, mag = _pair("freq", freq, "mag", mag, allow_complex=True)
    level = _db(_magnitude("mag", mag))
    f = _positive("f", f)
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"f = {f:g} Hz is outside the record, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(10 ** (np.interp(np.log10(f), np.log10(freq), level) / 20.0))


def atten_db(freq, mag, f):
    """Attenuation at f below the lowest-frequency gain, in dB, positive when the gain falls."""
    freq, mag = _pair("freq", freq, "mag", mag, allow_complex=True)
    reference = _magnitude("mag", mag)[0]
    return float(_db(reference / gain_at(freq, mag, f)))


# periodic records

def _uniform(t, y, start, stop, points):
    grid = start + (stop - start) * np.arange(points) / points
    return grid, CubicSpline(t, y)(grid)


def fundamental(t, y, f, periods, points_per_period=256):
    """Complex amplitude of y at f over the last whole periods of the record.

    The record is resampled onto a uniform grid first, because ngspice steps are not uniform.
    """
    t, y = _pair("t", t, "y", y, minimum=4)
    f = _positive("f", f)
    periods = _count("periods", periods)
    stop = t[-1]
    start = stop - periods / f
    if start < t[0]:
        raise MeasureError(f"the record is shorter than {periods} periods of {f:g} Hz")
    points = periods * points_per_period
    grid, samples = _uniform(t, y, start, stop, points)
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * f * grid)))


def thd_pct(t, y, f0, periods):
    """THD in percent of the last whole periods of f0, harmonics 2 to 10."""
    t, y = _pair("t", t, "y", y, minimum=4)
    f0 = _positive("f0", f0)
    periods = _count("periods", periods)
    stop = t[-1]
    start = stop - periods / f0
    if start < t[0]:
        raise MeasureError(f"the record is shorter than {periods} periods of {f0:g} Hz")

    points = periods * 256
    _, samples = _uniform(t, y, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples))
    base = spectrum[periods]
    if base <= 0:
        raise MeasureError("the record has no fundamental")
    harmonics = spectrum[[periods * k for k in range(2, 11)]]
    return float(100.0 * np.sqrt(np.sum(harmonics**2)) / base)


def tone(t, iin, iout, f_signal, f_ripple, periods):
    """Signal gain at f_signal and ripple suppression in dB relative to the signal.

    Every fundamental is taken over the same last whole periods of the slower tone.
    The suppression is (ripple/signal at the input) over (ripple/signal at the output).
    """
    t, iin = _pair("t", t, "iin", iin, minimum=4)
    _, iout = _pair("t", t, "iout", iout, minimum=4)
    f_signal = _positive("f_signal", f_signal)
    f_ripple = _positive("f_ripple", f_ripple)
    periods = _count("periods", periods)
    slower = min(f_signal, f_ripple)
    duration = periods / slower
    if t[-1] - duration < t[0]:
        raise MeasureError(f"the record is shorter than {periods} periods of {slower:g} Hz")

    # resample finely enough for the faster tone
    faster = max(f_signal, f_ripple)
    points = max(4096, int(math.ceil(64 * faster * duration)))
    amplitudes = {}
    for name, values in (("iin", iin), ("iout", iout)):
        grid, samples = _uniform(t, values, t[-1] - duration, t[-1], points)
        for label, f in (("signal", f_signal), ("ripple", f_ripple)):
            phasor = 2.0 / points * np.sum(samples * np.exp(-2j * np.pi * f * grid))
            amplitudes[name, label] = abs(phasor)
    for key, value in amplitudes.items():
        if value <= 0:
            raise MeasureError(f"{key[0]} has no {key[1]} component")

    gain = amplitudes["iout", "signal"] / amplitudes["iin", "signal"]
    ratio_in = amplitudes["iin", "ripple"] / amplitudes["iin", "signal"]
    ratio_out = amplitudes["iout", "ripple"] / amplitudes["iout", "signal"]
    return float(gain), float(_db(ratio_in / ratio_out))


# step response

def _final(t, y):
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    return float(np.mean(y[tail]))


def overshoot_pct(t, y, t_step):
    """(peak - final)/(final - initial) in percent, for a step at t_step in either direction."""
    t, y = _pair("t", t, "y", y, minimum=4)
    t_step = float(t_step)
    if not math.isfinite(t_step) or not t[0] < t_step < t[-1] - 0.1 * (t[-1] - t[0]):
        raise MeasureError(f"t_step = {t_step!r} is not inside the record ahead of its last 10%")
    before = np.nonzero(t < t_step)[0]
    after = t >= t_step
    initial = y[before[-1]]
    final = _final(t, y)
    size = final - initial
    if abs(size) <= 1e-9 * max(np.max(np.abs(y)), np.finfo(float).tiny):
        raise MeasureError("the step has zero size")
    peak = np.max(y[after]) if size > 0 else np.min(y[after])
    return float(100.0 * (peak - final) / size)


def settle_time(t, y, t0, tolerance):
    """Time from t0 to the last instant at which |y - final| exceeds tolerance."""
    t, y = _pair("t", t, "y", y, minimum=4)
    tolerance = _positive("tolerance", tolerance)
    t0 = float(t0)
    if not math.isfinite(t0) or not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0!r} is not inside the record")
    error = np.abs(y - _final(t, y)) - tolerance
    outside = np.nonzero((error > 0) & (t >= t0))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1 or t[k] >= t[-1] - 0.1 * (t[-1] - t[0]):
        raise MeasureError("the record has not settled before its last 10%")

    # crossing back inside the band
    share = error[k] / (error[k] - error[k + 1])
    crossing = t[k] + share * (t[k + 1] - t[k])
    return float(max(crossing, t0) - t0)


# loop gain

def _crossovers(freq, loop_gain):
    freq, loop_gain = _pair("freq", freq, "loop_gain", loop_gain, allow_complex=True)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("loop_gain must be complex to have a phase")
    if np.any(freq <= 0):
        raise MeasureError("freq must be positive")
    level = _db(_magnitude("loop_gain", loop_gain))

    above, below = level[:-1], level[1:]
    crossovers = []
    for k in np.nonzero((above > 0) & (below <= 0))[0]:
        share = level[k] / (level[k] - level[k + 1])
        at_crossing = loop_gain[k] + share * (loop_gain[k + 1] - loop_gain[k])
        phase = float(np.degrees(np.angle(at_crossing)))
        if phase > 0:
            phase -= 360.0
        crossovers.append((180.0 + phase, float(freq[k] * (freq[k + 1] / freq[k]) ** share)))
    if not crossovers:
        raise MeasureError("the loop gain never falls through unity")
    return min(crossovers)


def phase_margin_deg(freq, loop_gain):
    """Worst of 180 + phase over every gain crossover of a complex loop gain.

    A crossover is where the loop gain falls through unity as the frequency rises. An OTA1
    loop measured in place also rises through unity at low frequency, where the filter's
    slower loops hold the node, and that crossing says nothing about this loop's margin.
    The phase at a crossover is taken in (-360, 0], from the loop gain interpolated between
    the points around it, so a phase past -180 gives a negative margin.
    """
    return _crossovers(freq, loop_gain)[0]


def crossover_hz(freq, loop_gain):
    """Frequency of the crossover whose margin phase_margin_deg reports, interpolated in log frequency."""
    return _crossovers(freq, loop_gain)[1]


def double_injection(t_voltage, i_break):
    """Loop gain at a break from a voltage run and a current run (Middlebrook's double injection).

    The break is a zero-volt source whose + side is the loop's driving node a and whose - side
    is its load b. t_voltage is -v(a)/v(b) with the source driven. i_break is the source's
    branch current with 1 A injected into b instead. Together they remove the loading of
    each side on the other, which a voltage injection alone keeps wherever the two
    impedances are alike.
    """
    t_voltage = _array("t_voltage", t_voltage, allow_complex=True)
    i_break = _array("i_break", i_break, allow_complex=True)
    if t_voltage.size != i_break.size:
        raise MeasureError(f"t_voltage has {t_voltage.size} points and i_break {i_break.size}")
    if np.any(np.abs(1 + i_break) == 0):
        raise MeasureError("no current reached the load side")
    t_current = -i_break / (1 + i_break)
    denominator = t_voltage + t_current + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("the two runs do not combine")
    return (t_voltage * t_current - 1) / denominator


def least(values):
    """The smallest of values, for a row judged at its lowest."""
    return float(np.min(_array("values", values, minimum=1)))


def greatest(values):
    """The largest of values, for a row judged at its highest."""
    return float(np.max(_array("values", values, minimum=1)))


# trim range

def trim_range(fc_by_code, target_hz=250e3):
    """Largest step between adjacent codes, the code nearest the target and the spare codes."""
    fc = _array("fc_by_code", fc_by_code, minimum=32)
    if fc.size != 32:
        raise MeasureError(f"fc_by_code has {fc.size} codes, 32 expected")
    if np.any(fc <= 0):
        raise MeasureError("fc_by_code must be positive")
    if np.any(np.diff(fc) <= 0):
        raise MeasureError("fc_by_code does not rise with the code")
    target_hz = _positive("target_hz", target_hz)

    steps = 100.0 * (fc[1:] / fc[:-1] - 1.0)
    best = int(np.argmin(np.abs(fc - target_hz)))
    return {
        "step_max_pct": float(np.max(steps)),
        "best_code": best,
        "spare_low": best,
        "spare_high": 31 - best,
    }


def furthest(values, target):
    """The value furthest from target, for a row judged at its worst."""
    values = _array("values", values, minimum=1)
    if not math.isfinite(target):
        raise MeasureError(f"target {target} is not finite")
    return float(values[np.argmax(np.abs(values - target))])
