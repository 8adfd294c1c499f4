import pytest

from gigdrive import specification
from gigdrive.specification import SpecificationError

ROOT = specification.ROOT
COMMITTED = specification.SPECIFICATION_FILE.read_text()


def written(tmp_path, text):
    path = tmp_path / "specification.toml"
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(SpecificationError) as caught:
        specification.load(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


def test_committed_specification_reads():
    loaded = specification.load()
    assert loaded.frequency == 1.9e9
    assert loaded.impedance == 50
    assert loaded.vce_max == 1.6
    assert loaded.output_power_dbm == 0
    assert loaded.gain_db == 15
    assert loaded.board == {"choke": pytest.approx(30e-9), "block": pytest.approx(100e-12), "return_max": pytest.approx(0.1e-9)}
    assert loaded.collector is None


@pytest.mark.parametrize("value, ohms", [("57.8", 57.8), ("1e-300", 1e-300), ("1.7976931348623157e308", 1.7976931348623157e308)])
def test_collector_resistance_inside_its_bounds_reads(tmp_path, value, ohms):
    path = written(tmp_path, COMMITTED.replace('match_corner = "tt"', f'match_corner = "tt"\ncollector_ohm = {value}', 1))
    assert specification.load(path).collector == ohms


@pytest.mark.parametrize(
    "value, shown",
    [("0", "0"), ("-0.0", "-0.0"), ("-1e-300", "-1e-300"), ("inf", "inf"), ("nan", "nan"), ('"60"', "'60'"), ("true", "True")],
)
def test_collector_resistance_past_its_bounds_fails(tmp_path, value, shown):
    path = written(tmp_path, COMMITTED.replace('match_corner = "tt"', f'match_corner = "tt"\ncollector_ohm = {value}', 1))
    assert refused(path) == f"{path}: board.collector_ohm: {shown} is not a positive number"


def test_a_kit_this_tool_does_not_model_fails(tmp_path):
    path = written(tmp_path, COMMITTED.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert refused(path) == f"{path}: kit: 'nokit' is not a kit this tool models (only ihp-sg13g2)"


def test_a_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = written(tmp_path, COMMITTED)
    assert refused(path) == f"{path}: kit: no ihp-sg13g2 under PDK_ROOT ({tmp_path})"


def test_no_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    path = written(tmp_path, COMMITTED)
    assert refused(path) == f"{path}: kit: PDK_ROOT is not set, so ihp-sg13g2 cannot be found"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("knee_v = 0.4", "knee_v = 0", "load_line.knee_v: 0 is not a positive number"),
        ("knee_v = 0.4", 'knee_v = "0.4"', "load_line.knee_v: '0.4' is not a positive number"),
        ("knee_v = 0.4", "knee_v = nan", "load_line.knee_v: nan is not a positive number"),
        ("choke_nh = 30\n", "", "board.choke_nh: missing"),
        ("choke_nh = 30", "choke_nh = 30\nchoke_uh = 0.1", "board.choke_uh: not a field of the specification"),
        ('match_corner = "tt"', "match_corner = 1", "board.match_corner: 1 is not a str"),
        ('sizes = "design/driver.toml"', 'sizes = "design/absent.toml"', "sizes: no file design/absent.toml"),
        ("configurations = [", "configurations = [1, ", "configurations: [1, "),
    ],
)
def test_a_bad_field_fails_naming_it(tmp_path, old, new, message):
    path = written(tmp_path, COMMITTED.replace(old, new, 1))
    assert refused(path).startswith(f"{path}: {message}")


def test_a_configuration_without_the_output_power_row_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "sparam.gain_db"\nmin = 15\n')
    path = written(tmp_path, COMMITTED.replace('["signoff/driver.toml", "signoff/driver_crossings.toml"]', f'["{config}"]'))
    assert refused(path) == f"{path}: configurations: no row op1db with a min"


def test_garbled_toml_and_a_missing_file_fail(tmp_path):
    path = written(tmp_path, COMMITTED + "\n[board\n")
    assert refused(path).startswith(f"{path}: not TOML")
    assert refused(tmp_path / "absent.toml") == f"{tmp_path / 'absent.toml'}: cannot read the specification (No such file or directory)"
