import math
from pathlib import Path

import numpy as np
import pytest

from gigdrive import measure, stability

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
BARE = CASES / "bare_npn13g2.s2p"
EXAMPLE = ROOT / "tests" / "cases" / "measure" / "sparam.dat"
Z0 = 50.0

# S11 = 0.6j, S12 = 0.1j, S21 = 2, S22 = 0.3j
# S11 S22 = -0.18 and S12 S21 = 0.2j, so D = -0.18 - 0.2j and |D|^2 = 0.0724
# |S11|^2 = 0.36, |S22|^2 = 0.09, |S12 S21| = 0.2
STABLE = (0.6j, 0.1j, 2 + 0j, 0.3j)

# S11 = S22 = 0, S12 = 1, S21 = 2, so D = -2, K = (1 + 4) / 4 = 1.25 and B1 = 1 - 4 = -3
DETERMINANT_ABOVE_ONE = (0j, 1 + 0j, 2 + 0j, 0j)


def point(*s):
    return [np.array([value]) for value in s]


def scikit_rf():
    try:
        import skrf
    except ImportError as error:
        pytest.fail(f"scikit-rf of the test extras is not importable ({error}), install it with pip install -e '.[test]'")
    return skrf


def network(frequency, s11, s12, s21, s22):
    skrf = scikit_rf()
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s)


def bare():
    return stability.read_touchstone(BARE)


def example():
    frequency, s, _ = measure.read_wrdata(EXAMPLE, measure.SPARAM_VECTORS)
    return frequency, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"]


def input_reflection(s11, s12, s21, s22, load):
    return s11 + s12 * s21 * load / (1 - s22 * load)


def output_reflection(s11, s12, s21, s22, source):
    return s22 + s12 * s21 * source / (1 - s11 * source)


def test_determinant_against_hand_calculation():
    assert stability.determinant(*STABLE) == pytest.approx(-0.18 - 0.2j, abs=1e-15)


def test_k_against_hand_calculation():
    # K = (1 - 0.36 - 0.09 + 0.0724) / 0.4 = 0.6224 / 0.4 = 1.556
    k, delta = stability.rollett(*point(*STABLE))
    assert k[0] == pytest.approx(1.556, rel=1e-12)
    assert delta[0] == pytest.approx(math.sqrt(0.0724), rel=1e-12)


def test_mu_against_hand_calculation():
    # D conj(S11) = (-0.18 - 0.2j)(-0.6j) = -0.12 + 0.108j
    # |S22 - D conj(S11)| = |0.12 + 0.192j| = sqrt(0.051264)
    # mu = (1 - 0.36) / (sqrt(0.051264) + 0.2) = 1.500883
    assert stability.mu(*STABLE) == pytest.approx(0.64 / (math.sqrt(0.051264) + 0.2), rel=1e-12)


def test_mu_source_against_hand_calculation():
    # D conj(S22) = (-0.18 - 0.2j)(-0.3j) = -0.06 + 0.054j
    # |S11 - D conj(S22)| = |0.06 + 0.546j| = sqrt(0.301716)
    # mu' = (1 - 0.09) / (sqrt(0.301716) + 0.2) = 1.214487
    assert stability.mu_source(*STABLE) == pytest.approx(0.91 / (math.sqrt(0.301716) + 0.2), rel=1e-12)


def test_b1_and_b2_against_hand_calculation():
    # B1 = 1 + 0.36 - 0.09 - 0.0724 = 1.1976 and B2 = 1 - 0.36 + 0.09 - 0.0724 = 0.6576
    assert stability.b1(*STABLE) == pytest.approx(1.1976, rel=1e-12)
    assert stability.b2(*STABLE) == pytest.approx(0.6576, rel=1e-12)


