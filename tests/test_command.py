import csv
from pathlib import Path

import pytest

from gigdrive import match, report, sim, sizes, specification
from gigdrive.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "report"

BAD_SPECIFICATIONS = [
    ("nokit.toml", "tests/cases/report/nokit.toml: kit: 'nokit' is not a kit this tool models"),
    ("missing_field.toml", "tests/cases/report/missing_field.toml: current_budget.hot_corner: missing"),
    ("garbled_number.toml", "tests/cases/report/garbled_number.toml: load_line.knee_v: '0.4 V' is not a positive number"),
    ("not_toml.toml", "tests/cases/report/not_toml.toml: not TOML"),
    ("absent.toml", "tests/cases/report/absent.toml: cannot read the specification"),
]


def refused(capsys, status, command, words):
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.count("\n") == 1, captured.err
    assert captured.err.startswith(f"gigdrive {command}: {words}"), captured.err


def earlier_board(tmp_path):
    path = tmp_path / "board.inc"
    path.write_text("earlier board\n")
    return path


def earlier_document(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    earlier = {folder / "predictions.md": "earlier document\n", folder / "predictions_circles.png": "earlier circles\n", folder / "predictions_k.png": "earlier K\n"}
    for path, text in earlier.items():
        path.write_text(text)
    return folder / "predictions.md", earlier


def assert_unchanged(folder, earlier):
    assert sorted(folder.iterdir()) == sorted(earlier)
    for path, text in earlier.items():
        assert path.read_text() == text


def table_rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines() if line.startswith("| ")]


def figure_rows(text, name):
    block = text.split(f"\n### {name}\n\n", 1)[1].split("\n\n", 2)[1]
    return {row[0]: row for row in table_rows(block)}


# predict

def test_predict_prints_the_hand_model_of_each_corner(capsys):
    assert main(["predict", "--corners", "tt,slow_cold"]) == 0
    rows = table_rows(capsys.readouterr().out)
    assert rows[0] == ["Corner"] + [figure.name for figure in report.FIGURES] + ["vce_peak_v"]
    assert [row[0] for row in rows[1:]] == ["tt", "slow_cold"]

    found = specification.load()
    design = sizes.load(found.sizes)
    kit = sim.kit(found.kit_root.parent, found.kit_root.name)
    tt = report.predicted(found, design, sim.read_corners(found.configurations, kit)["tt"], match.read_board())
    for figure, cell in zip(report.FIGURES, rows[1][1:]):
        assert cell == report.number(tt[figure.name], figure.digits)


@pytest.mark.parametrize("case, words", BAD_SPECIFICATIONS)
def test_predict_with_a_bad_specification_fails(capsys, case, words):
    refused(capsys, main(["predict", "--specification", str(CASES / case)]), "predict", words)


@pytest.mark.parametrize(
    "corners, words",
    [("tt,fast_warm", "design/specification.toml: no corner fast_warm"), ("tt,tt", "corner tt is named twice")],
)
def test_predict_with_bad_corners_fails(capsys, corners, words):
    refused(capsys, main(["predict", "--corners", corners]), "predict", words)


# size

@pytest.mark.parametrize("case, words", BAD_SPECIFICATIONS)
def test_size_with_a_bad_specification_writes_no_board(tmp_path, capsys, case, words):
    board = earlier_board(tmp_path)
    status = main(["size", "--specification", str(CASES / case), "--board", str(board), "--out", str(tmp_path / "out")])
    refused(capsys, status, "size", words)
    assert board.read_text() == "earlier board\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "arguments, words",
    [
        (["--specification", str(CASES / "no_hot_corner.toml")], "tests/cases/report/no_hot_corner.toml: current_budget.hot_corner: no corner fast_warm"),
        (["--corners", "tt,slow_cold"], "design/specification.toml: current_budget.hot_corner: no corner fast_hot"),
        (["--corners", "fast_hot"], "design/specification.toml: board.match_corner: no corner tt"),
    ],
)
def test_size_without_its_corners_fails_before_any_run(tmp_path, capsys, arguments, words):
    board = earlier_board(tmp_path)
    status = main(["size", *arguments, "--board", str(board), "--out", str(tmp_path / "out")])
    refused(capsys, status, "size", words)
    assert board.read_text() == "earlier board\n"
    assert not (tmp_path / "out").exists()


