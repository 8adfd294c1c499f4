import json
import tomllib
from pathlib import Path

import pytest

from gigdrive import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizes"


def refused(path):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: ")
    return message


def test_design_sizes_load():
    loaded = sizes.load()
    assert loaded["q1"] == {"instances": 20, "nx": 2}
    assert loaded["q_ref"] == {"instances": 3, "nx": 1}
    assert loaded["r_ptat"] == {"segments": 2, "w": 0.5, "l": 36.0}
    assert loaded["m_mirror"] == {"w": 150.0, "l": 1.0, "ng": 30}
    assert isinstance(loaded["r_series"]["w"], float)
    assert set(loaded) == set(sizes.FIELDS)


def test_missing_file(tmp_path):
    assert "cannot read the sizes file" in refused(tmp_path / "absent.toml")


def test_bad_toml():
    message = refused(CASES / "garbled.toml")
    assert "not TOML" in message
    assert "line 8" in message


def test_missing_section():
    assert "[q_ref] is missing" in refused(CASES / "missing_section.toml")


def test_missing_field():
    assert "[r_feedback] l is missing" in refused(CASES / "missing_field.toml")


def test_wrong_type():
    assert "[c_in] w must be a positive length" in refused(CASES / "wrong_type.toml")


def test_nx_just_past_largest():
    assert "[q_ptat] nx is 11, above 10" in refused(CASES / "nx_11.toml")


def test_nx_at_largest():
    assert sizes.load(CASES / "nx_10.toml")["q_ptat"]["nx"] == 10


@pytest.mark.parametrize(
    "case, field",
    [("zero_length.toml", "[r_series] l"), ("negative_length.toml", "[m_pullup] l")],
)
def test_length_not_positive(case, field):
    assert f"{field} must be a positive length" in refused(CASES / case)


def test_extra_field():
    assert "[c_ref] m is not a sizes field" in refused(CASES / "extra_field.toml")


def test_extra_section():
    assert "[l_choke] is not a device of the driver" in refused(CASES / "extra_section.toml")


def test_zero_count():
    assert "[q1] instances must be a whole number of at least 1" in refused(CASES / "zero_instances.toml")


def test_fractional_count():
    assert "[m_mirror] ng must be a whole number" in refused(CASES / "fractional_fingers.toml")


def test_not_utf8():
    path = CASES / "latin1.toml"
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(path)
    assert str(caught.value) == f"{path}, line 1: byte 0xb5 is not UTF-8 text"


@pytest.mark.parametrize(
    "case, words",
    [
        ("tiny_resistor.toml", "[r_series] w is 1e-09, below 0.5, the kit's least for rppd"),
        ("huge_gate.toml", "[m_base_off] w is 1e+12, above 10, the kit's greatest for nmos"),
    ],
)
def test_outside_the_kit_ranges(case, words):
    assert words in refused(CASES / case)


def design_with(device, changes):
    table = tomllib.loads(sizes.SIZES_FILE.read_text())
    table[device].update(changes)
    return table


def checked(device, changes):
    return sizes.check(design_with(device, changes), sizes.SIZES_FILE, sizes.kit_ranges(sizes.kit_file()))


@pytest.mark.parametrize(
    "device, changes, words",
    [
        ("r_series", {"w": 0.495}, "[r_series] w is 0.495, below 0.5, the kit's least for rppd"),
        ("r_series", {"l": 1000.5}, "[r_series] l is 1000.5, above 1000, the kit's greatest for rppd"),
        ("r_ptat", {"w": 0.495}, "[r_ptat] w is 0.495, below 0.5, the kit's least for rsil"),
        ("r_ptat", {"l": 1000.5}, "[r_ptat] l is 1000.5, above 1000, the kit's greatest for rsil"),
        ("c_ref", {"w": 1.135}, "[c_ref] w is 1.135, below 1.14, the kit's least for cmim"),
        ("c_ref", {"w": 1.14, "l": 1000.5}, "[c_ref] l is 1000.5, above 1000, the kit's greatest for cmim"),
        ("c_in", {"w": 73.0, "l": 73.0}, "[c_in] w 73 and l 73 make 8.007 pF, above 8 pF, the kit's greatest for cmim"),
        ("m_base_off", {"w": 0.145}, "[m_base_off] w is 0.145, below 0.15, the kit's least for nmos"),
        ("m_base_off", {"w": 10.005}, "[m_base_off] w is 10.005, above 10, the kit's greatest for nmos"),
        ("m_base_off", {"l": 0.125}, "[m_base_off] l is 0.125, below 0.13, the kit's least for nmos"),
        ("m_pullup", {"l": 10.005}, "[m_pullup] l is 10.005, above 10, the kit's greatest for pmos"),
        ("m_mirror", {"ng": 101}, "[m_mirror] ng is 101, above 100, the kit's greatest for pmos"),
        ("m_mirror", {"w": 300.3}, "[m_mirror] w is 300.3 in 30 fingers, 10.01 each, above 10"),
        ("m_mirror", {"w": 4.35}, "[m_mirror] w is 4.35 in 30 fingers, 0.145 each, below 0.15"),
        ("m_input_stack", {"w": 0.145}, "[m_input_stack] w is 0.145, below 0.15, the kit's least for nmos"),
    ],
)
def test_just_past_a_kit_limit(device, changes, words):
    with pytest.raises(sizes.SizesError) as caught:
        checked(device, changes)
    message = str(caught.value)
    assert message.startswith(f"{sizes.SIZES_FILE}: [{device}] ")
    assert words in message
    assert "\n" not in message


@pytest.mark.parametrize(
    "device, changes",
    [
        ("r_series", {"w": 0.5, "l": 1000.0}),
        ("r_ptat", {"w": 0.5, "l": 1000.0}),
        ("c_ref", {"w": 1.14, "l": 1000.0}),
        ("c_in", {"w": 72.9, "l": 72.9}),
        ("m_base_off", {"w": 0.15, "l": 0.13}),
        ("m_pullup", {"w": 10.0, "l": 10.0}),
        ("m_mirror", {"w": 1000.0, "ng": 100}),
        ("m_mirror", {"w": 4.5, "ng": 30}),
        ("m_input_stack", {"w": 10.0, "l": 10.0}),
    ],
)
def test_at_a_kit_limit(device, changes):
    assert checked(device, changes)[device] == {**sizes.load()[device], **changes}


def kit_with(tmp_path, changes):
    source = sizes.kit_file()
    table = json.loads(source.read_text())
    for key, number in changes.items():
        if number is None:
            del table["techParams"][key]
        else:
            table["techParams"][key] = number
    path = tmp_path / "sg13g2_tech.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"rppd_minW": None}, "rppd_minW is None, not a number"),
        ({"nmos_maxW": "ten"}, "nmos_maxW is 'ten', not a number"),
    ],
)
def test_kit_without_a_range(tmp_path, changes, words):
    kit = kit_with(tmp_path, changes)
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(kit=kit)
    assert str(caught.value).startswith(f"{kit}: {words}")


def test_garbled_kit(tmp_path):
    kit = tmp_path / "sg13g2_tech.json"
    kit.write_text("{ techParams")
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load(kit=kit)
    assert str(caught.value).startswith(f"{kit}: cannot read the kit's technology file")


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizes.SizesError) as caught:
        sizes.load()
    assert str(caught.value).startswith(f"{tmp_path / 'nokit' / sizes.KIT_RULES}: cannot read the kit's technology file")


def test_no_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sizes.SizesError, match="PDK_ROOT is not set"):
        sizes.load()