def test_load_circle_against_hand_calculation():
    # S11 conj(D) - conj(S22) = 0.6j (-0.18 + 0.2j) + 0.3j = -0.12 + 0.192j
    # |D|^2 - |S22|^2 = 0.0724 - 0.09 = -0.0176
    # centre = (0.12 - 0.192j) / 0.0176 = 6.818182 - 10.909091j, radius = 0.2 / 0.0176 = 11.363636
    centre, radius = stability.load_circle(*STABLE)
    assert centre == pytest.approx((0.12 - 0.192j) / 0.0176, rel=1e-12)
    assert radius == pytest.approx(0.2 / 0.0176, rel=1e-12)


def test_source_circle_against_hand_calculation():
    # S22 conj(D) - conj(S11) = 0.3j (-0.18 + 0.2j) + 0.6j = -0.06 + 0.546j
    # |D|^2 - |S11|^2 = 0.0724 - 0.36 = -0.2876
    # centre = (0.06 - 0.546j) / 0.2876 = 0.208623 - 1.898470j, radius = 0.2 / 0.2876 = 0.695410
    centre, radius = stability.source_circle(*STABLE)
    assert centre == pytest.approx((0.06 - 0.546j) / 0.2876, rel=1e-12)
    assert radius == pytest.approx(0.2 / 0.2876, rel=1e-12)


@pytest.mark.parametrize("case", ["hand", "bare"])
def test_points_on_the_circles_reflect_with_magnitude_one(case):
    frequency, *s = (None, *point(*STABLE)) if case == "hand" else bare()
    angle = np.linspace(0, 2 * np.pi, 13)[:, None]

    centre, radius = stability.load_circle(*s, frequency)
    load = centre + radius * np.exp(1j * angle)
    np.testing.assert_allclose(np.abs(input_reflection(*s, load)), 1, rtol=1e-9)

    centre, radius = stability.source_circle(*s, frequency)
    source = centre + radius * np.exp(1j * angle)
    np.testing.assert_allclose(np.abs(output_reflection(*s, source)), 1, rtol=1e-9)


def test_circles_match_scikit_rf():
    frequency, *s = bare()
    circles = network(frequency, *s)
    for port, circle in ((1, stability.load_circle), (0, stability.source_circle)):
        centre, radius = circle(*s)
        points = circles.stability_circle(target_port=port, npoints=7)
        np.testing.assert_allclose(np.abs(points - centre), np.broadcast_to(radius, points.shape), rtol=1e-9)


def test_circle_that_is_a_line_fails():
    # |D| = |S22| = 0.5 with S11 = 0, S12 = 0.5, S21 = 1, S22 = 0.5
    s = point(0j, 0.5 + 0j, 1 + 0j, 0.5 + 0j)
    with pytest.raises(stability.StabilityError, match="S22 stability boundary is a line"):
        stability.load_circle(*s, np.array([2e9]))
    stability.source_circle(*s)


def test_maximum_stable_gain_against_hand_calculation():
    assert stability.maximum_stable_gain(*STABLE) == pytest.approx(20.0, rel=1e-12)


def test_maximum_available_gain_with_b1_above_zero():
    # equation 9: MSG (K - sqrt(K^2 - 1)) = 20 (1.556 - sqrt(1.421136)) = 7.277723
    gain = stability.maximum_available_gain(*STABLE)
    assert gain == pytest.approx(20 * (1.556 - math.sqrt(1.421136)), rel=1e-12)


def test_maximum_available_gain_with_b1_below_zero():
    # equation 8: MSG (K + sqrt(K^2 - 1)) = 2 (1.25 + 0.75) = 4, where equation 9 would give 1
    assert stability.b1(*DETERMINANT_ABOVE_ONE) == pytest.approx(-3.0)
    assert stability.maximum_available_gain(*DETERMINANT_ABOVE_ONE) == pytest.approx(4.0, rel=1e-12)


# S11 = a, S12 = 0.25, S21 = 1, S22 = 0 give D = -0.25, MSG = 4 and K = (1.0625 - a^2) / 0.5,
# which is 1 at a = 0.75
def edge(a):
    return point(a + 0j, 0.25 + 0j, 1 + 0j, 0j)


