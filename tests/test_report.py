import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gigdrive import match, plots, predict, report
from gigdrive.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "report"
MEASURE_CASES = ROOT / "tests" / "cases" / "measure"
CARRIER = 1.9e9
OMEGA = 2 * math.pi * CARRIER
Z0 = 50.0

FIGURES = {figure.name: figure for figure in report.FIGURES}
GAIN = FIGURES["gain_db"]
CURRENT = FIGURES["iq1_ma"]

OUTPUT_BOARD = {"l_choke": 100e-9, "c_block": 100e-12, "l_output": 7e-9, "c_output": 1.2e-12}
INPUT_BOARD = {"c_input": 1.5e-12, "l_input": 5e-9}


@pytest.fixture(scope="module")
def typical(found, design, corners, board):
    return report.predicted(found, design, corners["tt"], board)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def row(figure, corner, difference):
    return (figure, corner, 0.0, 0.0, difference)


# misses

def test_gain_miss_is_prediction_minus_simulation_in_db():
    assert report.miss(GAIN, 19.53, 19.03) == pytest.approx(0.50, abs=1e-12)
    assert report.miss(GAIN, 19.03, 19.53) == pytest.approx(-0.50, abs=1e-12)
    assert report.miss_text(GAIN, 0.5) == "+0.50"
    assert report.miss_text(GAIN, -0.5) == "-0.50"


def test_current_miss_is_in_per_cent_of_the_simulation():
    # 5.5 mA predicted against 5.0 mA simulated is +10 %, not the +9.1 % of the prediction
    assert report.miss(CURRENT, 5.5, 5.0) == pytest.approx(10.0, abs=1e-12)
    assert report.miss(CURRENT, 4.5, 5.0) == pytest.approx(-10.0, abs=1e-12)
    assert report.miss_text(CURRENT, 10.0) == "+10.0 %"
    assert report.miss_text(CURRENT, -10.0) == "-10.0 %"


@pytest.mark.parametrize("figure, value, text", [(FIGURES["f_k_min"], -1e-12, "+0.000"), (CURRENT, -0.04, "+0.0 %"), (FIGURES["f_k_min"], -0.0006, "-0.001")])
def test_miss_that_rounds_to_zero_shows_no_sign_of_its_own(figure, value, text):
    assert report.miss_text(figure, value) == text


def test_current_miss_keeps_its_sign_over_a_negative_simulation():
    assert report.miss(CURRENT, -4.5, -5.0) == pytest.approx(10.0, abs=1e-12)


