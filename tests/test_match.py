import cmath
import math
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gigdrive import match
from gigdrive.match import MatchError, ReachError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "match"
Z0 = 50.0
CARRIER = 1.9e9
OMEGA = 2 * math.pi * CARRIER

# a bilateral two-port with K = 1.23 and |D| = 0.33 at the carrier
BILATERAL = (0.6 * cmath.exp(-2.6j), 0.05 * cmath.exp(0.9j), 4.0 * cmath.exp(1.9j), 0.45 * cmath.exp(-0.9j))
BOARD = {"choke": 100e-9, "block": 100e-12, "return_max": 0.1e-9}

# a two-port with no reverse transmission, whose output admittance is that of S22 alone
UNILATERAL = (0.5 * cmath.exp(-2.0j), 0j, 3.0 * cmath.exp(2.2j), 0.7 * cmath.exp(-0.3j))

# a made-up chip by its Y-matrix in siemens, from a base branch, a feedback
# branch from base to collector, a transconductance and a collector branch
BASE_BRANCH = (4 + 6j) * 1e-3
FEEDBACK_BRANCH = (1 + 0.6j) * 1e-3
TRANSCONDUCTANCE = 80e-3
COLLECTOR_BRANCH = (4 + 2.4j) * 1e-3
CHIP_Y = np.array(
    [[BASE_BRANCH + FEEDBACK_BRANCH, -FEEDBACK_BRANCH], [TRANSCONDUCTANCE - FEEDBACK_BRANCH, COLLECTOR_BRANCH + FEEDBACK_BRANCH]]
)

# With RFIN shorted the base branch and the transconductance carry nothing, so
# RFOUT sees the collector and feedback branches, 5 mS + j3 mS, and no passive
# board gives more than 200 ohm at the collector.
CHIP_Y22 = COLLECTOR_BRANCH + FEEDBACK_BRANCH
CHIP_BOUND = 200.0


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def s_from_y(y):
    # S = (I - z0 Y)(I + z0 Y)^-1
    unit = np.eye(2)
    return tuple(complex(value) for value in ((unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)).ravel())


CHIP = s_from_y(CHIP_Y)


def admittance(reflection):
    return (1 - reflection) / (Z0 * (1 + reflection))


def looking_into(abcd, termination):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (a * termination + b) / (c * termination + d)


def maximum_available_gain(s11, s12, s21, s22):
    determinant = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))
    return abs(s21) / abs(s12) * (k - math.sqrt(k * k - 1))


def exact_board(source, load):
    # the board's values unrounded, for the reflections given
    values = {"l_choke": BOARD["choke"], "c_block": BOARD["block"], "l_return_max": BOARD["return_max"]}
    targets = {
        "input": match.impedance(source, Z0),
        "output": match.output_target(match.impedance(load, Z0), BOARD["choke"], BOARD["block"], CARRIER),
    }
    for port, target in targets.items():
        at_chip, capacitance, inductance = match.section(target, Z0, CARRIER)
        values[match.SHUNTS[port][at_chip]] = capacitance
        values[f"l_{port}"] = inductance
    return values


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def scikit_rf():
    try:
        import skrf
    except ImportError as error:
        pytest.fail(f"scikit-rf of the test extras is not importable ({error}), install it with pip install -e '.[test]'")
    return skrf


def scikit_rf_board(skrf, values):
    # the board's ports built from scikit-rf's own lumped elements, each from its 50 ohm side
    frequency = skrf.Frequency.from_f([CARRIER], unit="Hz")
    line = skrf.media.DefinedGammaZ0(frequency=frequency, z0=Z0)
    if "c_input_chip" in values:
        board_input = line.inductor(values["l_input"]) ** line.shunt_capacitor(values["c_input_chip"])
    else:
        board_input = line.shunt_capacitor(values["c_input"]) ** line.inductor(values["l_input"])
    if "c_output_chip" in values:
        matched = line.shunt_capacitor(values["c_output_chip"]) ** line.inductor(values["l_output"])
    else:
        matched = line.inductor(values["l_output"]) ** line.shunt_capacitor(values["c_output"])
    board_output = line.shunt_inductor(values["l_choke"]) ** line.capacitor(values["c_block"]) ** matched
    return frequency, board_input, board_output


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
    values = match.conjugate_board(BILATERAL, BOARD, CARRIER, Z0)
    exact = exact_board(*match.conjugate_match(*BILATERAL))
    assert set(exact) == set(values)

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


