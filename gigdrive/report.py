import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from gigdrive import loadline, match, measure, powerseries, predict, sim, stability

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("sparam", "sparam_chip", "dc")
CARRIER_BENCH = "match"
CI_CONFIGURATION = ROOT / "signoff" / "driver.toml"
DOCUMENT = ROOT / "doc" / "predictions.md"
GENERATOR = "python -m gigdrive report"

# the benches' sweep, 20 points a decade from 0.1 GHz to 10 GHz
BAND = np.logspace(8, 10, 41)


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    printed: str
    unit: str
    about: str
    miss: str
    digits: int


FIGURES = (
    Figure("gain_db", "sparam", "gain_db", "dB", "transducer gain at the carrier on the board", "difference", 2),
    Figure("k_min", "sparam", "k_min", "", "least Rollett K from 0.1 GHz to 10 GHz", "difference", 4),
    Figure("f_k_min", "sparam", "f_k_min", "GHz", "frequency of the least K", "difference", 3),
    Figure("delta_max", "sparam", "delta_max", "", "greatest determinant magnitude on the board", "difference", 4),
    Figure("delta_max_chip", "sparam_chip", "delta_max", "", "greatest determinant magnitude at the chip pins", "difference", 4),
    Figure("iq1_ma", "dc", "iq1_ma", "mA", "Q1 collector current with no drive", "relative", 3),
    Figure("icc_ma", "dc", "icc_ma", "mA", "VCC current with no drive", "relative", 3),
)


def parts(s):
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def corner_record(corner):
    record = asdict(corner)
    record.pop("source", None)
    return record


def looking_into_output(board, frequency, z0):
    return match.looking_into(match.output_network(board, frequency), z0)


def looking_back_from_input(board, frequency, z0):
    return match.looking_back(match.input_network(board, frequency), z0)


def feedback_branch(design, kit):
    resistance = kit.resistors.value("rppd", design["r_feedback"]["w"], design["r_feedback"]["l"])
    capacitance = design["c_feedback"]["instances"] * kit.capacitors.value(design["c_feedback"]["w"], design["c_feedback"]["l"])
    return resistance, capacitance


def collector_load(specification, design, corner, iq1, board):
    # The stage's voltage gain for the Miller factor is taken as gm times the
    # board's resistance at the collector, which is enough for a load-line estimate.
    kit = predict.Kit(specification.kit_root.parent, corner_record(corner))
    board_admittance = 1 / looking_into_output(board, specification.frequency, specification.impedance)
    resistance, capacitance = feedback_branch(design, kit)
    gain = -iq1 / predict.thermal_voltage(corner.temp) / board_admittance.real
    feedback = loadline.feedback_admittance(resistance, capacitance, specification.frequency, gain)
    total = board_admittance.real + feedback.real
    return 1 / total, board_admittance.real / total


def predicted(specification, design, corner, board):
    record = corner_record(corner)
    root = specification.kit_root.parent
    bias = predict.bias(design, record, root)
    frequency = np.append(BAND, specification.frequency)
    chip = predict.chip_s(design, record, root, frequency)
    embedded = match.embed(chip, board, frequency, specification.impedance)
    on_board = stability.sweep(BAND, *parts(embedded[:-1]))
    at_pins = stability.sweep(BAND, *parts(chip[:-1]))
    load, share = collector_load(specification, design, corner, bias.iq1, board)
    peak = loadline.corner(corner.vdd, specification.knee, bias.iq1, load, share)
    return {
        "gain_db": 20 * math.log10(abs(embedded[-1, 1, 0])),
        "k_min": on_board["k_min"],
        "f_k_min": on_board["f_k_min"],
        "delta_max": on_board["delta_max"],
        "delta_max_chip": at_pins["delta_max"],
        "iq1_ma": bias.iq1 * 1e3,
        "icc_ma": bias.icc * 1e3,
        "load_ohm": load,
        "share": share,
        "vce_peak_v": peak.peak,
        "swing_limit": peak.limit,
        "board_power_dbm": 10 * math.log10(peak.board_power * 1e3),
        "chip_carrier": chip[-1],
        "chip_band": chip[:-1],
    }


def miss(figure, prediction, simulation):
    # A relative miss is taken over the simulation's magnitude, so that its
    # sign stays that of prediction minus simulation for a negative current too.
    if figure.miss == "relative":
        if simulation == 0:
            raise ReportError(f"{figure.name}: the simulated value is 0, so no miss in per cent of it can be given")
        return 100 * (prediction - simulation) / abs(simulation)
    return prediction - simulation


def miss_text(figure, value):
    # a miss that rounds to zero is shown as +0, not as a negative zero
    digits = 1 if figure.miss == "relative" else figure.digits
    shown = round(value, digits) + 0.0
    if figure.miss == "relative":
        return f"{shown:+.1f} %"
    return f"{shown:+.{digits}f}"