def test_current_miss_over_a_zero_simulation_fails():
    with pytest.raises(ReportError, match="iq1_ma: the simulated value is 0"):
        report.miss(CURRENT, 5.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("positive, negative, expected", [(0.3, -0.5, "slow_cold"), (0.5, -0.3, "tt")])
def test_worst_is_the_largest_miss_by_magnitude_in_either_order(order, positive, negative, expected):
    rows = [row(GAIN, "tt", positive), row(GAIN, "slow_cold", negative), row(CURRENT, "fast_hot", 40.0)]
    assert report.worst(rows[::order], GAIN)[1] == expected


def test_worst_of_a_figure_with_no_rows_fails():
    with pytest.raises(ReportError, match="no rows for gain_db"):
        report.worst([row(CURRENT, "tt", 1.0)], GAIN)


# comparison table

def corner(name):
    return SimpleNamespace(name=name)


def full_predictions(names, value=1.0):
    return {name: {figure.name: value for figure in report.FIGURES} for name in names}


def full_simulations(names, value=1.0):
    rows = [(figure.bench, name, figure.printed, value) for figure in report.FIGURES for name in names]
    return report.simulated(rows)


def test_compared_takes_each_figure_from_its_own_bench():
    predictions = full_predictions(["tt"], 2.0)
    simulations = full_simulations(["tt"], 1.0)

    # delta_max and delta_max_chip share a printed name, and only the bench tells them apart
    simulations["tt"][("sparam_chip", "delta_max")] = 1.5
    table = {found.name: (guess, value, difference) for found, _, guess, value, difference in report.compared([corner("tt")], predictions, simulations)}
    assert table["delta_max"] == (2.0, 1.0, pytest.approx(1.0))
    assert table["delta_max_chip"] == (2.0, 1.5, pytest.approx(0.5))
    assert table["iq1_ma"] == (2.0, 1.0, pytest.approx(100.0))


@pytest.mark.parametrize("bench, printed", [("dc", "icc_ma"), ("sparam_chip", "delta_max"), ("sparam", "gain_db")])
def test_compared_without_a_simulated_figure_fails(bench, printed):
    simulations = full_simulations(["tt", "slow_cold"])
    del simulations["slow_cold"][(bench, printed)]
    with pytest.raises(ReportError, match=f"corner slow_cold: the {bench} run printed no {printed}"):
        report.compared([corner("tt"), corner("slow_cold")], full_predictions(["tt", "slow_cold"]), simulations)


def test_compared_without_a_simulated_corner_fails():
    with pytest.raises(ReportError, match="corner slow_cold: the sparam run printed no gain_db"):
        report.compared([corner("tt"), corner("slow_cold")], full_predictions(["tt", "slow_cold"]), full_simulations(["tt"]))


def test_compared_with_a_zero_simulated_current_fails():
    simulations = full_simulations(["tt"])
    simulations["tt"][("dc", "icc_ma")] = 0.0
    with pytest.raises(ReportError, match="corner tt: the dc run printed icc_ma = 0"):
        report.compared([corner("tt")], full_predictions(["tt"]), simulations)


def test_summary_and_misses_name_the_worst_corner_and_the_ci_corners():
    predictions = full_predictions(["tt", "slow_cold"], 19.0)
    predictions["slow_cold"]["gain_db"] = 18.5
    simulations = full_simulations(["tt", "slow_cold"], 19.1)
    table = report.compared([corner("tt"), corner("slow_cold")], predictions, simulations)

    summary = report.summary_text(table)
    assert "| gain_db | dB | -0.60 | slow_cold |" in summary
    misses = report.misses_text(table, [corner("tt"), corner("slow_cold")], {"tt"})
    assert "| tt (CI) | 19.00 | 19.10 | -0.10 |" in misses
    assert "| slow_cold | 18.50 | 19.10 | -0.60 |" in misses


def test_corner_misses_give_each_corner_one_row_of_misses():
    predictions = full_predictions(["tt", "slow_cold"], 19.0)
    predictions["slow_cold"]["gain_db"] = 18.5
    simulations = full_simulations(["tt", "slow_cold"], 19.1)
    table = report.compared([corner("tt"), corner("slow_cold")], predictions, simulations)
    text = report.corner_misses_text(table, [corner("tt"), corner("slow_cold")], {"tt"})
    rows = [line.strip("|").split("|") for line in text.splitlines()]
    assert [cell.strip() for cell in rows[0]] == ["Corner"] + [figure.name for figure in report.FIGURES]
    assert [cell.strip() for cell in rows[2]][:2] == ["tt (CI)", "-0.10"]
    assert [cell.strip() for cell in rows[3]][:2] == ["slow_cold", "-0.60"]


# board impedances

def test_looking_into_output_against_the_board_by_hand():
    # from the 50 ohm load: shunt c_output, series l_output, series c_block, shunt l_choke
    z = parallel(Z0, 1 / (1j * OMEGA * OUTPUT_BOARD["c_output"]))
    z += 1j * OMEGA * OUTPUT_BOARD["l_output"] + 1 / (1j * OMEGA * OUTPUT_BOARD["c_block"])
    z = parallel(z, 1j * OMEGA * OUTPUT_BOARD["l_choke"])
    assert report.looking_into_output(OUTPUT_BOARD, CARRIER, Z0) == pytest.approx(z, rel=1e-12)


def test_looking_back_from_input_against_the_board_by_hand():
    # from the 50 ohm source: shunt c_input, then series l_input towards the chip
    z = parallel(Z0, 1 / (1j * OMEGA * INPUT_BOARD["c_input"])) + 1j * OMEGA * INPUT_BOARD["l_input"]
    assert report.looking_back_from_input(INPUT_BOARD, CARRIER, Z0) == pytest.approx(z, rel=1e-12)

    # the same network seen from the source side is another impedance
    forward = parallel(1 / (1j * OMEGA * INPUT_BOARD["c_input"]), 1j * OMEGA * INPUT_BOARD["l_input"] + Z0)
    assert abs(z - forward) > 10


def test_presented_reflections_by_hand():
    source_z = parallel(Z0, 1 / (1j * OMEGA * INPUT_BOARD["c_input"])) + 1j * OMEGA * INPUT_BOARD["l_input"]
    load_z = parallel(Z0, 1 / (1j * OMEGA * OUTPUT_BOARD["c_output"]))
    load_z += 1j * OMEGA * OUTPUT_BOARD["l_output"] + 1 / (1j * OMEGA * OUTPUT_BOARD["c_block"])
    load_z = parallel(load_z, 1j * OMEGA * OUTPUT_BOARD["l_choke"])
    wanted = SimpleNamespace(frequency=CARRIER, impedance=Z0)
    source, load = report.presented(dict(INPUT_BOARD, **OUTPUT_BOARD), wanted)
    assert source == pytest.approx((source_z - Z0) / (source_z + Z0), rel=1e-12)
    assert load == pytest.approx((load_z - Z0) / (load_z + Z0), rel=1e-12)


def test_thermal_voltage_at_85_c():
    # k T / q at 358.15 K
    assert predict.thermal_voltage(85.0) == pytest.approx(30.863e-3, rel=1e-4)


# hand predictions

def test_currents_are_the_bias_model_in_milliamperes(found, design, corners, typical):
    bias = predict.bias(design, report.corner_record(corners["tt"]), found.kit_root.parent)
    assert typical["iq1_ma"] == pytest.approx(bias.iq1 * 1e3, rel=1e-12)
    assert typical["icc_ma"] == pytest.approx(bias.icc * 1e3, rel=1e-12)


def test_gain_is_the_transducer_gain_of_the_chip_between_the_board_reflections(found, board, typical):
    # the board's networks are lossless, so the gain between 50 ohm ends is the
    # chip's transducer gain between the reflections that the board presents
    source, load = report.presented(board, found)
    s11, s12, s21, s22 = typical["chip_carrier"].ravel()
    gain = (1 - abs(source) ** 2) * abs(s21) ** 2 * (1 - abs(load) ** 2)
    gain /= abs((1 - s11 * source) * (1 - s22 * load) - s12 * s21 * source * load) ** 2
    assert typical["gain_db"] == pytest.approx(10 * math.log10(gain), abs=1e-9)


def test_stability_figures_by_hand(found, board, typical):
    def rollett(s):
        s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
        determinant = s11 * s22 - s12 * s21
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21)), abs(determinant)

    chip = typical["chip_band"]
    k, delta = rollett(match.embed(chip, board, report.BAND, found.impedance))
    assert typical["k_min"] == pytest.approx(k.min(), rel=1e-12)
    assert typical["f_k_min"] == pytest.approx(report.BAND[np.argmin(k)] / 1e9, rel=1e-12)
    assert typical["delta_max"] == pytest.approx(delta.max(), rel=1e-12)
    assert typical["delta_max_chip"] == pytest.approx(rollett(chip)[1].max(), rel=1e-12)


