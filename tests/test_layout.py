import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
SCRIPT = ROOT / "layout" / "driver.py"


def draw(sizes, gds):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", "-r", str(SCRIPT)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize(
    "case, words",
    [
        ("absent.toml", "cannot read the sizes file"),
        ("garbled.toml", "not TOML"),
        ("missing_field.toml", "is missing"),
        ("wrong_type.toml", "must be"),
    ],
)
def test_bad_sizes_stop_the_layout(tmp_path, case, words):
    result = draw(CASES / case, tmp_path / "driver.gds")
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"{CASES / case}: ")
    assert words in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_layout_is_repeatable(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for gds in (first, second):
        result = draw(ROOT / "design" / "driver.toml", gds)
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()


def test_too_narrow_a_floorplan_writes_nothing(tmp_path):
    # three Q1 instances narrow the die until the bias cell reaches the linearizer's room
    result = draw(CASES / "three_q1.toml", tmp_path / "driver.gds")
    assert result.returncode != 0
    assert "linearizer's room" in result.stderr
    assert list(tmp_path.iterdir()) == []
