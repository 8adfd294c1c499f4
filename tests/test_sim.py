import csv
import math
import os
import sys
from pathlib import Path

import pytest

from gigdrive import sim
from gigdrive.sim import RunError, SimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sim"
CELLS = CASES / "cells.spice"

# the RC deck divides the supply by 1k over 3k, with 1 pF across the 3k
DIVIDER = 3 / (1 + 3)
POLE_GAIN_DB = 20 * math.log10(DIVIDER) - 10 * math.log10(2)


@pytest.fixture(scope="module")
def kit():
    return sim.kit()


@pytest.fixture(scope="module")
def corners(kit):
    return sim.read_corners([CASES / "corners.toml"], kit)


def bench(name, post=()):
    return sim.Bench(name, CASES / f"{name}.sp", tuple(post))


def refused(capsys, status, *words):
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == ""
    assert captured.err.count("\n") == 1, captured.err
    assert captured.err.startswith("sim: ")
    for word in words:
        assert word in captured.err, captured.err
    return captured.err


def command(tmp_path, *extra, config="corners.toml", corners="tt"):
    argv = ["--bench", "rc", "--out", str(tmp_path / "out"), "--config", str(CASES / config)]
    argv += ["--benches", str(CASES / "benches.toml"), "--netlist", str(CELLS)]
    if corners:
        argv += ["--corners", corners]
    return argv + list(extra)


# corners and header

def test_header_of_slow_cold(kit, corners):
    expected = (CASES / "header_slow_cold.sp").read_text().replace("$PDK_ROOT", str(kit.root))
    assert sim.header(corners["slow_cold"], kit) == expected


def test_skewed_mos_corner_takes_the_typical_diode_and_passives(kit, corners):
    text = sim.header(corners["mos_sf_cold"], kit, seed=7)
    assert "cornerMOSlv.lib mos_sf\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    for library in ("cornerRES.lib res_typ", "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ"):
        assert f"{library}\n" in text
    assert ".option seed=7\n" in text


def test_corner_record_reads_defaults(corners):
    assert corners["tt"] == sim.Corner("tt", "tt", "typ", "typ", "typ", 1.2, 27.0)
    assert corners["slow_cold"] == sim.Corner("slow_cold", "ss", "wcs", "wcs", "wcs", 1.14, -40.0)


def test_corners_follow_includes(kit):
    found = sim.read_corners([CASES / "include.toml"], kit)
    assert list(found) == ["tt", "slow_cold", "mos_sf_cold", "fast_hot"]


def test_plan_corners_are_read_from_the_project(kit):
    found = sim.read_corners(sim.CONFIGS, kit)
    ci = ["tt", "slow_cold", "fast_hot", "slow_hot"]
    crossings = ["fast_hot_low", "slow_cold_high", "hbt_slow_passive_fast", "hbt_fast_passive_slow"]
    assert list(found)[:4] == ci
    assert set(crossings) <= set(found)
    assert found["hbt_slow_passive_fast"] == sim.Corner("hbt_slow_passive_fast", "tt", "wcs", "bcs", "bcs", 1.2, 27.0)


@pytest.mark.parametrize(
    "case, words",
    [
        ("missing_field.toml", ["missing_field.toml: corner slow_cold has no temp"]),
        ("garbled_number.toml", ["garbled_number.toml: corner slow_cold, vdd = '1.14x' is not a number"]),
        ("wrong_type.toml", ["wrong_type.toml: corner tt, temp = True is not a number"]),
        ("unknown_section.toml", ["unknown_section.toml: corner slow_cold, hbt = 'worst': cornerHBT.lib has no section hbt_worst"]),
        ("nokit.toml", ["nokit.toml: kit = 'nokit', but the corners are run on ihp-sg13g2"]),
        ("differing.toml", ["differing.toml: corner tt differs from the one of", "corners.toml"]),
        ("garbled.toml", ["garbled.toml: "]),
        ("absent.toml", ["absent.toml: cannot read the configuration"]),
    ],
)
def test_bad_corner_file_fails_in_one_line_and_writes_nothing(tmp_path, capsys, case, words):
    status = sim.main(command(tmp_path, config=case))
    refused(capsys, status, *words)
    assert not (tmp_path / "out").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    status = sim.main(command(tmp_path, corners="tt,slow_hot"))
    refused(capsys, status, "corners.toml: no corner slow_hot")
    assert not (tmp_path / "out").exists()


