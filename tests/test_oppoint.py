import os
from pathlib import Path

import pytest

from gigdrive import oppoint
from gigdrive.oppoint import OppointError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "oppoint"


def flattened(name="two_levels.spice"):
    subcircuits = oppoint.parse_netlist((CASES / name).read_text())
    return oppoint.flatten(subcircuits, "outer", ["supply", "0", "out"], "xdut")


def hbt_row(device, vce, region="forward active", intent="forward active", ic=1e-3):
    nets = {"c": "out", "b": "xdut.mid", "e": "0", "bn": "0"}
    return dict(device=device, kind="hbt", nets=nets, intent=intent, region=region, ic=ic, ib=ic / 100, vbe=0.86, vce=vce)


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


def test_probe_names_the_kit_device_inside_the_macro():
    devices = {device.path: device for device in flattened()}
    assert devices["xdut.xq_out"].probe("ic") == "@q.xdut.xq_out.qnpn13g2[ic]"
    assert devices["xdut.xcore.xm_load"].probe("vdss") == "@n.xdut.xcore.xm_load.nsg13_lv_pmos[vdss]"


@pytest.mark.parametrize(
    "name, message",
    [
        ("unknown_model.spice", "unknown model dantenna"),
        ("unclosed.spice", "is not closed"),
        ("primitive.spice", "primitive r1"),
    ],
)
def test_netlist_that_cannot_be_read_fails(name, message):
    with pytest.raises(OppointError, match=message):
        flattened(name)


def test_flatten_rejects_a_wrong_node_count():
    subcircuits = oppoint.parse_netlist((CASES / "two_levels.spice").read_text())
    with pytest.raises(OppointError, match="2 nodes for the 3 ports"):
        oppoint.flatten(subcircuits, "outer", ["supply", "0"], "xdut")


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


def test_intent_reaches_repeated_instances():
    assert oppoint.intended("xq1_7") == "forward active"
    assert oppoint.intended("xreference.xq_diode_3") == "diode"
    assert oppoint.intended("xreference.xm_start") == "off"


def test_device_without_intent_fails():
    with pytest.raises(OppointError, match="xm_spare has no intended region"):
        oppoint.intended("xm_spare")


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


def test_bench_circuit_drops_title_and_control():
    circuit = oppoint.bench_circuit((CASES / "bench.sp").read_text(), Path("/project"))
    assert circuit.splitlines() == [
        ".include /project/benches/board.inc",
        "vdd supply 0 {vdd}",
        "xdut supply 0 out outer",
    ]
    assert oppoint.dut_nets(circuit) == (["supply", "0", "out"], "outer")


def test_bench_with_open_control_fails():
    with pytest.raises(OppointError, match="without .endc"):
        oppoint.bench_circuit((CASES / "bench_unclosed.sp").read_text(), ROOT)


def test_bench_without_the_block_fails():
    with pytest.raises(OppointError, match="no instance xdut"):
        oppoint.dut_nets("vdd supply 0 1.2\n")


def test_corners_follow_the_include():
    corners = oppoint.read_corners([CASES / "corners.toml"])
    assert corners["slow_cold"] == oppoint.Corner("slow_cold", "ss", 1.14, -40.0, "wcs", "wcs", "wcs")
    assert corners["skewed_cold"] == oppoint.Corner("skewed_cold", "sf", 1.14, -40.0, "typ", "typ", "typ")


@pytest.mark.parametrize("name, message", [("corner_without_vdd.toml", "lacks vdd"), ("garbled.toml", "garbled.toml"), ("absent.toml", "cannot read")])
def test_corner_file_that_cannot_be_read_fails(name, message):
    with pytest.raises(OppointError, match=message):
        oppoint.read_corners([CASES / name])


def test_deck_takes_the_corner_libraries():
    corner = oppoint.Corner("slow_cold", "ss", 1.14, -40.0, "wcs", "wcs", "wcs")
    text = oppoint.deck(corner, 1.26, "xdut supply 0 out outer", CASES / "two_levels.spice", flattened())
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp -40" in text
    assert ".param vdd=1.26" in text
    assert "print @q.xdut.xq_out.qnpn13g2[ic]" in text
    assert "print v(0)" not in text


def test_parallel_instances_are_summed():
    rows = oppoint.parallel([hbt_row("xq1_1", 1.2), hbt_row("xq1_2", 1.2), hbt_row("xq_ref_1", 1.2)])
    assert [row["device"] for row in rows] == ["xq1_1 to xq1_2", "xq_ref_1"]
    assert rows[0]["ic"] == pytest.approx(2e-3)


@pytest.mark.parametrize("regions", [("forward active", "saturation"), ("saturation", "forward active")])
def test_parallel_instances_in_different_regions_show_as_mixed(regions):
    rows = oppoint.parallel([hbt_row("xq1_1", 1.2, region=regions[0]), hbt_row("xq1_2", 1.2, region=regions[1])])
    assert rows[0]["region"] == "mixed"


def test_device_outside_its_region_fails_the_run(monkeypatch, capsys):
    monkeypatch.setattr(oppoint, "run", lambda corner, vdd, folder: (5e-3, 4.6e-3, [hbt_row("xq1_1", 0.2, region="saturation")]))
    assert oppoint.main(["slow_cold", "--config", str(CASES / "corners.toml")]) == 1
    assert "| xq1_1 | forward active |" in capsys.readouterr().out


