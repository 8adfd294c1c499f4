import math
import sys
from pathlib import Path

import numpy as np

from gigdrive import files, loadline, measure, sim, specification, spice, stability
from gigdrive.files import FileError, shown

ROOT = Path(__file__).resolve().parent.parent
BOARD_FILE = ROOT / "benches" / "board.inc"
MATCH_BENCH = "match"
MATCH_FILE = "match.dat"
DIGITS = 3

# Each port has one shunt C, named for the side of its L-section where it
# sits, and the file gives the parameters in this order.
SHUNTS = {"input": ("c_input", "c_input_chip"), "output": ("c_output", "c_output_chip")}
BOARD_ORDER = ("l_choke", "c_block", "l_input", "input", "l_output", "output", "l_return_max")


class MatchError(Exception):
    pass


class ReachError(MatchError):
    pass


def conjugate_match(s11, s12, s21, s22):
    # Fundamentals of RF amplifier design, chapter 1, equations 3 and 4
    k, delta = stability.rollett(s11, s12, s21, s22)
    if not (k > 1 and delta < 1):
        raise MatchError(f"no simultaneous conjugate match: K = {k:.4g} and |D| = {delta:.4g}")
    determinant = stability.determinant(s11, s12, s21, s22)
    b1 = float(stability.b1(s11, s12, s21, s22))
    b2 = float(stability.b2(s11, s12, s21, s22))
    c1 = s11 - determinant * np.conj(s22)
    c2 = s22 - determinant * np.conj(s11)
    source = (b1 - math.copysign(1, b1) * math.sqrt(b1**2 - 4 * abs(c1) ** 2)) / (2 * c1)
    load = (b2 - math.copysign(1, b2) * math.sqrt(b2**2 - 4 * abs(c2) ** 2)) / (2 * c2)
    return complex(source), complex(load)


def impedance(gamma, z0):
    return z0 * (1 + gamma) / (1 - gamma)


def admittance(gamma, z0):
    return (1 - gamma) / (z0 * (1 + gamma))


def reflection(z, z0):
    return (z - z0) / (z + z0)


def input_reflection(s, load):
    s11, s12, s21, s22 = s
    return s11 + s12 * s21 * load / (1 - s22 * load)


def output_reflection(s, source):
    s11, s12, s21, s22 = s
    return s22 + s12 * s21 * source / (1 - s11 * source)


def output_admittance(s, z0):
    # The chip's own admittance at RFOUT with RFIN short-circuited holds the
    # feedback branch and Q1's output conductance and capacitance, but not the
    # loop's answer to a drive at the base, which is no load on the collector.
    s = np.asarray(s, dtype=complex).reshape(2, 2)
    unit = np.eye(2)
    y = np.linalg.solve((unit + s).T, (unit - s).T).T / z0
    return complex(y[1, 1])


def board_admittance(s, collector, z0):
    # the board's admittance at RFOUT that leaves 1/R beside the chip's own
    chip = output_admittance(s, z0)
    return 1 / collector - chip.real - 1j * chip.imag, chip


def collector_load(s, collector, z0):
    board, chip = board_admittance(s, collector, z0)
    if not board.real > 0:
        raise ReachError(
            f"1/R for R = {collector:.6g} ohm is {1e3 / collector:.6g} mS, not above the chip's output conductance "
            f"of {chip.real * 1e3:.6g} mS, so no passive board gives R"
        )
    return (1 - z0 * board) / (1 + z0 * board)


def load_line_match(s, collector, z0):
    load = complex(collector_load(s, collector, z0))
    source = complex(input_reflection(s, load)).conjugate()
    if abs(source) >= 1:
        raise MatchError(f"the chip's input reflects {abs(source):.6g} under the load for {collector:.6g} ohm at the collector, so no passive source matches it")
    return source, load


def l_network(target, z0, frequency):
    # A shunt C at the z0 side and a series L towards the chip present
    # jwL + z0 || 1/(jwC), which reaches only a resistance below z0 and an
    # inductive remainder.
    omega = 2 * math.pi * frequency
    resistance = target.real
    if not 0 < resistance < z0:
        raise MatchError(f"a shunt C and series L from {z0:g} ohm cannot reach {target:.4g} ohm (real part not below {z0:g})")
    q = math.sqrt(z0 / resistance - 1)
    capacitance = q / (omega * z0)
    inductance = (target.imag + z0 * q / (1 + q * q)) / omega
    if inductance <= 0:
        raise MatchError(f"a shunt C and series L from {z0:g} ohm cannot reach {target:.4g} ohm (series L not positive)")
    return capacitance, inductance


