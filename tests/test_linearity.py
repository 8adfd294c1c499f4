import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gigdrive import linearity
from gigdrive.linearity import LinearityError, Step

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "linearity"

COLUMNS = ("time",) + linearity.COLUMNS
CORNER = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_HBT": "typ", "SIGNOFF_RES": "typ",
          "SIGNOFF_CAP": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
FEED_OHM = 1000.0

# A 100 ps grid samples every tone and IM3 product below its 5 GHz Nyquist
# limit and holds a 19-period single-tone window in 100 samples.
STEP = 100e-12
SETTLE = 1e-9
PERIODS = 19

# samples of each segment, holding exactly the settling and the window
SINGLE_SAMPLES = 111
NARROW_SAMPLES = 10011
WIDE_SAMPLES = 2011

# synthetic curve: 20 dB small signal, 1 dB down midway from -8 dBm to -7 dBm
GAIN_DB = 20.0
CURVE = [(-30, 0.0), (-10, -0.2), (-9, -0.5), (-8, -0.8), (-7, -1.2), (-6, -1.6), (-5, -2.0), (-4, -2.4),
         (-3, -2.8), (-2, -3.2), (-1, -3.6), (0, -4.0), (1, -4.4)]
# -7.5 dBm in, 20 dB gain, 1 dB compressed
OP1DB_DBM = 11.5

TONE_DBM = -30.0
# products 80 dB below the -10 dBm tones put OIP3 at 30 dBm
QUIET_IM3_DBM = -90.0


def drive(time, power_dbm, frequencies):
    emf = math.sqrt(0.4 * 10 ** (power_dbm / 10))
    return sum(emf * np.sin(2 * np.pi * frequency * time) for frequency in frequencies)


def output(time, components):
    return sum(math.sqrt(0.1 * 10 ** (dbm / 10)) * np.sin(2 * np.pi * frequency * time)
               for frequency, dbm in components)


class Run:
    def __init__(self, step=STEP):
        self.step = step
        self.blocks = []
        self.samples = 0

    def add(self, power_dbm, gates, samples, frequencies, components):
        time = (self.samples + np.arange(samples)) * self.step
        load = output(time, components)
        block = np.column_stack([
            time, np.full(samples, power_dbm), *(np.full(samples, gate) for gate in gates),
            drive(time, power_dbm, frequencies), load, 1.2 + load, np.full(samples, -0.01),
            np.full(samples, 0.80), np.full(samples, 0.74),
        ])
        self.blocks.append(block)
        self.samples += samples
        return self

    def single(self, power_dbm, drop_db, samples=SINGLE_SAMPLES):
        return self.add(power_dbm, (1, 0, 0), samples, [1.9e9], [(1.9e9, power_dbm + GAIN_DB + drop_db)])

    def narrow(self, power_dbm, im3_dbm=(QUIET_IM3_DBM, QUIET_IM3_DBM), samples=NARROW_SAMPLES):
        tones = [(1.899e9, power_dbm + GAIN_DB), (1.900e9, power_dbm + GAIN_DB)]
        products = [(1.898e9, im3_dbm[0]), (1.901e9, im3_dbm[1])]
        return self.add(power_dbm, (1, 1, 0), samples, [1.899e9, 1.900e9], tones + products)

    def wide(self, power_dbm, im3_dbm=(QUIET_IM3_DBM, QUIET_IM3_DBM), samples=WIDE_SAMPLES):
        tones = [(1.895e9, power_dbm + GAIN_DB), (1.905e9, power_dbm + GAIN_DB)]
        products = [(1.885e9, im3_dbm[0]), (1.915e9, im3_dbm[1])]
        return self.add(power_dbm, (0, 0, 1), samples, [1.895e9, 1.905e9], tones + products)

    def curve(self, curve=CURVE):
        for power, drop in curve:
            self.single(power, drop)
        return self

    def text(self, leave_out=None):
        keep = [index for index, name in enumerate(COLUMNS) if name != leave_out]
        table = np.concatenate(self.blocks)[:, keep]
        rows = (" ".join(f"{value: .9e}" for value in row) for row in table)
        return " ".join(COLUMNS[index] for index in keep) + "\n" + "\n".join(rows) + "\n"

    def write(self, path, leave_out=None):
        path.write_text(self.text(leave_out))
        return path


