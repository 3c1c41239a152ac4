"""Leapfrog ladder design for ILLO from the active-only integrator equations."""

import numpy as np
from scipy import optimize

TRIM_HZ = 250e3
TRIM_PHASE_DEG = -135.0


def butterworth_prototype(order=3):
    """Normalised element values g1..gn of the doubly terminated Butterworth ladder."""
    k = np.arange(1, order + 1)
    return 2.0 * np.sin((2 * k - 1) * np.pi / (2 * order))


def element_values(cutoff_hz, resistance, order=3):
    """Denormalised ladder elements: shunt capacitors at odd positions, series inductors at even ones."""
    wc = 2 * np.pi * cutoff_hz
    values = []
    for position, g in enumerate(butterworth_prototype(order), start=1):
        if position % 2:
            values.append(g / (resistance * wc))
        else:
            values.append(g * resistance / wc)
    return np.array(values)


def integrator_gains(cutoff_hz, gm, gbw, order=3):
    """Integrator gains A_G from C = gm/(A_G B) and L = 1/(gm A_G B), with R = 1/gm (eq. 11)."""
    gains = []
    for position, value in enumerate(element_values(cutoff_hz, 1.0 / gm, order), start=1):
        if position % 2:
            gains.append(gm / (value * gbw))
        else:
            gains.append(1.0 / (gm * value * gbw))
    return np.array(gains)


def gbw_for_gains(cutoff_hz, gains, order=3):
    """Op-amp gain-bandwidth that places the cut-off at cutoff_hz for the given integrator gains."""
    rates = 2 * np.pi * cutoff_hz / butterworth_prototype(order)
    gbw = rates / np.asarray(gains, dtype=float)
    return float(np.mean(gbw))


def integrator_rates(cutoff_hz, order=3):
    """Unity-gain frequencies A_G B of the integrators in rad/s (wc/g_k)."""
    return 2 * np.pi * cutoff_hz / butterworth_prototype(order)


def leapfrog_coupling(order):
    """Node coupling of the leapfrog ladder: the two terminations and the +-1 links between neighbours."""
    coupling = np.zeros((order, order))
    coupling[0, 0] = 1.0
    coupling[-1, -1] = 1.0
    for k in range(order - 1):
        coupling[k, k + 1] = 1.0
        coupling[k + 1, k] = -1.0
    return coupling


def states(freq_hz, rates, lag_deg=None, lag_hz=TRIM_HZ):
    """Complex states x1..xn for 1 A in at each frequency.

    An excess phase is modelled as a parasitic pole of each integrator (the high-frequency
    pole of the reference, eq. 9), placed so that the lag at lag_hz is lag_deg.
    """
    rates = np.asarray(rates, dtype=float)
    order = rates.size
    if order < 3 or order % 2 == 0:
        raise ValueError("the leapfrog model needs an odd order of at least 3")
    lag = np.zeros(order) if lag_deg is None else np.broadcast_to(np.asarray(lag_deg, float), (order,))

    # parasitic poles
    with np.errstate(divide="ignore"):
        poles = np.where(lag > 0, 2 * np.pi * lag_hz / np.tan(np.radians(lag)), np.inf)

    coupling = leapfrog_coupling(order)

    s = 2j * np.pi * np.atleast_1d(np.asarray(freq_hz, dtype=float))
    rate_of_s = rates[None, :] / (1 + s[:, None] / poles[None, :])
    system = coupling[None, :, :] + np.einsum("fk,kl->fkl", s[:, None] / rate_of_s, np.eye(order))
    drive = np.zeros((s.size, order, 1), dtype=complex)
    drive[:, 0, 0] = 1.0
    return np.linalg.solve(system, drive)[:, :, 0]


def node_responses(freq_hz, rates):
    """Current transfer iout over a current injected into each integrator node, one column a node."""
    rates = np.asarray(rates, dtype=float)
    order = rates.size
    coupling = leapfrog_coupling(order)

    s = 2j * np.pi * np.atleast_1d(np.asarray(freq_hz, dtype=float))
    system = coupling[None, :, :] + np.einsum("f,kl->fkl", s, np.diag(1.0 / rates))
    drive = np.broadcast_to(np.eye(order, dtype=complex), system.shape)
    return np.linalg.solve(system, drive)[:, -1, :]


def response(freq_hz, rates, lag_deg=None):
    """Current transfer iout/iin."""
    return states(freq_hz, rates, lag_deg)[:, -1]


