import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
SCRIPT = ROOT / "layout" / "driver.py"
NETLIST = ROOT / "cells" / "driver.spice"
SIZES = ROOT / "design" / "driver.toml"


def draw(sizes, gds, netlist=NETLIST):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    command = ["klayout", "-zz", "-rd", f"sizes={sizes}", "-rd", f"gds={gds}", "-rd", f"netlist={netlist}", "-r", str(SCRIPT)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


def rewired(tmp_path, changes):
    # a copy of the netlist with some devices on other nets, kept out of cells/
    text = NETLIST.read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "driver.spice"
    path.write_text(text)
    return path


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
        result = draw(SIZES, gds)
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()


def test_too_narrow_a_floorplan_writes_nothing(tmp_path):
    # three Q1 instances narrow the die until the bias cell reaches the linearizer's room
    result = draw(CASES / "three_q1.toml", tmp_path / "driver.gds")
    assert result.returncode != 0
    assert "linearizer's room" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_stacked_nmos_source_gets_a_track(tmp_path):
    # the inverter's nMOS stands on m_base_off, whose gate is on a net of its own
    netlist = rewired(tmp_path, [
        ("xm_inverter_n\n+ ENB EN VSS VSS", "xm_inverter_n\n+ ENB EN ENI VSS"),
        ("xm_base_off\n+ BASE ENB VSS VSS", "xm_base_off\n+ ENI EN_IN VSS VSS"),
    ])
    gds = tmp_path / "driver.gds"
    result = draw(SIZES, gds, netlist)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("xm_inverter_p\n+ ENB EN VCC VCC", "xm_inverter_p\n+ ENB EN ENS VCC", "m_inverter_p has source ENS"),
        ("xm_inverter_n\n+ ENB EN VSS VSS", "xm_inverter_n\n+ ENB EN VCC VSS", "m_inverter_n has source VCC"),
        ("xm_inverter_n\n+ ENB EN VSS VSS", "xm_inverter_n\n+ ENB EN ENS VCC", "m_inverter_n has body VCC"),
    ],
)
def test_source_without_a_route_writes_nothing(tmp_path, old, new, words):
    netlist = rewired(tmp_path, [(old, new)])
    result = draw(SIZES, tmp_path / "driver.gds", netlist)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"{netlist}: ")
    assert words in lines[0]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["driver.spice"]
