import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gigdrive import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
CONFIG = CASES / "config.toml"
REPORT = CASES / "report.json"
VALUES = CASES / "values.csv"


def run(*arguments, config=CONFIG, report=REPORT):
    command = [sys.executable, "-m", "gigdrive.datasheet", "--config", str(config), "--report", str(report), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def cells(line):
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]


def parsed(text):
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    header = cells(lines[0])
    return header, {cells(line)[0]: dict(zip(header, cells(line))) for line in lines[1:]}


def rows_of(values=VALUES, report=REPORT, config=CONFIG):
    return parsed(datasheet.datasheet(values, config, report))[1]


def statuses(values=VALUES, report=REPORT):
    return {row: cells["Status"] for row, cells in rows_of(values, report).items()}


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


def changed(tmp_path, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report, indent=1))
    return path


def assert_refused(result, message, target, original):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert re.search(message, result.stderr), result.stderr
    assert target.read_bytes() == original.read_bytes()
    assert sorted(path.name for path in target.parent.iterdir() if path.name != "report.json") == [target.name]


def refused_document(tmp_path, message, values=VALUES, document="document.md", **inputs):
    # a run that must stop leaves the document it was given as it was
    target = tmp_path / "block.md"
    shutil.copy(CASES / document, target)
    result = run("--values", values, "--document", target, "--run", "commit 0000000", **inputs)
    assert_refused(result, message, target, CASES / document)


def test_statuses_come_from_the_report():
    assert statuses() == {
        "gain": "met",
        "current": "met",
        "ratio": "met",
        "gain_mismatch": "met",
        "current_mismatch": "met",
        "leakage": "met",
        "linearity": "not measured, pending: the linearity bench is not built yet",
        "return_loss": "met (stretch)",
        "phase": "not measured (stretch)",
        "trim": "met",
        "gain_mismatch_hot": "met",
    }


def test_missed_rows_from_the_report(tmp_path):
    def change(report):
        item(report, "gain")["status"] = "fail"
        notes = report["checks"]["spec"]["notes"]
        notes[0] = notes[0].replace(", met: ", ", missed: ") + ", 1 outside"

    seen = statuses(report=changed(tmp_path, change))
    assert seen["gain"] == "missed"
    assert seen["return_loss"] == "missed (stretch)"
    assert seen["current"] == "met"


# The report decides even where the values say otherwise: past_max.csv has
# current 1 mA past its max and negative.csv a negative leakage, which meets
# its lone max only by its sign.
@pytest.mark.parametrize(
    "values, row, text, worst",
    [
        ("past_max.csv", "current", "15.001 mA (at most 15) at fast_hot; 3 values from 4.6 to 15.001", 15.001),
        ("negative.csv", "leakage", "0.0004979531 uA (at most 1) at tt; 3 values from -1.001 to 0.00049795", 0.00049795314),
    ],
)
def test_the_datasheet_does_not_judge(tmp_path, values, row, text, worst):
    def change(report):
        item(report, row)["text"] = text
        report["figures"][f"spec.{row}"] = worst

    assert statuses(CASES / values, changed(tmp_path, change))[row] == "met"


