import math

import numpy as np
import pytest

from illo import ladder, spread
from illo.spread import RecordError

GM = 40e-6


def copy_index(source, output):
    return [(s, o) for s, o, _ in spread.COPIES].index((source, output))


# DC solution

def test_ideal_filter_has_half_gain_and_no_offset():
    gain, offset = spread.dc_solve(spread.ideal_filter(GM))
    assert gain == pytest.approx(0.5, rel=1e-12)
    assert offset == pytest.approx(0.0, abs=1e-15)


def test_iout_copy_error_moves_gain_one_to_one():
    circuit = spread.ideal_filter(GM)
    circuit["copy_slope"][copy_index("int3", "outp")] *= 1.01
    gain, offset = spread.dc_solve(circuit)
    assert gain == pytest.approx(0.505, rel=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-15)


def test_termination_copy_error_moves_gain():
    circuit = spread.ideal_filter(GM)
    circuit["copy_slope"][copy_index("int3", "outn2")] *= 1.01
    gain, _ = spread.dc_solve(circuit)
    assert gain == pytest.approx(1 / 2.01, rel=1e-9)


@pytest.mark.parametrize("error", [100e-9, -250e-9])
def test_current_into_x2_refers_with_its_own_sign(error):
    circuit = spread.ideal_filter(GM)
    circuit["inject"] = np.array([0.0, error, 0.0])
    _, offset = spread.dc_solve(circuit)
    assert offset == pytest.approx(error, rel=1e-9)
    assert offset != pytest.approx(-error, rel=1e-3)


@pytest.mark.parametrize("error", [100e-9, -250e-9])
def test_ota1_error_at_x2_refers_with_the_opposite_sign(error):
    circuit = spread.ideal_filter(GM)
    circuit["ota1_error"] = np.array([0.0, error, 0.0])
    _, offset = spread.dc_solve(circuit)
    assert offset == pytest.approx(-error, rel=1e-9)
    assert offset != pytest.approx(error, rel=1e-3)


def test_iout_copy_intercept_refers_two_to_one():
    circuit = spread.ideal_filter(GM)
    circuit["copy_intercept"][copy_index("int3", "outp")] = 100e-9
    _, offset = spread.dc_solve(circuit)
    assert offset == pytest.approx(200e-9, rel=1e-9)


def test_opamp_offset_refers_through_gm1():
    circuit = spread.ideal_filter(GM)
    circuit["vos"] = np.array([0.0, 1e-3, 0.0])
    _, offset = spread.dc_solve(circuit)
    assert offset == pytest.approx(-2 * GM * 1e-3, rel=1e-9)


def test_solve_takes_a_batch():
    circuit = spread.ideal_filter(GM)
    circuit["inject"] = np.array([[0.0, 1e-7, 0.0], [0.0, 0.0, -2e-7]])
    gain, offset = spread.dc_solve(circuit)
    assert gain == pytest.approx([0.5, 0.5])
    assert offset == pytest.approx([1e-7, -2e-7])


# block lines

def test_ota1_line_reads_gm_and_absorbed_error():
    v = np.array([-5e-3, 0.0, 5e-3])
    current_out = -(GM * v + 30e-9)
    gm, error = spread.ota1_line(v, current_out)
    assert gm == pytest.approx(GM)
    assert error == pytest.approx(30e-9)


def test_ota1_line_that_falls_fails():
    v = np.array([-5e-3, 0.0, 5e-3])
    with pytest.raises(RecordError):
        spread.ota1_line(v, GM * v)


def test_copy_lines_read_chords_over_the_state_range():
    v = np.linspace(-0.1, 0.1, 2001)
    cubic = 2e-3
    currents = [10e-9 + GM * v + cubic * v**3, -20e-9 - 1.01 * GM * v, -0.99 * GM * v]
    slopes, intercepts = spread.copy_lines(v, currents, 2.5e-6)

    # outp reaches 2.5 uA where GM v + cubic v^3 = 2.5 uA
    edge = np.real([root for root in np.roots([cubic, 0, GM, -2.5e-6]) if abs(root.imag) < 1e-12][0])
    assert slopes == pytest.approx([2.5e-6 / edge, -1.01 * GM, -0.99 * GM], rel=1e-5)
    assert slopes[0] > GM
    assert intercepts == pytest.approx([10e-9, -20e-9, 0.0], abs=1e-12)


def test_copy_lines_short_sweep_fails():
    v = np.linspace(-0.01, 0.01, 5)
    with pytest.raises(RecordError, match="does not reach"):
        spread.copy_lines(v, [GM * v, -GM * v, -GM * v], 2.5e-6)