def node_currents(freq_hz, rates):
    """Net input current of each integrator node for 1 A in."""
    x = states(freq_hz, rates)
    inflow = np.concatenate([np.ones((x.shape[0], 1)), x[:, :-1]], axis=1)
    outflow = np.concatenate([x[:, 1:], x[:, -1:]], axis=1)
    net = inflow - outflow
    net[:, 0] -= x[:, 0]
    return net


def phase_deg(value):
    """Phase wrapped into (-315, 45] degrees, the range a lowpass of this order uses."""
    return -((45.0 - np.degrees(np.angle(value))) % 360.0) + 45.0


def cutoff_hz(rates, lag_deg=None, low_hz=1e3, high_hz=1e7):
    """-3 dB frequency against the DC gain."""
    dc = abs(response(0.0, rates)[0])
    target = dc / np.sqrt(2)

    def excess(log_f):
        return abs(response(10**log_f, rates, lag_deg)[0]) - target

    return 10 ** optimize.brentq(excess, np.log10(low_hz), np.log10(high_hz), xtol=1e-12)


def retrim_scale(rates, lag_deg, trim_hz=TRIM_HZ, target_deg=TRIM_PHASE_DEG):
    """Common factor on every integrator gain that brings the phase at trim_hz back to the target."""

    def error(scale):
        return phase_deg(response(trim_hz, scale * np.asarray(rates), lag_deg)[0]) - target_deg

    return optimize.brentq(error, 0.7, 1.4, xtol=1e-12)


def cutoff_shift_pct(rates, lag_deg, trim_hz=TRIM_HZ):
    """Shift of the -3 dB point after the phase trim, in percent of the lag-free cut-off.

    The design point quotes it for 1 degree of lag, which is small enough to read as a slope.
    """
    scale = retrim_scale(rates, lag_deg, trim_hz)
    shifted = cutoff_hz(scale * np.asarray(rates), lag_deg)
    return 100.0 * (shifted / cutoff_hz(rates) - 1.0)


def design_point(cutoff=TRIM_HZ, gm1=40e-6, gbw=None, full_scale=10e-6, order=3):
    """ILLO's design figures, all computed from the ladder equations."""
    gbw = 2 * np.pi * cutoff if gbw is None else gbw
    gains = integrator_gains(cutoff, gm1, gbw, order)
    rates = gains * gbw

    freq = np.logspace(np.log10(cutoff) - 3, np.log10(cutoff) + 2, 20001)
    peaks = full_scale * np.abs(states(freq, rates)).max(axis=0)
    shares = np.abs(node_currents(cutoff, rates))[0]

    shifts = {}
    for k in range(order):
        lag = np.zeros(order)
        lag[k] = 1.0
        shifts[f"int{k + 1}"] = cutoff_shift_pct(rates, lag)
    shifts["all"] = cutoff_shift_pct(rates, np.ones(order))

    return {
        "gbw": gbw,
        "gm1": gm1,
        "resistance": 1.0 / gm1,
        "elements": element_values(cutoff, 1.0 / gm1, order),
        "gains": gains,
        "dc_gain": abs(response(0.0, rates)[0]),
        "cutoff_hz": cutoff_hz(rates),
        "phase_at_cutoff_deg": phase_deg(response(cutoff, rates)[0]),
        "state_peaks": peaks,
        "node_shares": shares,
        "shift_pct_per_deg": shifts,
    }


def main():
    point = design_point()
    c1, l2, c3 = point["elements"]
    print(f"B = {point['gbw'] / 1e6:.4g} Mrad/s")
    print(f"gm1 = {point['gm1'] * 1e6:.4g} uS, R = 1/gm1 = {point['resistance'] / 1e3:.4g} kOhm")
    print(f"prototype C1 = {c1 * 1e12:.4g} pF, L2 = {l2 * 1e3:.4g} mH, C3 = {c3 * 1e12:.4g} pF")
    print("A_G = " + ", ".join(f"{g:.4g}" for g in point["gains"]))
    print(f"dc_gain = {point['dc_gain']:.4g}")
    print(f"cutoff_khz = {point['cutoff_hz'] / 1e3:.4g}")
    print(f"phase_at_cutoff_deg = {point['phase_at_cutoff_deg']:.4g}")
    for k, peak in enumerate(point["state_peaks"], start=1):
        print(f"x{k}_peak_ua = {peak * 1e6:.3g}")
    for k, share in enumerate(point["node_shares"], start=1):
        print(f"inet{k}_share = {share:.3g}")
    for name, shift in point["shift_pct_per_deg"].items():
        print(f"shift_{name}_pct_per_deg = {shift:.3g}")

if __name__ == "__main__":
    main()
