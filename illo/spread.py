"""DC spread and in-band noise of ILLO from block-run records."""

import math
import re
from pathlib import Path

import numpy as np

from illo import ladder
from illo.measure import MeasureError, read_table as _read_wrdata

CUTOFF_HZ = 250e3
TEST_CURRENT = 5e-6
GAIN_TARGET = 0.5

# OTA2 copies and the node each one feeds; "out" is the iout pin
COPIES = (
    ("int1", "outp", "x2"),
    ("int1", "outn1", "x1"),
    ("int2", "outp", "x3"),
    ("int2", "outn1", "x1"),
    ("int3", "outp", "out"),
    ("int3", "outn1", "x2"),
    ("int3", "outn2", "x3"),
)
NODES = ("x1", "x2", "x3")
PORTS = NODES + ("out",)
OUTPUTS = ("outp", "outn1", "outn2")

# OTA1 slices of each node, by bias tail
OTA1_SLICES = {"x1": ("t1",), "x2": ("t2a", "t2b"), "x3": ("t3",)}
TAILS = ("t1", "t2a", "t2b", "t3")

OFFSET_GROUPS = ("ota1_1", "ota1_2", "ota1_3", "opamp_1", "opamp_2", "opamp_3",
                 "ota2_1", "ota2_2", "ota2_3", "iout_copy")


class RecordError(MeasureError):
    """A block-run record that is missing, incomplete or garbled."""


# records

_VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def read_values(path, names):
    """Values of `name = value` lines (an ngspice log with echo lines), the last of each name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = _VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise RecordError(f"record {path} has no value for {name}")
        values[name] = _number(path, name, found[name])
    return values


def read_wrdata(path, columns):
    """An ngspice wrdata table as (scale, vector, ...)."""
    try:
        return _read_wrdata(path, columns)
    except RecordError:
        raise
    except MeasureError as error:
        raise RecordError(str(error)) from None


def write_samples(path, names, rows):
    """A plain table: one line of names, then one line of numbers a sample."""
    lines = [" ".join(names)]
    for row in rows:
        lines.append(" ".join(f"{float(row[name]):.10e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path, names, samples):
    """Columns of a table written by write_samples, which must hold at least `samples` rows."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"record {path} is empty")
    header = lines[0]
    for name in names:
        if name not in header:
            raise RecordError(f"record {path} has no column {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number} has {len(fields)} columns, {len(header)} expected")
        rows.append([_number(f"{path}:{number}", header[k], field) for k, field in enumerate(fields)])
    if len(rows) < samples:
        raise RecordError(f"record {path} holds {len(rows)} samples, {samples} asked")
    table = np.array(rows[:samples], dtype=float).reshape(-1, len(header))
    return {name: table[:, header.index(name)] for name in names}


