import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from gigdrive import sizes as sizes_file
from gigdrive import wires

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizes"
LAYOUT_CASES = ROOT / "tests" / "cases" / "layout"
SCRIPT = ROOT / "layout" / "driver.py"
NETLIST = ROOT / "cells" / "driver.spice"
SIZES = ROOT / "design" / "driver.toml"
ENVIRONMENT = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")


def started(command, environment=ENVIRONMENT, cwd=ROOT):
    # each KLayout start has a TMPDIR of its own, since KLayout starts side by side
    # delete each other's PCell temp files
    with tempfile.TemporaryDirectory() as temporary:
        return subprocess.run(command, capture_output=True, text=True, env=dict(environment, TMPDIR=temporary), cwd=cwd)


def klayout(script, *defines, cwd=ROOT):
    command = ["klayout", "-zz"]
    for define in defines:
        command += ["-rd", define]
    return started(command + ["-r", str(script)], cwd=cwd)


def draw(sizes, gds, script=SCRIPT):
    return klayout(script, f"sizes={sizes}", f"gds={gds}")


def one_line(result, start, words):
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(start)
    assert words in lines[0]


# the layout script loaded as a module, with some rows of its MOS tables replaced
ROWS = """
import importlib.util
from pathlib import Path
spec = importlib.util.spec_from_file_location("layout_driver", {script!r})
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)
layout.SIZES = Path({sizes!r})
layout.GDS = Path({gds!r})
nmos, pmos = {nmos!r}, {pmos!r}
layout.NMOS_ROW = [nmos.get(row[0], row) for row in layout.NMOS_ROW]
layout.PMOS_ROW = [pmos.get(row[0], row) for row in layout.PMOS_ROW]
load = layout.load


def changed(path):
    sizes = load(path)
    for device, fields in {changes!r}.items():
        sizes[device].update(fields)
    return sizes


layout.load = changed
layout.main()
"""


def draw_rows(tmp_path, nmos=(), pmos=(), changes=None):
    # changes of sizes go in after gigdrive.sizes has checked them
    gds = tmp_path / "driver.gds"
    script = tmp_path / "rows.py"
    nmos = {row[0]: row for row in nmos}
    pmos = {row[0]: row for row in pmos}
    script.write_text(ROWS.format(script=str(SCRIPT), sizes=str(SIZES), gds=str(gds), nmos=nmos, pmos=pmos,
                                  changes=changes or {}))
    return klayout(script), gds


@pytest.mark.parametrize(
    "case, place, words",
    [
        ("absent.toml", ": ", "cannot read the sizes file"),
        ("garbled.toml", ": ", "not TOML"),
        ("missing_field.toml", ": ", "is missing"),
        ("wrong_type.toml", ": ", "must be"),
        ("latin1.toml", ", line 1: ", "byte 0xb5 is not UTF-8 text"),
        ("tiny_resistor.toml", ": ", "[r_series] w is 1e-09, below 0.5"),
        ("huge_gate.toml", ": ", "[m_base_off] w is 1e+12, above 10"),
    ],
)
def test_bad_sizes_stop_the_layout(tmp_path, case, place, words):
    result = draw(CASES / case, tmp_path / "driver.gds")
    one_line(result, f"{CASES / case}{place}", words)
    assert list(tmp_path.iterdir()) == []