@pytest.mark.parametrize("load, shunt", [(30 - 12j, "c_output"), (90 - 12j, "c_output_chip")])
def test_output_network_presents_the_load_that_was_asked_for(load, shunt):
    target = match.output_target(load, BOARD["choke"], BOARD["block"], CARRIER)
    at_chip, capacitance, inductance = match.section(target, Z0, CARRIER)
    assert match.SHUNTS["output"][at_chip] == shunt
    values = {"l_choke": BOARD["choke"], "c_block": BOARD["block"], "l_output": inductance, shunt: capacitance}
    network = match.output_network(values, CARRIER)
    assert looking_into(network, Z0) == pytest.approx(load, abs=1e-9)


# the section with its shunt C at the chip

def test_chip_side_section_from_50_ohm_to_100_ohm_by_hand():
    capacitance, inductance = match.l_network_chip(100 + 0j, Z0, CARRIER)
    assert capacitance == pytest.approx(0.83766e-12, rel=1e-4)
    assert inductance == pytest.approx(4.1883e-9, rel=1e-4)
    presented = 1j * OMEGA * capacitance + 1 / (Z0 + 1j * OMEGA * inductance)
    assert presented == pytest.approx(1 / 100, abs=1e-15)


def test_chip_side_section_with_a_capacitive_target_by_hand():
    # 1/(100 - j100) = 5 mS + j5 mS, X = sqrt(50 (200 - 50)) = 86.603 ohm,
    # C = (5 mS + 86.603 x 5 mS / 50) / w = 1.1443 pF, L = 86.603 / w = 7.2543 nH
    capacitance, inductance = match.l_network_chip(100 - 100j, Z0, CARRIER)
    assert capacitance == pytest.approx(1.1443e-12, rel=1e-4)
    assert inductance == pytest.approx(7.2543e-9, rel=1e-4)
    presented = 1 / (1j * OMEGA * capacitance + 1 / (Z0 + 1j * OMEGA * inductance))
    assert presented == pytest.approx(100 - 100j, abs=1e-9)


@pytest.mark.parametrize(
    "target, reason",
    [(1 / (1 / 49.999 + 4e-3j), "parallel resistance not above 50"), (-1 - 10j, "parallel resistance not above 50"), (49.999 + 30j, "shunt C not positive")],
)
def test_chip_side_section_refuses_targets_out_of_reach(target, reason):
    with pytest.raises(MatchError, match=reason):
        match.l_network_chip(target, Z0, CARRIER)


@pytest.mark.parametrize(
    "target, at_chip",
    [
        (1 / (1 / 50.001 + 4e-3j), True),
        (1 / (1 / 49.999 + 4e-3j), False),
        (50.001 + 30j, True),
        (49.999 + 30j, False),
        (50.001 + 0j, True),
        (49.999 + 0j, False),
    ],
)
def test_orientation_on_each_side_of_z0(target, at_chip):
    chosen, capacitance, inductance = match.section(target, Z0, CARRIER)
    assert chosen is at_chip
    if at_chip:
        presented = 1 / (1j * OMEGA * capacitance + 1 / (Z0 + 1j * OMEGA * inductance))
    else:
        presented = 1j * OMEGA * inductance + parallel(Z0, 1 / (1j * OMEGA * capacitance))
    assert presented == pytest.approx(target, abs=1e-9)


# the load-line match