def test_table_layout():
    header, rows = parsed(datasheet.datasheet(VALUES, CONFIG, REPORT))
    assert header == ["Row", "About", "Limit", "tt", "slow_cold", "fast_hot", "Worst", "Where", "Unit", "Status"]
    assert list(rows) == [
        "gain", "current", "ratio", "gain_mismatch", "current_mismatch", "leakage", "linearity",
        "return_loss", "phase", "trim", "gain_mismatch_hot",
    ]
    assert rows["gain"]["Limit"] == "at least 15"
    assert rows["current"]["Limit"] == "at most 15"
    assert rows["ratio"]["Limit"] == "at least 0.95, at most 1.05"
    assert rows["leakage"]["About"] == "VCC current with EN low, \\|I\\| at the pin"
    assert [rows["gain"][column] for column in ("tt", "slow_cold", "fast_hot", "Worst", "Where")] == ["18.50", "15.00", "18.60", "15.00", "slow_cold"]
    assert [rows["leakage"][column] for column in ("tt", "slow_cold", "fast_hot", "Worst")] == ["4.980e-04", "6.699e-05", "0.02091", "0.02091"]
    assert [rows["return_loss"][column] for column in ("tt", "slow_cold", "fast_hot", "Where")] == ["-18.37", "-10.00", "-16.34", "slow_cold"]
    assert [rows["linearity"][column] for column in ("tt", "slow_cold", "fast_hot", "Worst", "Where")] == [""] * 5

    # a row run at fewer corners leaves the others empty
    assert [rows["trim"][corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["1.000", "", ""]

    # samples fill the column of the corner where they were taken
    assert [rows["gain_mismatch"][corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["least 15.00, greatest 18.20, 3 samples", "", ""]
    assert [rows["gain_mismatch_hot"][corner] for corner in ("tt", "slow_cold", "fast_hot")] == ["", "", "least 16.40, greatest 18.30, 3 samples"]
    assert [rows["gain_mismatch_hot"][column] for column in ("Worst", "Where")] == ["16.40", "fast_hot sample 2"]


@pytest.mark.parametrize("value, text", [(18.4967, "18.50"), (1234.5, "1234"), (0.99999983, "1.000"), (0.001, "0.001000"), (0.00099, "9.900e-04"), (-6.6994e-05, "-6.699e-05"), (0, "0.000")])
def test_four_significant_figures(value, text):
    assert datasheet.figure(value) == text


@pytest.mark.parametrize("values, place", [("samples_rising.csv", "tt sample 1"), ("samples_falling.csv", "tt sample 3")])
def test_least_and_greatest_of_the_samples(tmp_path, values, place):
    def change(report):
        item(report, "gain_mismatch")["text"] = f"16.1 dB (at least 15) at {place}; 3 values from 16.1 to 18.9"
        report["figures"]["spec.gain_mismatch"] = 16.1

    row = rows_of(CASES / values, changed(tmp_path, change))["gain_mismatch"]
    assert row["tt"] == "least 16.10, greatest 18.90, 3 samples"
    assert row["Where"] == place


def test_printed_without_a_document():
    result = run("--values", VALUES, "--run", "commit 0000000, `signoff run`")
    assert result.returncode == 0, result.stderr
    first = result.stdout.splitlines()[0]
    assert first == (
        "The table below was generated by `python -m gigdrive.datasheet` from signoff's report.json and values.csv, "
        "written by commit 0000000, `signoff run`, on the layout netlist."
    )


def test_document_section_is_replaced(tmp_path):
    document = tmp_path / "block.md"
    shutil.copy(CASES / "document.md", document)
    result = run("--values", VALUES, "--document", document, "--run", "commit 0000000")
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    before, rest = text.split("## Rows\n\n", 1)
    section, after = rest.split("\n## Pins\n", 1)
    assert before == (CASES / "document.md").read_text().split("## Rows")[0]
    assert after == (CASES / "document.md").read_text().split("## Pins\n")[1]
    assert section.startswith("The table below was generated by `python -m gigdrive.datasheet`")
    assert "The text here is replaced." not in section
    assert "| gain | transducer gain | at least 15 | 18.50 |" in section
    assert sorted(path.name for path in tmp_path.iterdir()) == ["block.md"]


@pytest.mark.parametrize(
    "values, document, message",
    [
        ("absent.csv", "document.md", r"tests/cases/datasheet/absent\.csv: cannot read the values"),
        ("empty.csv", "document.md", r"empty\.csv: empty"),
        ("header_only.csv", "document.md", r"header_only\.csv: no row gain, which tests/cases/datasheet/report\.json has measured"),
        ("missing_column.csv", "document.md", r"missing_column\.csv:1: no unit column"),
        ("garbled_number.csv", "document.md", r"garbled_number\.csv:2: value of gain at tt reads '18\.5x'"),
        ("unknown_row.csv", "document.md", r"unknown_row\.csv:4: row 'gian' is defined by no configuration"),
        ("missing_corner.csv", "document.md", r"missing_corner\.csv: current has no value at fast_hot"),
        ("only_tt.csv", "document.md", r"only_tt\.csv: gain has no value at slow_cold, fast_hot"),
        ("missing_sample.csv", "document.md", r"missing_sample\.csv: current_mismatch lacks tt sample 3"),
        ("other_corner.csv", "document.md", r"other_corner\.csv:27: gain has a value at slow_hot, which no \[\[corner\]\] entry"),
        ("trim_elsewhere.csv", "document.md", r"trim_elsewhere\.csv:27: trim has a value at slow_cold, where tests/cases/datasheet/config\.toml does not run it"),
        ("unmeasured_values.csv", "document.md", r"unmeasured_values\.csv:27: linearity has values, but tests/cases/datasheet/report\.json has it not measured"),
        ("wrong_unit.csv", "document.md", r"wrong_unit\.csv:8: current is in 'uA'"),
        ("repeated.csv", "document.md", r"repeated\.csv:3: a second value of gain at tt"),
        ("values.csv", "no_heading.md", r"block\.md: no line '## Rows'"),
    ],
)
def test_failure_leaves_the_document_untouched(tmp_path, values, document, message):
    refused_document(tmp_path, message, values=CASES / values, document=document)


def drop_spec(report):
    del report["checks"]["spec"]


def drop_items(report):
    del report["checks"]["spec"]["items"]


def test_a_row_with_a_run_that_gave_no_value(tmp_path):
    def change(report):
        item(report, "gain").update(status="error", text="1 of 4 runs gave no value: at fast_hot, ngspice stopped")
        report["figures"].pop("spec.gain")

    # signoff leaves no values of such a row
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True) if not line.startswith("gain,")))
    seen = statuses(values, changed(tmp_path, change))
    assert seen["gain"] == "error, a run gave no value"
    assert seen["current"] == "met"


def drop_item(name):
    return lambda report: report["checks"]["spec"]["items"].remove(item(report, name))


def set_item(name, **changes):
    return lambda report: item(report, name).update(changes)


def set_note(position, note):
    return lambda report: report["checks"]["spec"]["notes"].__setitem__(position, note)


def set_figure(name, value):
    return lambda report: report["figures"].__setitem__(f"spec.{name}", value)


def drop_figure(name):
    return lambda report: report["figures"].pop(f"spec.{name}")


def add_item(entry):
    return lambda report: report["checks"]["spec"]["items"].append(entry)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda report: report.update(name="driver_crossings"), r"report\.json: name is 'driver_crossings', but tests/cases/datasheet/config\.toml is 'config'"),
        (drop_spec, r"report\.json: checks\.spec is missing"),
        (drop_items, r"report\.json: checks\.spec\.items is missing"),
        (drop_item("trim"), r"report\.json: checks\.spec: no item for row trim"),
        (drop_item("corners"), r"report\.json: checks\.spec\.items: no item named corners"),
        (set_note(1, "trim: the trim is set at tt only"), r"report\.json: checks\.spec: no note on stretch row phase"),
        (add_item({"name": "gian", "status": "pass", "text": "18.5 dB (at least 15) at tt; 1 values from 18.5 to 18.5"}), r"checks\.spec item gian: no such row"),
        (add_item({"name": "phase", "status": "fail", "text": "there is no [[bench]] named linearity yet"}), r"checks\.spec item phase: a binding item, but .* makes it a stretch row"),
        (set_item("gain", status="waived"), r"checks\.spec item gain: status is 'waived'"),
        (set_item("gain", status="error", text="1 of 4 runs gave no value: at tt, ngspice stopped"), r"figures: spec\.gain is .*, but checks\.spec item gain has a run that gave no value"),
        (set_item("gain", text="gain is met"), r"checks\.spec item gain: text 'gain is met' gives no worst figure and place"),
        (set_item("gain", text="15 dB (at least 14) at slow_cold; 3 values from 15 to 18.6"), r"checks\.spec item gain: judged 'at least 14', where .* gives 'at least 15'"),
        (set_item("gain", text="15 mB (at least 15) at slow_cold; 3 values from 15 to 18.6"), r"checks\.spec item gain: in 'mB', where .* gives 'dB'"),
        (drop_figure("gain"), r"figures: spec\.gain is None, not the finite worst figure"),
        (set_figure("gain", float("nan")), r"figures: spec\.gain is nan, not the finite worst figure"),
        (set_figure("linearity", 3.1), r"figures: spec\.linearity is 3\.1, but checks\.spec item linearity has the row not measured"),
        (set_note(1, "stretch row phase, waived: no bench"), r"checks\.spec\.notes\[1\]: 'stretch row phase, waived: no bench' is a stretch note of no known form"),
        (set_note(1, "stretch row gain, met: 15 dB (at least 15) at slow_cold; 3 values from 15 to 18.6"), r"checks\.spec\.notes\[1\]: gain is no stretch row"),
        (set_note(2, "trim: read at tt and slow_cold"), r"checks\.spec\.notes\[2\]: 'trim: read at tt and slow_cold' is a note on row trim of no known form"),
        (set_item("corners", text="tt, slow_cold"), r"checks\.spec item corners: 'tt, slow_cold' is not the 3 corners"),
        (set_item("corners", text="tt, slow_hot and 1 more"), r"checks\.spec item corners: 'tt, slow_hot and 1 more' is not the 3 corners"),
        (set_item("gain", text="15 dB (at least 15) at slow_cold; 4 values from 15 to 18.6"), r"values\.csv: gain has 3 values, where .*report\.json counts 4"),
        (set_figure("gain", 14.9), r"values\.csv: gain at slow_cold is 15\.0, where .*report\.json gives the worst figure 14\.9"),
        (set_item("gain", text="15 dB (at least 15) at tt; 3 values from 15 to 18.6"), r"values\.csv: gain at tt is 18\.5, where .*report\.json gives the worst figure 15\.0"),
    ],
)
def test_a_report_that_cannot_be_read_is_refused(tmp_path, change, message):
    refused_document(tmp_path, message, report=changed(tmp_path, change))


