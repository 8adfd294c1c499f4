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