def test_output_admittance_is_y22_of_the_made_up_chip():
    skrf = scikit_rf()
    assert two_port(*CHIP) == pytest.approx(skrf.network.y2s(CHIP_Y[None], z0=Z0)[0], abs=1e-12)
    assert match.output_admittance(CHIP, Z0) == pytest.approx(CHIP_Y22, rel=1e-12)
    assert CHIP_Y22 == pytest.approx((5 + 3j) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("collector, shunt", [(60.0, "c_output_chip"), (30.0, "c_output")])
def test_load_line_board_gives_r_at_the_collector_read_back_with_scikit_rf(collector, shunt):
    skrf = scikit_rf()
    values = exact_board(*match.load_line_match(CHIP, collector, Z0))
    assert shunt in values
    _, _, board_output = scikit_rf_board(skrf, values)

    # the board's output on its 50 ohm load, seen from RFOUT beside the chip's y22
    total = admittance(board_output.s[0, 0, 0]) + CHIP_Y22
    assert total.real == pytest.approx(1 / collector, abs=1e-12)
    assert abs(total.imag) < 1e-12
    assert match.collector_resistance(CHIP, values, CARRIER, Z0) == pytest.approx(collector, rel=1e-9)


@pytest.mark.parametrize("collector", [60.0, 30.0])
def test_input_is_conjugately_matched_under_the_load_embedded_with_scikit_rf(collector):
    skrf = scikit_rf()
    values = exact_board(*match.load_line_match(CHIP, collector, Z0))
    frequency, board_input, board_output = scikit_rf_board(skrf, values)
    chip = skrf.Network(frequency=frequency, s=two_port(*CHIP)[None])

    # the source that the board presents at RFIN against the chip's input on the board's load
    presented = board_input.s[0, 1, 1]
    assert presented == pytest.approx((chip ** board_output).s[0, 0, 0].conjugate(), abs=1e-12)
    assert abs((board_input ** chip ** board_output).s[0, 0, 0]) < 1e-9


def test_load_line_board_with_the_shunt_at_the_chip_read_back_with_embed():
    collector = 150.0
    values = exact_board(*match.load_line_match(UNILATERAL, collector, Z0))
    assert "c_output_chip" in values

    # without reverse transmission the chip's output admittance on the board's source is its y22
    a, b, c, d = match.cascade(match.input_network(values, CARRIER), match.s_to_abcd(two_port(*UNILATERAL), Z0)).ravel()
    chip_side = (c * Z0 + a) / (d * Z0 + b)
    board_side = 1 / looking_into(match.output_network(values, CARRIER), Z0)
    assert chip_side + board_side == pytest.approx(1 / collector, abs=1e-12)
    assert abs(match.embed(two_port(*UNILATERAL)[None], values, [CARRIER], Z0)[0, 0, 0]) < 1e-9


def test_without_reverse_transmission_the_input_match_is_the_conjugate_of_s11():
    source, load = match.load_line_match(UNILATERAL, 60.0, Z0)
    assert source == pytest.approx(UNILATERAL[0].conjugate(), abs=1e-15)


# stability.rollett divides by |S12 S21|, so K comes out infinite here with a
# RuntimeWarning, which is expected and not a fault
@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
def test_without_reverse_transmission_both_boards_give_the_same_r():
    # The conjugate board presents conj(y22) at RFOUT, so R = 1 / (2 Re y22) by hand.
    y22 = admittance(UNILATERAL[3])
    conjugate = exact_board(*match.conjugate_match(*UNILATERAL))
    collector = match.collector_resistance(UNILATERAL, conjugate, CARRIER, Z0)
    assert collector == pytest.approx(1 / (2 * y22.real), rel=1e-12)

    load_line = exact_board(*match.load_line_match(UNILATERAL, collector, Z0))
    assert match.collector_resistance(UNILATERAL, load_line, CARRIER, Z0) == pytest.approx(collector, rel=1e-12)
    assert load_line == pytest.approx(conjugate, rel=1e-9)


def test_r_just_out_of_reach_of_a_passive_board_fails_in_one_line():
    bound = 1 / match.admittance(UNILATERAL[3], Z0).real
    with pytest.raises(ReachError) as caught:
        match.load_line_match(UNILATERAL, bound * (1 + 1e-9), Z0)
    assert "not above the chip's output conductance" in str(caught.value)
    assert "\n" not in str(caught.value)

    values = exact_board(*match.load_line_match(UNILATERAL, bound * (1 - 1e-6), Z0))
    assert match.collector_resistance(UNILATERAL, values, CARRIER, Z0) == pytest.approx(bound * (1 - 1e-6), rel=1e-6)


def test_r_is_bounded_by_the_output_conductance_with_rfin_shorted():
    assert 1 / CHIP_Y22.real == pytest.approx(CHIP_BOUND, rel=1e-12)
    below, above = CHIP_BOUND * (1 - 1e-6), CHIP_BOUND * (1 + 1e-6)
    values = exact_board(*match.load_line_match(CHIP, below, Z0))
    assert match.collector_resistance(CHIP, values, CARRIER, Z0) == pytest.approx(below, rel=1e-9)

    with pytest.raises(ReachError) as caught:
        match.load_line_match(CHIP, above, Z0)
    message = str(caught.value)
    assert message.endswith("not above the chip's output conductance of 5 mS, so no passive board gives R")
    assert "\n" not in message


def test_r_beyond_the_bound_through_the_command_names_the_file_and_the_field(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(match, "simulate", lambda specification, work: (CHIP, []))
    below, above = tmp_path / "below.inc", tmp_path / "above.inc"
    assert match.main(["--specification", str(CASES / "collector_below_bound.toml"), "--output", str(below), "--work", str(tmp_path / "work")]) == 0
    assert capsys.readouterr().err == ""
    assert below.exists()

    assert match.main(["--specification", str(CASES / "collector_above_bound.toml"), "--output", str(above), "--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("match: tests/cases/match/collector_above_bound.toml: board.collector_ohm: 1/R for R = 200.001 ohm ")
    assert "output conductance of 5 mS" in captured.err
    assert not above.exists()


def made_up_specification(collector):
    return SimpleNamespace(
        path=CASES / "collector_60.toml",
        collector=collector,
        board=BOARD,
        frequency=CARRIER,
        impedance=Z0,
        match_corner="tt",
        knee=0.4,
        vce_max=1.6,
        output_power_dbm=0.0,
    )


def test_r_out_of_reach_names_the_specification_and_the_field(monkeypatch):
    corners = [SimpleNamespace(vdd=1.14), SimpleNamespace(vdd=1.26)]
    monkeypatch.setattr(match, "simulate", lambda specification, work: (UNILATERAL, corners))
    bound = 1 / match.admittance(UNILATERAL[3], Z0).real
    with pytest.raises(MatchError) as caught:
        match.designed(made_up_specification(bound * (1 + 1e-9)), None)
    assert str(caught.value).startswith("tests/cases/match/collector_60.toml: board.collector_ohm: 1/R for R = ")

    # without the field, R is the load line's 0.34^2 / (2 x 1 mW) = 57.8 ohm
    values, collector = match.designed(made_up_specification(None), None)
    assert collector == pytest.approx(57.8, rel=1e-12)
    assert match.collector_resistance(UNILATERAL, values, CARRIER, Z0) == pytest.approx(57.8, rel=0.02)

    # an S22 of -0.5 leaves the chip 16.7 ohm of its own, below the load line's
    low = (UNILATERAL[0], 0j, UNILATERAL[2], -0.5 + 0j)
    monkeypatch.setattr(match, "simulate", lambda specification, work: (low, corners))
    with pytest.raises(MatchError) as caught:
        match.designed(made_up_specification(None), None)
    assert str(caught.value).startswith(
        "tests/cases/match/collector_60.toml: board.collector_ohm: not given, so R is the load line's optimum load, and 1/R for R = 57.8 ohm "
    )


def test_match_with_an_unreachable_r_writes_nothing(tmp_path, capsys):
    board = tmp_path / "board.inc"
    status = match.main(["--specification", str(CASES / "collector_unreachable.toml"), "--output", str(board), "--work", str(tmp_path / "work")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("match: tests/cases/match/collector_unreachable.toml: board.collector_ohm: 1/R for R = 500 ohm ")
    assert not board.exists()


def test_match_with_a_zero_r_fails_before_any_run(tmp_path, capsys):
    board = tmp_path / "board.inc"
    status = match.main(["--specification", str(CASES / "collector_zero.toml"), "--output", str(board), "--work", str(tmp_path / "work")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err == "match: tests/cases/match/collector_zero.toml: board.collector_ohm: 0 is not a positive number\n"
    assert not board.exists()
    assert not (tmp_path / "work").exists()


def test_match_writes_the_board_for_the_r_given(tmp_path, capsys):
    board = tmp_path / "board.inc"
    assert match.main(["--specification", str(CASES / "collector_60.toml"), "--output", str(board), "--work", str(tmp_path / "work")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["collector_ohm"] == "60"
    values = match.read_board(board)
    assert set(printed) - {"collector_ohm"} == set(values)
    assert "load-line match at 1.9 GHz that gives 60 ohm at the" in board.read_text()

    # the rounded board still gives R within a per cent
    s = match.chip_at_carrier(tmp_path / "work" / "match" / "tt" / "match.dat", CARRIER)
    assert match.collector_resistance(s, values, CARRIER, Z0) == pytest.approx(60, rel=0.01)


def test_compare_prints_both_boards_and_writes_nothing(tmp_path, capsys):
    board = tmp_path / "board.inc"
    assert match.main(["--compare", "--specification", str(CASES / "collector_60.toml"), "--output", str(board), "--work", str(tmp_path / "work")]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["gain_load_line_db", "gain_conjugate_db", "collector_load_line_ohm", "collector_conjugate_ohm"]
    printed = {name: float(line.split(" = ")[1]) for name, line in zip(names, lines)}
    assert not board.exists()

    # each board read back with scikit-rf beside the chip's y22 from scikit-rf's Y-matrix
    skrf = scikit_rf()
    s = match.chip_at_carrier(tmp_path / "work" / "match" / "tt" / "match.dat", CARRIER)
    boards = {"load_line": match.load_line_board(s, BOARD, CARRIER, Z0, 60.0), "conjugate": match.conjugate_board(s, BOARD, CARRIER, Z0)}
    for name, values in boards.items():
        frequency, _, board_output = scikit_rf_board(skrf, values)
        chip = skrf.Network(frequency=frequency, s=two_port(*s)[None])
        conductance = chip.y[0, 1, 1].real + admittance(board_output.s[0, 0, 0]).real
        assert printed[f"collector_{name}_ohm"] == pytest.approx(1 / conductance, rel=1e-5)

    # the rounded load-line board still gives R within a per cent, and the conjugate board the greatest gain
    assert printed["collector_load_line_ohm"] == pytest.approx(60, rel=0.01)
    assert printed["gain_conjugate_db"] == pytest.approx(10 * math.log10(maximum_available_gain(*s)), abs=0.05)
    assert printed["gain_load_line_db"] < printed["gain_conjugate_db"] + 0.01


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


# the board include

def chip_side_values():
    values = match.load_line_board(UNILATERAL, BOARD, CARRIER, Z0, 150.0)
    values["c_input_chip"] = values.pop("c_input")
    return values


@pytest.mark.parametrize("made", [lambda: match.load_line_board(BILATERAL, BOARD, CARRIER, Z0, 60.0), chip_side_values])
def test_board_text_reads_back_the_same_values(tmp_path, made):
    values = made()
    path = tmp_path / "board.inc"
    path.write_text(match.board_text(values, 60.0, "design/specification.toml", "cells/driver.spice", "tt", CARRIER, Z0))
    assert match.read_board(path) == pytest.approx(values, rel=1e-12)
    text = path.read_text()
    assert text.startswith("* generated by python -m gigdrive.match from design/specification.toml, not to be edited by hand\n")
    assert "load-line match at 1.9 GHz that gives 60 ohm at the" in text
    assert ".subckt board_input source chip\n" in text and ".subckt board_output chip load supply\n" in text


def test_board_text_puts_each_shunt_where_its_name_says(tmp_path):
    # ngspice reads the include, and each port seen from the chip must be what the networks give
    values = chip_side_values()
    assert "c_output_chip" in values and "c_input_chip" in values
    for made in (values, match.load_line_board(BILATERAL, BOARD, CARRIER, Z0, 60.0)):
        (tmp_path / "board.inc").write_text(match.board_text(made, 60.0, "design/specification.toml", "cells/driver.spice", "tt", CARRIER, Z0))
        (tmp_path / "deck.sp").write_text(
            "board seen from the chip\n.include board.inc\n"
            "xoutput chip load supply board_output\nvsupply supply 0 0\nrload load 0 50\nioutput 0 chip dc 0 ac 1\n"
            "xinput source pin board_input\nrsource source 0 50\niinput 0 pin dc 0 ac 1\n"
            f".control\nset wr_singlescale\nac lin 1 {CARRIER:g} {CARRIER:g}\nwrdata presented.dat v(chip) v(pin)\n.endc\n.end\n"
        )
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        frequency, *parts = (float(field) for field in (tmp_path / "presented.dat").read_text().split())
        assert frequency == pytest.approx(CARRIER)
        output = match.looking_into(match.output_network(made, CARRIER), Z0)
        source = match.looking_back(match.input_network(made, CARRIER), Z0)
        assert complex(parts[0], parts[1]) == pytest.approx(output, rel=1e-6)
        assert complex(parts[2], parts[3]) == pytest.approx(source, rel=1e-6)


def test_committed_board_reads():
    values = match.read_board()
    assert set(values) == set(match.board_parameters(values))


def test_a_board_with_its_shunts_at_the_chip_follows_them():
    values = match.read_board(CASES / "chip_side.inc")
    z = Z0 + 1j * OMEGA * 7.25e-9
    z = parallel(z, 1 / (1j * OMEGA * 1.14e-12)) + 1 / (1j * OMEGA * 100e-12)
    z = parallel(z, 1j * OMEGA * 100e-9)
    assert looking_into(match.output_network(values, CARRIER), Z0) == pytest.approx(z, rel=1e-12)
    source = parallel(Z0 + 1j * OMEGA * 4.2e-9, 1 / (1j * OMEGA * 0.84e-12))
    assert match.looking_back(match.input_network(values, CARRIER), Z0) == pytest.approx(source, rel=1e-12)


@pytest.mark.parametrize(
    "case, message",
    [
        ("both_output_shunts.inc", ": both .param c_output and .param c_output_chip, where the output has one shunt C"),
        ("no_input_shunt.inc", ": no .param c_input or .param c_input_chip"),
        ("garbled_output_shunt.inc", ", line 7: c_output_chip reads '1.06x', not a number"),
    ],
)
def test_a_board_with_a_shunt_twice_missing_or_garbled_fails_naming_it(case, message):
    path = CASES / case
    with pytest.raises(MatchError) as caught:
        match.read_board(path)
    assert str(caught.value) == f"{path}{message}"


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
