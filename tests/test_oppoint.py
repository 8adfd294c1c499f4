import json
import os
import shutil
from pathlib import Path

import pytest

from gigdrive import oppoint
from gigdrive.oppoint import OppointError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "oppoint"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# corners as signoff hands them to the command, for the runs below
CORNERS = {
    "tt": dict(process="tt", hbt="typ", res="typ", cap="typ", vdd="1.2", temp="27"),
    "fast_hot": dict(process="ff", hbt="bcs", res="bcs", cap="bcs", vdd="1.26", temp="85"),
}


def flattened(name="two_levels.spice"):
    path = CASES / name
    return oppoint.flatten(oppoint.read_netlist(path), "outer", ["supply", "0", "out"], "xdut", path)


def hbt_row(device, vce, region="forward active", intent="forward active", ic=1e-3):
    nets = {"c": "out", "b": "xdut.mid", "e": "0", "bn": "0"}
    return dict(device=device, kind="hbt", nets=nets, intent=intent, region=region, ic=ic, ib=ic / 100, vbe=0.86, vce=vce)


def mos_row(vgs, vds, vth, vdss):
    nets = {"d": "xdut.ref", "g": "xdut.pg", "s": "supply", "b": "supply"}
    return dict(
        device="xm_mirror", kind="mos", nets=nets, model="sg13_lv_pmos", intent="saturation",
        region=oppoint.mos_region(vgs, vds, vth, vdss), ids=-3e-4, vgs=vgs, vds=vds, vth=vth, vdss=vdss,
    )


def record(**changes):
    data = json.loads((CASES / "record.json").read_text())
    for path, value in changes.items():
        *tables, key = path.split("__")
        table = data
        for name in tables:
            table = table[int(name)] if name.isdigit() else table[name]
        table[key] = value
    return data


def run_folder(tmp_path, name="slow_cold", data=None, case=None):
    folder = tmp_path / name
    folder.mkdir()
    if case is not None:
        shutil.copyfile(CASES / case, folder / oppoint.RECORD)
    else:
        (folder / oppoint.RECORD).write_text(json.dumps(record() if data is None else data))
    return folder


def values_file(tmp_path, *lines, case=None):
    path = tmp_path / "values.csv"
    if case is not None:
        shutil.copyfile(CASES / case, path)
    else:
        path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def listing(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def refused(capsys, status, *words):
    captured = capsys.readouterr()
    assert status == 2
    assert captured.out == ""
    assert captured.err.count("\n") == 1, captured.err
    assert captured.err.startswith("oppoint: ")
    for word in words:
        assert str(word) in captured.err
    return captured.err


def signoff_environment(tmp_path, monkeypatch, corner, netlist=ROOT / "cells" / "driver.spice"):
    facts = CORNERS[corner]
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header.spice").read_text().format(models=KIT / "models", **facts))
    cells = tmp_path / "cells.spice"
    shutil.copyfile(netlist, cells)

    # the kit's compiled models, as signoff loads them, and one thread
    init = tmp_path / "init"
    init.mkdir()
    models = sorted((KIT / "osdi").glob("*.osdi"))
    (init / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in models) + "set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))

    folder = tmp_path / corner
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_CORNER=corner)
    environment.update({oppoint.CORNER_VARIABLES[field]: value for field, value in facts.items()})
    return environment


# netlist and bench

def test_flatten_names_nets_through_the_hierarchy():
    devices = {device.path: device for device in flattened()}
    assert sorted(devices) == [
        "xdut.xcore.xm_load",
        "xdut.xcore.xq_diode_1",
        "xdut.xcore.xq_diode_2",
        "xdut.xq_out",
    ]
    assert devices["xdut.xq_out"].nets == {"c": "out", "b": "xdut.mid", "e": "0", "bn": "0"}
    assert devices["xdut.xcore.xm_load"].nets == {"d": "xdut.mid", "g": "xdut.xcore.bias", "s": "supply", "b": "supply"}
    assert devices["xdut.xcore.xq_diode_1"].nets == devices["xdut.xcore.xq_diode_2"].nets