def test_maximum_available_gain_at_k_of_one_is_the_maximum_stable_gain():
    k, _ = stability.rollett(*edge(0.75))
    assert k[0] == 1.0
    assert stability.maximum_available_gain(*edge(0.75))[0] == pytest.approx(4.0, rel=1e-12)


def test_maximum_available_gain_just_above_k_of_one():
    # a = 0.7499 gives K = (1.0625 - 0.56235001) / 0.5 = 1.00029998
    k, _ = stability.rollett(*edge(0.7499))
    assert k[0] == pytest.approx(1.00029998, rel=1e-12)
    gain = stability.maximum_available_gain(*edge(0.7499))
    assert gain[0] == pytest.approx(4 * (1.00029998 - math.sqrt(1.00029998**2 - 1)), rel=1e-9)


def test_maximum_available_gain_just_below_k_of_one_fails():
    # a = 0.7501 gives K = 0.99969998
    with pytest.raises(stability.StabilityError, match=r"K is 0\.9997 at 1\.9 GHz, below 1"):
        stability.maximum_available_gain(*edge(0.7501), np.array([1.9e9]))


def test_maximum_available_gain_names_the_first_point_below_one():
    frequency, *s = bare()
    with pytest.raises(stability.StabilityError, match=r"at 0\.28183829 GHz, below 1") as error:
        stability.maximum_available_gain(*s, frequency)
    assert len(str(error.value).splitlines()) == 1


@pytest.mark.parametrize("case", ["bare", "example"])
def test_k_and_gains_match_scikit_rf(case):
    frequency, *s = bare() if case == "bare" else example()
    reference = network(frequency, *s)
    k, _ = stability.rollett(*s)
    np.testing.assert_allclose(k, reference.stability, rtol=1e-12)
    np.testing.assert_allclose(stability.maximum_stable_gain(*s), reference.max_stable_gain, rtol=1e-12)

    # scikit-rf gives the maximum stable gain where K is below 1
    stable = k >= 1
    assert stable.any() and not stable.all()
    assert np.all(stability.b1(*s)[stable] > 0)
    gain = stability.maximum_available_gain(*(value[stable] for value in s))
    np.testing.assert_allclose(gain, reference.max_gain[stable], rtol=1e-9)
    np.testing.assert_allclose(stability.maximum_stable_gain(*s)[~stable], reference.max_gain[~stable], rtol=1e-12)


def s_to_abcd(s11, s12, s21, s22):
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.moveaxis(np.array([[a, b], [c, d]]), -1, 0)


