import pytest

from gigdrive import files
from gigdrive.files import FileError


def test_text_is_read_as_utf8(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_bytes("first\nsecond µm\n".encode("utf-8"))
    assert files.read_text(path) == "first\nsecond µm\n"


def test_a_byte_that_is_not_utf8_names_its_line(tmp_path):
    path = tmp_path / "latin1.txt"
    path.write_bytes(b"first\nsecond\n3 \xb5m\n")
    with pytest.raises(FileError) as caught:
        files.read_text(path)
    assert str(caught.value) == f"{path}, line 3: byte 0xb5 is not UTF-8 text"


def test_a_missing_file_names_what_was_read(tmp_path):
    with pytest.raises(FileError) as caught:
        files.read_text(tmp_path / "absent.toml", "the sizes file")
    assert str(caught.value) == f"{tmp_path / 'absent.toml'}: cannot read the sizes file (No such file or directory)"


def test_includes_come_first_and_once(tmp_path):
    (tmp_path / "limits.toml").write_text('include = "common.toml"\nname = "limits"\n')
    (tmp_path / "common.toml").write_text('name = "common"\n')
    (tmp_path / "top.toml").write_text('include = ["limits.toml", "common.toml"]\nname = "top"\n')
    tables = files.read_configs([tmp_path / "top.toml"], tmp_path)
    assert [data["name"] for _, data in tables] == ["common", "limits", "top"]


@pytest.mark.parametrize(
    "include, message",
    [
        ("5", "include is 5, not a path or a list of paths"),
        ('["common.toml", 5]', "include entry 2 is 5, not a path"),
    ],
)
def test_an_include_that_is_not_a_path_fails(tmp_path, include, message):
    (tmp_path / "common.toml").write_text("")
    (tmp_path / "top.toml").write_text(f"include = {include}\n")
    with pytest.raises(FileError) as caught:
        files.read_configs([tmp_path / "top.toml"], tmp_path)
    assert str(caught.value) == f"{tmp_path / 'top.toml'}: {message}"


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "top.toml").write_text("include = \n")
    with pytest.raises(FileError, match=r"top\.toml: "):
        files.read_configs([tmp_path / "top.toml"], tmp_path)


def test_kit_text_is_read_as_latin1(tmp_path):
    path = tmp_path / "card.lib"
    path.write_bytes(b"* Temp: -40\xb0C\n.subckt npn13G2 c b e\nq1 c b e model\n.ends\n")
    text = files.read_kit_text(path, "the model card")
    assert "-40°C" in text
    assert files.subcircuit_text(text, "npn13G2").split() == ["c", "b", "e", "q1", "c", "b", "e", "model"]
    assert files.subcircuit_text(text, "npn13G2l") is None


def test_a_missing_kit_file_names_what_was_read(tmp_path):
    with pytest.raises(FileError) as caught:
        files.read_kit_text(tmp_path / "absent.lib", "the model card")
    assert str(caught.value) == f"{tmp_path / 'absent.lib'}: cannot read the model card (No such file or directory)"


def test_paths_inside_the_project_are_shown_from_its_root(tmp_path):
    assert files.shown(files.ROOT / "design" / "driver.toml") == "design/driver.toml"
    assert files.shown(tmp_path / "x.toml") == str(tmp_path / "x.toml")
