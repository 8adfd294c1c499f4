import math

import pytest

from gigdrive import powerseries
from gigdrive.powerseries import PowerSeriesError

# a known cubic at 50 ohm, a1 = 10 and a3 = -40 per square volt:
#   A_ip3^2 = 4/3 * 10/40 = 1/3 V^2, IIP3 = (1/3) / 100 = 3.333 mW = +5.23 dBm
#   OIP3 amplitude 10 / sqrt(3) = 5.774 V, 33.33 / 100 = 333.3 mW = +25.23 dBm
#   A_1dB^2 = (1/3) * (1 - 0.8913) = 0.03625 V^2, 0.3625 mW = -4.41 dBm in
#   OP1dB = -4.41 + 20 - 1 = +14.59 dBm
A1 = 10.0
A3 = -40.0
OHMS = 50.0
INPUT_P1DB = -4.41
OP1DB = 14.59
IIP3 = 5.23
OIP3 = 25.23

# 1.5 dB below 20 dB is a gain of 8.414, so 1 - 3 A^2 = 0.8414 at -2.77 dBm in
SWEEP = [float(power) for power in range(-30, 1)]


def output_of(power):
    return powerseries.dbm(powerseries.fundamental(A1, A3, powerseries.amplitude(power, OHMS)), OHMS)


def refused(function, *arguments, **keywords):
    with pytest.raises(PowerSeriesError) as caught:
        function(*arguments, **keywords)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_ratio_of_intercept_to_compression():
    # 1 / (1 - 10^-0.05) = 1 / 0.10875 = 9.195
    assert round(powerseries.intercept_ratio(), 2) == 9.20
    assert round(powerseries.input_ratio_db(), 2) == 9.64
    assert round(powerseries.output_ratio_db(), 2) == 10.64


def test_known_cubic_by_hand():
    points = powerseries.intercepts(A1, A3, OHMS)
    assert points.input_p1db_dbm == pytest.approx(INPUT_P1DB, abs=0.005)
    assert points.op1db_dbm == pytest.approx(OP1DB, abs=0.005)
    assert points.iip3_dbm == pytest.approx(IIP3, abs=0.005)
    assert points.oip3_dbm == pytest.approx(OIP3, abs=0.005)


@pytest.mark.parametrize("a1, a3", [(10.0, -40.0), (3.0, -0.5)])
def test_relation_holds_for_any_cubic(a1, a3):
    compressed = powerseries.compression_amplitude(a1, a3)
    intercept = powerseries.intercept_amplitude(a1, a3)

    # the carrier is 1 dB below the line at the compression point
    ratio = powerseries.fundamental(a1, a3, compressed) / (a1 * compressed)
    assert 20 * math.log10(ratio) == pytest.approx(-1.0, abs=1e-12)

    # the third-order product of two equal tones meets the carrier's line
    assert 0.75 * abs(a3) * intercept**3 == pytest.approx(a1 * intercept, rel=1e-12)

    points = powerseries.intercepts(a1, a3, OHMS)
    assert points.iip3_dbm - points.input_p1db_dbm == pytest.approx(powerseries.input_ratio_db(), abs=1e-9)
    assert points.oip3_dbm - points.op1db_dbm == pytest.approx(powerseries.output_ratio_db(), abs=1e-9)


@pytest.mark.parametrize("a3", [0.0, 1.0])
def test_no_compression(a3):
    assert refused(powerseries.intercepts, A1, a3, OHMS).startswith(f"a3 is {a3:g}, not negative")


def test_a3_just_below_zero():
    assert powerseries.intercepts(A1, -1e-9, OHMS).op1db_dbm > OP1DB


@pytest.mark.parametrize(
    "arguments, start",
    [
        ((0.0, A3, OHMS), "a1 is 0, not positive"),
        ((A1, math.nan, OHMS), "a3 is nan"),
        ((A1, A3, 0.0), "impedance is 0, not positive"),
        ((A1, A3, "50"), "impedance is '50', not a number"),
    ],
)
def test_intercepts_bad_input(arguments, start):
    assert refused(powerseries.intercepts, *arguments).startswith(start)


def test_fit_recovers_known_cubic():
    fit = powerseries.fit_compression(SWEEP, [output_of(power) for power in SWEEP], impedance=OHMS)
    assert fit.points == 28
    assert fit.a1 == pytest.approx(A1, rel=1e-9)
    assert fit.a3 == pytest.approx(A3, rel=1e-9)
    assert fit.op1db_dbm == pytest.approx(OP1DB, abs=0.005)
    assert fit.oip3_dbm == pytest.approx(OIP3, abs=0.005)
    assert fit.worst_residual_db < 1e-9


