import cmath
import math

import numpy as np
import pytest

from gigdrive import match
from gigdrive.match import MatchError

Z0 = 50.0
CARRIER = 1.9e9
OMEGA = 2 * math.pi * CARRIER

# a bilateral two-port with K = 1.23 and |D| = 0.33 at the carrier
BILATERAL = (0.6 * cmath.exp(-2.6j), 0.05 * cmath.exp(0.9j), 4.0 * cmath.exp(1.9j), 0.45 * cmath.exp(-0.9j))
BOARD = {"choke": 100e-9, "block": 100e-12, "return_max": 0.1e-9}


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def looking_into(abcd, termination):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (a * termination + b) / (c * termination + d)


def maximum_available_gain(s11, s12, s21, s22):
    determinant = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))
    return abs(s21) / abs(s12) * (k - math.sqrt(k * k - 1))


def test_unilateral_match_is_the_conjugate_of_each_port():
    s11, s22 = 0.5 * cmath.exp(-2.0j), 0.3 * cmath.exp(-0.7j)
    source, load = match.conjugate_match(s11, 1e-9, 3.0, s22)
    assert source == pytest.approx(s11.conjugate(), abs=1e-6)
    assert load == pytest.approx(s22.conjugate(), abs=1e-6)


def test_matched_two_port_reflects_nothing_and_gives_maximum_available_gain():
    source, load = match.conjugate_match(*BILATERAL)
    s11, s12, s21, s22 = BILATERAL
    determinant = s11 * s22 - s12 * s21
    seen_at_input = s11 + s12 * s21 * load / (1 - s22 * load)
    seen_at_output = s22 + s12 * s21 * source / (1 - s11 * source)
    assert seen_at_input == pytest.approx(source.conjugate(), abs=1e-12)
    assert seen_at_output == pytest.approx(load.conjugate(), abs=1e-12)
    assert abs(determinant) < 1

    # transducer gain with both ports matched
    gain = (1 - abs(source) ** 2) * abs(s21) ** 2 * (1 - abs(load) ** 2)
    gain /= abs((1 - s11 * source) * (1 - s22 * load) - s12 * s21 * source * load) ** 2
    assert gain == pytest.approx(maximum_available_gain(*BILATERAL), rel=1e-12)


def test_board_networks_built_from_the_match_terminate_the_chip_in_z0():
    values = match.board_values(BILATERAL, BOARD, CARRIER, Z0)
    exact = dict(values)
    source, load = match.conjugate_match(*BILATERAL)
    exact["c_input"], exact["l_input"] = match.l_network(match.impedance(source, Z0), Z0, CARRIER)
    target = match.output_target(match.impedance(load, Z0), BOARD["choke"], BOARD["block"], CARRIER)
    exact["c_output"], exact["l_output"] = match.l_network(target, Z0, CARRIER)

    embedded = match.embed(two_port(*BILATERAL)[None], exact, [CARRIER], Z0)[0]
    assert abs(embedded[0, 0]) < 1e-9
    assert abs(embedded[1, 1]) < 1e-9
    assert abs(embedded[1, 0]) ** 2 == pytest.approx(maximum_available_gain(*BILATERAL), rel=1e-9)

    # rounding to three digits costs little
    rounded = match.embed(two_port(*BILATERAL)[None], values, [CARRIER], Z0)[0]
    assert abs(rounded[0, 0]) < 0.02
    assert abs(rounded[1, 1]) < 0.02


def test_l_network_at_one_point_by_hand():
    # q = sqrt(50 / 25 - 1) = 1, C = 1 / (w 50) = 1.6753 pF, L = (30 + 25) / w = 4.6072 nH
    capacitance, inductance = match.l_network(25 + 30j, Z0, CARRIER)
    assert capacitance == pytest.approx(1.6753e-12, rel=1e-4)
    assert inductance == pytest.approx(4.6072e-9, rel=1e-4)
    presented = 1j * OMEGA * inductance + 1 / (1 / Z0 + 1j * OMEGA * capacitance)
    assert presented == pytest.approx(25 + 30j, abs=1e-9)


@pytest.mark.parametrize(
    "target, reason",
    [(50.001 + 10j, "real part not below 50"), (-1 + 10j, "real part not below 50"), (25 - 25.001j, "series L not positive")],
)
def test_l_network_refuses_targets_just_out_of_reach(target, reason):
    with pytest.raises(MatchError, match=reason):
        match.l_network(target, Z0, CARRIER)