def test_feedback_capacitance_counts_its_instances(found, design, corners):
    kit = predict.Kit(found.kit_root.parent, report.corner_record(corners["tt"]))
    resistance, capacitance = report.feedback_branch(design, kit)
    single = dict(design, c_feedback=dict(design["c_feedback"], instances=1))
    assert report.feedback_branch(single, kit) == (resistance, pytest.approx(capacitance / 2, rel=1e-12))
    assert design["c_feedback"]["instances"] == 2


def test_load_line_by_hand(found, design, corners, board, typical):
    tt = corners["tt"]
    kit = predict.Kit(found.kit_root.parent, report.corner_record(tt))
    resistance, capacitance = report.feedback_branch(design, kit)
    iq1 = typical["iq1_ma"] * 1e-3

    # the board's conductance beside the Miller-scaled feedback branch
    board_conductance = (1 / report.looking_into_output(board, CARRIER, Z0)).real
    vt = 1.380649e-23 * (tt.temp + 273.15) / 1.602176634e-19
    gain = -iq1 / vt / board_conductance
    feedback = (1 - 1 / gain) / (resistance + 1 / (1j * OMEGA * capacitance))
    load = 1 / (board_conductance + feedback.real)
    share = board_conductance * load
    assert typical["load_ohm"] == pytest.approx(load, rel=1e-12)
    assert typical["share"] == pytest.approx(share, rel=1e-12)

    # the swing is the smaller of I R and VCC minus the knee
    amplitude = min(iq1 * load, tt.vdd - found.knee)
    assert typical["swing_limit"] == ("current" if iq1 * load <= tt.vdd - found.knee else "knee")
    assert typical["vce_peak_v"] == pytest.approx(tt.vdd + amplitude, rel=1e-12)
    assert typical["board_power_dbm"] == pytest.approx(10 * math.log10(share * amplitude**2 / (2 * load) / 1e-3), abs=1e-9)


# document and plots

def predictions_for(typical):
    return {"tt": typical}


def simulated_table(typical):
    simulations = report.simulated([(figure.bench, "tt", figure.printed, typical[figure.name] * 1.01) for figure in report.FIGURES])
    return report.compared([corner("tt")], predictions_for(typical), simulations)


def run_folder(tmp_path, match_case="match.dat", sparam_case=MEASURE_CASES / "sparam.dat"):
    out = tmp_path / "out"
    (out / "match" / "tt").mkdir(parents=True)
    (out / "sparam" / "tt").mkdir(parents=True)
    if match_case:
        shutil.copyfile(CASES / match_case, out / "match" / "tt" / match.MATCH_FILE)
    if sparam_case:
        shutil.copyfile(sparam_case, out / "sparam" / "tt" / "sparam.dat")
    return out