def simulated(rows):
    table = {}
    for bench, corner, name, value in rows:
        table.setdefault(corner, {})[(bench, name)] = value
    return table


def compared(corners, predictions, simulations):
    table = []
    for figure in FIGURES:
        for corner in corners:
            key = (figure.bench, figure.printed)
            found = simulations.get(corner.name, {})
            if key not in found:
                raise ReportError(f"corner {corner.name}: the {figure.bench} run printed no {figure.printed}")
            value = found[key]
            guess = predictions[corner.name][figure.name]
            try:
                difference = miss(figure, guess, value)
            except ReportError:
                raise ReportError(f"corner {corner.name}: the {figure.bench} run printed {figure.printed} = {value:g}, so {figure.name} has no miss in per cent") from None
            table.append((figure, corner.name, guess, value, difference))
    return table


def worst(table, figure):
    rows = [row for row in table if row[0] is figure]
    if not rows:
        raise ReportError(f"no rows for {figure.name}")
    return max(rows, key=lambda row: abs(row[4]))


def ci_corners_of(kit):
    return list(sim.read_corners([CI_CONFIGURATION], kit).values())


def chip_carrier(folder, frequency):
    try:
        return np.array(match.chip_at_carrier(folder / match.MATCH_FILE, frequency)).reshape(2, 2)
    except match.MatchError as error:
        raise ReportError(str(error)) from None