def _number(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is {text}")
    return value


# block lines

def _sweep(name, x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise RecordError(f"{name}: the sweep needs at least three points on one axis")
    if np.any(np.diff(x) <= 0):
        raise RecordError(f"{name}: the sweep axis is not increasing")
    if not x[0] < 0 < x[-1]:
        raise RecordError(f"{name}: the sweep does not cross zero")
    return x, y


def ota1_line(v_x, current_out):
    """gm1 and the absorbed error current from the ammeter current out of OTA1 against v_X - vcm."""
    v_x, current_out = _sweep("ota1", v_x, current_out)
    absorbed = -current_out
    gm = (absorbed[-1] - absorbed[0]) / (v_x[-1] - v_x[0])
    if gm <= 0:
        raise RecordError(f"ota1: gm1 is {gm:.3g} S, the slice is not working")
    return gm, float(np.interp(0.0, v_x, absorbed))


def input_offset(v_out, v_in):
    """Op-amp input difference at which its output sits at its reference."""
    v_out, v_in = _sweep("opamp", v_out, v_in)
    return float(np.interp(0.0, v_out, v_in))


def copy_lines(v_op, currents, state):
    """Slopes and intercepts of the OTA2 outputs against v_op - vcm2.

    The slopes are chords between the points where outp has moved by -state and +state from its
    intercept, the range of the DC gain test.
    """
    if len(currents) != len(OUTPUTS):
        raise RecordError(f"ota2: {len(currents)} outputs, {len(OUTPUTS)} expected")
    v_op = np.asarray(v_op, dtype=float)
    slopes, intercepts = [], []
    for name, current in zip(OUTPUTS, currents):
        v_op, current = _sweep(f"ota2 {name}", v_op, current)
        intercepts.append(float(np.interp(0.0, v_op, current)))
    outp = np.asarray(currents[0], dtype=float) - intercepts[0]
    if np.any(np.diff(outp) <= 0):
        raise RecordError("ota2: outp does not rise with the op-amp output")
    if not (outp[0] < -state and outp[-1] > state):
        raise RecordError(f"ota2: the sweep does not reach outp = +-{state:g} A")
    low = np.interp(-state, outp, v_op)
    high = np.interp(state, outp, v_op)
    for current in currents:
        current = np.asarray(current, dtype=float)
        slopes.append(float((np.interp(high, v_op, current) - np.interp(low, v_op, current)) / (high - low)))
    return np.array(slopes), np.array(intercepts)


# DC solution

def ideal_filter(gm=40e-6):
    """Block lines of a filter without errors."""
    signs = {"outp": 1.0, "outn1": -1.0, "outn2": -1.0}
    return {
        "copy_slope": np.array([signs[output] * gm for _, output, _ in COPIES]),
        "copy_intercept": np.zeros(len(COPIES)),
        "gm1": np.array([gm, 2 * gm, gm]),
        "ota1_error": np.zeros(3),
        "vos": np.zeros(3),
        "inject": np.zeros(3),
    }


def _output_current(circuit, iin):
    """iout from the node equations at X1, X2 and X3, whose unknowns are the op-amp outputs.

    Each copy is a line in its op-amp's output, each OTA1 absorbs gm1 (v_X - vcm) plus its
    error current, and each op-amp holds its X node at vcm plus its input offset.
    """
    slope = np.asarray(circuit["copy_slope"], dtype=float)
    intercept = np.asarray(circuit["copy_intercept"], dtype=float)
    absorbed = (np.asarray(circuit["gm1"], dtype=float) * np.asarray(circuit["vos"], dtype=float)
                + np.asarray(circuit["ota1_error"], dtype=float))
    inject = np.asarray(circuit.get("inject", np.zeros(3)), dtype=float)
    shape = np.broadcast_shapes(slope.shape[:-1], intercept.shape[:-1], absorbed.shape[:-1], inject.shape[:-1])

    # node equations in u = v_op - vcm2 of each integrator
    matrix = np.zeros(shape + (3, 3))
    known = np.zeros(shape + (3,))
    known[..., 0] += iin
    known = known + inject - absorbed
    iout = np.zeros(shape)
    for k, (source, _, node) in enumerate(COPIES):
        column = int(source[-1]) - 1
        if node == "out":
            iout_slope, iout_column = slope[..., k], column
            iout = iout + intercept[..., k]
            continue
        row = NODES.index(node)
        matrix[..., row, column] += slope[..., k]
        known[..., row] += intercept[..., k]
    states = np.linalg.solve(matrix, -known[..., None])[..., 0]
    return iout + iout_slope * states[..., iout_column]


def dc_solve(circuit, test_current=TEST_CURRENT):
    """DC gain from iin = +-test_current and input-referred offset in A (iout at iin = 0 over the gain).

    A current injected into any node refers to the input 1:1 with its own sign, so the error
    current that an OTA1 absorbs from its node refers with the opposite sign.
    """
    high = _output_current(circuit, test_current)
    low = _output_current(circuit, -test_current)
    gain = (high - low) / (2 * test_current)
    offset = _output_current(circuit, 0.0) / gain
    return gain, offset


# Monte Carlo over block samples

def by_node(ota1_values):
    """OTA1 figures by tail (..., 4) summed into the three nodes (..., 3)."""
    values = np.asarray(ota1_values, dtype=float)
    return np.stack([sum(values[..., TAILS.index(tail)] for tail in OTA1_SLICES[node]) for node in NODES], axis=-1)


def assemble(ota1_gm, ota1_error, copy_slope, copy_intercept, vos):
    """Filter lines from the blocks: OTA1 by tail (..., 4), OTA2 by integrator and output (..., 3, 3),
    op-amp offsets by integrator (..., 3)."""
    copy_slope = np.asarray(copy_slope, dtype=float)
    copy_intercept = np.asarray(copy_intercept, dtype=float)

    def by_copy(values):
        return np.stack([values[..., int(source[-1]) - 1, OUTPUTS.index(output)]
                         for source, output, _ in COPIES], axis=-1)

    return {
        "copy_slope": by_copy(copy_slope),
        "copy_intercept": by_copy(copy_intercept),
        "gm1": by_node(ota1_gm),
        "ota1_error": by_node(ota1_error),
        "vos": np.asarray(vos, dtype=float),
    }


def _check_blocks(name, blocks, ota1_rows=None, backend_rows=None):
    shapes = {"ota1_gm": (4,), "ota1_error": (4,), "copy_slope": (3,), "copy_intercept": (3,), "vos": ()}
    arrays = {}
    for key, shape in shapes.items():
        if key not in blocks:
            raise RecordError(f"{name} blocks have no {key}")
        array = np.asarray(blocks[key], dtype=float)
        if ota1_rows is not None:
            shape = (ota1_rows if key.startswith("ota1") else backend_rows,) + shape
        if array.shape != shape:
            raise RecordError(f"{name} {key} has shape {array.shape}, {shape} expected")
        if not np.all(np.isfinite(array)):
            raise RecordError(f"{name} {key} is not finite")
        arrays[key] = array
    return arrays


def monte_carlo(nominal, samples, draws=20000, seed=1):
    """Gain and offset spread of filters built from block samples, with each group's share.

    nominal holds one OTA1 run (ota1_gm, ota1_error by tail) and one op-amp and OTA2 run
    (copy_slope, copy_intercept by output, vos). samples holds the same for each mismatch
    sample along a first axis. A filter takes one OTA1 run, whose four slices share one bias
    as in the filter, and three different op-amp and OTA2 runs.
    """
    nominal = _check_blocks("nominal", nominal)
    ota1_count = np.asarray(samples.get("ota1_gm", np.zeros((0, 4)))).shape[0]
    backend_count = np.asarray(samples.get("vos", np.zeros(0))).shape[0]
    samples = _check_blocks("sample", samples, ota1_count, backend_count)
    if ota1_count < 2 or backend_count < 3:
        raise RecordError(f"{ota1_count} OTA1 and {backend_count} op-amp samples are too few")

    generator = np.random.default_rng(seed)
    ota1_pick = generator.integers(ota1_count, size=draws)
    backend_pick = np.argsort(generator.random((draws, backend_count)), axis=1)[:, :3]

    drawn = {
        "ota1_gm": samples["ota1_gm"][ota1_pick],
        "ota1_error": samples["ota1_error"][ota1_pick],
        "copy_slope": samples["copy_slope"][backend_pick],
        "copy_intercept": samples["copy_intercept"][backend_pick],
        "vos": samples["vos"][backend_pick],
    }
    base = {
        "ota1_gm": np.broadcast_to(nominal["ota1_gm"], (draws, 4)),
        "ota1_error": np.broadcast_to(nominal["ota1_error"], (draws, 4)),
        "copy_slope": np.broadcast_to(nominal["copy_slope"], (draws, 3, 3)),
        "copy_intercept": np.broadcast_to(nominal["copy_intercept"], (draws, 3, 3)),
        "vos": np.broadcast_to(nominal["vos"], (draws, 3)),
    }

    def solve(parts):
        return dc_solve(assemble(parts["ota1_gm"], parts["ota1_error"], parts["copy_slope"],
                                 parts["copy_intercept"], parts["vos"]))

    def alone(group):
        parts = {key: np.array(value) for key, value in base.items()}
        kind, _, number = group.rpartition("_")
        if group == "iout_copy":
            for key in ("copy_slope", "copy_intercept"):
                parts[key][:, 2, 0] = drawn[key][:, 2, 0]
        elif kind == "ota1":
            for tail in OTA1_SLICES[NODES[int(number) - 1]]:
                for key in ("ota1_gm", "ota1_error"):
                    parts[key][:, TAILS.index(tail)] = drawn[key][:, TAILS.index(tail)]
        elif kind == "opamp":
            parts["vos"][:, int(number) - 1] = drawn["vos"][:, int(number) - 1]
        else:
            outputs = slice(1, 3) if number == "3" else slice(0, 3)
            for key in ("copy_slope", "copy_intercept"):
                parts[key][:, int(number) - 1, outputs] = drawn[key][:, int(number) - 1, outputs]
        return solve(parts)

    dc_gain, offset_nominal = solve({key: value[:1] for key, value in base.items()})
    gain, offset = solve(drawn)
    offset_parts, gain_parts = {}, {}
    for group in OFFSET_GROUPS:
        group_gain, group_offset = alone(group)
        offset_parts[group] = group_offset
        gain_parts[group] = group_gain
    offset_shares = variance_shares(offset_parts, offset)
    gain_shares = variance_shares(gain_parts, gain)
    return {
        "dc_gain": float(dc_gain[0]),
        "gain_error_3sigma_pct": float(3 * np.std(gain, ddof=1) / GAIN_TARGET * 100),
        "offset_sigma_na": float(np.std(offset, ddof=1) * 1e9),
        "offset_nominal_na": float(offset_nominal[0] * 1e9),
        "offset_shares_na": {name: share * 1e9 for name, share in offset_shares.items()},
        "gain_shares_pct": {name: 3 * share / GAIN_TARGET * 100 for name, share in gain_shares.items()},
    }


def variance_shares(parts, total):
    """Each group's share of the spread of total, as its covariance with total.

    parts[group] is the figure with only that group off nominal. The shares' squares add up to
    the variance of total as far as the figure is linear in the groups, even where two groups
    come from one device (int3's OTA2 and its iout copy), and a group that cancels part of
    another gets a negative share.
    """
    total = np.asarray(total, dtype=float)
    shares = {}
    for name, part in parts.items():
        covariance = np.cov(np.asarray(part, dtype=float), total)[0, 1]
        shares[name] = float(math.copysign(math.sqrt(abs(covariance)), covariance))
    return shares


def largest(shares):
    """Name of the largest share."""
    if not shares:
        raise ValueError("no shares to compare")
    return max(shares, key=lambda name: shares[name])


# noise

def referral(freq_hz, rates=None):
    """Input-referred gain of a current at each port (x1, x2, x3, out): node transfer over input transfer."""
    rates = ladder.integrator_rates(CUTOFF_HZ) if rates is None else rates
    transfer = ladder.node_responses(freq_hz, rates)
    return np.concatenate([transfer / transfer[:, :1], 1.0 / transfer[:, :1]], axis=1)


def input_psd(freq_hz, psd, cross=None, rates=None):
    """Input-referred current PSD of one block.

    psd maps a port to the block's current PSD there (A^2/Hz). cross maps a pair of ports to the
    real part of their cross spectrum, which is all that matters while the block's own poles lie
    far above the band.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    gains = referral(freq_hz, rates)
    total = np.zeros(freq_hz.shape)
    for port, density in psd.items():
        total = total + np.abs(gains[:, PORTS.index(port)]) ** 2 * np.asarray(density, dtype=float)
    for (first, second), density in (cross or {}).items():
        product = gains[:, PORTS.index(first)] * np.conj(gains[:, PORTS.index(second)])
        total = total + 2 * product.real * np.asarray(density, dtype=float)
    return total


def coherent_psd(freq_hz, weights, psd, rates=None):
    """Input-referred current PSD of one voltage that drives a current weights[port] * v into every port.

    vcm2 is such a voltage, since every OTA2 takes it as its reference.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    gains = referral(freq_hz, rates)
    total = np.zeros(freq_hz.shape, dtype=complex)
    for port, weight in weights.items():
        total = total + weight * gains[:, PORTS.index(port)]
    return np.abs(total) ** 2 * np.asarray(psd, dtype=float)


def integrate_psd(freq_hz, psd):
    """Integral of a PSD over its grid, as power laws between points (as ngspice integrates .noise)."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != psd.shape or freq_hz.size < 2:
        raise RecordError("the noise grid and its PSD must be one axis of at least two points")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise RecordError("the noise grid must be positive and increasing")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise RecordError("a noise PSD is negative or not finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(freq_hz[:-1], freq_hz[1:], psd[:-1], psd[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def noise_budget(freq_hz, referred):
    """Total in-band input noise and each block's share, in A rms, and the largest block.

    referred maps a block to its input-referred PSD on the grid freq_hz.
    """
    shares = {}
    for name, psd in referred.items():
        psd = np.asarray(psd, dtype=float)
        if np.any(psd < -1e-9 * np.max(np.abs(psd))):
            raise RecordError(f"{name}: the referred noise PSD is negative, its cross spectra are not consistent")
        shares[name] = math.sqrt(integrate_psd(freq_hz, np.clip(psd, 0.0, None)))
    total = math.sqrt(sum(share**2 for share in shares.values()))
    return total, shares, largest(shares)


def filter_noise(freq_hz, densities, gm1, copy_slope, rates=None):
    """In-band input noise of the whole filter from one OTA1 slice, one op-amp, one OTA2 and vcm2.

    densities holds, in units a square root of hertz: ota1, the slice's output current; opamp, the
    op-amp's input voltage; outp, outn1 and outn2, the OTA2 output currents; outp_outn1 and the other
    pairs, the current of two outputs summed; vcm2, the voltage of the OTA2 reference. gm1 holds the
    OTA1 gm of x1, x2 and x3, and copy_slope the OTA2 slopes of outp, outn1 and outn2.
    """
    def power(name):
        return np.asarray(densities[name], dtype=float) ** 2

    own = {name: power(name) for name in OUTPUTS}
    cross = {}
    for first, second in ((a, b) for k, a in enumerate(OUTPUTS) for b in OUTPUTS[k + 1:]):
        cross[first, second] = 0.5 * (power(f"{first}_{second}") - own[first] - own[second])

    referred = {}
    for k, node in enumerate(NODES, start=1):
        referred[f"ota1_{k}"] = input_psd(freq_hz, {node: len(OTA1_SLICES[node]) * power("ota1")}, rates=rates)
        referred[f"opamp_{k}"] = input_psd(freq_hz, {node: gm1[k - 1] ** 2 * power("opamp")}, rates=rates)
        ports = {output: port for source, output, port in COPIES if source == f"int{k}"}
        psd = {ports[output]: own[output] for output in ports}
        pairs = {(ports[first], ports[second]): value for (first, second), value in cross.items()
                 if first in ports and second in ports}
        referred[f"ota2_{k}"] = input_psd(freq_hz, psd, pairs, rates)

    # vcm2 is the inverting input of every OTA2
    weights = dict.fromkeys(PORTS, 0.0)
    for _, output, port in COPIES:
        weights[port] -= copy_slope[OUTPUTS.index(output)]
    referred["vcm2"] = coherent_psd(freq_hz, weights, power("vcm2"), rates)
    return noise_budget(freq_hz, referred)