def test_input_offset_where_output_crosses():
    v_out = np.linspace(-0.1, 0.1, 21)
    assert spread.input_offset(v_out, 2e-3 + v_out / 3000) == pytest.approx(2e-3)


# Monte Carlo

def synthetic_blocks(samples, seed=5):
    generator = np.random.default_rng(seed)
    nominal = {
        "ota1_gm": np.full(4, GM),
        "ota1_error": np.zeros(4),
        "copy_slope": np.array([GM, -GM, -GM]),
        "copy_intercept": np.zeros(3),
        "vos": 0.0,
    }
    drawn = {
        "ota1_gm": GM * (1 + 0.01 * generator.standard_normal((samples, 4))),
        "ota1_error": 50e-9 * generator.standard_normal((samples, 4)),
        "copy_slope": np.array([GM, -GM, -GM]) * (1 + 0.003 * generator.standard_normal((samples, 3))),
        "copy_intercept": 20e-9 * generator.standard_normal((samples, 3)),
        "vos": 2e-3 * generator.standard_normal(samples),
    }
    return nominal, drawn


def test_monte_carlo_shares_add_as_squares():
    nominal, drawn = synthetic_blocks(40)
    result = spread.monte_carlo(nominal, drawn, draws=4000, seed=3)
    assert result["dc_gain"] == pytest.approx(0.5)
    squares = sum(math.copysign(share**2, share) for share in result["offset_shares_na"].values())
    assert math.sqrt(squares) == pytest.approx(result["offset_sigma_na"], rel=0.02)
    squares = sum(math.copysign(share**2, share) for share in result["gain_shares_pct"].values())
    assert math.sqrt(squares) == pytest.approx(result["gain_error_3sigma_pct"], rel=0.02)

    # op-amp 2 sees twice the gm1 of the others
    shares = result["offset_shares_na"]
    assert shares["opamp_2"] == pytest.approx(2 * shares["opamp_1"], rel=0.25)
    assert spread.largest(shares) == "opamp_2"


def test_monte_carlo_is_seeded():
    nominal, drawn = synthetic_blocks(10)
    first = spread.monte_carlo(nominal, drawn, draws=500, seed=7)
    second = spread.monte_carlo(nominal, drawn, draws=500, seed=7)
    assert first == second


def test_monte_carlo_with_too_few_samples_fails():
    nominal, drawn = synthetic_blocks(2)
    with pytest.raises(RecordError):
        spread.monte_carlo(nominal, drawn)