def test_document_and_plots_are_written_from_the_run_folders(tmp_path, found, corners, typical, earlier):
    out = run_folder(tmp_path)
    path = earlier.document
    report.write_document(path, "run 7 of the test", found, [corners["tt"]], predictions_for(typical), simulated_table(typical), {"tt"}, out)

    text = path.read_text()
    assert text.startswith("<!-- generated by python -m gigdrive report")
    assert "The tables and plots below come from run 7 of the test." in text
    assert "| tt (CI) |" in text
    for name in ("predictions_circles.png", "predictions_k.png"):
        assert (path.parent / name).read_bytes().startswith(b"\x89PNG")
    assert sorted(item.name for item in path.parent.iterdir()) == ["predictions.md", "predictions_circles.png", "predictions_k.png"]


@pytest.mark.parametrize(
    "match_case, sparam_case, words",
    [
        (None, MEASURE_CASES / "sparam.dat", "match.dat: cannot read"),
        ("match_off_carrier.dat", MEASURE_CASES / "sparam.dat", "match.dat: no point at 1.9 GHz"),
        ("match.dat", None, "sparam.dat: cannot read"),
        ("match.dat", MEASURE_CASES / "garbled_number.dat", "column 4 (s_2_1 real)"),
        ("match.dat", MEASURE_CASES / "zero_reverse.dat", "sparam.dat: K has no finite value at 1.77828 GHz"),
    ],
)
def test_bad_run_folder_fails_and_leaves_the_document(tmp_path, found, corners, typical, match_case, sparam_case, words, earlier):
    out = run_folder(tmp_path, match_case, sparam_case)
    path = earlier.document
    with pytest.raises(ReportError) as error:
        report.write_document(path, "run", found, [corners["tt"]], predictions_for(typical), simulated_table(typical), {"tt"}, out)
    assert words in str(error.value)
    assert "\n" not in str(error.value)
    earlier.assert_unchanged()


def test_document_without_the_match_corner_fails(tmp_path, found, corners, typical, earlier):
    out = run_folder(tmp_path)
    path = earlier.document
    with pytest.raises(ReportError, match="corner tt is not among the corners run"):
        report.write_document(path, "run", found, [corners["slow_cold"]], {"slow_cold": typical}, [], {"tt"}, out)
    earlier.assert_unchanged()


def test_document_in_a_missing_folder_fails_without_leftovers(tmp_path, found, corners, typical):
    out = run_folder(tmp_path)
    path = tmp_path / "absent" / "predictions.md"
    with pytest.raises(ReportError, match="absent/predictions.md: cannot write the document or its plots"):
        report.write_document(path, "run", found, [corners["tt"]], predictions_for(typical), simulated_table(typical), {"tt"}, out)
    assert not path.parent.exists()


@pytest.mark.parametrize("name", ["predictions.md", "predictions_k.png"])
def test_document_over_a_folder_fails_and_leaves_the_other_files(tmp_path, found, corners, typical, name, earlier):
    out = run_folder(tmp_path)
    path = earlier.document
    (path.parent / name).unlink()
    (path.parent / name).mkdir()
    del earlier.texts[path.parent / name]
    with pytest.raises(ReportError, match=f"{name}: not a file"):
        report.write_document(path, "run", found, [corners["tt"]], predictions_for(typical), simulated_table(typical), {"tt"}, out)
    assert sorted(path.parent.iterdir()) == sorted([*earlier.texts, path.parent / name])
    for earlier_path, text in earlier.texts.items():
        assert earlier_path.read_text() == text


def test_write_failing_midway_leaves_no_partial_files(tmp_path, found, corners, typical, monkeypatch, earlier):
    def full_disk(path, *arguments):
        Path(path).write_bytes(b"\x89PNG")
        raise OSError(28, "No space left on device")

    out = run_folder(tmp_path)
    path = earlier.document
    monkeypatch.setattr(plots, "k_against_frequency", full_disk)
    with pytest.raises(ReportError, match="predictions.md: cannot write the document or its plots \\(No space left on device\\)"):
        report.write_document(path, "run", found, [corners["tt"]], predictions_for(typical), simulated_table(typical), {"tt"}, out)
    earlier.assert_unchanged()


def test_plots_are_written_as_png(tmp_path):
    circles = [("source", "source", 0.2 + 0.1j, 1.4, False), ("load", "load", -0.3 + 0.2j, 1.8, True)]
    points = [("source reflection", "source", 0.5 - 0.2j), ("load reflection", "load", 0.1 + 0.4j)]
    plots.stability_circles(tmp_path / "circles.png", circles, points, "circles")
    frequency = np.logspace(8, 10, 41)
    plots.k_against_frequency(tmp_path / "k.png", [("K", frequency, 1 + frequency / 1e10, False)], (1e8, 1e10), "K")
    for name in ("circles.png", "k.png"):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) > 1000
