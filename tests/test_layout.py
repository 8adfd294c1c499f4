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
        ("xm_inverter_n\n+ ENB ENI VSS VSS", "xm_inverter_n\n+ ENB ENI ENS VSS"),
        ("xm_base_off\n+ BASE ENB VSS VSS", "xm_base_off\n+ ENS EN_OFF VSS VSS"),
    ])
    gds = tmp_path / "driver.gds"
    result = draw(SIZES, gds, netlist)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("xm_inverter_p\n+ ENB ENI VCC VCC", "xm_inverter_p\n+ ENB ENI ENS VCC", "m_inverter_p has source ENS"),
        ("xm_inverter_n\n+ ENB ENI VSS VSS", "xm_inverter_n\n+ ENB ENI VCC VSS", "m_inverter_n has source VCC"),
        ("xm_inverter_n\n+ ENB ENI VSS VSS", "xm_inverter_n\n+ ENB ENI ENS VCC", "m_inverter_n has body VCC"),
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


PLACES = """
import pya
layout = pya.Layout()
layout.read(gds)
for instance in layout.top_cell().each_inst():
    box = instance.cell.dbbox()
    print(instance.cell.basic_name(), instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y, box.width())
"""


def abutting_runs(tmp_path, netlist):
    # lengths of the runs of nMOS whose cells overlap their neighbour's in one row
    gds = tmp_path / "driver.gds"
    result = draw(SIZES, gds, netlist)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "places.py"
    script.write_text(PLACES)
    listing = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-r", str(script)],
                             capture_output=True, text=True, check=True)
    places = sorted((float(y), float(x), float(width)) for name, x, y, width in
                    (line.split() for line in listing.stdout.splitlines()) if name == "nmos")
    runs, previous = [], None
    for y, x, width in places:
        if previous and previous[0] == y and x - previous[1] < previous[2]:
            runs[-1] += 1
        else:
            runs.append(1)
        previous = (y, x, width)
    return sorted(run for run in runs if run > 1)


def test_input_stack_abuts(tmp_path):
    assert abutting_runs(tmp_path, NETLIST) == [8]


def test_stack_net_used_elsewhere_splits_the_stack(tmp_path):
    # EN_STACK_4 on a second gate needs a track, so the stack is drawn as two of four
    netlist = rewired(tmp_path, [("xm_enable_n\n+ ENI EN_INPUT VSS VSS", "xm_enable_n\n+ ENI EN_STACK_4 VSS VSS")])
    assert abutting_runs(tmp_path, netlist) == [4, 4]