def test_size_writes_the_board_and_prints_the_table(tmp_path, capsys):
    board = tmp_path / "board.inc"
    assert main(["size", "--board", str(board), "--out", str(tmp_path / "out")]) == 0
    output = capsys.readouterr().out
    rows = {row[0]: row for row in table_rows(output)}
    assert rows["Q1 current bound, no lift"][2] == "6.47 mA"
    assert rows["Q1 current bound, with lift"][2] == "5.50 mA"
    assert rows["Q1 emitter units (Nx)"][2] == "at least 4"
    assert rows["mirror ratio sigma"][2] == "6.2 %"

    # the board include that was written is the one that was printed
    values = match.read_board(board)
    assert board.read_text().startswith("* generated by python -m gigdrive.match")
    printed = output.strip().splitlines()[-1]
    assert printed.startswith(f"{board}: l_choke 100n, c_block 100p, ")
    for name in match.BOARD_PARAMETERS:
        unit = "H" if name.startswith("l_") else "F"
        assert f"{name} {match.spice_text(values[name], unit)}" in printed


# report

@pytest.mark.parametrize("case, words", BAD_SPECIFICATIONS)
def test_report_with_a_bad_specification_leaves_the_document(tmp_path, capsys, case, words):
    document, earlier = earlier_document(tmp_path)
    status = main(["report", "--specification", str(CASES / case), "--out", str(tmp_path / "out"), "--document", str(document)])
    refused(capsys, status, "report", words)
    assert_unchanged(document.parent, earlier)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "corners, words",
    [
        ("tt,fast_warm", "design/specification.toml: no corner fast_warm"),
        ("slow_cold", "design/specification.toml: board.match_corner: corner tt is not among the corners run"),
    ],
)
def test_report_with_bad_corners_leaves_the_document(tmp_path, capsys, corners, words):
    document, earlier = earlier_document(tmp_path)
    status = main(["report", "--corners", corners, "--out", str(tmp_path / "out"), "--document", str(document)])
    refused(capsys, status, "report", words)
    assert_unchanged(document.parent, earlier)
    assert not (tmp_path / "out").exists()


def test_report_with_a_missing_netlist_leaves_the_document(tmp_path, capsys):
    document, earlier = earlier_document(tmp_path)
    status = main(["report", "--corners", "tt", "--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out"), "--document", str(document)])
    refused(capsys, status, "report", f"{tmp_path / 'absent.spice'}: cannot read the netlist")
    assert not (tmp_path / "out").exists()
    assert_unchanged(document.parent, earlier)


@pytest.mark.parametrize("workers", ["0", "two"])
def test_report_with_a_bad_worker_count_fails_in_one_line(tmp_path, capsys, workers):
    with pytest.raises(SystemExit) as stopped:
        main(["report", "--workers", workers, "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert stopped.value.code == 2
    assert captured.err.count("\n") == 1
    assert f"argument --workers: '{workers}' is not a positive count" in captured.err
    assert not (tmp_path / "out").exists()


def test_report_on_two_corners_writes_the_document_and_its_plots(tmp_path, capsys):
    folder = tmp_path / "doc"
    folder.mkdir()
    document = folder / "predictions.md"
    out = tmp_path / "out"
    status = main(["report", "--corners", "tt,slow_cold", "--out", str(out), "--workers", "2", "--document", str(document), "--run", "the two-corner run of test_command"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    rows = {row[0]: row for row in table_rows(captured.out)}
    assert set(rows) == {"Corner", "tt (CI)", "slow_cold (CI)", "Figure"} | {figure.name for figure in report.FIGURES}
    assert rows["Corner"][1:] == [figure.name for figure in report.FIGURES]

    text = document.read_text()
    assert text.startswith("<!-- generated by python -m gigdrive report")
    assert "The tables and plots below come from the two-corner run of test_command." in text
    for name in ("predictions_circles.png", "predictions_k.png"):
        data = (folder / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) > 1000
        assert f"]({name})" in text
    assert sorted(item.name for item in folder.iterdir()) == ["predictions.md", "predictions_circles.png", "predictions_k.png"]

    # both corners in every table, their simulated figures those of the sweep
    with (out / sim.FIGURES).open() as handle:
        simulated = {(row["bench"], row["corner"], row["figure"]): float(row["value"]) for row in csv.DictReader(handle)}
    rows = table_rows(text)
    for corner in ("tt", "slow_cold"):
        found = [row for row in rows if row[0] == f"{corner} (CI)"]
        assert len(found) == len(report.FIGURES) + 1
    for corner in ("tt", "slow_cold"):
        current = figure_rows(text, "iq1_ma")[f"{corner} (CI)"]
        assert current[2] == f"{simulated[('dc', corner, 'iq1_ma')]:.3f}"
        guess, value = float(current[1]), float(current[2])
        assert float(current[3].removesuffix(" %")) == pytest.approx(100 * (guess - value) / value, abs=0.15)
