import math
from types import SimpleNamespace

import pytest

from gigdrive import loadline
from gigdrive.loadline import LoadLineError

VCE_MAX = 1.6


def refused(function, *arguments, **keywords):
    with pytest.raises(LoadLineError) as caught:
        function(*arguments, **keywords)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_plan_supply_bound_by_collector():
    # 1.14 V - 0.3 V leaves 0.84 V downward, 1.6 V - 1.26 V leaves 0.34 V upward
    usable = loadline.swing(1.14, 1.26, 0.3, VCE_MAX)
    assert usable.volts == pytest.approx(0.34, rel=1e-12)
    assert usable.bound == "collector"

    # 0.34 V peak into 50 ohm is 0.34^2 / 100 = 1.156 mW, +0.63 dBm
    assert loadline.optimum_load(0.34, 1.156e-3) == pytest.approx(50.0, rel=1e-12)
    power = 0.34**2 / (2 * 50.0)
    assert power == pytest.approx(1.156e-3, rel=1e-12)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(0.63, abs=0.005)


def test_load_line_over_corners_takes_their_supply_range():
    # 1.6 V - 1.26 V leaves 0.34 V, and 0.34^2 / (2 x 1 mW) = 57.8 ohm
    corners = [SimpleNamespace(vdd=vdd) for vdd in (1.2, 1.26, 1.14)]
    line = loadline.over_corners(corners, 0.4, VCE_MAX, 0.0)
    assert line.load == pytest.approx(57.8, rel=1e-12)
    assert line.bound == "collector"
    assert refused(loadline.over_corners, [], 0.4, VCE_MAX, 0.0) == "corners is empty"


def test_bound_by_knee():
    # 1.14 V - 0.9 V leaves 0.24 V, below the 0.34 V upward
    usable = loadline.swing(1.14, 1.26, 0.9, VCE_MAX)
    assert usable.volts == pytest.approx(0.24, rel=1e-12)
    assert usable.bound == "knee"


@pytest.mark.parametrize(
    "knee, volts, bound",
    [(0.79, 0.34, "collector"), (0.81, 0.33, "knee")],
)
def test_either_side_of_the_swing_bound(knee, volts, bound):
    usable = loadline.swing(1.14, 1.26, knee, VCE_MAX)
    assert usable.volts == pytest.approx(volts, rel=1e-12)
    assert usable.bound == bound


@pytest.mark.parametrize(
    "vcc_max, vce_max, volts, bound",
    [(1.26, 1.50, 0.24, "collector"), (1.26, 1.70, 0.34, "knee")],
)
def test_collector_limit_either_side(vcc_max, vce_max, volts, bound):
    # the knee leaves 0.34 V, the collector limit 0.24 V or 0.44 V
    usable = loadline.swing(1.14, vcc_max, 0.8, vce_max)
    assert usable.volts == pytest.approx(volts, rel=1e-12)
    assert usable.bound == bound


def test_knee_just_below_least_supply():
    usable = loadline.swing(1.14, 1.26, 1.139, VCE_MAX)
    assert usable.volts == pytest.approx(0.001, rel=1e-9)
    assert usable.bound == "knee"


def test_knee_at_least_supply():
    assert refused(loadline.swing, 1.14, 1.26, 1.14, VCE_MAX).startswith("knee is 1.14 V, not below vcc_min")


def test_greatest_supply_just_below_collector_limit():
    usable = loadline.swing(1.14, 1.599, 0.3, VCE_MAX)
    assert usable.volts == pytest.approx(0.001, rel=1e-9)
    assert usable.bound == "collector"


def test_greatest_supply_at_collector_limit():
    assert refused(loadline.swing, 1.14, 1.6, 0.3, VCE_MAX).startswith("vcc_max is 1.6 V, not below vce_max")


def test_supplies_swapped():
    assert refused(loadline.swing, 1.26, 1.14, 0.3, VCE_MAX).startswith("vcc_max is 1.14 V, below vcc_min")


def test_negative_knee():
    assert refused(loadline.swing, 1.14, 1.26, -0.1, VCE_MAX).startswith("knee is -0.1 V, below zero")