def test_wire_geometry_beside_the_layout(tmp_path):
    result = draw(SIZES, tmp_path / "driver.gds")
    assert result.returncode == 0, result.stderr
    geometry = wires.read_geometry(tmp_path / "driver_wires.toml")

    # Q1 in drawing order, fed between its two halves
    count = sizes_file.load(SIZES)["q1"]["instances"]
    assert [instance.name for instance in geometry.instances] == [f"xq1_{index}" for index in range(1, count + 1)]
    taps = [instance.tap for instance in geometry.instances]
    assert taps == sorted(taps)
    assert taps[(count + 1) // 2 - 1] < geometry.feed < taps[(count + 1) // 2]
    assert geometry.left < taps[0] and taps[-1] < geometry.right
    assert all(finger.metal3 > 0 and finger.vias > 0 for instance in geometry.instances for finger in instance.fingers)


def test_unwritable_layout(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = draw(SIZES, blocker / "driver.gds")
    one_line(result, f"{blocker / 'driver.gds'}: ", "cannot write the layout (File exists)")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


def test_layout_is_repeatable(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    for gds in (first, second):
        result = draw(SIZES, gds)
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()


def test_changed_netlist_leaves_the_layout(tmp_path):
    # a copy of the project whose cells/driver.spice splits the input stack and
    # swaps the inverter's nets, drawn against the layout of the project itself
    copy = tmp_path / "copy"
    for part in ("layout/driver.py", "gigdrive/__init__.py", "gigdrive/files.py", "gigdrive/sizes.py", "design/driver.toml", "cells/driver.spice"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, copy / part)
    netlist = copy / "cells" / "driver.spice"
    text = netlist.read_text()
    for old, new in [
        ("xm_enable_n\n+ ENI EN_INPUT VSS VSS", "xm_enable_n\n+ ENI EN_STACK_4 VSS VSS"),
        ("xm_inverter_n\n+ ENB ENI VSS VSS", "xm_inverter_n\n+ ENI ENB VSS VSS"),
    ]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    netlist.write_text(text)

    own, copied = tmp_path / "own.gds", tmp_path / "copied.gds"
    result = draw(SIZES, own)
    assert result.returncode == 0, result.stderr
    result = draw(copy / "design" / "driver.toml", copied, copy / "layout" / "driver.py")
    assert result.returncode == 0, result.stderr
    assert own.read_bytes() == copied.read_bytes()


def test_too_narrow_a_floorplan_writes_nothing(tmp_path):
    # three Q1 instances narrow the die until the bias cell reaches the linearizer's room
    result = draw(CASES / "three_q1.toml", tmp_path / "driver.gds")
    one_line(result, f"{CASES / 'three_q1.toml'}: ", "linearizer's room")
    assert list(tmp_path.iterdir()) == []


def test_two_nmos_fingers_write_nothing(tmp_path):
    case = LAYOUT_CASES / "nmos_two_fingers.toml"
    result = draw(case, tmp_path / "driver.gds")
    one_line(result, f"{case}: ", "[m_sense] ng is 2")
    assert list(tmp_path.iterdir()) == []


def test_stacked_nmos_source_gets_a_track(tmp_path):
    # the inverter's nMOS stands on m_base_off, whose gate is on a net of its own
    result, gds = draw_rows(tmp_path, nmos=[
        ("m_inverter_n", "ENI", "ENB", "ENS"),
        ("m_base_off", "EN_OFF", "ENS", "VSS"),
    ])
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize(
    "nmos, pmos, words",
    [
        ([("m_inverter_n", "ENI", "ENB", "VCC")], [], "m_inverter_n has source VCC"),
        ([("m_inverter_n", "ENI", "ENB", "BASE")], [], "m_inverter_n has source BASE"),
        ([("m_clear", "VSS", "START", "VSS")], [], "m_clear has gate VSS"),
        ([], [("m_pullup", "ENB", "BASE")], "m_pullup has gate ENB and drain BASE"),
    ],
)
def test_row_without_a_route_writes_nothing(tmp_path, nmos, pmos, words):
    result, gds = draw_rows(tmp_path, nmos, pmos)
    one_line(result, words, words)
    assert not gds.exists()


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"r_series": {"l": 0.001}}, "[r_series] l is 0.001u, and the kit's rppd PCell answers 'Length < 0.5'"),
        ({"r_feedback": {"w": 0.3}}, "[r_feedback] w is 0.3u, and the kit's rppd PCell answers 'Width < 0.5'"),
        ({"c_in": {"w": 1.0, "l": 1.0}}, "[c_in]: the kit's cmim PCell fails for w=1u l=1u with 'UnboundLocalError: "),
    ],
)
def test_pcell_error_writes_nothing(tmp_path, changes, words):
    result, gds = draw_rows(tmp_path, changes=changes)
    one_line(result, f"{SIZES}: {words}", words)
    assert not gds.exists()


PLACES = """
import pya
layout = pya.Layout()
layout.read(gds)
for instance in layout.top_cell().each_inst():
    box = instance.cell.dbbox()
    print(instance.cell.basic_name(), instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y, box.width())
"""


def abutting_runs(tmp_path, sizes):
    # lengths of the runs of nMOS whose cells overlap their neighbour's in one row
    gds = tmp_path / "driver.gds"
    result = draw(sizes, gds)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "places.py"
    script.write_text(PLACES)
    listing = klayout(script, f"gds={gds}")
    assert listing.returncode == 0, listing.stderr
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
    assert abutting_runs(tmp_path, SIZES) == [8]


def test_stack_follows_the_sizes(tmp_path):
    assert abutting_runs(tmp_path, LAYOUT_CASES / "four_stack.toml") == [4]


def kit_copy(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(Path(ENVIRONMENT["KLAYOUT_PATH"]), kit)
    return kit


def draw_with_kit(tmp_path, kit):
    gds = tmp_path / "driver.gds"
    command = ["klayout", "-zz", "-rd", f"sizes={SIZES}", "-rd", f"gds={gds}", "-r", str(SCRIPT)]
    return started(command, dict(ENVIRONMENT, KLAYOUT_PATH=str(kit))), gds


def test_no_kit_writes_nothing(tmp_path):
    result, gds = draw_with_kit(tmp_path, tmp_path / "nokit")
    one_line(result, "KLayout has no sg13g2 technology", "KLAYOUT_PATH")
    assert not gds.exists()


def test_kit_without_a_rule_value_writes_nothing(tmp_path):
    kit = kit_copy(tmp_path)
    rules = kit / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    table = json.loads(rules.read_text())
    del table["techParams"]["V1_b1"]
    rules.write_text(json.dumps(table))
    result, gds = draw_with_kit(tmp_path, kit)
    one_line(result, f"{rules}: ", "no rule value V1_b1")
    assert not gds.exists()


def test_kit_without_a_layer_writes_nothing(tmp_path):
    kit = kit_copy(tmp_path)
    properties = kit / "tech" / "sg13g2.lyp"
    text = properties.read_text()
    assert text.count("<name>Metal2.text</name>") == 1
    properties.write_text(text.replace("<name>Metal2.text</name>", "<name>Metal2.other</name>"))
    result, gds = draw_with_kit(tmp_path, kit)
    one_line(result, f"{properties}: ", "no layer Metal2.text")
    assert not gds.exists()