def test_l_network_reaches_targets_just_inside():
    assert match.l_network(49.999 + 10j, Z0, CARRIER)[0] > 0
    assert match.l_network(25 - 24.999j, Z0, CARRIER)[1] > 0


def test_output_network_presents_the_load_that_was_asked_for():
    load = 30 - 12j
    target = match.output_target(load, BOARD["choke"], BOARD["block"], CARRIER)
    capacitance, inductance = match.l_network(target, Z0, CARRIER)
    values = {"l_choke": BOARD["choke"], "c_block": BOARD["block"], "l_output": inductance, "c_output": capacitance}
    network = match.output_network(values, CARRIER)
    assert looking_into(network, Z0) == pytest.approx(load, abs=1e-9)


def rollett(s11, s12, s21, s22):
    determinant = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))


def feedback_for(k_wanted):
    # the reverse transmission that gives the wanted K, found by bisection
    s11, s12, s21, s22 = BILATERAL
    low, high = 1.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if rollett(s11, s12 * middle, s21, s22) > k_wanted else (low, middle)
    return (s11, s12 * low, s21, s22)


def test_no_match_for_a_two_port_with_k_just_below_one():
    below, above = feedback_for(0.999), feedback_for(1.001)
    assert rollett(*below) == pytest.approx(0.999, abs=1e-9)
    with pytest.raises(MatchError, match="no simultaneous conjugate match"):
        match.conjugate_match(*below)
    match.conjugate_match(*above)


def test_no_match_for_a_determinant_just_above_one():
    # with S12 S21 at 1e-9, |S11| = |S22| = 1.0006 give |D| = 1.0012 and K = 720
    above = (1.0006, 2e-9, 0.5, 1.0006)
    below = (0.9994, 2e-9, 0.5, 0.9994)
    assert rollett(*above) > 1 and rollett(*below) > 1
    with pytest.raises(MatchError, match="no simultaneous conjugate match"):
        match.conjugate_match(*above)
    match.conjugate_match(*below)


def test_abcd_round_trip_and_a_series_resistor_by_hand():
    s = np.array([[[0.2 + 0.1j, 0.05j], [2.0 - 1.0j, -0.3 + 0.2j]]])
    assert match.abcd_to_s(match.s_to_abcd(s, Z0), Z0) == pytest.approx(s, abs=1e-12)

    # S21 = 2 Z0 / (2 Z0 + R) and S11 = R / (2 Z0 + R) for a series R of 20 ohm
    resistor = match.abcd_to_s(match.series(np.array([20.0 + 0j])), Z0)[0]
    assert resistor[1, 0] == pytest.approx(100 / 120)
    assert resistor[0, 0] == pytest.approx(20 / 120)


def test_board_text_reads_back_the_same_values(tmp_path):
    values = match.board_values(BILATERAL, BOARD, CARRIER, Z0)
    path = tmp_path / "board.inc"
    path.write_text(match.board_text(values, "design/specification.toml", "cells/driver.spice", "tt", CARRIER))
    assert match.read_board(path) == pytest.approx(values, rel=1e-12)
    assert path.read_text().startswith("* generated by python -m gigdrive.match")


def test_committed_board_reads():
    values = match.read_board()
    assert set(values) == set(match.BOARD_PARAMETERS)


@pytest.mark.parametrize(
    "line, message",
    [
        (".param l_input = 5.3q", "line 2: l_input reads '5.3q', not a number"),
        (".param l_input = -5.3n", "line 2: l_input reads '-5.3n', not a number"),
        (".param l_input 5.3n", "line 2: not a '.param NAME = VALUE' line"),
    ],
)
def test_garbled_board_lines_fail_naming_the_line(tmp_path, line, message):
    path = tmp_path / "board.inc"
    path.write_text(f"* board\n{line}\n")
    with pytest.raises(MatchError) as caught:
        match.read_board(path)
    assert str(caught.value) == f"{path}, {message}"


def test_a_board_without_a_value_fails(tmp_path):
    path = tmp_path / "board.inc"
    path.write_text(".param l_choke = 100n\n")
    with pytest.raises(MatchError, match=r"board.inc: no .param c_block"):
        match.read_board(path)