def l_network_chip(target, z0, frequency):
    # A series L from z0 and a shunt C at the chip present
    # jwC + 1/(z0 + jwL), which reaches only a parallel resistance above z0
    # and a capacitive remainder.
    omega = 2 * math.pi * frequency
    wanted = 1 / target
    if not 0 < wanted.real < 1 / z0:
        raise MatchError(f"a series L and shunt C from {z0:g} ohm cannot reach {target:.4g} ohm (parallel resistance not above {z0:g})")
    reactance = math.sqrt(z0 / wanted.real - z0 * z0)
    inductance = reactance / omega
    capacitance = (wanted.imag + reactance * wanted.real / z0) / omega
    if capacitance <= 0:
        raise MatchError(f"a series L and shunt C from {z0:g} ohm cannot reach {target:.4g} ohm (shunt C not positive)")
    return capacitance, inductance


def chip_side(target, z0):
    # Each passive target is reached by one orientation only. The chip-side
    # shunt C adds capacitive susceptance alone, so an inductive target is
    # judged by its series resistance and a capacitive one by its parallel resistance.
    if target.real <= 0:
        return False
    if target.imag > 0:
        return target.real >= z0
    return 1 / (1 / target).real >= z0


def section(target, z0, frequency):
    if chip_side(target, z0):
        return True, *l_network_chip(target, z0, frequency)
    return False, *l_network(target, z0, frequency)


def output_target(load, choke, block, frequency):
    # the choke and the DC block sit between the chip and the L-network
    omega = 2 * math.pi * frequency
    admittance = 1 / load - 1 / (1j * omega * choke)
    return 1 / admittance - 1 / (1j * omega * block)


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def board_from(source, load, board, frequency, z0):
    values = {"l_choke": board["choke"], "c_block": board["block"]}
    targets = {
        "input": impedance(source, z0),
        "output": output_target(impedance(load, z0), board["choke"], board["block"], frequency),
    }
    for port, target in targets.items():
        try:
            at_chip, capacitance, inductance = section(target, z0, frequency)
        except MatchError as error:
            raise MatchError(f"{port} network: {error}") from None
        values[f"l_{port}"] = rounded(inductance)
        values[SHUNTS[port][at_chip]] = rounded(capacitance)
    values["l_return_max"] = board["return_max"]
    return {name: values[name] for name in board_parameters(values)}


def conjugate_board(s, board, frequency, z0):
    return board_from(*conjugate_match(*s), board, frequency, z0)


def load_line_board(s, board, frequency, z0, collector):
    return board_from(*load_line_match(s, collector, z0), board, frequency, z0)


# two-port algebra for the board's networks
def series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ij...,jk...->ik...", total, stage)
    return total


def s_to_abcd(s, z0):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.array([[a, b], [c, d]])


def abcd_to_s(abcd, z0):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return np.moveaxis(np.array([[s11, s12], [s21, s22]]), (0, 1), (-2, -1))


def looking_into(abcd, termination):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (a * termination + b) / (c * termination + d)


def looking_back(abcd, termination):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (d * termination + b) / (c * termination + a)


def shunt_name(values, port):
    at_port, at_chip = SHUNTS[port]
    if at_port in values and at_chip in values:
        raise MatchError(f"both .param {at_port} and .param {at_chip}, where the {port} has one shunt C")
    if at_port not in values and at_chip not in values:
        raise MatchError(f"no .param {at_port} or .param {at_chip}")
    return at_chip if at_chip in values else at_port


def board_parameters(values):
    names = []
    for name in BOARD_ORDER:
        if name in SHUNTS:
            names.append(shunt_name(values, name))
        elif name in values:
            names.append(name)
        else:
            raise MatchError(f"no .param {name}")
    return names