@pytest.mark.parametrize(
    "report, message",
    [
        ("absent.json", r"tests/cases/datasheet/absent\.json: cannot read the report"),
        ("truncated.json", r"truncated\.json:\d+: not JSON"),
    ],
)
def test_a_missing_or_garbled_report_is_refused(tmp_path, report, message):
    refused_document(tmp_path, message, report=CASES / report)


@pytest.mark.parametrize(
    "config, message",
    [
        ("misspelled_limit.toml", r"misspelled_limit\.toml: spec gain_floor: 'mni' is no key of a \[\[spec\]\] row"),
        ("nan_limit.toml", r"nan_limit\.toml: spec gain_floor: min is nan, not a finite number"),
    ],
)
def test_a_limit_that_cannot_be_read_is_refused(tmp_path, config, message):
    refused_document(tmp_path, message, config=CASES / config)


@pytest.mark.parametrize(
    "option, name, shown, byte",
    [
        ("--config", "latin1.toml", "latin1.toml, line 8", "0xb0"),
        ("--config", "include_latin1.toml", "latin1.toml, line 8", "0xb0"),
        ("--values", "latin1.csv", "latin1.csv, line 4", "0xb5"),
        ("--report", "latin1.json", "latin1.json, line 58", "0xb0"),
        ("--document", "latin1.md", "block.md, line 3", "0xb0"),
    ],
)
def test_a_file_that_is_not_utf8_is_refused(tmp_path, option, name, shown, byte):
    original = CASES / (name if option == "--document" else "document.md")
    target = tmp_path / "block.md"
    shutil.copy(original, target)
    given = {"--config": CONFIG, "--report": REPORT, "--values": VALUES, option: CASES / name, "--document": target}
    command = [sys.executable, "-m", "gigdrive.datasheet", "--run", "commit 0000000"]
    for key, value in given.items():
        command += [key, str(value)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert_refused(result, rf"{re.escape(shown)}: byte {byte} is not UTF-8 text", target, original)


@pytest.mark.parametrize(
    "config, message",
    [
        ("include_number.toml", r"include_number\.toml: include is 5, not a path or a list of paths"),
        ("include_list_number.toml", r"include_list_number\.toml: include entry 1 is 5, not a path"),
    ],
)
def test_an_include_that_is_not_a_path_is_refused(tmp_path, config, message):
    refused_document(tmp_path, message, config=CASES / config)


def test_document_needs_the_run(tmp_path):
    target = tmp_path / "block.md"
    shutil.copy(CASES / "document.md", target)
    result = run("--values", VALUES, "--document", target)
    assert result.returncode == 1
    assert "--run" in result.stderr
    assert target.read_bytes() == (CASES / "document.md").read_bytes()


def spec_names(*files):
    names = []
    for name in files:
        names += [entry["name"] for entry in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])]
    return names


