import math
import sys
from pathlib import Path

import numpy as np

from gigdrive import files, measure, sim, specification, spice, stability
from gigdrive.files import FileError, shown

ROOT = Path(__file__).resolve().parent.parent
BOARD_FILE = ROOT / "benches" / "board.inc"
MATCH_BENCH = "match"
MATCH_FILE = "match.dat"
DIGITS = 3


class MatchError(Exception):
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


def reflection(z, z0):
    return (z - z0) / (z + z0)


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


def output_target(load, choke, block, frequency):
    # the choke and the DC block sit between the chip and the L-network
    omega = 2 * math.pi * frequency
    admittance = 1 / load - 1 / (1j * omega * choke)
    return 1 / admittance - 1 / (1j * omega * block)


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def board_values(s, board, frequency, z0):
    source, load = conjugate_match(*s)
    c_input, l_input = l_network(impedance(source, z0), z0, frequency)
    target = output_target(impedance(load, z0), board["choke"], board["block"], frequency)
    c_output, l_output = l_network(target, z0, frequency)
    return {
        "l_choke": board["choke"],
        "c_block": board["block"],
        "l_input": rounded(l_input),
        "c_input": rounded(c_input),
        "l_output": rounded(l_output),
        "c_output": rounded(c_output),
        "l_return_max": board["return_max"],
    }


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


def input_network(values, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return cascade(shunt(1j * omega * values["c_input"]), series(1j * omega * values["l_input"]))


def output_network(values, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return cascade(
        shunt(1 / (1j * omega * values["l_choke"])),
        series(1 / (1j * omega * values["c_block"])),
        series(1j * omega * values["l_output"]),
        shunt(1j * omega * values["c_output"]),
    )


def embed(chip, values, frequency, z0):
    # the bench's board: source, board_input, chip, board_output, load
    chip = s_to_abcd(np.asarray(chip, dtype=complex), z0)
    return abcd_to_s(cascade(input_network(values, frequency), chip, output_network(values, frequency)), z0)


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
    missing = [name for name in BOARD_PARAMETERS if name not in values]
    if missing:
        raise MatchError(f"{path}: no .param {missing[0]}")
    return values


BOARD_PARAMETERS = ("l_choke", "c_block", "l_input", "c_input", "l_output", "c_output", "l_return_max")


def spice_number(text):
    value = spice.number(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def spice_text(value, unit):
    scale = {"H": ("n", 1e-9), "F": ("p", 1e-12)}[unit]
    return f"{rounded(value / scale[1]):g}{scale[0]}"


BOARD_TEXT = """\
* generated by python -m gigdrive.match from {specification}, not to be edited by hand
* Evaluation board parts, one fixed set for every bench, corner and sample.
* The match is the simultaneous conjugate match at {frequency:g} GHz (Fundamentals
* of RF amplifier design, chapter 1, equations 3 and 4) of the schematic netlist
* {netlist} at the {corner} corner, simulated by benches/match.sp with the
* emitters returned through {return_match:g} nH, half of l_return_max. The choke and
* the DC block are taken into the output network. Each port is a shunt C at the
* 50 ohm side and a series L to the chip, rounded to {digits} digits.
.param l_choke = {l_choke}
.param c_block = {c_block}
.param l_input = {l_input}
.param c_input = {c_input}
.param l_output = {l_output}
.param c_output = {c_output}
.param l_return_max = {l_return_max}

.subckt board_input source chip
c1 source 0 {{c_input}}
l1 source chip {{l_input}}
.ends board_input

.subckt board_output chip load supply
l1 supply chip {{l_choke}}
c1 chip match {{c_block}}
l2 match load {{l_output}}
c2 load 0 {{c_output}}
.ends board_output
"""


def board_text(values, specification, netlist, corner, frequency):
    units = {name: ("H" if name.startswith("l_") else "F") for name in BOARD_PARAMETERS}
    return BOARD_TEXT.format(
        specification=specification,
        netlist=netlist,
        corner=corner,
        frequency=frequency / 1e9,
        return_match=values["l_return_max"] / 2 / 1e-9,
        digits=DIGITS,
        **{name: spice_text(values[name], units[name]) for name in BOARD_PARAMETERS},
    )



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
    return chip_at_carrier(folder / MATCH_FILE, specification.frequency)


def designed(specification, work):
    s = simulate(specification, work)
    return board_values(s, specification.board, specification.frequency, specification.impedance)


def write_board(specification, values, output=BOARD_FILE):
    text = board_text(values, shown(specification.path), shown(sim.NETLIST), specification.match_corner, specification.frequency)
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
    arguments = parser.parse_args(argv)
    try:
        found = specification.load(arguments.specification)
        values = designed(found, arguments.work)
        write_board(found, values, arguments.output)
    except (MatchError, specification.SpecificationError, sim.SimError, FileError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {values[name]:.6g}" for name in BOARD_PARAMETERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