def test_variant_section_is_no_corner(kit):
    corner = sim.Corner("tt", "tt", "typ_mismatch", "typ", "typ", 1.2, 27.0)
    with pytest.raises(SimError, match="hbt = 'typ_mismatch': cornerHBT.lib has no section hbt_typ_mismatch"):
        sim.header(corner, kit)


# kit

def test_other_kit_fails(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--kit", "nokit"))
    refused(capsys, status, "kit nokit: gigdrive.sim runs ihp-sg13g2 only")
    assert not (tmp_path / "out").exists()


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = sim.main(command(tmp_path))
    refused(capsys, status, "PDK_ROOT is not set")
    assert not (tmp_path / "out").exists()


def test_kit_missing_under_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    status = sim.main(command(tmp_path))
    refused(capsys, status, f"PDK_ROOT {tmp_path / 'kits'} holds no ihp-sg13g2")
    assert not (tmp_path / "out").exists()


# other inputs

@pytest.mark.parametrize("pair", ["r_series", "r_series=", "=3k", "r series=3k", "r_series=3 k"])
def test_garbled_parameter_fails(tmp_path, capsys, pair):
    status = sim.main(command(tmp_path, "--param", pair))
    refused(capsys, status, "is not NAME=VALUE")
    assert not (tmp_path / "out").exists()


def test_bench_without_deck_fails(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--bench", "operating_point"))
    refused(capsys, status, "bench operating_point has no deck")
    assert not (tmp_path / "out").exists()


def test_unknown_bench_fails(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--bench", "sparam"))
    refused(capsys, status, "benches.toml: no bench sparam")
    assert not (tmp_path / "out").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--netlist", str(tmp_path / "absent.spice")))
    refused(capsys, status, "absent.spice: cannot read the netlist")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("cores, workers", [(1, 1), (7, 7), (8, 8), (9, 8), (64, 8)])
def test_pool_takes_the_cores_up_to_eight(monkeypatch, cores, workers):
    monkeypatch.setattr(os, "cpu_count", lambda: cores)
    assert sim.workers_default() == workers


@pytest.mark.parametrize("extra, words", [(["--bench", "rc"], "bench rc is named twice"), (["--corners", "tt,slow_cold,tt"], "corner tt is named twice")])
def test_run_asked_for_twice_fails(tmp_path, capsys, extra, words):
    status = sim.main(command(tmp_path, *extra))
    refused(capsys, status, words)
    assert not (tmp_path / "out").exists()


def test_sweep_of_one_run_twice_fails(tmp_path, kit, corners):
    with pytest.raises(SimError, match="bench rc at corner tt is asked for twice"):
        sim.sweep([bench("rc")], [corners["tt"], corners["tt"]], tmp_path / "out", kit, CELLS)
    assert not (tmp_path / "out").exists()


def test_sweep_without_corners_fails(tmp_path, kit):
    with pytest.raises(SimError, match="a sweep needs a bench and a corner"):
        sim.sweep([bench("rc")], [], tmp_path / "out", kit, CELLS)


def test_empty_pool_fails(tmp_path, kit, corners):
    with pytest.raises(SimError, match="workers = 0 is not a positive count"):
        sim.sweep([bench("rc")], [corners["tt"]], tmp_path / "out", kit, CELLS, workers=0)
    assert not (tmp_path / "out").exists()


def test_project_root_is_no_run_folder(kit, corners):
    with pytest.raises(SimError, match="the project root cannot be a run folder"):
        sim.run(bench("rc"), corners["tt"], ROOT, kit, CELLS)


# decks and figure lines

def test_deck_takes_the_root_and_the_parameters_last():
    bench_text = "board bench\n.include $ROOT/benches/board.inc\nr1 a 0 1k\n.end\n\n"
    text = sim.deck(bench_text, "* header\n", [".param l_return_max=0.05n"], "bench.sp")
    assert text.splitlines() == [
        "board bench", "* generated by gigdrive.sim from bench.sp", "* header", ".include cells.spice", f".include {ROOT}/benches/board.inc", "r1 a 0 1k",
        ".param l_return_max=0.05n", ".end",
    ]


def test_deck_without_title_fails():
    with pytest.raises(SimError, match="^bench.sp: the first line is not a title$"):
        sim.deck("\nr1 a 0 1k\n.end\n", "* header\n", [], "bench.sp")


def test_figure_lines_of_echo_print_and_meas():
    text = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "gain_db = 19.4225",
        "icc_ma = 5.8140017e+00",
        "icc_off_a           =  -7.434736e-10 from=  2.000000e-06 to=  2.100100e-06",
        "No. of Data Rows : 1",
    ])
    assert sim.figures(text, "run.log") == {"gain_db": 19.4225, "icc_ma": 5.8140017, "icc_off_a": -7.434736e-10}


@pytest.mark.parametrize(
    "line, words",
    [
        ("y = ", "figure line 'y =' does not read as a number"),
        ("y = nan", "figure line 'y = nan' does not read as a number"),
        ("y = 1.0 volts", "figure line 'y = 1.0 volts' does not read as a number"),
        ("y = 1.0\ny = 1.0", "figure y is printed twice"),
    ],
)
def test_garbled_figure_line_fails(line, words):
    with pytest.raises(RunError) as caught:
        sim.figures(line, "folder/run.log")
    assert str(caught.value) == f"folder/run.log: {words}"


# runs

def test_rc_run_at_tt_against_hand_calculation(tmp_path, kit, corners):
    folder = tmp_path / "rc" / "tt"
    found = sim.run(bench("rc"), corners["tt"], folder, kit, CELLS)
    assert found["out_v"] == pytest.approx(1.2 * DIVIDER, rel=1e-6)
    assert found["gain_db"] == pytest.approx(POLE_GAIN_DB, abs=1e-4)

    deck = (folder / "run.sp").read_text()
    assert deck.startswith(f"RC low-pass fed from the supply\n* generated by gigdrive.sim from {CASES / 'rc.sp'}\n* tt: MOS tt")
    assert ".option seed=1\n" in deck
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")
    assert (folder / "cells.spice").read_text() == CELLS.read_text()


def test_parameter_overrides_the_deck(tmp_path, kit, corners):
    found = sim.run(bench("rc"), corners["tt"], tmp_path / "run", kit, CELLS, params=["r_series=3k"])
    assert found["out_v"] == pytest.approx(1.2 * 3 / (3 + 3), rel=1e-6)


def test_deck_with_an_error_fails_naming_the_log(tmp_path, kit, corners):
    folder = tmp_path / "run"
    with pytest.raises(RunError) as caught:
        sim.run(bench("error"), corners["tt"], folder, kit, CELLS)
    message = str(caught.value)
    assert message.startswith(f"{folder.resolve() / 'run.log'}: ngspice ")
    assert "no_such_cell" in message
    assert "\n" not in message


def test_garbled_figure_fails_naming_the_log(tmp_path, kit, corners):
    folder = tmp_path / "run"
    with pytest.raises(RunError) as caught:
        sim.run(bench("garbled_figure"), corners["tt"], folder, kit, CELLS)
    assert str(caught.value) == f"{folder.resolve() / 'run.log'}: figure line 'out_v = 0.9x' does not read as a number"


def test_run_without_figures_fails(tmp_path, kit, corners):
    folder = tmp_path / "run"
    with pytest.raises(RunError) as caught:
        sim.run(bench("silent"), corners["tt"], folder, kit, CELLS)
    assert str(caught.value) == f"{folder.resolve() / 'run.log'}: no figure is printed"


def test_figures_of_the_post_alone_suffice(tmp_path, kit, corners):
    found = sim.run(bench("silent", [sys.executable, "-c", "print('k_min = 1.5')"]), corners["tt"], tmp_path / "run", kit, CELLS)
    assert found == {"k_min": 1.5}


def test_post_figures_are_added(tmp_path, kit, corners):
    script = "import pathlib, sys; print('deck_lines =', len(pathlib.Path(sys.argv[1]).read_text().splitlines()))"
    folder = tmp_path / "run"
    found = sim.run(bench("rc", [sys.executable, "-c", script, "{folder}/run.sp"]), corners["tt"], folder, kit, CELLS)
    assert found["deck_lines"] == len((folder / "run.sp").read_text().splitlines())
    assert found["out_v"] == pytest.approx(1.2 * DIVIDER, rel=1e-6)


def test_failing_post_fails_the_run(tmp_path, kit, corners):
    folder = tmp_path / "run"
    script = "import sys; sys.exit('no sweep file')"
    with pytest.raises(RunError) as caught:
        sim.run(bench("rc", [sys.executable, "-c", script]), corners["tt"], folder, kit, CELLS)
    assert str(caught.value) == f"{folder.resolve() / 'post.log'}: the post command exited with status 1, after 'no sweep file'"


def test_post_repeating_a_deck_figure_fails(tmp_path, kit, corners):
    with pytest.raises(RunError, match="figure out_v is printed by the deck too"):
        sim.run(bench("rc", [sys.executable, "-c", "print('out_v = 1')"]), corners["tt"], tmp_path / "run", kit, CELLS)


# sweeps

def test_two_runs_in_parallel_use_two_folders(tmp_path, kit, corners):
    out = tmp_path / "out"
    rows = sim.sweep([bench("rc")], [corners["tt"], corners["slow_cold"]], out, kit, CELLS, workers=2)
    for name in ("tt", "slow_cold"):
        assert (out / "rc" / name / "run.log").is_file()
    assert ".temp -40\n" in (out / "rc" / "slow_cold" / "run.sp").read_text()

    values = {(corner, figure): value for _, corner, figure, value in rows}
    assert values["tt", "out_v"] == pytest.approx(1.2 * DIVIDER, rel=1e-6)
    assert values["slow_cold", "out_v"] == pytest.approx(1.14 * DIVIDER, rel=1e-6)

    with (out / "figures.csv").open() as handle:
        table = list(csv.reader(handle))
    assert table[0] == ["bench", "corner", "figure", "value"]
    assert [(row[0], row[1], row[2]) for row in table[1:]] == [
        ("rc", "tt", "out_v"), ("rc", "tt", "gain_db"), ("rc", "slow_cold", "out_v"), ("rc", "slow_cold", "gain_db"),
    ]


def test_one_failed_run_leaves_no_figures(tmp_path, kit, corners):
    out = tmp_path / "out"
    out.mkdir()
    (out / "figures.csv").write_text("left from an earlier sweep\n")
    with pytest.raises(RunError) as caught:
        sim.sweep([bench("rc"), bench("error")], [corners["tt"]], out, kit, CELLS, workers=2)
    message = str(caught.value)
    assert message.startswith(f"error at tt: {(out / 'error' / 'tt' / 'run.log').resolve()}: ngspice ")
    assert message.endswith(f"; {out / 'figures.csv'} is not written")
    assert not (out / "figures.csv").exists()
    assert (out / "rc" / "tt" / "run.log").is_file()


def test_every_failed_run_is_counted(tmp_path, kit, corners):
    out = tmp_path / "out"
    with pytest.raises(RunError) as caught:
        sim.sweep([bench("error"), bench("garbled_figure")], [corners["tt"], corners["slow_cold"]], out, kit, CELLS, workers=2)
    assert str(caught.value).startswith("error at tt: ")
    assert " (3 other runs failed too); " in str(caught.value)
    assert not (out / "figures.csv").exists()


def test_command_prints_the_table(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--param", "r_series=3k", corners="tt,slow_cold"))
    captured = capsys.readouterr()
    assert status == 0, captured.err
    lines = captured.out.splitlines()
    assert lines[0].split() == ["Bench", "Corner", "Figure", "Value"]
    assert lines[1].split() == ["rc", "tt", "out_v", "0.6"]
    assert lines[3].split() == ["rc", "slow_cold", "out_v", "0.57"]
    assert (tmp_path / "out" / "figures.csv").is_file()


def test_command_exits_1_naming_the_failed_run(tmp_path, capsys):
    status = sim.main(command(tmp_path, "--bench", "error"))
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("sim: error at tt: ")
    assert "figures.csv is not written" in captured.err
    assert not (tmp_path / "out" / "figures.csv").exists()