def k_curve(folder):
    try:
        frequency, s, _ = measure.read_wrdata(folder / measure.SPARAM_FILE, measure.SPARAM_VECTORS)
    except measure.MeasureError as error:
        raise ReportError(str(error)) from None
    with np.errstate(divide="ignore", invalid="ignore"):
        k, _ = stability.rollett(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
    broken = np.flatnonzero(~np.isfinite(k))
    if broken.size:
        raise ReportError(f"{folder / measure.SPARAM_FILE}: K has no finite value at {frequency[broken[0]] / 1e9:g} GHz (s_1_2 s_2_1 is 0)")
    return frequency, k


def presented(board, specification):
    source = match.reflection(looking_back_from_input(board, specification.frequency, specification.impedance), specification.impedance)
    load = match.reflection(looking_into_output(board, specification.frequency, specification.impedance), specification.impedance)
    return complex(source), complex(load)


def circles(s, label, dashed):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    source = stability.source_circle(s11, s12, s21, s22)
    load = stability.load_circle(s11, s12, s21, s22)
    return [
        (f"source stability circle, {label}", "source", complex(source[0]), float(source[1]), dashed),
        (f"load stability circle, {label}", "load", complex(load[0]), float(load[1]), dashed),
    ]


def number(value, digits):
    return f"{value:.{digits}f}"


def table_text(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def misses_text(table, corners, ci_names):
    blocks = []
    for figure in FIGURES:
        rows = []
        for found, corner, guess, value, difference in table:
            if found is not figure:
                continue
            where = f"{corner} (CI)" if corner in ci_names else corner
            rows.append([where, number(guess, figure.digits), number(value, figure.digits), miss_text(figure, difference)])
        about = figure.about[0].upper() + figure.about[1:]
        heading = f"### {figure.name}\n\n{about}{', in ' + figure.unit if figure.unit else ''}."
        blocks.append(heading + "\n\n" + table_text(["Corner", "Predicted", "Simulated", "Miss"], rows))
    return "\n\n".join(blocks)


def corner_misses_text(table, corners, ci_names):
    cells = {(found.name, corner): miss_text(found, difference) for found, corner, _, _, difference in table}
    rows = []
    for corner in corners:
        where = f"{corner.name} (CI)" if corner.name in ci_names else corner.name
        rows.append([where] + [cells.get((figure.name, corner.name), "-") for figure in FIGURES])
    return table_text(["Corner"] + [figure.name for figure in FIGURES], rows)


def summary_text(table):
    rows = []
    for figure in FIGURES:
        _, corner, guess, value, difference = worst(table, figure)
        rows.append([figure.name, figure.unit or "-", miss_text(figure, difference), corner])
    return table_text(["Figure", "Unit", "Largest miss", "At"], rows)


def load_line_text(corners, predictions, ci_names):
    rows = []
    for corner in corners:
        found = predictions[corner.name]
        rows.append([
            f"{corner.name} (CI)" if corner.name in ci_names else corner.name,
            number(corner.vdd, 2),
            number(found["iq1_ma"], 2),
            number(found["load_ohm"], 1),
            number(found["vce_peak_v"], 2),
            found["swing_limit"],
            number(found["board_power_dbm"], 1),
        ])
    return table_text(["Corner", "VCC (V)", "Q1 current (mA)", "Collector load (ohm)", "Peak collector voltage (V)", "Swing limit", "Power into the board (dBm)"], rows)


DOCUMENT_TEXT = """\
<!-- generated by {generator} --document doc/predictions.md, not to be edited by hand -->
# Predictions

gigdrive predicts the driver's figures by hand before it simulates them. The bias currents come from the delta-Vbe reference and the two mirrors solved on the kit's model cards. The two-port comes from a nodal network of hybrid-pi and passive elements at each corner's operating point, and the board's gain from that two-port embedded in benches/board.inc. The load line takes the board's load at the collector beside the feedback branch. The simulated figures are ngspice runs of the sparam, sparam_chip and dc benches on the schematic netlist cells/driver.spice, made by gigdrive.sim at the corners of the sign-off and crossings configurations that the tables list. A miss is the prediction minus the simulation, in per cent of the simulation for currents.

The tables and plots below come from {run}. The corners marked CI are those of the sign-off configuration.

## Largest misses

{summary}

## Misses at each corner

{misses}

## Load line

The load line has no simulated figure to compare with until the linearity bench prints vce_peak_v and op1db_dbm, and both stand in signoff/pending until then. OP1dB and OIP3 from a power-series fit to simulated compression wait for the same bench. A memoryless stage with only a third-order term would put OIP3 {ratio:.2f} dB above OP1dB (gigdrive.powerseries), and the bench will show how far the core's memory and higher orders move it. The table gives the peak collector voltage that the hand model's Q1 current reaches on the collector's load, limited by that current or by the knee at {knee:g} V, and the power that reaches the board at that swing.

{load_line}

## Plots

The stability circles at {frequency:g} GHz at {typical} are drawn from the simulated chip (solid) and the hand model (dashed), with the source and load reflections that the board presents to the chip.

![Stability circles](predictions_circles.png)

K against frequency at the CI corners, simulated on the board (solid), and predicted at {typical} (dashed).

![K against frequency](predictions_k.png)
"""


def document_text(run, specification, corners, predictions, table, ci_names):
    return DOCUMENT_TEXT.format(
        generator=GENERATOR,
        run=run,
        summary=summary_text(table),
        misses=misses_text(table, corners, ci_names),
        load_line=load_line_text(corners, predictions, ci_names),
        knee=specification.knee,
        ratio=powerseries.output_ratio_db(),
        frequency=specification.frequency / 1e9,
        typical=specification.match_corner,
    )


def write_document(path, run, specification, corners, predictions, table, ci_names, out):
    from gigdrive import plots

    path = Path(path)
    typical = specification.match_corner
    if typical not in predictions:
        raise ReportError(f"corner {typical} is not among the corners run, and the plots are drawn there")

    # stability circles at the carrier
    simulated_chip = chip_carrier(Path(out) / CARRIER_BENCH / typical, specification.frequency)
    drawn = circles(simulated_chip, "simulated", False) + circles(predictions[typical]["chip_carrier"], "hand model", True)
    source, load = presented(match.read_board(), specification)
    points = [("source reflection presented by the board", "source", source), ("load reflection presented by the board", "load", load)]

    # K against frequency
    curves = []
    for corner in corners:
        if corner.name in ci_names:
            frequency, k = k_curve(Path(out) / "sparam" / corner.name)
            curves.append((f"{corner.name}, simulated", frequency, k, False))
    k_hand, _ = stability.rollett(*parts(predictions[typical]["chip_band"]))
    curves.append((f"{typical}, hand model", BAND, k_hand, True))

    # everything is drawn beside its target before any file is replaced
    text = document_text(run, specification, corners, predictions, table, ci_names)
    targets = {"circles": path.with_name("predictions_circles.png"), "k": path.with_name("predictions_k.png")}
    partial = {name: target.with_name(target.stem + ".partial.png") for name, target in targets.items()}
    partial_text = path.with_name(path.name + ".partial")

    # A target that is a folder would stop the replacing halfway, after
    # some of the files had already been changed, so it is refused first.
    for target in (*targets.values(), path):
        if target.exists() and not target.is_file():
            raise ReportError(f"{target}: not a file, so the document and its plots are not written")
    try:
        plots.stability_circles(partial["circles"], drawn, points, f"Stability circles at {specification.frequency / 1e9:g} GHz, {typical}")
        plots.k_against_frequency(partial["k"], curves, (BAND[0], BAND[-1]), "Rollett K")
        partial_text.write_text(text)
        for name, target in targets.items():
            partial[name].replace(target)
        partial_text.replace(path)
    except OSError as error:
        for leftover in [*partial.values(), partial_text]:
            leftover.unlink(missing_ok=True)
        raise ReportError(f"{path}: cannot write the document or its plots ({error.strerror})") from None
