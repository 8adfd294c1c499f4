import copy
import math
import re
from dataclasses import dataclass

from gigdrive import files, loadline, predict, report
from gigdrive.files import FileError, shown

MODELS = ("libs.tech", "ngspice", "models")
CARD = "sg13g2_hbt_mod.lib"
MISMATCH_CARD = "sg13g2_hbt_mod_mismatch.lib"
LENGTH_STEPS = 30


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    quantity: str
    equation: str
    result: str
    design: str


def kit_text(specification, name):
    path = specification.kit_root.joinpath(*MODELS, name)
    try:
        return path, files.read_kit_text(path, "the model card")
    except FileError as error:
        raise SizingError(str(error)) from None


def emitter_current_limit(specification):
    # the card's stated range of collector current, per unit of Nx
    path, text = kit_text(specification, CARD)
    found = re.search(r"ic:\s*<\s*\(\s*([0-9.eE+-]+)\s*\*\s*Nx\s*\)\s*A", text)
    if not found:
        raise SizingError(f"{path}: npn13G2: no stated collector current range 'ic: <(I*Nx) A'")
    return float(found.group(1))


def area_sigma(specification):
    path, text = kit_text(specification, MISMATCH_CARD)
    subcircuit = files.subcircuit_text(text, "npn13G2")
    found = subcircuit and re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", subcircuit)
    if not found:
        raise SizingError(f"{path}: npn13G2: no area mismatch qarea = 'agauss(1, SIGMA, ...)'")
    return float(found.group(1))


def current_bound(specification, hot, lift):
    # inequality 1: I (1 + s) r exp(dV / VT) + Ib at most the ceiling at the hot corner
    vt = predict.thermal_voltage(hot.temp)
    return (specification.ceiling - specification.bias_current) / (
        (1 + specification.spread) * specification.driven_rise * math.exp(lift / vt)
    )


def emitter_units(current, limit):
    # The ratio is rounded to nine digits before the ceiling is taken, because a current
    # of 6 x 1.5 mA lands one rounding step above 9 mA and would ask for a seventh unit.
    return math.ceil(round(2 * current / limit, 9))


def mirror_sigma(sigma, reference, output):
    return sigma * math.sqrt(1 / reference + 1 / output)


def typical_and_hot(specification, corners):
    by_name = {corner.name: corner for corner in corners}
    for field, name in (("board.match_corner", specification.match_corner), ("current_budget.hot_corner", specification.hot_corner)):
        if name not in by_name:
            raise SizingError(f"{shown(specification.path)}: {field}: no corner {name} among the corners sized")
    return by_name[specification.match_corner], by_name[specification.hot_corner]


def ptat_length(specification, design, corner, target):
    # r_ptat's length that puts Q1 at the target current, by bisection on the hand model
    root = specification.kit_root.parent
    record = report.corner_record(corner)

    def current(length):
        trial = copy.deepcopy(design)
        trial["r_ptat"]["l"] = length
        return predict.bias(trial, record, root).iq1

    low, high = 1.0, 1000.0
    if not current(high) < target < current(low):
        raise SizingError(f"no r_ptat length from {low:g} um to {high:g} um gives Q1 {target * 1e3:.3g} mA")
    for _ in range(LENGTH_STEPS):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if current(middle) > target else (low, middle)
    return math.sqrt(low * high)


def size(specification, design, corners, board):
    typical, hot = typical_and_hot(specification, corners)
    supplies = [corner.vdd for corner in corners]
    lines = []

    # load line
    line = loadline.over_corners(corners, specification.knee, specification.vce_max, specification.output_power_dbm)
    bound = {"knee": "VCC_min - Vknee", "collector": "vce_max - VCC_max"}.get(line.bound, line.bound)
    lines.append(Line("usable collector swing", f"smaller of {min(supplies) - specification.knee:.3f} V and {specification.vce_max - max(supplies):.3f} V", f"{line.swing:.3f} V ({bound})", "-"))
    lines.append(Line("optimum load", f"V^2 / (2 P), P = {specification.output_power_dbm:g} dBm", f"{line.load:.1f} ohm", "-"))
    lines.append(Line("class-A current", "V / R", f"{line.current * 1e3:.2f} mA", "-"))

    # the board's share of the load, with the feedback branch beside it
    kit = predict.Kit(specification.kit_root.parent, report.corner_record(typical))
    resistance, capacitance = report.feedback_branch(design, kit)
    gain = -line.current / predict.thermal_voltage(typical.temp) * line.load
    feedback = loadline.feedback_admittance(resistance, capacitance, specification.frequency, gain)
    wanted = loadline.board_load(line.load, feedback)
    present = report.looking_into_output(board, specification.frequency, specification.impedance)
    lines.append(Line("feedback branch at the collector", f"({resistance:.0f} ohm + {capacitance * 1e12:.2f} pF) x (1 - 1/Av), Av = {gain:.1f}", f"{1 / feedback.real:.0f} ohm", "-"))
    lines.append(Line("board load at the collector", "optimum load beside the feedback branch", f"{wanted.real:.1f} ohm", f"{(1 / (1 / present).real):.1f} ohm from the board's match"))

    # current budget
    free = current_bound(specification, hot, 0.0)
    lifted = current_bound(specification, hot, specification.lift)
    tt_current = predict.bias(design, report.corner_record(typical), specification.kit_root.parent).iq1
    lines.append(Line("Q1 current bound, no lift", f"({specification.ceiling * 1e3:g} - {specification.bias_current * 1e3:g}) mA / ((1 + {specification.spread:g}) {specification.driven_rise:g})", f"{free * 1e3:.2f} mA", "-"))
    lines.append(Line("Q1 current bound, with lift", f"the same over exp({specification.lift * 1e3:g} mV / VT at {hot.temp:g} C)", f"{lifted * 1e3:.2f} mA", f"{tt_current * 1e3:.2f} mA predicted at {typical.name}"))

    # reference resistor for the target
    target = min(line.current, lifted)
    length = ptat_length(specification, design, typical, target)
    lines.append(Line("r_ptat length", f"Q1 {target * 1e3:.2f} mA at {typical.name}, hand bias model", f"{length:.1f} um", f"{design['r_ptat']['l']:g} um"))

    # emitter area and mirror spread
    limit = emitter_current_limit(specification)
    units = design["q1"]["instances"] * design["q1"]["nx"]
    least = emitter_units(target, limit)
    lines.append(Line("Q1 emitter units (Nx)", f"peak 2 I over the card's {limit * 1e3:g} mA per Nx", f"at least {least}", f"{units}"))
    sigma = area_sigma(specification)
    spread = mirror_sigma(sigma, design["q_ref"]["instances"], design["q1"]["instances"])
    lines.append(Line("mirror ratio sigma", f"{sigma * 100:g} % x sqrt(1/{design['q_ref']['instances']} + 1/{design['q1']['instances']})", f"{spread * 100:.1f} %", "-"))
    return lines


def text(lines):
    return report.table_text(["Quantity", "Equation", "Result", "Design"], [[line.quantity, line.equation, line.result, line.design] for line in lines])