def test_unknown_corner_fails(capsys):
    assert oppoint.main(["nokit_corner", "--config", str(CASES / "corners.toml")]) == 2
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_driver_at_tt_holds_every_region(tmp_path, capsys):
    status = oppoint.main(["tt", "--runs", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "VCC current" in output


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


def test_deck_with_en_low_alters_the_enable_source_before_the_operating_point():
    corner = oppoint.Corner("fast_hot", "ff", 1.26, 85.0, "bcs", "bcs", "bcs")
    lines = oppoint.deck(corner, 1.26, "ven en 0 {vdd}", CASES / "two_levels.spice", leaky_devices(), ("supply", "out"), True).splitlines()
    assert lines.index("alter ven dc = 0") == lines.index("op") - 1


def figures(tmp_path, *lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_bench_leakage_reads_the_nominal_row_at_the_corner(tmp_path):
    path = figures(tmp_path, "supply_current,fast_hot,6.8,mA,schematic", "leakage,tt,0.00086,uA,schematic", "leakage,fast_hot,0.044191112,uA,schematic")
    assert oppoint.bench_leakage(path, "fast_hot", {"leakage"}) == pytest.approx(0.044191112e-6)


@pytest.mark.parametrize(
    "line, message",
    [
        ("leakage,tt,0.00086,uA,schematic", "no dc.ileak_ua figure at fast_hot"),
        ("leakage,fast_hot,0.044,uA,extracted", "ran on the extracted netlist"),
        ("leakage,fast_hot,0.04.4,uA,schematic", "reads '0.04.4'"),
        ("leakage,fast_hot,0.044,furlong,schematic", "'furlong'"),
    ],
)
def test_bench_leakage_that_cannot_be_read_fails(tmp_path, line, message):
    with pytest.raises(OppointError, match=message):
        oppoint.bench_leakage(figures(tmp_path, line), "fast_hot", {"leakage"})


def test_bench_leakage_given_twice_fails(tmp_path):
    path = figures(tmp_path, "leakage,fast_hot,0.044,uA,schematic", "leakage,fast_hot,0.045,uA,schematic")
    with pytest.raises(OppointError, match="2 dc.ileak_ua figures at fast_hot"):
        oppoint.bench_leakage(path, "fast_hot", {"leakage"})


def test_bench_leakage_older_than_the_netlist_fails(tmp_path):
    path = figures(tmp_path, "leakage,fast_hot,0.044,uA,schematic")
    os.utime(path, (0, 0))
    with pytest.raises(OppointError, match="older than driver.spice"):
        oppoint.bench_leakage(path, "fast_hot", {"leakage"})


def test_bench_leakage_without_a_file_fails(tmp_path):
    with pytest.raises(OppointError, match="cannot read"):
        oppoint.bench_leakage(tmp_path / "values.csv", "fast_hot", {"leakage"})


def test_leakage_rows_leave_out_the_sampled_ones():
    assert oppoint.leakage_rows([CASES / "leakage.toml"]) == {"leakage"}
    with pytest.raises(OppointError, match="no specification row judges dc.ileak_ua"):
        oppoint.leakage_rows([CASES / "corners.toml"])


def disabled_run(monkeypatch, tmp_path, shares, bench_ua=0.05):
    rows = [hbt_row("xq1_1", 1.2, region="off", intent="off", ic=1e-12)]
    monkeypatch.setattr(oppoint, "leak", lambda corner, folder: (sum(row["current"] for row in shares), shares, rows))
    path = figures(tmp_path, f"leakage,slow_cold,{bench_ua},uA,schematic")
    return oppoint.main(["slow_cold", "--disabled", "--config", str(CASES / "leakage.toml"), "--figures", str(path), "--runs", str(tmp_path)])


def share(heading, current):
    return dict(device="xq1_1 to xq1_8", terminals="collectors on RFOUT, through the choke", heading=heading, current=current)


def test_leakage_within_every_budget_passes(monkeypatch, tmp_path, capsys):
    status = disabled_run(monkeypatch, tmp_path, [share(oppoint.GROUNDED_BASE, 0.02e-6), share(oppoint.OTHER_PATHS, 0.03e-6)])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "The shares add up to 0.050000 uA, against 0.050000 uA from the dc bench" in output
    assert "| HBTs with grounded base | 0.020000 | 0.1 | yes |" in output


def test_leakage_over_a_budget_fails(monkeypatch, tmp_path, capsys):
    status = disabled_run(monkeypatch, tmp_path, [share(oppoint.HELD_OFF, 0.2001e-6)], bench_ua=0.2001)
    assert status == 1
    assert "Switches and gates held off draw 0.200100 uA, over the budget of 0.2 uA" in capsys.readouterr().err


def test_shares_that_miss_the_bench_fail(monkeypatch, tmp_path, capsys):
    status = disabled_run(monkeypatch, tmp_path, [share(oppoint.GROUNDED_BASE, 0.02e-6)], bench_ua=0.05)
    assert status == 1
    assert "the shares add up to 0.020000 uA against 0.050000 uA" in capsys.readouterr().err


def test_supply_override_with_en_low_fails(capsys):
    assert oppoint.main(["fast_hot", "--disabled", "--vdd", "1.3"]) == 2
    assert "--vdd does not apply with --disabled" in capsys.readouterr().err


def test_driver_at_fast_hot_with_en_low_holds_every_region_and_budget(tmp_path):
    corner = oppoint.read_corners(oppoint.CONFIGS)["fast_hot"]
    ileak, branches, rows = oppoint.leak(corner, tmp_path)
    assert [row["device"] for row in rows if row["region"] != row["intent"]] == []
    assert all(within for name, current, limit, within in oppoint.budgets(branches))
    assert oppoint.matches(sum(row["current"] for row in branches), ileak)