def test_fit_points_in_reverse_order():
    sweep = SWEEP[::-1]
    fit = powerseries.fit_compression(sweep, [output_of(power) for power in sweep], impedance=OHMS)
    assert fit.points == 28
    assert fit.op1db_dbm == pytest.approx(OP1DB, abs=0.005)
    assert fit.oip3_dbm == pytest.approx(OIP3, abs=0.005)


def test_fit_from_gain():
    gains = [output_of(power) - power for power in SWEEP]
    fit = powerseries.fit_compression(SWEEP, gain_db=gains, impedance=OHMS)
    assert fit.op1db_dbm == pytest.approx(OP1DB, abs=0.005)
    assert fit.oip3_dbm == pytest.approx(OIP3, abs=0.005)


def test_points_past_the_drop_are_left_out():
    # the gain is 1.83 dB down at -2 dBm in, so a return above -2 dBm must not move the fit
    outputs = [output_of(power) if power <= -2 else power + 25.0 for power in SWEEP]
    fit = powerseries.fit_compression(SWEEP, outputs, impedance=OHMS)
    assert fit.points == 28
    assert fit.oip3_dbm == pytest.approx(OIP3, abs=0.005)


@pytest.mark.parametrize("last, count", [(18.51, 4), (18.49, 3)])
def test_drop_limit_either_side(last, count):
    fit = powerseries.fit_compression([-30.0, -20.0, -10.0, -5.0], gain_db=[20.0, 19.9, 19.5, last])
    assert fit.points == count


def test_least_compression_just_reached():
    fit = powerseries.fit_compression([-30.0, -25.0, -20.0], gain_db=[20.0, 19.95, 19.79])
    assert fit.a3 < 0


def test_least_compression_just_missed():
    message = refused(powerseries.fit_compression, [-30.0, -25.0, -20.0], gain_db=[20.0, 19.95, 19.81])
    assert message.startswith("gain_db: the fitted points compress by only 0.19 dB")


def test_linear_curve():
    message = refused(powerseries.fit_compression, [-30.0, -20.0, -10.0], [-10.0, 0.0, 10.0])
    assert message.startswith("output_dbm: ")


def test_expansion():
    message = refused(powerseries.fit_compression, [-30.0, -20.0, -10.0], gain_db=[20.0, 20.1, 20.5])
    assert message.startswith("gain_db: the gain expands")


def test_two_points():
    assert refused(powerseries.fit_compression, [-30.0, -20.0], [-10.0, 0.0]) == (
        "input_dbm has 2 points, at least 3 are needed"
    )


def test_two_points_within_drop():
    message = refused(powerseries.fit_compression, [-30.0, -20.0, -10.0, -5.0], gain_db=[20.0, 19.9, 18.4, 18.0])
    assert message.startswith("input_dbm: 2 points lie within 1.5 dB")


def test_input_power_repeated():
    message = refused(powerseries.fit_compression, [-30.0, -20.0, -20.0, -10.0], gain_db=[20.0, 19.9, 19.9, 19.5])
    assert message == "input_dbm holds -20 dBm twice, so the input power does not rise"


def test_output_power_falls():
    message = refused(
        powerseries.fit_compression, [-30.0, -29.0, -28.0, -27.0], gain_db=[20.0, 20.0, 20.0, 18.6]
    )
    assert message.startswith("gain_db: output power does not rise from -8 dBm to -8.4 dBm")


@pytest.mark.parametrize(
    "inputs, outputs, start",
    [
        ([-30.0, -20.0, math.inf], [-10.0, 0.0, 9.0], "input_dbm[2] is inf"),
        ([-30.0, -20.0, -10.0], [-10.0, math.nan, 9.0], "output_dbm[1] is nan"),
        ([-30.0, -20.0, -10.0], [-10.0, "0", 9.0], "output_dbm[1] is '0', not a number"),
        ([-30.0, -20.0, -10.0], [-10.0, 0.0], "output_dbm has 2 points, input_dbm has 3"),
        (None, [-10.0, 0.0, 9.0], "input_dbm is None, not a list"),
        ("-30 -20 -10", [-10.0, 0.0, 9.0], "input_dbm is '-30 -20 -10', not a list"),
    ],
)
def test_garbled_curve(inputs, outputs, start):
    assert refused(powerseries.fit_compression, inputs, outputs).startswith(start)


def test_output_and_gain_both_given():
    message = refused(powerseries.fit_compression, SWEEP, SWEEP, gain_db=SWEEP)
    assert message == "give either output_dbm or gain_db, not both or neither"


@pytest.mark.parametrize(
    "keywords, start",
    [
        ({"impedance": -50.0}, "impedance is -50, not positive"),
        ({"drop": 0.0}, "drop is 0, not positive"),
        ({"least_compression": 1.5}, "least_compression is 1.5 dB, not below drop"),
    ],
)
def test_fit_bad_settings(keywords, start):
    outputs = [output_of(power) for power in SWEEP]
    assert refused(powerseries.fit_compression, SWEEP, outputs, **keywords).startswith(start)