def abcd_to_s(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    total = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total, (-a + b / Z0 - c * Z0 + d) / total


def lossless_port(frequency, inductance, capacitance, impedance, delay):
    one, zero = np.ones_like(frequency), np.zeros_like(frequency)
    omega = 2 * np.pi * frequency
    series = np.moveaxis(np.array([[one, 1j * omega * inductance], [zero, one]]), -1, 0)
    shunt = np.moveaxis(np.array([[one, zero], [1j * omega * capacitance, one]]), -1, 0)
    angle = omega * delay
    line = np.moveaxis(
        np.array([[np.cos(angle), 1j * impedance * np.sin(angle)], [1j * np.sin(angle) / impedance, np.cos(angle)]]),
        -1,
        0,
    )
    return series @ shunt @ line


@pytest.mark.parametrize("case", ["bare", "example"])
def test_k_unchanged_by_lossless_embedding_while_the_determinant_changes(case):
    frequency, *s = bare() if case == "bare" else example()
    np.testing.assert_allclose(abcd_to_s(s_to_abcd(*s)), s, atol=1e-12)

    # a series L, a shunt C and a line of another impedance at each port
    embedded = abcd_to_s(
        lossless_port(frequency, 2e-9, 0.5e-12, 70.0, 30e-12)
        @ s_to_abcd(*s)
        @ lossless_port(frequency, 1e-9, 1e-12, 35.0, 20e-12)
    )
    k, delta = stability.rollett(*s)
    k_embedded, delta_embedded = stability.rollett(*embedded)
    np.testing.assert_allclose(k_embedded, k, rtol=1e-9)
    assert np.max(np.abs(delta_embedded - delta)) > 0.05


@pytest.mark.parametrize("k, index", [([0.7, 1.2, 1.5], 0), ([1.5, 1.2, 0.7], 2), ([1.2, 0.7, 1.5], 1)])
def test_least_k_picks_the_least(k, index):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    assert stability.least_k(frequency, np.array(k)) == (k[index], frequency[index])


@pytest.mark.parametrize("mu, index", [([0.7, 1.2, 1.5], 0), ([1.5, 1.2, 0.7], 2), ([1.2, 0.7, 1.5], 1)])
def test_least_mu_picks_the_least(mu, index):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    assert stability.least_mu(frequency, np.array(mu)) == (mu[index], frequency[index])


@pytest.mark.parametrize("delta, index", [([0.9, 0.4, 0.2], 0), ([0.2, 0.4, 0.9], 2), ([0.4, 1.1, 0.2], 1)])
def test_greatest_delta_picks_the_greatest(delta, index):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    assert stability.greatest_delta(frequency, np.array(delta)) == (delta[index], frequency[index])


# S11 = 0, S12 = 0.1, S21 = 1, S22 = 0.8: K = 1.85, mu = 1 / 0.9 and |D| = 0.1
UNILATERAL_LIKE = (0j, 0.1 + 0j, 1 + 0j, 0.8 + 0j)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["stable_first", "stable_last"])
def test_sweep_picks_each_figure_at_its_own_point(order):
    # K is least at STABLE (1.556 against 1.85), mu at UNILATERAL_LIKE (1.111 against 1.501),
    # |D| greatest at STABLE (0.269 against 0.1)
    points = [STABLE, UNILATERAL_LIKE]
    frequency = np.array([1e9, 2e9])
    s = [np.array([points[index][port] for index in order]) for port in range(4)]
    figures = stability.sweep(frequency, *s)
    assert list(figures) == ["k_min", "f_k_min", "mu_min", "f_mu_min", "delta_max", "f_delta_max"]
    assert figures["k_min"] == pytest.approx(1.556, rel=1e-12)
    assert figures["f_k_min"] == frequency[order.index(0)] / 1e9
    assert figures["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)
    assert figures["f_mu_min"] == frequency[order.index(1)] / 1e9
    assert figures["delta_max"] == pytest.approx(math.sqrt(0.0724), rel=1e-12)
    assert figures["f_delta_max"] == frequency[order.index(0)] / 1e9


def test_bare_npn13g2_is_conditionally_stable_inside_the_band():
    # K falls from 2.940 at 0.1 GHz through 1 between 0.251 GHz and 0.282 GHz to its least,
    # 0.1014 at 5.62 GHz, and rises again to 0.1216 at 10 GHz
    frequency, *s = bare()
    measure.check_sweep(frequency)
    k, delta = stability.rollett(*s)
    figures = stability.sweep(frequency, *s)
    assert figures["k_min"] < 1
    assert figures["k_min"] == pytest.approx(0.101386, abs=1e-6)
    assert figures["f_k_min"] == pytest.approx(5.6234133, rel=1e-9)
    assert k[0] == pytest.approx(2.939657, abs=1e-6)
    assert k[-1] == pytest.approx(0.121566, abs=1e-6)
    assert k.max() == k[0]
    assert np.flatnonzero(k >= 1).tolist() == list(range(9))


def test_bare_npn13g2_mu_and_determinant():
    # mu is least at 7.08 GHz, away from the least K, and |D| is greatest at the low edge
    frequency, *s = bare()
    _, delta = stability.rollett(*s)
    figures = stability.sweep(frequency, *s)
    assert figures["mu_min"] == pytest.approx(0.150671, abs=1e-6)
    assert figures["f_mu_min"] == pytest.approx(7.0794578, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.709859, abs=1e-6)
    assert figures["f_delta_max"] == pytest.approx(0.1, rel=1e-9)
    assert delta.min() == pytest.approx(0.686766, abs=1e-6)
    np.testing.assert_array_equal(stability.mu(*s) > 1, (stability.rollett(*s)[0] > 1) & (delta < 1))


def test_sweep_with_zero_transfer_fails():
    s = point(*UNILATERAL_LIKE[:2], 0j, UNILATERAL_LIKE[3])
    with pytest.raises(stability.StabilityError, match="S12 S21 is zero at 2 GHz"):
        stability.sweep(np.array([2e9]), *s)


def test_sweep_with_a_magnitude_too_large_fails():
    s = point(0.6j, 0.1j, 2 + 0j, 1e200 + 0j)
    with pytest.raises(stability.StabilityError, match="not finite at 3 GHz"):
        stability.sweep(np.array([3e9]), *s)


def test_sweep_of_unequal_lengths_fails():
    with pytest.raises(stability.StabilityError, match="not one equal count"):
        stability.sweep(np.array([1e9, 2e9]), *point(*STABLE))


def test_maximum_stable_gain_with_zero_reverse_transfer_fails():
    with pytest.raises(stability.StabilityError, match="S12 is zero at point 1"):
        stability.maximum_stable_gain(*point(0.6j, 0j, 2 + 0j, 0.3j))


def test_bare_npn13g2_reads_as_scikit_rf_reads_it():
    frequency, s11, s12, s21, s22 = bare()
    reference = scikit_rf().Network(str(BARE))
    np.testing.assert_array_equal(frequency, reference.f)
    for value, (row, column) in zip((s11, s12, s21, s22), ((0, 0), (0, 1), (1, 0), (1, 1))):
        np.testing.assert_allclose(value, reference.s[:, row, column], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("name", ["two_points_ma_mhz.s2p", "two_points_db_khz.s2p", "two_points_ri_hz.s2p"])
def test_formats_and_units_read_alike(name):
    frequency, *s = stability.read_touchstone(CASES / name)
    np.testing.assert_allclose(frequency, [1e9, 2.5e9], rtol=1e-15)
    expected = [[0.6j, 0.5], [0.1j, -0.05], [2, -3j], [0.3j, -0.4]]
    for value, want in zip(s, expected):
        np.testing.assert_allclose(value, want, rtol=1e-8, atol=1e-8)


def test_two_points_read_as_written():
    frequency, *s = stability.read_touchstone(CASES / "two_points_ri_ghz.s2p")
    np.testing.assert_array_equal(frequency, [1e9, 2.5e9])
    for value, want in zip(s, [[0.6j, 0.5], [0.1j, -0.05], [2, -3j], [0.3j, -0.4]]):
        np.testing.assert_array_equal(value, want)


@pytest.mark.parametrize(
    "name, line, words",
    [
        ("absent.s2p", None, "cannot read"),
        ("garbled_number.s2p", 3, "value 5 reads '-3.O'"),
        ("truncated_row.s2p", 3, "6 values where a two-port row has 9"),
        ("reference_75.s2p", 1, "reference resistance is 75 ohm"),
        ("z_parameters.s2p", 1, "Z parameters"),
        ("unknown_option.s2p", 1, "'thz'"),
        ("no_option_line.s2p", 2, "before the option line"),
        ("second_option_line.s2p", 3, "second option line"),
        ("falling_frequency.s2p", 3, "does not rise"),
        ("nan.s2p", 2, "value 7 reads 'nan'"),
        ("no_rows.s2p", None, "no data rows"),
        ("touchstone_2.s2p", 1, "[Version]"),
        ("non_utf8.s2p", 3, "0xb5"),
    ],
)
def test_bad_touchstone_fails_in_one_line(name, line, words):
    path = CASES / name
    with pytest.raises(stability.StabilityError) as error:
        stability.read_touchstone(path)
    message = str(error.value)
    assert len(message.splitlines()) == 1
    assert message.startswith(str(path))
    assert words in message
    if line is not None:
        assert f"{path}:{line}:" in message or f"{path}, line {line}:" in message