@pytest.mark.parametrize("power", [0.0, -1e-3])
def test_power_not_positive(power):
    assert refused(loadline.load_line, 1.14, 1.26, 0.3, VCE_MAX, power).startswith("power is ")


@pytest.mark.parametrize(
    "arguments, name",
    [
        ((math.nan, 1.26, 0.3, VCE_MAX, 1e-3), "vcc_min"),
        ((1.14, math.inf, 0.3, VCE_MAX, 1e-3), "vcc_max"),
        ((1.14, 1.26, "0.3", VCE_MAX, 1e-3), "knee"),
        ((1.14, 1.26, 0.3, None, 1e-3), "vce_max"),
        ((1.14, 1.26, 0.3, VCE_MAX, True), "power"),
    ],
)
def test_garbled_argument(arguments, name):
    assert refused(loadline.load_line, *arguments).startswith(f"{name} is ")


def test_optimum_load_and_class_a_current():
    # 0.84 V and 2 mW: R = 0.7056 / 0.004 = 176.4 ohm, I = 0.84 / 176.4 = 4.762 mA
    line = loadline.load_line(1.14, 1.14, 0.3, 2.0, 2e-3)
    assert line.swing == pytest.approx(0.84, rel=1e-12)
    assert line.bound == "knee"
    assert line.load == pytest.approx(176.4, rel=1e-12)
    assert line.current == pytest.approx(4.7619e-3, rel=1e-4)


# 400 ohm with a cap of 300 ohm reactance at 1.9 GHz is 400 - j300 ohm, 500 ohm
# in magnitude, so the branch admittance is (400 + j300) / 250000 S
REACTANCE = 300.0
FREQUENCY = 1.9e9
CAPACITANCE = 1 / (2 * math.pi * FREQUENCY * REACTANCE)


def test_miller_feedback_admittance():
    # gain -4 multiplies it by 1 + 1/4 = 1.25: 2.0 mS + j1.5 mS
    admittance = loadline.feedback_admittance(400.0, CAPACITANCE, FREQUENCY, -4.0)
    assert admittance.real == pytest.approx(2.0e-3, rel=1e-12)
    assert admittance.imag == pytest.approx(1.5e-3, rel=1e-12)


def test_miller_feedback_admittance_positive_gain():
    # gain +4 multiplies it by 1 - 1/4 = 0.75: 1.2 mS + j0.9 mS
    admittance = loadline.feedback_admittance(400.0, CAPACITANCE, FREQUENCY, 4.0)
    assert admittance.real == pytest.approx(1.2e-3, rel=1e-12)
    assert admittance.imag == pytest.approx(0.9e-3, rel=1e-12)


def test_feedback_zero_gain():
    assert refused(loadline.feedback_admittance, 400.0, CAPACITANCE, FREQUENCY, 0).startswith("gain is 0")


@pytest.mark.parametrize(
    "arguments, name",
    [
        ((0.0, CAPACITANCE, FREQUENCY, -4.0), "resistance"),
        ((400.0, -1e-12, FREQUENCY, -4.0), "capacitance"),
        ((400.0, CAPACITANCE, math.nan, -4.0), "frequency"),
        ((400.0, CAPACITANCE, FREQUENCY, complex(math.inf, 0)), "gain"),
        ((400.0, CAPACITANCE, FREQUENCY, "-4"), "gain"),
    ],
)
def test_feedback_garbled(arguments, name):
    assert refused(loadline.feedback_admittance, *arguments).startswith(f"{name} is ")


def test_board_load_and_share():
    # 1/250 ohm = 4 mS, less 2 mS + j1.5 mS leaves 2 mS - j1.5 mS for the board,
    # which is 320 + j240 ohm and takes 2 mS / 4 mS of the collector power
    feedback = complex(2.0e-3, 1.5e-3)
    board = loadline.board_load(250.0, feedback)
    assert board.real == pytest.approx(320.0, rel=1e-12)
    assert board.imag == pytest.approx(240.0, rel=1e-12)
    assert loadline.board_share(250.0, feedback) == pytest.approx(0.5, rel=1e-12)