def standard():
    return Run().curve().narrow(TONE_DBM).wide(TONE_DBM)


def analysed(path, periods=PERIODS):
    return linearity.figures(linearity.analysed(path, SETTLE, periods, FEED_OHM))


def steps(curve):
    return [Step(power_dbm=power, gain_db=GAIN_DB + drop, phase_deg=0.0, icc_ma=10.0, vce_peak_v=1.5, base_ua=50.0,
                 base_v=0.74) for power, drop in curve]


def compressed(curve):
    return linearity.compression(steps(curve))


def fine_curve(drops, start=-10):
    return [(-30, 0.0)] + [(start + index, drop) for index, drop in enumerate(drops)]


# second method: the bench's sources around a memoryless cubic

@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the cubic deck cannot run")
    folder = tmp_path_factory.mktemp("cubic")
    shutil.copy(CASES / "cubic.sp", folder)
    result = subprocess.run([ngspice, "-b", "cubic.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return linearity.figures(linearity.analysed(folder / "linearity.dat", 0.5e-9, PERIODS, FEED_OHM))


def test_cubic_small_signal_gain(cubic):
    # a1 = 10 into 50 ohm from a matched input: 20 log10(10)
    assert cubic["gain_small_signal_db"] == pytest.approx(20.0, abs=0.05)


def test_cubic_op1db(cubic):
    # (1 + 3/4 a3/a1 A^2) = 10^(-1/20) at A^2 = 0.0145 V^2, 145 uW into 50 ohm is -8.386 dBm, plus 19 dB
    assert cubic["op1db_dbm"] == pytest.approx(10.614, abs=0.05)


def test_cubic_oip3(cubic):
    # 3/4 |a3| A^3 = a1 A at A^2 = 4/3 |a1/a3| = 0.1333 V^2, 1333 uW is 1.249 dBm in, plus 20 dB
    assert cubic["oip3_dbm"] == pytest.approx(21.249, abs=0.05)
    assert cubic["oip3_lower_dbm"] == pytest.approx(21.249, abs=0.05)
    assert cubic["oip3_upper_dbm"] == pytest.approx(21.249, abs=0.05)
    assert cubic["oip3_wide_dbm"] == pytest.approx(21.249, abs=0.05)


def test_cubic_oip3_above_op1db(cubic):
    # 10 log10(1 / (1 - 10^(-1/20))) = 9.636 dB at the input, and the 1 dB of compression
    assert cubic["oip3_minus_op1db_db"] == pytest.approx(10.636, abs=0.05)


def test_cubic_side_figures(cubic):
    # 1.2 V over 120 ohm, 60 mV over 1 kohm, a real gain, and a gain that only falls
    assert cubic["icc_max_ma"] == pytest.approx(10.0, abs=1e-6)
    assert cubic["base_min_ua"] == pytest.approx(60.0, abs=1e-6)
    assert cubic["am_pm_deg"] < 0.01
    assert cubic["gain_rise_db"] == 0.0
    assert "crossing_2_up_dbm" not in cubic


def test_cubic_im3_slope(cubic):
    # a pure cubic's products grow 3 dB for each dB of drive
    assert cubic["im3_slope_lower"] == pytest.approx(3.0, abs=0.02)
    assert cubic["im3_slope_upper"] == pytest.approx(3.0, abs=0.02)


# synthetic runs

def test_synthetic_run_reads_back(tmp_path):
    figures = analysed(standard().write(tmp_path / "linearity.dat"))
    assert figures["gain_small_signal_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=1e-6)
    assert figures["oip3_dbm"] == pytest.approx(30.0, abs=1e-4)
    assert figures["oip3_wide_dbm"] == pytest.approx(30.0, abs=1e-4)
    assert figures["tone_in_dbm"] == TONE_DBM
    assert "im3_slope_lower" not in figures


def test_steps_stepped_down_read_as_stepped_up(tmp_path):
    # the bench steps the power down, so the same curve in falling order must give the same figures
    rising = analysed(standard().write(tmp_path / "rising.dat"))
    falling = analysed(Run().narrow(TONE_DBM).wide(TONE_DBM).curve(CURVE[::-1]).write(tmp_path / "falling.dat"))
    assert falling == pytest.approx(rising, abs=1e-4)


def test_two_steps_at_one_power_fail(tmp_path):
    path = Run().curve(CURVE + [(-3, -2.8)]).narrow(TONE_DBM).wide(TONE_DBM).write(tmp_path / "linearity.dat")
    with pytest.raises(LinearityError, match="two single-tone steps share"):
        analysed(path)


# -10 dBm tones with products 80 dB and 70 dB down give 30 dBm and 25 dBm
@pytest.mark.parametrize(
    "narrow_im3, wide_im3, lower, upper",
    [((-90.0, -80.0), (-80.0, -90.0), 30.0, 25.0), ((-80.0, -90.0), (-90.0, -80.0), 25.0, 30.0)],
    ids=["upper_worse", "lower_worse"],
)
def test_worse_im3_side_sets_oip3(tmp_path, narrow_im3, wide_im3, lower, upper):
    run = Run().curve().narrow(TONE_DBM, narrow_im3).wide(TONE_DBM, wide_im3)
    figures = analysed(run.write(tmp_path / "linearity.dat"))
    assert figures["oip3_lower_dbm"] == pytest.approx(lower, abs=1e-4)
    assert figures["oip3_upper_dbm"] == pytest.approx(upper, abs=1e-4)
    assert figures["oip3_dbm"] == pytest.approx(25.0, abs=1e-4)
    assert figures["oip3_wide_lower_dbm"] == pytest.approx(upper, abs=1e-4)
    assert figures["oip3_wide_upper_dbm"] == pytest.approx(lower, abs=1e-4)
    assert figures["oip3_wide_dbm"] == pytest.approx(25.0, abs=1e-4)
    assert figures["oip3_minus_op1db_db"] == pytest.approx(13.5, abs=1e-4)


# slope

# The second pair lies 5 dB below the first, whose products are at -90 dBm.
@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("slope, passes", [(2.69, False), (2.71, True), (3.29, True), (3.31, False)])
def test_im3_slope_limits(tmp_path, side, slope, passes):
    products = {"lower": QUIET_IM3_DBM - 15, "upper": QUIET_IM3_DBM - 15}
    products[side] = QUIET_IM3_DBM - 5 * slope
    run = standard().narrow(TONE_DBM - 5, (products["lower"], products["upper"]))
    path = run.write(tmp_path / "linearity.dat")
    other = "upper" if side == "lower" else "lower"
    if passes:
        figures = analysed(path)
        assert figures[f"im3_slope_{side}"] == pytest.approx(slope, abs=1e-4)
        assert figures[f"im3_slope_{other}"] == pytest.approx(3.0, abs=1e-4)
    else:
        with pytest.raises(LinearityError, match=f"the {side} IM3 slope is {slope:.3f}"):
            analysed(path)


# windows

@pytest.mark.parametrize("kind", ["narrow", "wide"])
def test_two_tone_segment_one_sample_short_fails(tmp_path, kind):
    run = Run().curve()
    if kind == "narrow":
        run.narrow(TONE_DBM, samples=NARROW_SAMPLES - 1).wide(TONE_DBM)
    else:
        run.narrow(TONE_DBM).wide(TONE_DBM, samples=WIDE_SAMPLES - 1)
    with pytest.raises(LinearityError, match=f"the {kind} segment at -30 dBm .* less than 1 ns of settling"):
        analysed(run.write(tmp_path / "linearity.dat"))


def test_single_segment_one_sample_short_fails(tmp_path):
    run = Run().curve(CURVE[:5]).single(-6, -1.6, samples=SINGLE_SAMPLES - 1).curve(CURVE[6:])
    run.narrow(TONE_DBM).wide(TONE_DBM)
    with pytest.raises(LinearityError, match="the single segment at -6 dBm .* less than 1 ns of settling"):
        analysed(run.write(tmp_path / "linearity.dat"))


def test_two_tone_window_off_the_grid_fails(tmp_path):
    # 1 us is 33333.3 samples of 30 ps
    run = Run(step=30e-12).narrow(TONE_DBM, samples=33400)
    waveforms = linearity.read(run.write(tmp_path / "linearity.dat"))
    [segment] = linearity.segments(waveforms)
    with pytest.raises(LinearityError, match="1000 ns window is not a whole number of 30 ps samples"):
        linearity.two_tone(waveforms, segment, SETTLE, linearity.NARROW_HZ)


def test_single_tone_window_off_the_grid_fails(tmp_path):
    # 18 periods are 9.47 ns, 94.7 samples
    with pytest.raises(LinearityError, match="not a whole number of 100 ps samples"):
        analysed(standard().write(tmp_path / "linearity.dat"), periods=18)


# file

@pytest.fixture(scope="module")
def standard_text():
    return standard().text()


def lines(text):
    return text.splitlines(keepends=True)


@pytest.mark.parametrize("cut", [80, 2], ids=["mid_line", "in_last_number"])
def test_truncated_file_fails(tmp_path, standard_text, cut):
    # Cutting two characters leaves the last number reading 7.4 for 0.74.
    text = standard_text[:-cut]
    path = tmp_path / "linearity.dat"
    path.write_text(text)
    with pytest.raises(LinearityError, match=f"linearity.dat:{len(lines(text))}: "):
        linearity.read(path)


def test_garbled_number_fails(tmp_path, standard_text):
    rows = lines(standard_text)
    fields = rows[500].split()
    fields[10] = fields[10].replace("0", "O", 1)
    rows[500] = " ".join(fields) + "\n"
    path = tmp_path / "linearity.dat"
    path.write_text("".join(rows))
    with pytest.raises(LinearityError, match=r"linearity.dat:501: v\(xdut.qb\) reads '7.4O0"):
        linearity.read(path)


@pytest.mark.parametrize("name", ["v(load)", "i(vdd)", "v(xdut.qb)"])
def test_missing_column_fails(tmp_path, name):
    path = Run().single(-30, 0.0).write(tmp_path / "linearity.dat", leave_out=name)
    with pytest.raises(LinearityError, match=f"linearity.dat:1: no column {re.escape(name)}"):
        linearity.read(path)


def test_non_uniform_grid_fails(tmp_path, standard_text):
    # every time from line 701 on is 1 ps late
    rows = lines(standard_text)
    for index in range(700, len(rows)):
        fields = rows[index].split()
        fields[0] = f"{float(fields[0]) + 0.01 * STEP: .9e}"
        rows[index] = " ".join(fields) + "\n"
    path = tmp_path / "linearity.dat"
    path.write_text("".join(rows))
    with pytest.raises(LinearityError, match="linearity.dat:701: time is not on a uniform grid"):
        linearity.read(path)


# tone level against OP1dB, which is 11.5 dBm with the tones leaving 20 dB above their input
@pytest.mark.parametrize("pair", ["narrow", "wide"])
@pytest.mark.parametrize("tone_dbm, passes", [(-28.4, False), (-28.6, True)], ids=["19.9_db_below", "20.1_db_below"])
def test_tone_near_op1db(tmp_path, pair, tone_dbm, passes):
    run = Run().curve()
    if pair == "narrow":
        run.narrow(tone_dbm).wide(TONE_DBM)
    else:
        run.narrow(TONE_DBM).wide(tone_dbm)
    path = run.write(tmp_path / "linearity.dat")
    if passes:
        assert analysed(path)["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=1e-6)
    else:
        with pytest.raises(LinearityError, match="less than 20 dB below OP1dB 11.5 dBm"):
            analysed(path)


# compression curve

def test_no_crossing_fails():
    with pytest.raises(LinearityError, match="never falls 1 dB below small signal"):
        compressed(fine_curve([-0.08 * index for index in range(12)]))


# the crossing at -7.5 dBm needs steps up to 0.5 dBm
@pytest.mark.parametrize("last, passes", [(0.49, False), (0.5, True)])
def test_sweep_end_against_the_window(last, passes):
    curve = CURVE[:-1] + [(last, -4.4)]
    if passes:
        assert compressed(curve).window_end_dbm == pytest.approx(0.5)
    else:
        with pytest.raises(LinearityError, match="the sweep ends at 0.49 dBm, short of 0.5 dBm"):
            compressed(curve)


@pytest.mark.parametrize("gap, passes", [(1.0, True), (1.1, False)])
def test_step_across_the_crossing(gap, passes):
    curve = [(-30, 0.0), (-10, -0.2), (-9, -0.6)] + [(-9 + gap + index, -1.4 - 0.4 * index) for index in range(10)]
    if passes:
        compressed(curve)
    else:
        with pytest.raises(LinearityError, match="steps around the crossing .* more than 1 dB"):
            compressed(curve)


@pytest.mark.parametrize("gap, passes", [(1.0, True), (1.1, False)])
def test_step_inside_the_window(gap, passes):
    curve = CURVE[:8] + [(-4 + gap + index, -2.8 - 0.4 * index) for index in range(6)]
    if passes:
        compressed(curve)
    else:
        with pytest.raises(LinearityError, match="inside the compression window are more than 1 dB apart"):
            compressed(curve)


@pytest.mark.parametrize("below, passes", [(19.9, False), (20.1, True)])
def test_small_signal_step_against_the_crossing(below, passes):
    curve = [(-7.5 - below, 0.0)] + CURVE[1:]
    if passes:
        compressed(curve)
    else:
        with pytest.raises(LinearityError, match="lies only 19.9 dB below the crossing"):
            compressed(curve)


# A fall from 0.98 dB to 1.18 dB between -10 dBm and -9 dBm crosses 1 dB a tenth of the way,
# one from 0.80 dB to 1.02 dB ten elevenths of the way. vce_peak_v runs from 1.0 V to 2.0 V.
@pytest.mark.parametrize(
    "before, after, ip1db, op1db, vce",
    [(-0.98, -1.18, -9.9, 9.1, 1.1), (-0.80, -1.02, -9.0909091, 9.9090909, 1.9090909)],
    ids=["just_after_a_step", "just_before_the_next"],
)
def test_op1db_interpolated_between_steps(before, after, ip1db, op1db, vce):
    curve = fine_curve([-0.3, -0.6, before, after] + [after - 0.5 * index for index in range(1, 10)], start=-12)
    found = steps(curve)
    for step in found:
        step.vce_peak_v = 1.0 if step.power_dbm <= -10 else 2.0
    result = linearity.compression(found)
    assert result.ip1db_dbm == pytest.approx(ip1db, abs=1e-6)
    assert result.op1db_dbm == pytest.approx(op1db, abs=1e-6)
    assert result.vce_peak_v == pytest.approx(vce, abs=1e-6)


def test_later_crossings_listed():
    # down midway from -8 to -7, up a third of the way from -6 to -5, down again midway from -4 to -3
    drops = [-0.2, -0.5, -0.8, -1.2, -1.2, -0.6, -0.8, -1.2, -1.6, -2.0, -2.4, -2.8]
    result = compressed(fine_curve(drops))
    assert [sense for _, sense in result.crossings] == ["down", "up", "down"]
    assert [power for power, _ in result.crossings] == pytest.approx([-7.5, -5.6666667, -3.5], abs=1e-6)


# monotonic row: the crossing lies at -7.5 dBm, the window ends at 0.5 dBm

@pytest.mark.parametrize(
    "drops, rise",
    [
        ([-0.2, -0.5, -0.8, -1.2, -0.9, -1.5, -2.0, -2.4, -2.8, -3.2, -3.6, -4.0], 0.3),
        ([-0.2, -0.5, -0.8, -1.2, -1.5, -1.5, -1.5, -1.6, -2.0, -2.4, -2.8, -3.2], 0.0),
        ([-0.2, -0.5, -0.8, -1.2, -1.6, -2.0, -2.4, -2.8, -3.2, -3.11, -3.6, -4.0], 0.09),
        ([-0.2, -0.5, -0.8, -1.2, -1.6, -2.0, -2.4, -2.8, -3.2, -3.09, -3.6, -4.0], 0.11),
        ([-0.2, -0.45, -0.2, -1.8, -2.2, -2.4, -2.6, -2.8, -3.0, -3.2, -3.4, -3.6], 0.0),
    ],
    ids=["dips_and_returns", "stays_down", "rise_0.09", "rise_0.11", "rise_before_0.5_db"],
)
def test_gain_rise(drops, rise):
    assert compressed(fine_curve(drops)).gain_rise_db == pytest.approx(rise, abs=1e-9)


@pytest.mark.parametrize("power, rise", [(0.5, 0.2), (0.6, 0.0)], ids=["at_window_end", "past_window_end"])
def test_gain_rise_at_the_window_end(power, rise):
    curve = CURVE[:-1] + [(power, -3.8), (1.5, -4.6)]
    assert compressed(curve).gain_rise_db == pytest.approx(rise, abs=1e-9)


def test_gain_rise_without_crossing_fails():
    with pytest.raises(LinearityError, match="never falls 1 dB"):
        compressed(fine_curve([-0.2, -0.5, -0.8, -0.6, -0.9, -0.7, -0.95, -0.8, -0.9, -0.9, -0.9, -0.9]))


def test_gain_rise_window_cut_short_fails():
    with pytest.raises(LinearityError, match="short of 0.5 dBm, 8 dB past the crossing"):
        compressed(fine_curve([-0.2, -0.5, -0.8, -1.2, -0.9, -1.5, -2.0, -2.4, -2.8, -3.2]))


# command line

def run_linearity(*arguments, folder, signoff_dir=True, corner=True):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner:
        environment.update(CORNER)
    command = [sys.executable, "-m", "gigdrive.measure", "linearity", *arguments]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)


def refused(result, status, words):
    assert result.returncode == status
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert words in result.stderr


def test_command_prints_the_figures(tmp_path):
    standard().write(tmp_path / "linearity.dat")
    result = run_linearity("--settle", "1e-9", "--periods", "19", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["op1db_dbm"]) == pytest.approx(OP1DB_DBM, abs=1e-6)
    assert float(printed["oip3_dbm"]) == pytest.approx(30.0, abs=1e-4)
    feed = linearity.feed_resistance(CORNER)
    assert float(printed["base_min_ua"]) * feed == pytest.approx(60e3, rel=1e-9)


def test_command_missing_file(tmp_path):
    result = run_linearity("absent.dat", "--settle", "1e-9", "--periods", "19", folder=tmp_path)
    refused(result, 1, f"measure linearity: {tmp_path / 'absent.dat'}: cannot read")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("settle", ["1ns", "0", "1e-3", "nan"])
def test_command_bad_settle(tmp_path, settle):
    result = run_linearity("--settle", settle, "--periods", "19", folder=tmp_path)
    refused(result, 2, f"argument --settle: {settle!r} is not a time in seconds below 1 ms")
    assert list(tmp_path.iterdir()) == []


def test_command_without_signoff_dir(tmp_path):
    result = run_linearity("--settle", "1e-9", "--periods", "19", folder=tmp_path, signoff_dir=False)
    refused(result, 1, "measure linearity: no file named and SIGNOFF_DIR is not set to find linearity.dat")
    assert list(tmp_path.iterdir()) == []