def test_flatten_takes_resistors_when_asked():
    path = CASES / "two_levels.spice"
    devices = oppoint.flatten(oppoint.read_netlist(path), "outer", ["supply", "0", "out"], "xdut", path, resistors=True)
    resistor = next(device for device in devices if device.kind == "resistor")
    assert (resistor.path, resistor.nets) == ("xdut.xcore.xr_load", {"1": "xdut.mid", "2": "0", "bn": "0"})


def test_probe_names_the_kit_device_inside_the_macro():
    devices = {device.path: device for device in flattened()}
    assert devices["xdut.xq_out"].probe("ic") == "@q.xdut.xq_out.qnpn13g2[ic]"
    assert devices["xdut.xcore.xm_load"].probe("vdss") == "@n.xdut.xcore.xm_load.nsg13_lv_pmos[vdss]"


@pytest.mark.parametrize(
    "name, message",
    [
        ("unknown_model.spice", "unknown_model.spice, line 2: xdut.xd_clamp has the unknown model dantenna"),
        ("unclosed.spice", "unclosed.spice, line 1: .subckt outer is never closed"),
        ("primitive.spice", "primitive.spice, line 2: primitive r1"),
    ],
)
def test_netlist_that_cannot_be_read_fails(name, message):
    with pytest.raises(OppointError, match=message):
        flattened(name)


def test_flatten_rejects_a_wrong_node_count():
    path = CASES / "two_levels.spice"
    with pytest.raises(OppointError, match="2 nodes for the 3 ports"):
        oppoint.flatten(oppoint.read_netlist(path), "outer", ["supply", "0"], "xdut", path)


def test_bench_circuit_drops_title_and_control():
    circuit = oppoint.bench_circuit((CASES / "bench.sp").read_text(), Path("/project"), CASES / "bench.sp")
    assert circuit.splitlines() == [
        ".include /project/benches/board.inc",
        "vdd supply 0 {vdd}",
        "xdut supply 0 out outer",
    ]
    assert oppoint.dut_nets(circuit, CASES / "bench.sp") == (["supply", "0", "out"], "outer")


def test_bench_with_open_control_fails():
    path = CASES / "bench_unclosed.sp"
    with pytest.raises(OppointError, match="bench_unclosed.sp: .control without .endc"):
        oppoint.bench_circuit(path.read_text(), ROOT, path)


def test_bench_without_the_block_fails():
    with pytest.raises(OppointError, match="dc.sp: no instance xdut"):
        oppoint.dut_nets("vdd supply 0 1.2\n", Path("dc.sp"))


# regions

@pytest.mark.parametrize("vce, region", [(0.301, "forward active"), (0.299, "saturation")])
def test_hbt_region_either_side_of_the_least_vce(vce, region):
    assert oppoint.hbt_region(0.85, vce, 1e-4, diode_connected=False) == region


def test_diode_connected_hbt_is_a_diode_at_any_vce():
    assert oppoint.hbt_region(0.45, 0.25, 1e-9, diode_connected=True) == "diode"


@pytest.mark.parametrize("vbe, region", [(0.399, "off"), (0.401, "forward active")])
def test_hbt_region_either_side_of_the_least_vbe(vbe, region):
    assert oppoint.hbt_region(vbe, 1.2, 1e-9, diode_connected=False) == region


def test_hbt_without_current_is_off():
    assert oppoint.hbt_region(0.85, 1.0, 0.0, diode_connected=False) == "off"


@pytest.mark.parametrize(
    "vgs, vth, vdsat",
    [
        (0.70, 0.40, 0.20),  # overdrive 0.30 exceeds vdsat
        (0.70, 0.50, 0.30),  # vdsat 0.30 exceeds overdrive 0.20
    ],
)
@pytest.mark.parametrize("excess, region", [(0.001, "saturation"), (-0.001, "triode")])
def test_mos_region_either_side_of_the_greater_limit(vgs, vth, vdsat, excess, region):
    vds = max(vgs - vth, vdsat) + excess
    assert oppoint.mos_region(vgs, vds, vth, vdsat) == region