def test_feedback_just_below_optimum_conductance():
    share = loadline.board_share(250.0, complex(3.99e-3, 0))
    assert share == pytest.approx(0.0025, rel=1e-6)


def test_feedback_at_optimum_conductance():
    assert refused(loadline.board_load, 250.0, complex(4.0e-3, 1e-3)).startswith("feedback conductance is 0.004 S")


def test_peak_on_current_limit():
    # 6.8 mA on 50 ohm swings 0.34 V, below the knee's 1.26 V - 0.3 V = 0.96 V
    peak = loadline.corner(1.26, 0.3, 6.8e-3, 50.0)
    assert peak.peak == pytest.approx(1.60, rel=1e-12)
    assert peak.amplitude == pytest.approx(0.34, rel=1e-12)
    assert peak.limit == "current"
    assert peak.board_power == pytest.approx(1.156e-3, rel=1e-12)


def test_peak_on_knee_limit():
    # 20 mA on 50 ohm would swing 1.0 V, the knee allows 1.14 V - 0.3 V = 0.84 V;
    # half of 0.84^2 / 100 = 7.056 mW reaches the board
    peak = loadline.corner(1.14, 0.3, 20e-3, 50.0, share=0.5)
    assert peak.peak == pytest.approx(1.98, rel=1e-12)
    assert peak.amplitude == pytest.approx(0.84, rel=1e-12)
    assert peak.limit == "knee"
    assert peak.board_power == pytest.approx(3.528e-3, rel=1e-12)


@pytest.mark.parametrize(
    "current, limit, amplitude",
    [(16.7e-3, "current", 0.835), (16.9e-3, "knee", 0.84)],
)
def test_peak_either_side_of_knee(current, limit, amplitude):
    peak = loadline.corner(1.14, 0.3, current, 50.0)
    assert peak.limit == limit
    assert peak.amplitude == pytest.approx(amplitude, rel=1e-12)


@pytest.mark.parametrize(
    "arguments, start",
    [
        ((1.14, 1.14, 5e-3, 50.0), "knee is 1.14 V, not below vcc"),
        ((1.14, 0.3, 0.0, 50.0), "current is 0 A"),
        ((1.14, 0.3, 5e-3, -50.0), "load is -50 ohm"),
        ((1.14, 0.3, 5e-3, 50.0, 1.01), "share is 1.01, above 1"),
        ((1.14, 0.3, 5e-3, 50.0, 0.0), "share is 0, not positive"),
        ((1.14, math.nan, 5e-3, 50.0), "knee is nan"),
    ],
)
def test_corner_bad_input(arguments, start):
    assert refused(loadline.corner, *arguments).startswith(start)


CORNERS = {
    "slow_cold": (1.14, 0.3, 5.0e-3),
    "fast_hot": (1.26, 0.3, 6.8e-3),
}


@pytest.mark.parametrize("names", [("slow_cold", "fast_hot"), ("fast_hot", "slow_cold")])
def test_highest_peak_either_order(names):
    # 1.14 + 0.25 = 1.39 V against 1.26 + 0.34 = 1.60 V
    peaks = loadline.corner_peaks({name: CORNERS[name] for name in names}, 50.0)
    assert list(peaks) == list(names)
    assert peaks["slow_cold"].peak == pytest.approx(1.39, rel=1e-12)
    name, peak = loadline.highest_peak(peaks)
    assert name == "fast_hot"
    assert peak.peak == pytest.approx(1.60, rel=1e-12)


def test_corner_peaks_names_the_corner():
    message = refused(loadline.corner_peaks, {"tt": (1.2, 0.3, 5e-3), "fast_hot": (1.26, 1.3, 5e-3)}, 50.0)
    assert message.startswith("corners['fast_hot']: knee is 1.3 V")


def test_corner_peaks_garbled_entry():
    assert refused(loadline.corner_peaks, {"tt": (1.2, 0.3)}, 50.0).startswith("corners['tt'] is (1.2, 0.3)")


def test_no_corners():
    assert refused(loadline.corner_peaks, {}, 50.0) == "corners is empty"
    assert refused(loadline.highest_peak, {}) == "peaks is empty"