def input_network(values, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    inductor = series(1j * omega * values["l_input"])
    if shunt_name(values, "input") == "c_input_chip":
        return cascade(inductor, shunt(1j * omega * values["c_input_chip"]))
    return cascade(shunt(1j * omega * values["c_input"]), inductor)


def output_network(values, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    feed = (shunt(1 / (1j * omega * values["l_choke"])), series(1 / (1j * omega * values["c_block"])))
    inductor = series(1j * omega * values["l_output"])
    if shunt_name(values, "output") == "c_output_chip":
        return cascade(*feed, shunt(1j * omega * values["c_output_chip"]), inductor)
    return cascade(*feed, inductor, shunt(1j * omega * values["c_output"]))


def embed(chip, values, frequency, z0):
    # the bench's board: source, board_input, chip, board_output, load
    chip = s_to_abcd(np.asarray(chip, dtype=complex), z0)
    return abcd_to_s(cascade(input_network(values, frequency), chip, output_network(values, frequency)), z0)


def collector_resistance(s, values, frequency, z0):
    # the board's and the chip's own conductance at RFOUT together
    chip = output_admittance(s, z0)
    board = 1 / looking_into(output_network(values, frequency), z0)
    return float(1 / (chip.real + board.real))


def transducer_gain_db(s, values, frequency, z0):
    embedded = embed(np.array(s, dtype=complex).reshape(1, 2, 2), values, [frequency], z0)[0]
    return 20 * math.log10(abs(embedded[1, 0]))


def read_board(path=BOARD_FILE):
    values = {}
    for number, line in enumerate(files.read_text(path, "the board include").splitlines(), start=1):
        fields = line.split()
        if fields[:1] != [".param"]:
            continue
        if len(fields) != 4 or fields[2] != "=":
            raise MatchError(f"{path}, line {number}: not a '.param NAME = VALUE' line")
        try:
            values[fields[1]] = spice_number(fields[3])
        except (ValueError, spice.SpiceError):
            raise MatchError(f"{path}, line {number}: {fields[1]} reads {fields[3]!r}, not a number") from None
    try:
        board_parameters(values)
    except MatchError as error:
        raise MatchError(f"{path}: {error}") from None
    return values


def spice_number(text):
    value = spice.number(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def spice_text(value, unit):
    scale = {"H": ("n", 1e-9), "F": ("p", 1e-12)}[unit]
    return f"{rounded(value / scale[1]):g}{scale[0]}"


def unit(name):
    return "H" if name.startswith("l_") else "F"


BOARD_HEADER = """\
* generated by python -m gigdrive.match from {specification}, not to be edited by hand
* Evaluation board parts, one fixed set for every bench, corner and sample.
* The output is a load-line match at {frequency:g} GHz that gives {collector:.4g} ohm at the
* collector, counted with the chip's own output conductance with RFIN shorted,
* and the input is conjugately matched under that load. The chip is the schematic netlist
* {netlist} at the {corner} corner, simulated by benches/match.sp with the
* emitters returned through {return_match:g} nH, half of l_return_max. The choke and
* the DC block are taken into the output network. Each port is a series L and
* a shunt C, rounded to {digits} digits. The C sits at the chip side (c_input_chip,
* c_output_chip) where the port's target is inductive with a series resistance
* of at least {z0:g} ohm or capacitive with a parallel resistance of at least
* {z0:g} ohm, and at the {z0:g} ohm side (c_input, c_output) otherwise.
"""

INPUT_SECTIONS = {
    "c_input": ("c1 source 0 {c_input}", "l1 source chip {l_input}"),
    "c_input_chip": ("l1 source chip {l_input}", "c1 chip 0 {c_input_chip}"),
}

OUTPUT_SECTIONS = {
    "c_output": ("l2 match load {l_output}", "c2 load 0 {c_output}"),
    "c_output_chip": ("c2 match 0 {c_output_chip}", "l2 match load {l_output}"),
}


def board_text(values, collector, specification, netlist, corner, frequency, z0):
    names = board_parameters(values)
    lines = [
        BOARD_HEADER.format(
            specification=specification,
            netlist=netlist,
            corner=corner,
            frequency=frequency / 1e9,
            collector=collector,
            return_match=values["l_return_max"] / 2 / 1e-9,
            z0=z0,
            digits=DIGITS,
        ).rstrip("\n")
    ]
    lines += [f".param {name} = {spice_text(values[name], unit(name))}" for name in names]
    lines += ["", ".subckt board_input source chip", *INPUT_SECTIONS[shunt_name(values, "input")], ".ends board_input"]
    lines += ["", ".subckt board_output chip load supply", "l1 supply chip {l_choke}", "c1 chip match {c_block}"]
    lines += [*OUTPUT_SECTIONS[shunt_name(values, "output")], ".ends board_output"]
    return "\n".join(lines) + "\n"


def chip_at_carrier(path, frequency):
    try:
        swept, s, _ = measure.read_wrdata(path, measure.SPARAM_VECTORS)
    except measure.MeasureError as error:
        raise MatchError(str(error)) from None
    nearest = int(np.argmin(np.abs(swept - frequency)))
    if abs(swept[nearest] - frequency) > 1e-6 * frequency:
        raise MatchError(f"{path}: no point at {frequency / 1e9:g} GHz")
    return tuple(complex(s[name][nearest]) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))


def simulate(specification, work):
    # the chip at the match corner, emitters returned through half the greatest return
    kit = sim.kit(specification.kit_root.parent, specification.kit_root.name)
    corners = sim.read_corners(specification.configurations, kit)
    if specification.match_corner not in corners:
        raise MatchError(f"{shown(specification.path)}: board.match_corner: no corner {specification.match_corner}")
    bench = sim.Bench(MATCH_BENCH, ROOT / "benches" / f"{MATCH_BENCH}.sp")
    folder = Path(work) / MATCH_BENCH / specification.match_corner
    half = specification.return_max / 2
    sim.run(bench, corners[specification.match_corner], folder, kit, params=[f"l_return_match={half:.6g}"])
    return chip_at_carrier(folder / MATCH_FILE, specification.frequency), list(corners.values())


def collector_target(specification, corners):
    if specification.collector is not None:
        return specification.collector
    try:
        return loadline.over_corners(corners, specification.knee, specification.vce_max, specification.output_power_dbm).load
    except loadline.LoadLineError as error:
        raise MatchError(f"{shown(specification.path)}: board.collector_ohm: not given, and the load line has no optimum load ({error})") from None


def load_line_values(specification, s, collector):
    try:
        return load_line_board(s, specification.board, specification.frequency, specification.impedance, collector)
    except MatchError as error:
        given = "" if specification.collector is not None else "not given, so R is the load line's optimum load, and "
        raise MatchError(f"{shown(specification.path)}: board.collector_ohm: {given}{error}") from None


def designed(specification, work):
    s, corners = simulate(specification, work)
    collector = collector_target(specification, corners)
    return load_line_values(specification, s, collector), collector


def compared(specification, work):
    s, corners = simulate(specification, work)
    boards = {
        "load_line": load_line_values(specification, s, collector_target(specification, corners)),
        "conjugate": conjugate_board(s, specification.board, specification.frequency, specification.impedance),
    }
    figures = {}
    for name, values in boards.items():
        figures[f"gain_{name}_db"] = transducer_gain_db(s, values, specification.frequency, specification.impedance)
    for name, values in boards.items():
        figures[f"collector_{name}_ohm"] = collector_resistance(s, values, specification.frequency, specification.impedance)
    return figures


def write_board(specification, values, collector, output=BOARD_FILE):
    text = board_text(
        values, collector, shown(specification.path), shown(sim.NETLIST), specification.match_corner, specification.frequency, specification.impedance
    )
    output = Path(output)
    partial = output.with_name(output.name + ".partial")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(output)
    except OSError as error:
        raise MatchError(f"{output}: cannot write the board include ({error.strerror})") from None


def main(argv=None):
    parser = measure.Parser(prog="python -m gigdrive.match")
    parser.add_argument("--specification", type=Path, default=specification.SPECIFICATION_FILE)
    parser.add_argument("--output", type=Path, default=BOARD_FILE, help="board include (default benches/board.inc)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "match", help="run folder parent")
    parser.add_argument("--compare", action="store_true", help="gain and collector resistance of the load-line and conjugate boards, no board written")
    arguments = parser.parse_args(argv)
    try:
        found = specification.load(arguments.specification)
        if arguments.compare:
            figures = compared(found, arguments.work)
        else:
            values, collector = designed(found, arguments.work)
            write_board(found, values, collector, arguments.output)
            figures = {"collector_ohm": collector, **values}
    except (MatchError, specification.SpecificationError, sim.SimError, FileError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