@pytest.mark.parametrize("vgs, region", [(0.399, "off"), (0.401, "saturation")])
def test_mos_region_either_side_of_threshold(vgs, region):
    assert oppoint.mos_region(vgs, 1.0, 0.4, 0.05) == region


@pytest.mark.parametrize(
    "vth, vdss, margin",
    [
        (0.40, 0.20, "+0.100"),  # overdrive 0.30 exceeds vdsat
        (0.50, 0.30, "+0.100"),  # vdsat 0.30 exceeds overdrive 0.20
    ],
)
def test_margin_column_takes_the_greater_limit(vth, vdss, margin):
    lines = oppoint.region_tables([mos_row(0.70, 0.40, vth, vdss)])
    assert f"| {margin} | saturation | yes |" in lines[-1]


def test_intent_reaches_repeated_instances():
    assert oppoint.intended("xq1_7") == "forward active"
    assert oppoint.intended("xreference.xq_diode_3") == "diode"
    assert oppoint.intended("xreference.xm_start") == "off"


def test_device_without_intent_fails():
    with pytest.raises(OppointError, match="xm_spare has no intended region"):
        oppoint.intended("xm_spare")


def test_parallel_instances_are_summed():
    rows = oppoint.parallel([hbt_row("xq1_1", 1.2), hbt_row("xq1_2", 1.2), hbt_row("xq_ref_1", 1.2)])
    assert [row["device"] for row in rows] == ["xq1_1 to xq1_2", "xq_ref_1"]
    assert rows[0]["ic"] == pytest.approx(2e-3)


@pytest.mark.parametrize("regions", [("forward active", "saturation"), ("saturation", "forward active")])
def test_parallel_instances_in_different_regions_show_as_mixed(regions):
    rows = oppoint.parallel([hbt_row("xq1_1", 1.2, region=regions[0]), hbt_row("xq1_2", 1.2, region=regions[1])])
    assert rows[0]["region"] == "mixed"


# ngspice output and decks

def test_parse_output_reads_printed_values():
    text = "Circuit: x\n-i(vdd) = 5.7e-03\n@q.xdut.xq1_1.qnpn13g2[ic] = 2.5e-03\n"
    values = oppoint.parse_output(text, ["-i(vdd)", "@q.xdut.xq1_1.qnpn13g2[ic]"])
    assert values == {"-i(vdd)": 5.7e-3, "@q.xdut.xq1_1.qnpn13g2[ic]": 2.5e-3}


def test_parse_output_fails_on_a_missing_value():
    with pytest.raises(OppointError, match=r"no value for v\(xdut.ref\)"):
        oppoint.parse_output("-i(vdd) = 5.7e-03\n", ["-i(vdd)", "v(xdut.ref)"])


@pytest.mark.parametrize("value", ["nan", "1.2.3e-3", "-inf", ""])
def test_parse_output_fails_on_a_garbled_value(value):
    with pytest.raises(OppointError, match="not a number"):
        oppoint.parse_output(f"v(xdut.ref) = {value}\n", ["v(xdut.ref)"])


def test_deck_leaves_models_and_temperature_to_the_header():
    text = oppoint.deck("operating point", Path("/run/header.spice"), Path("/run/cells.spice"), "xdut supply 0 out outer", flattened())
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not [line for line in lines if line.lower().startswith((".lib", ".temp", ".param", ".option"))]
    assert "print @q.xdut.xq_out.qnpn13g2[ic]" in lines
    assert "print v(0)" not in lines


def test_deck_with_en_low_alters_the_enable_source_before_the_operating_point():
    lines = oppoint.deck("operating point", "header.spice", "cells.spice", "ven en 0 {vdd}", leaky_devices(), ("supply", "out"), True).splitlines()
    assert lines.index("alter ven dc = 0") == lines.index("op") - 1


# leakage shares