# The fixtures are the report and values of the sign-off runs of commits 5529089 (driver) and b68d785 (crossings).
def test_every_spec_row_of_the_driver_appears():
    rows = rows_of(FIXTURES / "driver" / "values.csv", FIXTURES / "driver" / "report.json", datasheet.CONFIG)
    assert list(rows) == spec_names("driver.spec.toml", "driver.limits.toml", "driver.toml")
    assert rows["gain"]["Status"] == "met"
    assert [rows["gain"][column] for column in ("slow_hot", "Worst", "Where")] == ["16.09", "16.09", "slow_hot"]
    assert rows["op1db"]["Status"].startswith("error, a run gave no value, pending: +9.69 dBm at tt")
    assert rows["am_pm"]["Status"] == "not measured (stretch)"
    assert rows["input_return_loss"]["Status"] == "met (stretch)"
    assert [rows["gain_mismatch_slow_hot"][corner] for corner in ("tt", "slow_hot")] == ["", "least 15.56, greatest 16.57, 30 samples"]


def test_every_spec_row_of_the_crossings_appears():
    config = ROOT / "signoff" / "driver_crossings.toml"
    header, rows = parsed(datasheet.datasheet(FIXTURES / "driver_crossings" / "values.csv", config, FIXTURES / "driver_crossings" / "report.json"))
    assert list(rows) == spec_names("driver.spec.toml", "driver_crossings.limits.toml", "driver_crossings.toml")
    assert header[3:15] == [
        "tt", "fast_hot_low", "slow_cold_high", "hbt_slow_passive_fast", "hbt_fast_passive_slow", "hbt_fast_res_slow_cold",
        "fast_cold", "slow_hot", "mos_sf_cold", "mos_sf_hot", "mos_fs_cold", "mos_fs_hot",
    ]
    assert [rows["output_return_loss"][column] for column in ("fast_cold", "Worst", "Where", "Status")] == ["-8.956", "-8.027", "slow_cold_high", "missed (stretch)"]
    assert rows["stability_k_mismatch_crossing"]["hbt_fast_res_slow_cold"] == "least 1.025, greatest 1.039, 30 samples"


def test_the_driver_report_is_refused_for_the_crossings():
    config = ROOT / "signoff" / "driver_crossings.toml"
    with pytest.raises(datasheet.DatasheetError, match=r"name is 'driver', but signoff/driver_crossings\.toml is 'driver_crossings'"):
        datasheet.datasheet(FIXTURES / "driver" / "values.csv", config, FIXTURES / "driver" / "report.json")


def test_other_heading_is_replaced(tmp_path):
    document = tmp_path / "block.md"
    shutil.copy(CASES / "document.md", document)
    result = run("--values", VALUES, "--document", document, "--run", "commit 0000000", "--heading", "## Pins")
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert "The text here is replaced." in text
    assert "| VCC | supply |" not in text
    assert text.split("## Pins\n\n", 1)[1].startswith("The table below was generated by")


def test_missing_other_heading_fails(tmp_path):
    document = tmp_path / "block.md"
    shutil.copy(CASES / "document.md", document)
    result = run("--values", VALUES, "--document", document, "--run", "commit 0000000", "--heading", "## Crossings")
    assert result.returncode == 1
    assert "no line '## Crossings'" in result.stderr
    assert document.read_text() == (CASES / "document.md").read_text()
