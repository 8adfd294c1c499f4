import dataclasses
import math
from pathlib import Path

import pytest

from gigdrive import predict, report, sizing
from gigdrive.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "report"


@pytest.fixture(scope="module")
def typical_current(found, design, corners):
    return predict.bias(design, report.corner_record(corners["tt"]), found.kit_root.parent).iq1


def lines_of(found, design, corners, board, monkeypatch):
    # the bisection for r_ptat is replaced by one that notes its target, which keeps the table fast
    targets = []

    def length(specification, design, corner, target):
        targets.append(target)
        return 36.0

    monkeypatch.setattr(sizing, "ptat_length", length)
    lines = sizing.size(found, design, list(corners.values()), board)
    return {line.quantity: line for line in lines}, targets


# current budget

def test_current_bound_is_the_plans(found, corners):
    hot = corners[found.hot_corner]
    assert hot.temp == 85
    assert sizing.current_bound(found, hot, 0.0) == pytest.approx((13.5 - 0.6) * 1e-3 / (1.18 * 1.69), rel=1e-12)
    assert sizing.current_bound(found, hot, 0.0) * 1e3 == pytest.approx(6.47, abs=0.005)
    assert sizing.current_bound(found, hot, 5e-3) * 1e3 == pytest.approx(5.50, abs=0.005)


def test_current_bound_falls_with_the_lift_by_exp_of_dv_over_vt(found, corners):
    hot = corners[found.hot_corner]
    ratio = sizing.current_bound(found, hot, 0.0) / sizing.current_bound(found, hot, 5e-3)
    assert ratio == pytest.approx(math.exp(5e-3 / 30.863e-3), rel=1e-4)


# emitter units and mirror spread

@pytest.mark.parametrize(
    "current, units",
    [(4.5e-3, 3), (4.5001e-3, 4), (6e-3, 4), (6.0001e-3, 5), (6 * 1.5e-3, 6), (9.0001e-3, 7), (1.5e-3, 1), (1.5001e-3, 2)],
)
def test_emitter_units_take_the_ceiling_just_past_a_whole_number(current, units):
    # 6 x 1.5 mA is 0.009000000000000001 in floating point, which is not past 9 mA
    assert sizing.emitter_units(current, 3e-3) == units


def test_emitter_current_limit_is_read_from_the_card(found):
    assert sizing.emitter_current_limit(found) == 3e-3


def test_area_sigma_is_read_from_the_mismatch_card(found):
    assert sizing.area_sigma(found) == 0.1


def test_mirror_sigma_is_the_plans():
    # 10 % x sqrt(1/3 + 1/20)
    assert sizing.mirror_sigma(0.1, 3, 20) == pytest.approx(0.0619, abs=5e-5)
    assert sizing.mirror_sigma(0.1, 2, 8) == pytest.approx(0.079, abs=5e-4)


@pytest.mark.parametrize(
    "reader, words",
    [
        (sizing.emitter_current_limit, "sg13g2_hbt_mod.lib: npn13G2: no stated collector current range"),
        (sizing.area_sigma, "sg13g2_hbt_mod_mismatch.lib: npn13G2: no area mismatch"),
    ],
)
def test_garbled_card_fails(found, reader, words):
    with pytest.raises(SizingError, match=words):
        reader(dataclasses.replace(found, kit_root=CASES / "garbled_cards"))


@pytest.mark.parametrize("reader, card", [(sizing.emitter_current_limit, "sg13g2_hbt_mod.lib"), (sizing.area_sigma, "sg13g2_hbt_mod_mismatch.lib")])
def test_missing_card_fails(found, tmp_path, reader, card):
    with pytest.raises(SizingError, match=f"{card}: cannot read the model card"):
        reader(dataclasses.replace(found, kit_root=tmp_path))


# reference resistor

def test_ptat_length_returns_the_design_length_for_its_own_current(found, design, corners, typical_current, monkeypatch):
    monkeypatch.setattr(sizing, "LENGTH_STEPS", 24)
    length = sizing.ptat_length(found, design, corners["tt"], typical_current)
    assert length == pytest.approx(design["r_ptat"]["l"], rel=1e-4)


@pytest.mark.parametrize("length, factor", [(1.0, 1.001), (1000.0, 0.999)])
def test_ptat_length_fails_just_past_the_range(found, design, corners, length, factor):
    trial = dict(design, r_ptat=dict(design["r_ptat"], l=length))
    edge = predict.bias(trial, report.corner_record(corners["tt"]), found.kit_root.parent).iq1
    with pytest.raises(SizingError, match="no r_ptat length from 1 um to 1000 um gives Q1"):
        sizing.ptat_length(found, design, corners["tt"], edge * factor)


# the table

def test_sizing_table_of_the_project(found, design, corners, board, monkeypatch):
    lines, targets = lines_of(found, design, corners, board, monkeypatch)

    # 1.26 V and 1.14 V supplies, vce_max 1.6 V, knee 0.4 V, 0 dBm
    assert lines["usable collector swing"].result == "0.340 V (vce_max - VCC_max)"
    assert lines["optimum load"].result == f"{0.34**2 / 2e-3:.1f} ohm"
    assert lines["class-A current"].result == f"{2e-3 / 0.34 * 1e3:.2f} mA"
    assert lines["Q1 current bound, no lift"].result == "6.47 mA"
    assert lines["Q1 current bound, with lift"].result == "5.50 mA"
    assert lines["Q1 emitter units (Nx)"].result == "at least 4"
    assert lines["Q1 emitter units (Nx)"].design == "40"
    assert lines["mirror ratio sigma"].result == "6.2 %"
    assert lines["mirror ratio sigma"].equation == "10 % x sqrt(1/3 + 1/20)"
    assert targets == [pytest.approx(sizing.current_bound(found, corners["fast_hot"], 5e-3), rel=1e-12)]


@pytest.mark.parametrize("power_dbm, picked", [(0.0, "lift"), (-1.0, "class_a")])
def test_reference_target_is_the_lesser_of_class_a_current_and_the_lifted_bound(found, design, corners, board, monkeypatch, power_dbm, picked):
    # at 0 dBm the class-A current of 5.88 mA is above the 5.50 mA bound, at -1 dBm it is 4.67 mA, below it
    changed = dataclasses.replace(found, output_power_dbm=power_dbm)
    _, targets = lines_of(changed, design, corners, board, monkeypatch)
    class_a = 2 * 10 ** (power_dbm / 10) * 1e-3 / 0.34
    lifted = sizing.current_bound(found, corners["fast_hot"], 5e-3)
    assert targets == [pytest.approx(lifted if picked == "lift" else class_a, rel=1e-9)]


def test_supply_extremes_do_not_depend_on_the_corner_order(found, design, corners, board, monkeypatch):
    forward, _ = lines_of(found, design, corners, board, monkeypatch)
    backward, _ = lines_of(found, design, dict(reversed(list(corners.items()))), board, monkeypatch)
    assert forward == backward


@pytest.mark.parametrize(
    "field, changed",
    [("board.match_corner", {"match_corner": "fast_warm"}), ("current_budget.hot_corner", {"hot_corner": "fast_warm"})],
)
def test_missing_sizing_corner_fails(found, design, corners, board, field, changed):
    with pytest.raises(SizingError, match=f"design/specification.toml: {field}: no corner fast_warm"):
        sizing.size(dataclasses.replace(found, **changed), design, list(corners.values()), board)