@pytest.mark.parametrize("shares, name", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_largest_share_in_both_orders(shares, name):
    assert spread.largest(shares) == name


# noise

FREQ = np.logspace(1, np.log10(250e3), 88)


def test_node_responses_match_the_input_response():
    rates = ladder.integrator_rates(250e3)
    freq = np.array([0.0, 1e3, 250e3, 2e6])
    transfer = ladder.node_responses(freq, rates)
    assert transfer[:, 0] == pytest.approx(ladder.response(freq, rates))
    assert transfer[0] == pytest.approx([0.5, 0.5, 0.5])


def test_referral_at_dc_is_one_to_one_and_two_at_the_output():
    assert np.abs(spread.referral([1e-3])[0]) == pytest.approx([1.0, 1.0, 1.0, 2.0], rel=1e-6)


def test_white_noise_at_node_one_gives_known_rms():
    density = 10e-12
    referred = spread.input_psd(FREQ, {"x1": np.full(FREQ.size, density**2)})
    total, shares, block = spread.noise_budget(FREQ, {"white": referred})
    assert total == pytest.approx(density * math.sqrt(250e3 - 10), rel=1e-9)
    assert block == "white"


def test_flicker_noise_integrates_as_a_logarithm():
    psd = 1e-20 / FREQ
    assert spread.integrate_psd(FREQ, psd) == pytest.approx(1e-20 * math.log(25e3), rel=1e-9)


@pytest.mark.parametrize("first, second, name", [(1e-12, 3e-12, "b"), (3e-12, 1e-12, "a")])
def test_noise_picks_the_largest_block_in_both_orders(first, second, name):
    blocks = {"a": spread.input_psd(FREQ, {"x1": np.full(FREQ.size, first**2)}),
              "b": spread.input_psd(FREQ, {"x1": np.full(FREQ.size, second**2)})}
    total, shares, block = spread.noise_budget(FREQ, blocks)
    assert block == name
    assert total == pytest.approx(math.hypot(shares["a"], shares["b"]))


def test_state_noise_of_an_ota2_cancels_in_band():
    # The same current on outp and outn1 of integrator 1 is a state error, which the loop removes.
    psd = np.full(FREQ.size, 1e-24)
    correlated = spread.input_psd(FREQ, {"x2": psd, "x1": psd}, {("x2", "x1"): -psd})
    independent = spread.input_psd(FREQ, {"x2": psd, "x1": psd})
    assert correlated[0] < 1e-6 * independent[0]
    assert independent[0] == pytest.approx(2e-24, rel=1e-6)


def test_vcm2_noise_cancels_at_dc_and_grows_in_band():
    weights = dict.fromkeys(spread.PORTS, 0.0)
    slopes = {"outp": GM, "outn1": -GM, "outn2": -GM}
    for _, output, port in spread.COPIES:
        weights[port] -= slopes[output]
    psd = spread.coherent_psd(np.array([1.0, 25e3, 250e3]), weights, np.full(3, 1e-14))
    assert psd[0] < 1e-8 * GM**2 * 1e-14
    assert psd[2] > 100 * psd[1] > 0


def test_filter_noise_names_the_largest_block():
    white = np.ones(FREQ.size)
    densities = {"ota1": 1e-12 * white, "opamp": 100e-9 * white, "vcm2": 0 * white,
                 "outp": 1e-12 * white, "outn1": 1e-12 * white, "outn2": 1e-12 * white,
                 "outp_outn1": math.sqrt(2) * 1e-12 * white, "outp_outn2": math.sqrt(2) * 1e-12 * white,
                 "outn1_outn2": math.sqrt(2) * 1e-12 * white}
    total, shares, block = spread.filter_noise(FREQ, densities, [GM, 2 * GM, GM], [GM, -GM, -GM])
    assert block == "opamp_2"
    assert shares["vcm2"] == 0.0
    assert total == pytest.approx(math.sqrt(sum(share**2 for share in shares.values())))

    # op-amp 2 drives x2, whose referral is 1 at DC, through 2 gm1
    assert shares["opamp_2"] > 2 * 4e-12 * math.sqrt(250e3)


# records

def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        spread.read_values(tmp_path / "none.log", ["vos"])
    with pytest.raises(RecordError, match="missing"):
        spread.read_samples(tmp_path / "none.txt", ["vos"], 1)
    with pytest.raises(RecordError, match="missing"):
        spread.read_wrdata(tmp_path / "none.txt", ["v", "i"])


def test_values_read_back(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: block\nvos_1 = -0.00135826\nout_1 = 1.35826E-05\n")
    assert spread.read_values(path, ["vos_1", "out_1"]) == {"vos_1": -0.00135826, "out_1": 1.35826e-05}


def test_missing_field_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vos_1 = 1e-3\n")
    with pytest.raises(RecordError, match="no value for out_1"):
        spread.read_values(path, ["vos_1", "out_1"])


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vos_1 = 1.2e-3x\n")
    with pytest.raises(RecordError, match="not a number"):
        spread.read_values(path, ["vos_1"])


def test_samples_round_trip(tmp_path):
    path = tmp_path / "samples.txt"
    spread.write_samples(path, ["a", "b"], [{"a": 1.0, "b": 2.0}, {"a": 3.0, "b": 4.0}])
    table = spread.read_samples(path, ["b", "a"], 2)
    assert table["a"] == pytest.approx([1.0, 3.0])
    assert table["b"] == pytest.approx([2.0, 4.0])


def test_too_few_samples_fail(tmp_path):
    path = tmp_path / "samples.txt"
    spread.write_samples(path, ["a"], [{"a": 1.0}, {"a": 2.0}])
    with pytest.raises(RecordError, match="2 samples, 3 asked"):
        spread.read_samples(path, ["a"], 3)


@pytest.mark.parametrize("text, message", [
    ("a b\n1.0 2.0\n3.0\n", "columns"),
    ("a b\n1.0 2.0\n3.0 nan\n", "b is nan"),
    ("a b\n1.0 2.0\n3.0 #4\n", "not a number"),
    ("a c\n1.0 2.0\n", "no column b"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        spread.read_samples(path, ["a", "b"], 1)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "ota1.txt"
    path.write_text(" -5e-3 1e-7\n 0 2e-7 0\n")
    with pytest.raises(RecordError, match="columns"):
        spread.read_wrdata(path, ["v", "i"])
    path.write_text(" -5e-3 1e-7\n 0 2e-7x\n")
    with pytest.raises(RecordError, match="garbled"):
        spread.read_wrdata(path, ["v", "i"])