def leaky_devices():
    return [
        oppoint.Device("xdut.xm_load", "mos", "sg13_lv_pmos", {"d": "xdut.mid", "g": "xdut.bias", "s": "supply", "b": "supply"}),
        oppoint.Device("xdut.xm_clamp", "mos", "sg13_lv_nmos", {"d": "supply", "g": "0", "s": "0", "b": "0"}),
        oppoint.Device("xdut.xq_out_1", "hbt", "npn13g2", {"c": "out", "b": "xdut.mid", "e": "0", "bn": "0"}),
        oppoint.Device("xdut.xq_out_2", "hbt", "npn13g2", {"c": "out", "b": "xdut.mid", "e": "0", "bn": "0"}),
        oppoint.Device("xdut.xr_feedback", "resistor", "rppd", {"1": "out", "2": "xdut.fb", "bn": "0"}),
        oppoint.Device("xdut.xm_shunt", "mos", "sg13_lv_nmos", {"d": "out", "g": "0", "s": "0", "b": "0"}),
    ]


def leaky_values():
    values = dict.fromkeys(oppoint.printed(leaky_devices(), ("supply", "out")), 0.0)
    values.update({
        "i(vchoke)": 5e-9,
        "v(out)": 1.2,
        "@n.xdut.xr_feedback.nr1[r_dc]": 1.2e9,
        "@n.xdut.xm_load.nsg13_lv_pmos[ise]": -2e-9,
        "@n.xdut.xm_load.nsg13_lv_pmos[ibe]": -1e-10,
        "@n.xdut.xm_clamp.nsg13_lv_nmos[ide]": 3e-10,
        "@n.xdut.xm_shunt.nsg13_lv_nmos[ide]": 5e-10,
    })
    return values


@pytest.fixture
def branches(monkeypatch):
    monkeypatch.setattr(oppoint, "BRANCHES", {"xq_out": oppoint.GROUNDED_BASE, "xm_load": oppoint.HELD_OFF, "xm_clamp": oppoint.HELD_OFF, "xm_shunt": oppoint.HELD_OFF})


def test_leakage_shares_take_each_branch_once(branches):
    rows = oppoint.shares(leaky_devices(), leaky_values(), "supply", "out")
    found = {row["device"]: (row["heading"], row["current"]) for row in rows}
    assert list(found) == ["xq_out_1 to xq_out_2", "xm_load", "xm_clamp", "xm_shunt", "xr_feedback"]
    assert found["xq_out_1 to xq_out_2"] == (oppoint.GROUNDED_BASE, pytest.approx(3.5e-9))
    assert found["xm_load"] == (oppoint.HELD_OFF, pytest.approx(2.1e-9))
    assert found["xm_clamp"] == (oppoint.HELD_OFF, pytest.approx(3e-10))
    assert found["xm_shunt"] == (oppoint.HELD_OFF, pytest.approx(5e-10))
    assert found["xr_feedback"] == (oppoint.OTHER_PATHS, pytest.approx(1e-9))


@pytest.mark.parametrize(
    "nets, message",
    [
        ({"c": "out", "b": "out", "e": "0", "bn": "0"}, "xq_diode has its collector, base on RFOUT"),
        ({"c": "supply", "b": "xdut.mid", "e": "0", "bn": "0"}, "xq_diode has its collector on VCC"),
    ],
)
def test_hbt_other_than_a_collector_on_rfout_fails(branches, nets, message):
    devices = leaky_devices() + [oppoint.Device("xdut.xq_diode", "hbt", "npn13g2", nets)]
    with pytest.raises(OppointError, match=message):
        oppoint.shares(devices, leaky_values(), "supply", "out")


def test_collectors_of_two_transistors_on_rfout_fail(branches):
    devices = leaky_devices() + [oppoint.Device("xdut.xq_ref_1", "hbt", "npn13g2", {"c": "out", "b": "xdut.ref", "e": "0", "bn": "0"})]
    with pytest.raises(OppointError, match="collectors of xq_out and xq_ref share RFOUT"):
        oppoint.shares(devices, leaky_values(), "supply", "out")


def test_branch_without_heading_fails(monkeypatch):
    monkeypatch.setattr(oppoint, "BRANCHES", {"xq_out": oppoint.GROUNDED_BASE, "xm_load": oppoint.HELD_OFF})
    with pytest.raises(OppointError, match="xm_clamp draws from the supply with EN low and has no heading"):
        oppoint.shares(leaky_devices(), leaky_values(), "supply", "out")


