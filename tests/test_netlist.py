import os
import subprocess
import sys
from pathlib import Path

import pytest

from gigdrive import netlist, sizes, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"
READER_CASES = ROOT / "tests" / "cases" / "netlist"
COMMITTED = ROOT / "cells" / "driver.spice"


def both_texts(path=sizes.SIZES_FILE):
    # fail rather than compare plain with plain when Hdl21 is absent
    import hdl21  # noqa: F401
    import ihp_hdl21  # noqa: F401

    subckts = netlist.cells(sizes.load(path))
    return netlist.hdl21_text(subckts, path), netlist.plain_text(subckts, path)


def run(*arguments):
    command = [sys.executable, "-m", "gigdrive.netlist", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def instances(parsed, subckt, prefix):
    return sorted(row for row in parsed.rows if row[0] == subckt and row[1].startswith(prefix))


def test_parse_joins_continuations_and_scales():
    text = (
        "* comment\n"
        ".SUBCKT top\n+ A B\n"
        "xr1\n+ A B B\n+ rppd\n+ w='2u' l=0.5U\n"
        "xq1 A B B B npn13G2 Nx=10\n"
        "xs A B top_inner\n"
        ".ENDS\n"
    )
    parsed = netlist.parse(text)
    assert parsed.ports == {"top": ("A", "B")}
    assert parsed.rows == {
        ("top", "xr1", "rppd", ("A", "B", "B"), (("l", 5e-7), ("w", 2e-6))),
        ("top", "xq1", "npn13G2", ("A", "B", "B", "B"), (("Nx", 10.0),)),
        ("top", "xs", "top_inner", ("A", "B"), ()),
    }


@pytest.mark.parametrize(
    "text",
    [
        ".subckt top A B\nr1 A B 1k\n.ends top\n",
        ".subckt top A B\nxr1 A B B rppd w=4um l=1u\n.ends top\n",
        ".subckt top A B\nxr1 A B w=4u rppd\n.ends top\n",
        ".subckt top A B\nxr1 A B B rppd w=4u\n",
        ".subckt top A B\n.ends other\n",
        "xr1 A B B rppd w=4u\n",
        "+ A B\n",
    ],
    ids=["element", "unit_after_scale", "parameter_before_model", "unclosed", "wrong_ends", "outside", "orphan_continuation"],
)
def test_parse_refuses_what_it_cannot_read(text):
    with pytest.raises(netlist.NetlistError):
        netlist.parse(text)


@pytest.mark.parametrize("case", [sizes.SIZES_FILE, CASES / "three_q1.toml", CASES / "one_segment.toml"], ids=["design", "three_q1", "one_segment"])
def test_writers_give_the_same_devices(case):
    hdl21_text, plain_text = both_texts(case)
    assert hdl21_text != plain_text
    assert netlist.parse(hdl21_text) == netlist.parse(plain_text)


def test_committed_netlist_is_current(tmp_path):
    output = tmp_path / "driver.spice"
    result = run("--output", output)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert output.read_text() == COMMITTED.read_text()


def test_committed_netlist_holds_the_design_sizes():
    parsed = netlist.parse(COMMITTED.read_text())
    assert parsed.ports == {
        "driver_reference": ("VCC", "VSS", "ENI", "ENB", "IREF"),
        "driver": ("VCC", "VSS", "RFIN", "RFOUT", "EN"),
    }
    assert len(parsed.rows) == 68
    assert {
        ("driver", "xq1_20", "npn13G2", ("RFOUT", "QB", "VSS", "VSS"), (("Nx", 2.0),)),
        ("driver", "xq_ref_3", "npn13G2", ("REF", "QREF", "VSS", "VSS"), (("Nx", 1.0),)),
        ("driver_reference", "xq_ptat_4", "npn13G2", ("PG", "VBE", "EMB", "VSS"), (("Nx", 8.0),)),
        ("driver", "xc_feedback_2", "cap_cmim", ("FB", "BASE"), (("l", 50e-6), ("w", 100e-6))),
        ("driver", "xr_input_shunt", "rppd", ("RFIN", "VSS", "VSS"), (("l", 19e-6), ("w", 0.5e-6))),
        ("driver", "xreference", "driver_reference", ("VCC", "VSS", "ENI", "ENB", "REF"), ()),
        ("driver_reference", "xr_ptat_2", "rsil", ("EMB_1", "VSS", "VSS"), (("l", 36e-6), ("w", 0.5e-6))),
        ("driver_reference", "xm_mirror", "sg13_lv_pmos", ("IREF", "PG", "VCC", "VCC"), (("l", 1e-6), ("ng", 30.0), ("w", 150e-6))),
        ("driver_reference", "xm_pullup", "sg13_lv_pmos", ("START", "ENB", "VCC", "VCC"), (("l", 8e-6), ("ng", 1.0), ("w", 0.3e-6))),
        ("driver_reference", "xm_reference_off", "sg13_lv_pmos", ("PG", "ENI", "VCC", "VCC"), (("l", 0.13e-6), ("ng", 1.0), ("w", 1e-6))),
        ("driver", "xm_input_stack_1", "sg13_lv_nmos", ("EN_INPUT", "EN", "EN_STACK_1", "VSS"), (("l", 0.13e-6), ("ng", 1.0), ("w", 0.15e-6))),
        ("driver", "xm_input_stack_8", "sg13_lv_nmos", ("EN_STACK_7", "EN", "VSS", "VSS"), (("l", 0.13e-6), ("ng", 1.0), ("w", 0.15e-6))),
        ("driver", "xm_inverter_p", "sg13_lv_pmos", ("ENB", "ENI", "VCC", "VCC"), (("l", 0.13e-6), ("ng", 1.0), ("w", 1e-6))),
    } <= parsed.rows


def test_input_stack_of_one_returns_to_vss(tmp_path):
    text = (sizes.SIZES_FILE.read_text()).replace("[m_input_stack]\ndevices = 8", "[m_input_stack]\ndevices = 1")
    path = tmp_path / "driver.toml"
    path.write_text(text)
    parsed = netlist.parse(netlist.plain_text(netlist.cells(sizes.load(path)), path))
    stack = instances(parsed, "driver", "xm_input_stack_")
    assert [row[3] for row in stack] == [("EN_INPUT", "EN", "VSS", "VSS")]


@pytest.mark.parametrize("writer", [0, 1], ids=["hdl21", "plain"])
def test_first_line_and_no_multiplier(writer):
    text = both_texts()[writer]
    assert text.splitlines()[0] == "* generated by gigdrive.netlist from design/driver.toml, not to be edited by hand"
    tokens = text.lower().split()
    assert not [token for token in tokens if token.startswith("m=")]
    assert all(row[1].startswith("x") for row in netlist.parse(text).rows)


@pytest.mark.parametrize("writer", [0, 1], ids=["hdl21", "plain"])
def test_three_q1_instances(writer):
    parsed = netlist.parse(both_texts(CASES / "three_q1.toml")[writer])
    q1 = instances(parsed, "driver", "xq1_")
    assert [row[1] for row in q1] == ["xq1_1", "xq1_2", "xq1_3"]
    assert {(row[2], row[3], row[4]) for row in q1} == {("npn13G2", ("RFOUT", "QB", "VSS", "VSS"), (("Nx", 10.0),))}


def test_one_ptat_segment_returns_to_vss():
    parsed = netlist.parse(both_texts(CASES / "one_segment.toml")[1])
    assert [row[3] for row in instances(parsed, "driver_reference", "xr_ptat_")] == [("EMB", "VSS", "VSS")]


@pytest.mark.parametrize("plain", [False, True], ids=["hdl21", "plain"])
@pytest.mark.parametrize(
    "case, named",
    [
        ("absent.toml", "cannot read the sizes file"),
        ("garbled.toml", "not TOML"),
        ("missing_field.toml", "[r_feedback] l is missing"),
        ("wrong_type.toml", "[c_in] w must be a positive length"),
    ],
)
def test_bad_sizes_write_nothing(tmp_path, case, named, plain):
    output = tmp_path / "driver.spice"
    output.write_text("untouched\n")
    source = CASES / case
    result = run("--sizes", source, "--output", output, *(["--plain"] if plain else []))
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert str(source) in result.stderr
    assert named in result.stderr
    assert output.read_text() == "untouched\n"
    assert os.listdir(tmp_path) == ["driver.spice"]


def test_failed_rename_leaves_output_and_no_temporary(tmp_path, monkeypatch):
    output = tmp_path / "driver.spice"
    output.write_text("untouched\n")

    def refuse(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(netlist.os, "replace", refuse)
    assert netlist.main(["--plain", "--output", str(output)]) == 1
    assert output.read_text() == "untouched\n"
    assert os.listdir(tmp_path) == ["driver.spice"]


def test_plain_writer_used_without_hdl21(monkeypatch, capsys):
    monkeypatch.setattr(netlist, "hdl21_missing", lambda: "ModuleNotFoundError: No module named 'hdl21'")
    text = netlist.render(sizes.SIZES_FILE)
    assert text == both_texts()[1]
    assert "the plain SPICE writer is used" in capsys.readouterr().err


def test_hdl21_multiplier_other_than_one_refused():
    assert netlist.drop_defaults("+ Nx='10' Ny='1' m='1'") == "+ Nx=10"
    with pytest.raises(netlist.NetlistError):
        netlist.drop_defaults("+ w='1u' l='1u' m='2'")


def read_case(name):
    path = READER_CASES / name
    return spice.netlist(spice.read_text(path), path)


def test_reader_joins_continuations_past_comments():
    cell = read_case("continued.spice").subcircuits["pair"]
    assert (cell.name, cell.ports, cell.line) == ("pair", ("VCC", "VSS", "OUT"), 2)
    load, output = cell.instances
    assert (load.name, load.nets, load.model, load.params, load.line) == (
        "xm_load", ("OUT", "BIAS", "VCC", "VCC"), "sg13_lv_pmos", (("w", "2u"), ("l", "1u")), 6,
    )
    assert (output.name, output.model, output.params, output.line) == ("xq_out", "npn13G2", (("Nx", "5"),), 11)
    assert cell.others == []


@pytest.mark.parametrize(
    "name, line, words",
    [
        ("nested.spice", 3, ".subckt inside outer, opened on line 1"),
        ("ends_alone.spice", 5, ".ends does not close an open .subckt"),
        ("ends_other.spice", 3, ".ends does not close an open .subckt"),
        ("unclosed.spice", 2, ".subckt cell is never closed"),
        ("repeated.spice", 3, ".subckt without a new name"),
    ],
)
def test_reader_refuses_broken_nesting(name, line, words):
    with pytest.raises(spice.SpiceError) as error:
        read_case(name)
    assert str(error.value) == f"{READER_CASES / name}, line {line}: {words}"


def test_reader_refuses_a_file_that_is_not_utf8():
    path = READER_CASES / "latin1.spice"
    with pytest.raises(spice.SpiceError) as error:
        spice.read_text(path)
    assert str(error.value) == f"{path}, line 2: byte 0xe9 is not UTF-8 text"


def test_reader_names_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match=f"{tmp_path / 'absent.spice'}: cannot read the netlist"):
        spice.read_text(tmp_path / "absent.spice")
