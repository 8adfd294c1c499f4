import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gigdrive import measure, stability

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
EXAMPLE = CASES / "sparam.dat"
Z0 = 50.0


def run_sparam(*files, signoff_dir=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, "-m", "gigdrive.measure", "sparam", *map(str, files)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def run_in_folder(folder, name):
    if (CASES / name).exists():
        shutil.copy(CASES / name, folder / name)
    before = sorted(folder.iterdir())
    result = run_sparam(name, signoff_dir=folder)
    assert sorted(folder.iterdir()) == before
    return result


def assert_one_line_failure(result, path, line=None, field=None):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    where = f"{path}:{line}: " if line else f"{path}"
    assert f"measure sparam: {where}" in result.stderr
    if field:
        assert field in result.stderr


def printed(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def example_matrices():
    frequency, s, _ = measure.read_wrdata(EXAMPLE, measure.SPARAM_VECTORS)
    return frequency, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"]


def matrix(s11, s12, s21, s22):
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def determinant(*s):
    return np.abs(np.linalg.det(matrix(*s)))


def scikit_rf():
    try:
        import skrf
    except ImportError as error:
        pytest.fail(f"scikit-rf of the test extras is not importable ({error}), install it with pip install -e '.[test]'")
    return skrf


def ladder(points_per_decade, start=measure.BAND_LOW_HZ, count=41):
    return start * 10 ** (np.arange(count) / points_per_decade)


def as_written(frequency):
    return np.array([float(f"{value:.7e}") for value in frequency])


def test_k_and_delta_against_hand_calculation():
    # S11 = 0.3 + 0.4j, S12 = 0.1, S21 = 2j, S22 = 0.4 - 0.3j
    # S11 S22 = 0.12 - 0.09j + 0.16j + 0.12 = 0.24 + 0.07j and S12 S21 = 0.2j
    # D = 0.24 - 0.13j, |D|^2 = 0.0576 + 0.0169 = 0.0745
    # |S11|^2 = |S22|^2 = 0.25, |S12 S21| = 0.2
    # K = (1 - 0.25 - 0.25 + 0.0745) / (2 * 0.2) = 0.5745 / 0.4 = 1.43625
    k, delta = measure.rollett(np.array([0.3 + 0.4j]), np.array([0.1 + 0j]), np.array([2j]), np.array([0.4 - 0.3j]))
    assert k[0] == pytest.approx(1.43625, rel=1e-12)
    assert delta[0] == pytest.approx(math.sqrt(0.0745), rel=1e-12)


@pytest.mark.parametrize("k, index", [([0.7, 1.2, 1.5], 0), ([1.5, 1.2, 0.7], 2), ([1.2, 0.7, 1.5], 1)])
def test_least_k_picks_the_least(k, index):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    assert stability.least_k(frequency, np.array(k)) == (k[index], frequency[index])


@pytest.mark.parametrize("delta, index", [([0.9, 0.4, 0.2], 0), ([0.2, 0.4, 0.9], 2), ([0.4, 1.1, 0.2], 1)])
def test_greatest_delta_picks_the_greatest(delta, index):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    assert stability.greatest_delta(frequency, np.array(delta)) == (delta[index], frequency[index])


def test_example_picks():
    # the example dips to K = 0.409 at the low edge and peaks near 1.03 mid-band,
    # while |D| rises from 0.170 at 0.1 GHz to 0.586 at 2.5 GHz
    figures = measure.sparam_figures(EXAMPLE)
    assert figures["k_min"] == pytest.approx(0.4091, abs=1e-4)
    assert figures["f_k_min"] == pytest.approx(0.1)
    assert figures["delta_max"] == pytest.approx(0.5861, abs=1e-4)


@pytest.mark.parametrize(
    "frequency",
    [
        ladder(20),
        as_written(ladder(20)),
        ladder(20) * 1.0000005,
        as_written(ladder(20, start=0.01e9, count=81)),
        ladder(20, start=0.0975e9, count=42),
    ],
    ids=["exact", "as_written", "within_rounding", "wider", "steps_across_both_edges"],
)
def test_sweep_at_the_rules_passes(frequency):
    measure.check_sweep(frequency)


@pytest.mark.parametrize(
    "frequency, words",
    [
        (ladder(20) * 1.00001, "starts at"),
        (ladder(20) * 0.99999, "ends at"),
        (ladder(19.99), "fewer than 20"),
        (np.concatenate([[0.05e9], ladder(20)[1:]]), "fewer than 20"),
        (np.concatenate([ladder(20)[:-1], [9e9, 11e9]]), "from 9 GHz to 11 GHz"),
        (np.concatenate([ladder(20)[:-1], [9e9]]), "ends at 9 GHz"),
    ],
    ids=[
        "start_short",
        "end_short",
        "coarse",
        "coarse_across_low_edge",
        "coarse_across_high_edge",
        "no_point_past_high_edge",
    ],
)
def test_sweep_just_past_the_rules_fails(frequency, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.check_sweep(frequency)


def test_coarse_steps_outside_the_band_pass():
    frequency = np.concatenate([[0.001e9, 0.01e9], ladder(20), [100e9]])
    measure.check_sweep(frequency)


def s_to_abcd(s11, s12, s21, s22):
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * Z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return a, b, c, d


def abcd_to_s(a, b, c, d):
    total = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / total, 2 * (a * d - b * c) / total, 2 / total, (-a + b / Z0 - c * Z0 + d) / total


def test_k_unchanged_by_lossless_embedding():
    frequency, *s = example_matrices()
    omega = 2 * np.pi * frequency
    a, b, c, d = s_to_abcd(*s)
    np.testing.assert_allclose(abcd_to_s(a, b, c, d), s, atol=1e-12)

    # series 3 nH, then shunt 1 pF, at port 2
    z = 1j * omega * 3e-9
    a, b, c, d = a, a * z + b, c, c * z + d
    y = 1j * omega * 1e-12
    a, b, c, d = a + b * y, b, c + d * y, d
    embedded = abcd_to_s(a, b, c, d)

    k, _ = measure.rollett(*s)
    k_embedded, delta_embedded = measure.rollett(*embedded)
    np.testing.assert_allclose(k_embedded, k, rtol=1e-9)
    np.testing.assert_allclose(delta_embedded, determinant(*embedded), rtol=1e-9)
    assert np.max(np.abs(delta_embedded - determinant(*s))) > 0.05


def test_determinant_matches_numpy():
    _, *s = example_matrices()
    _, delta = measure.rollett(*s)
    np.testing.assert_allclose(delta, determinant(*s), rtol=1e-12)
    assert measure.sparam_figures(EXAMPLE)["delta_max"] == pytest.approx(determinant(*s).max(), rel=1e-12)


def test_k_matches_scikit_rf():
    skrf = scikit_rf()
    frequency, s11, s12, s21, s22 = example_matrices()
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix(s11, s12, s21, s22))
    k, _ = measure.rollett(s11, s12, s21, s22)
    np.testing.assert_allclose(k, network.stability, rtol=1e-12)
    assert measure.sparam_figures(EXAMPLE)["k_min"] == pytest.approx(network.stability.min(), rel=1e-12)


def test_command_prints_every_figure():
    result = run_sparam(EXAMPLE)
    assert result.returncode == 0, result.stderr
    assert list(printed(result.stdout)) == ["k_min", "f_k_min", "delta_max"]


def test_default_file_comes_from_signoff_dir():
    result = run_sparam(signoff_dir=CASES)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == printed(run_sparam(EXAMPLE).stdout)


@pytest.mark.parametrize(
    "name, line, field",
    [
        ("absent.dat", None, None),
        ("missing_column.dat", 1, "s_2_2"),
        ("short_row.dat", 22, None),
        ("garbled_number.dat", 14, "column 4 (s_2_1 real)"),
        ("nan.dat", 32, "column 5 (s_2_1 imaginary)"),
        ("repeated_frequency.dat", 17, "frequency"),
        ("zero_reverse.dat", 27, "s_1_2"),
        ("too_large.dat", 25, "s_2_2"),
        ("ends_below_band.dat", 41, None),
        ("coarse_high_edge.dat", 42, None),
    ],
)
def test_bad_input_fails_without_figures(tmp_path, name, line, field):
    assert_one_line_failure(run_in_folder(tmp_path, name), tmp_path / name, line, field)


@pytest.mark.parametrize(
    "name, line, field", [("non_utf8.dat", 20, "column 9 (s_2_2 imaginary)"), ("non_utf8_header.dat", 1, "header")]
)
def test_non_utf8_byte_fails_naming_line_and_column(tmp_path, name, line, field):
    assert_one_line_failure(run_in_folder(tmp_path, name), tmp_path / name, line, field)


def test_number_out_of_range_fails_naming_line_and_column(tmp_path):
    result = run_in_folder(tmp_path, "out_of_range.dat")
    assert_one_line_failure(result, tmp_path / "out_of_range.dat", 30, "column 6 (s_1_2 real)")


# S11 = S22 = 0.8, S12 = 0.1 and S21 = 2 give D = 0.64 - 0.2 = 0.44
# and K = (1 - 0.64 - 0.64 + 0.1936) / 0.4 = -0.216
DIP_K = -0.216


@pytest.mark.parametrize("name", ["k_dip_below_band.dat", "k_dip_above_band.dat"])
def test_k_dip_just_outside_the_band_is_ignored(name):
    assert measure.sparam_figures(CASES / name) == measure.sparam_figures(EXAMPLE)


@pytest.mark.parametrize(
    "name, frequency", [("k_dip_inside_low_edge.dat", 0.100001), ("k_dip_inside_high_edge.dat", 9.9999)]
)
def test_k_dip_just_inside_the_band_is_picked(name, frequency):
    figures = measure.sparam_figures(CASES / name)
    assert figures["k_min"] == pytest.approx(DIP_K, rel=1e-12)
    assert figures["f_k_min"] == pytest.approx(frequency, rel=1e-12)
    assert figures["delta_max"] == measure.sparam_figures(EXAMPLE)["delta_max"]


def test_no_file_and_no_signoff_dir_fails():
    result = run_sparam()
    assert result.returncode != 0
    assert result.stdout == ""


WIDE = CASES / "sparam_wide.dat"
WIDE_BAND = (1e6, 50e9)

# S11 = 0.6j, S12 = 0.1j, S21 = 2, S22 = 0.3j, K = 1.556 and |D| = 0.269
STABLE = (0.6j, 0.1j, 2 + 0j, 0.3j)

# S11 = 0, S12 = 0.1, S21 = 1, S22 = 0.8, K = 1.85 and mu = 1 / 0.9
UNILATERAL_LIKE = (0j, 0.1 + 0j, 1 + 0j, 0.8 + 0j)


def point(*s):
    return [np.array([value]) for value in s]


def test_mu_against_hand_calculation():
    # S11 S22 = -0.18 and S12 S21 = 0.2j, so D = -0.18 - 0.2j
    # D conj(S11) = (-0.18 - 0.2j)(-0.6j) = -0.12 + 0.108j
    # |S22 - D conj(S11)| = |0.12 + 0.192j| = sqrt(0.051264), |S12 S21| = 0.2
    # mu = (1 - 0.36) / (sqrt(0.051264) + 0.2) = 1.500883
    # Swapping the ports gives 1.2145 and doubling |S12 S21| gives 1.0217.
    mu = measure.edwards_sinsky(*point(*STABLE))
    assert mu[0] == pytest.approx(0.64 / (math.sqrt(0.051264) + 0.2), rel=1e-12)


@pytest.mark.parametrize(
    "s, stable",
    [
        (STABLE, True),
        (UNILATERAL_LIKE, True),
        # K = (1 + 4) / 4 = 1.25 but |D| = 2, mu = 1 / 2
        ((0j, 1 + 0j, 2 + 0j, 0j), False),
        # K = 0.72 / 1.2 = 0.6 with |D| = 0.6, mu = 1 / 1.4
        ((0j, 0.6 + 0j, 1 + 0j, 0.8 + 0j), False),
    ],
    ids=["stable", "unilateral_like", "determinant_above_one", "k_below_one"],
)
def test_mu_above_one_exactly_when_k_and_delta_say_stable(s, stable):
    k, delta = measure.rollett(*point(*s))
    mu = measure.edwards_sinsky(*point(*s))
    assert bool(k[0] > 1 and delta[0] < 1) == stable
    assert bool(mu[0] > 1) == stable


@pytest.mark.parametrize("path", [EXAMPLE, WIDE], ids=["in_band", "wide"])
def test_mu_agrees_with_k_and_delta_at_every_point(path):
    frequency, s, _ = measure.read_wrdata(path, measure.SPARAM_VECTORS)
    s11, s12, s21, s22 = (s[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    k, delta = measure.rollett(s11, s12, s21, s22)
    mu = measure.edwards_sinsky(s11, s12, s21, s22)
    stable = (k > 1) & (delta < 1)
    assert stable.any() and not stable.all()
    np.testing.assert_array_equal(mu > 1, stable)


@pytest.mark.parametrize("mu, index", [([0.7, 1.2, 1.5], 0), ([1.5, 1.2, 0.7], 2), ([1.2, 0.7, 1.5], 1)])
def test_least_mu_picks_the_least(mu, index):
    frequency = np.array([0.001e9, 1.9e9, 50e9])
    assert stability.least_mu(frequency, np.array(mu)) == (mu[index], frequency[index])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["stable_first", "stable_last"])
def test_least_k_and_least_mu_fall_apart(order):
    # K is least at STABLE (1.556 against 1.85), mu at UNILATERAL_LIKE (1.111 against 1.501)
    points = [STABLE, UNILATERAL_LIKE]
    frequency = np.array([1e9, 2e9])
    s = [np.array([points[index][port] for index in order]) for port in range(4)]
    figures = measure.stability_figures(frequency, *s)
    assert figures["k_min"] == pytest.approx(1.556, rel=1e-12)
    assert figures["f_k_min"] == frequency[order.index(0)] / 1e9
    assert figures["mu_min"] == pytest.approx(1 / 0.9, rel=1e-12)
    assert figures["f_mu_min"] == frequency[order.index(1)] / 1e9


def test_wide_example_picks():
    # the tt schematic at the chip pins: K falls to -0.010 at 1 MHz and mu to 0.687 at 5 MHz,
    # while from 0.1 GHz to 10 GHz the least K is 1.033 at 1.88 GHz
    figures = measure.sparam_figures(WIDE, *WIDE_BAND)
    assert figures["k_min"] == pytest.approx(-0.0100, abs=1e-4)
    assert figures["f_k_min"] == pytest.approx(0.001)
    assert figures["mu_min"] == pytest.approx(0.6872, abs=1e-4)
    assert figures["f_mu_min"] == pytest.approx(0.0050119, rel=1e-4)
    assert measure.sparam_figures(WIDE)["k_min"] == pytest.approx(1.0332, abs=1e-4)


def wide_sweep(low=WIDE_BAND[0], high=WIDE_BAND[1]):
    return np.geomspace(low, high, 100)


@pytest.mark.parametrize(
    "frequency",
    [wide_sweep(), wide_sweep(low=1e6 * (1 + 5e-7)), wide_sweep(high=50e9 * (1 - 5e-7))],
    ids=["exact", "low_within_rounding", "high_within_rounding"],
)
def test_wide_band_edges_just_covered(frequency):
    measure.check_sweep(frequency, *WIDE_BAND)


@pytest.mark.parametrize(
    "frequency, words",
    [(wide_sweep(low=1e6 * (1 + 1e-5)), "starts at"), (wide_sweep(high=50e9 * (1 - 1e-5)), "ends at")],
    ids=["low_missed", "high_missed"],
)
def test_wide_band_edges_just_missed(frequency, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.check_sweep(frequency, *WIDE_BAND)


def test_points_just_inside_the_band_count():
    frequency = np.array([1e6 * (1 - 1e-5), 1e6 * (1 - 5e-7), 50e9 * (1 + 5e-7), 50e9 * (1 + 1e-5)])
    np.testing.assert_array_equal(measure.in_band(frequency, *WIDE_BAND), [False, True, True, False])


def test_band_between_two_points_fails():
    with pytest.raises(measure.MeasureError, match="no point of the sweep"):
        measure.sparam_figures(EXAMPLE, 1.01e9, 1.05e9)


def test_command_with_a_band_prints_mu():
    result = run_sparam(WIDE, "--band", *WIDE_BAND)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["k_min", "f_k_min", "mu_min", "f_mu_min", "delta_max"]
    assert figures == measure.sparam_figures(WIDE, *WIDE_BAND)


def test_command_with_the_default_band_given_keeps_k_and_delta():
    given = printed(run_sparam(EXAMPLE, "--band", "1e8", "1e10").stdout)
    default = printed(run_sparam(EXAMPLE).stdout)
    assert {name: given[name] for name in default} == default


@pytest.mark.parametrize(
    "band",
    [
        ["1e6", "fifty"],
        ["50e9", "1e6"],
        ["1e9", "1e9"],
        ["1e6"],
        ["0", "50e9"],
        ["-1e6", "50e9"],
        ["nan", "50e9"],
        ["1e6", "1e999"],
    ],
    ids=["garbled", "reversed", "empty", "one_edge", "zero", "negative", "nan", "overflow"],
)
def test_bad_band_fails_in_one_line(band):
    result = run_sparam(WIDE, "--band", *band)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "--band" in result.stderr


@pytest.mark.parametrize(
    "band, words",
    [(["1e6", "50e9"], "starts at"), (["1e8", "1.0001e10"], "ends at"), (["1.01e9", "1.05e9"], "no point")],
    ids=["low_missed", "high_missed", "between_points"],
)
def test_band_outside_the_sweep_fails_without_figures(band, words):
    result = run_sparam(EXAMPLE, "--band", *band)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(EXAMPLE) in result.stderr and words in result.stderr