def test_every_heading_has_a_budget_and_every_device_an_intent_with_en_low():
    assert set(oppoint.BRANCHES.values()) <= set(oppoint.BUDGETS)
    assert set(oppoint.DISABLED_INTENT) == set(oppoint.INTENT)


@pytest.mark.parametrize("name", list(oppoint.BUDGETS))
@pytest.mark.parametrize("factor, within", [(0.999, True), (1.001, False)])
def test_budget_either_side_of_its_limit(name, factor, within):
    limit = oppoint.BUDGETS[name]
    result = {row[0]: row[3] for row in oppoint.budgets([dict(heading=name, current=limit * factor)])}
    assert result[name] is within
    assert all(result[other] for other in result if other != name)


@pytest.mark.parametrize("factor, within", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_sum_of_shares_either_side_of_the_bench(factor, within):
    assert oppoint.matches(0.044191e-6 * factor, 0.044191e-6) is within


def test_missing_device_in_the_output_fails():
    names = oppoint.printed(leaky_devices(), ("supply", "out"))
    missing = "@n.xdut.xm_load.nsg13_lv_pmos[ise]"
    text = "".join(f"{name} = 1.0e-09\n" for name in names if name != missing)
    with pytest.raises(OppointError, match=r"no value for @n\.xdut\.xm_load\.nsg13_lv_pmos\[ise\]"):
        oppoint.parse_output(text, names)


def test_terminal_currents_are_printed_only_with_en_low():
    assert "@n.xdut.xr_feedback.nr1[r_dc]" in oppoint.printed(leaky_devices(), ("supply", "out"))
    assert "@n.xdut.xm_load.nsg13_lv_pmos[ise]" not in oppoint.printed(leaky_devices())


# the dc bench's figure

def corner(vdd=1.14, swept=False):
    return dict(name="slow_cold", process="ss", hbt="wcs", res="wcs", cap="wcs", vdd=vdd, temp=-40.0, swept=swept)


def test_bench_leakage_reads_the_nominal_row_at_the_corner(tmp_path):
    path = values_file(tmp_path, case="values.csv")
    assert oppoint.bench_leakage(path, corner(), {"leakage"}) == pytest.approx(0.05e-6)


@pytest.mark.parametrize("swept, figure", [(False, 0.05e-6), (True, 0.07e-6)])
def test_bench_leakage_takes_the_row_of_a_swept_supply_apart(tmp_path, swept, figure):
    path = values_file(tmp_path, "leakage,slow_cold,0.05,uA,schematic", "leakage,slow_cold vdd=1.26,0.07,uA,schematic")
    assert oppoint.bench_leakage(path, corner(vdd=1.26, swept=swept), {"leakage"}) == pytest.approx(figure)


@pytest.mark.parametrize(
    "line, message",
    [
        ("leakage,tt,0.00086,uA,schematic", "no dc.ileak_ua figure at slow_cold"),
        ("leakage,slow_cold,0.044,uA,extracted", "line 2: the dc bench ran on the extracted netlist"),
        ("leakage,slow_cold,0.04.4,uA,schematic", "line 2: dc.ileak_ua reads '0.04.4'"),
        ("leakage,slow_cold,0.044,furlong,schematic", "'furlong'"),
    ],
)
def test_bench_leakage_that_cannot_be_read_fails(tmp_path, line, message):
    with pytest.raises(OppointError, match=message):
        oppoint.bench_leakage(values_file(tmp_path, line), corner(), {"leakage"})


def test_bench_leakage_given_twice_fails(tmp_path):
    path = values_file(tmp_path, "leakage,slow_cold,0.044,uA,schematic", "leakage,slow_cold,0.045,uA,schematic")
    with pytest.raises(OppointError, match="2 dc.ileak_ua figures at slow_cold"):
        oppoint.bench_leakage(path, corner(), {"leakage"})


def test_bench_leakage_older_than_the_netlist_fails(tmp_path):
    path = values_file(tmp_path, "leakage,slow_cold,0.044,uA,schematic")
    os.utime(path, (0, 0))
    with pytest.raises(OppointError, match="older than driver.spice"):
        oppoint.bench_leakage(path, corner(), {"leakage"})


def test_bench_leakage_without_a_file_fails(tmp_path):
    with pytest.raises(OppointError, match="cannot read"):
        oppoint.bench_leakage(tmp_path / "values.csv", corner(), {"leakage"})


def test_bench_leakage_without_a_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nleakage,slow_cold,0.044,uA\n")
    with pytest.raises(OppointError, match="the header has no column netlist"):
        oppoint.bench_leakage(path, corner(), {"leakage"})


def test_leakage_rows_leave_out_the_sampled_ones():
    assert oppoint.leakage_rows([CASES / "leakage.toml"]) == {"leakage"}
    with pytest.raises(OppointError, match="judges dc.ileak_ua"):
        oppoint.leakage_rows([CASES / "corners.toml"])


@pytest.mark.parametrize("name, message", [("garbled.toml", "garbled.toml"), ("absent.toml", "cannot read")])
def test_configuration_that_cannot_be_read_fails(name, message):
    with pytest.raises(OppointError, match=message):
        oppoint.leakage_rows([CASES / name])


# report of the runs

def report(tmp_path, *folders, disabled=False, figures=None):
    arguments = ["report", *map(str, folders)]
    if disabled:
        figures = figures or values_file(tmp_path, case="values.csv")
        arguments += ["--disabled", "--figures", str(figures), "--config", str(CASES / "leakage.toml")]
    return oppoint.main(arguments)


def test_report_prints_the_region_tables(tmp_path, capsys):
    status = report(tmp_path, run_folder(tmp_path))
    output = capsys.readouterr().out
    assert status == 0, output
    assert output.startswith("### slow_cold: MOS ss, HBT wcs, RES wcs, CAP wcs, 1.14 V, -40 °C\n")
    assert "VCC current 4.9613 mA, of which 4.5328 mA enters Q1 through the choke." in output
    assert "| xreference.xm_mirror | p | saturation | 330.7 | 0.636 | 0.276 | 0.429 | 0.189 | +0.069 | saturation | yes |" in output


def test_device_outside_its_region_fails_the_report(tmp_path, capsys):
    status = report(tmp_path, run_folder(tmp_path, data=record(enabled__rows__0__region="saturation")))
    captured = capsys.readouterr()
    assert status == 1
    assert "| xq1_1 | forward active |" in captured.out
    assert "slow_cold: 1 device(s) outside the intended region" in captured.err


def test_leakage_within_every_budget_passes(tmp_path, capsys):
    status = report(tmp_path, run_folder(tmp_path), disabled=True)
    output = capsys.readouterr().out
    assert status == 0, output
    assert "The dc bench reads 0.050000 uA (dc.ileak_ua), and the shares are +0.00% from it, within 1%." in output
    assert "| HBTs with grounded base | 0.020000 | 0.1 | yes |" in output


def test_leakage_over_a_budget_fails(tmp_path, capsys):
    data = record(disabled__branches__1__heading=oppoint.HELD_OFF, disabled__branches__1__current=0.2001e-6)
    figures = values_file(tmp_path, "leakage,slow_cold,0.2201,uA,schematic")
    assert report(tmp_path, run_folder(tmp_path, data=data), disabled=True, figures=figures) == 1
    assert "Switches and gates held off draw 0.200100 uA, over the budget of 0.2 uA" in capsys.readouterr().err


def test_shares_that_miss_the_bench_fail(tmp_path, capsys):
    figures = values_file(tmp_path, "leakage,slow_cold,0.0506,uA,schematic")
    assert report(tmp_path, run_folder(tmp_path), disabled=True, figures=figures) == 1
    assert "the shares add up to 0.050000 uA against 0.050600 uA" in capsys.readouterr().err


def test_report_of_a_run_older_than_the_netlist_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    os.utime(folder / oppoint.RECORD, (0, 0))
    refused(capsys, report(tmp_path, folder), folder / oppoint.RECORD, "older than driver.spice")


@pytest.mark.parametrize(
    "text, words",
    [
        (None, ["cannot read"]),
        ('{"generated_by": "gigdrive.oppoint",\n "corner": }', ["line 2", "Expecting value"]),
        ('{"generated_by": "gigdrive.oppoint", "generated_by": "gigdrive.oppoint"}', ["key generated_by is given twice"]),
        (json.dumps(record(generated_by="gigdrive.datasheet")), ["generated_by", "not gigdrive.oppoint"]),
        (json.dumps({key: value for key, value in record().items() if key != "disabled"}), ["disabled is missing"]),
        (json.dumps(record(enabled__rows__1__kind="bjt")), ["enabled.rows[1] is not the row of an hbt or a mos device"]),
        (json.dumps(record(disabled__branches__0__heading="Substrate")), ['disabled.branches[0].heading = "Substrate" is no budget heading']),
        (json.dumps(record(enabled__icc="4.96 mA")), ['enabled.icc = "4.96 mA" is not a number']),
    ],
    ids=["absent", "garbled", "repeated_key", "other_generator", "missing_table", "unknown_kind", "unknown_heading", "text_for_number"],
)
def test_record_that_cannot_be_read_fails(tmp_path, capsys, text, words):
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    if text is not None:
        (folder / oppoint.RECORD).write_text(text)
    before = listing(tmp_path)
    refused(capsys, report(tmp_path, folder), *words)
    assert listing(tmp_path) == before


# bad input of each class: one line naming the file and the field, nothing written

def test_unknown_key_is_refused(tmp_path, capsys):
    folder = run_folder(tmp_path, case="record_unknown_key.json")
    before = listing(tmp_path)
    refused(capsys, report(tmp_path, folder), folder / oppoint.RECORD, "unknown key corner.tmp")
    assert listing(tmp_path) == before


def test_temperature_that_is_no_number_is_refused(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path, case="record_temp_true.json")
    refused(capsys, report(tmp_path, folder), folder / oppoint.RECORD, "corner.temp = true is not a number")

    signoff = tmp_path / "signoff"
    signoff.mkdir()
    environment = signoff_environment(signoff, monkeypatch, "tt")
    environment["SIGNOFF_TEMP"] = "true"
    refused(capsys, oppoint.main(["run"], environment), "SIGNOFF_TEMP reads 'true', not a number")
    assert listing(Path(environment["SIGNOFF_DIR"])) == []


def test_second_run_of_the_same_corner_is_refused(tmp_path, capsys):
    first = run_folder(tmp_path, "slow_cold")
    second = run_folder(tmp_path, "slow_cold_again")
    higher = run_folder(tmp_path, "slow_cold_vdd_1.26", data=record(corner__vdd=1.26, corner__swept=True))
    assert report(tmp_path, first, higher) == 0
    capsys.readouterr()
    before = listing(tmp_path)
    refused(capsys, report(tmp_path, first, higher, second), second / oppoint.RECORD, "corner.name slow_cold at 1.14 V and -40 °C")
    assert listing(tmp_path) == before


def test_short_figures_row_is_refused(tmp_path, capsys):
    figures = values_file(tmp_path, case="values_short_row.csv")
    folder = run_folder(tmp_path)
    before = listing(tmp_path)
    refused(capsys, report(tmp_path, folder, disabled=True, figures=figures), figures, "line 3: 4 fields where the header names 5")
    assert listing(tmp_path) == before


@pytest.mark.parametrize("reader", ["netlist", "bench", "configuration", "values", "record"])
def test_file_that_is_not_utf8_is_refused(tmp_path, capsys, monkeypatch, reader):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    environment = signoff_environment(signoff, monkeypatch, "tt")
    folder = run_folder(tmp_path, case="record_latin1.json" if reader == "record" else "record.json")
    figures = values_file(tmp_path, case="values_latin1.csv" if reader == "values" else "values.csv")
    config = CASES / ("config_latin1.toml" if reader == "configuration" else "leakage.toml")
    before = listing(tmp_path)

    if reader in ("netlist", "bench"):
        if reader == "netlist":
            bad = CASES / "netlist_latin1.spice"
            environment["SIGNOFF_NETLIST"] = str(bad)
        else:
            bad = CASES / "bench_latin1.sp"
            monkeypatch.setattr(oppoint, "BENCH", bad)
        status = oppoint.main(["run"], environment)
    else:
        bad = {"configuration": config, "values": figures, "record": folder / oppoint.RECORD}[reader]
        status = oppoint.main(["report", str(folder), "--disabled", "--figures", str(figures), "--config", str(config)])

    line = {"netlist": 1, "bench": 2, "configuration": 7, "values": 2, "record": 3}[reader]
    refused(capsys, status, f"{bad}, line {line}", "is not UTF-8 text")
    assert listing(tmp_path) == before


def test_run_outside_signoff_is_refused(tmp_path, capsys):
    refused(capsys, oppoint.main(["run"], {"SIGNOFF_DIR": str(tmp_path)}), "SIGNOFF_HEADER is not set")
    assert listing(tmp_path) == []


def test_extracted_netlist_is_refused_without_writing(tmp_path, capsys, monkeypatch):
    environment = signoff_environment(tmp_path, monkeypatch, "tt", netlist=CASES / "extracted.spice")
    refused(capsys, oppoint.main(["run"], environment), "cells.spice, line 5: primitive r0 in driver", "--schematic")
    assert listing(Path(environment["SIGNOFF_DIR"])) == []


def test_failed_simulation_leaves_no_record(tmp_path, capsys, monkeypatch):
    environment = signoff_environment(tmp_path, monkeypatch, "tt")
    header = Path(environment["SIGNOFF_HEADER"])
    header.write_text(header.read_text().replace("mos_tt", "mos_nokit"))
    folder = Path(environment["SIGNOFF_DIR"])
    refused(capsys, oppoint.main(["run"], environment), f"ngspice failed on {folder / 'enabled.sp'}; see {folder / 'enabled.log'}")
    assert listing(folder) == ["enabled.log", "enabled.sp"]


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    environment = signoff_environment(tmp_path, monkeypatch, "tt")
    environment["PATH"] = str(tmp_path / "nothing")
    refused(capsys, oppoint.main(["run"], environment), "cannot start ngspice")
    assert oppoint.RECORD not in listing(Path(environment["SIGNOFF_DIR"]))


def test_usage_error_takes_one_line(capsys):
    with pytest.raises(SystemExit) as stop:
        oppoint.main(["report"])
    assert stop.value.code == 2
    assert capsys.readouterr().err.count("\n") == 1


# the driver itself, from a header that stands in for signoff's

def test_driver_at_tt_holds_every_region(tmp_path, monkeypatch, capsys):
    environment = signoff_environment(tmp_path, monkeypatch, "tt")
    status = oppoint.main(["run"], environment)
    output = capsys.readouterr().out
    assert status == 0, output
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert figures["regions_missed"] == "0"
    assert figures["regions_missed_disabled"] == "0"
    assert 4.0 < float(figures["icc_ma"]) < 8.0

    folder = Path(environment["SIGNOFF_DIR"])
    assert (folder / oppoint.TABLES).read_text().startswith("<!-- generated by gigdrive.oppoint")
    assert oppoint.main(["report", str(folder)]) == 0
    assert "### tt: MOS tt, HBT typ, RES typ, CAP typ, 1.2 V, 27 °C" in capsys.readouterr().out


def test_driver_at_fast_hot_with_en_low_holds_every_region_and_budget(tmp_path, monkeypatch):
    environment = signoff_environment(tmp_path, monkeypatch, "fast_hot")
    record = oppoint.operating_points(environment)
    disabled = record["disabled"]
    assert [row["device"] for row in disabled["rows"] if row["region"] != row["intent"]] == []
    assert all(within for name, current, limit, within in oppoint.budgets(disabled["branches"]))
    assert oppoint.matches(sum(row["current"] for row in disabled["branches"]), disabled["ileak"])
