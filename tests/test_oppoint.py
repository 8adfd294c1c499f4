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
    assert oppoint.hbt_region(0.25, 0.25, 1e-9, diode_connected=True) == "diode"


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
