import sys
from pathlib import Path

from gigdrive import loadline, match, measure, predict, report, sim, sizes, sizing, specification, stability
from gigdrive.files import FileError

ERRORS = (
    FileError,
    loadline.LoadLineError,
    match.MatchError,
    measure.MeasureError,
    predict.PredictError,
    report.ReportError,
    sim.SimError,
    sizes.SizesError,
    sizing.SizingError,
    specification.SpecificationError,
    stability.StabilityError,
)


def inputs(arguments):
    found = specification.load(arguments.specification)
    design = sizes.load(found.sizes)
    kit = sim.kit(found.kit_root.parent, found.kit_root.name)
    corners = list(sim.read_corners(found.configurations, kit).values())
    if arguments.corners:
        names = [name.strip() for name in arguments.corners.split(",")]
        corners = sim.chosen({corner.name: corner for corner in corners}, names, "corner", specification.shown(found.path))
    return found, design, kit, corners


def size(arguments):
    found, design, _, corners = inputs(arguments)
    sizing.typical_and_hot(found, corners)
    values, collector = match.designed(found, arguments.out)
    lines = sizing.size(found, design, corners, values)
    match.write_board(found, values, collector, arguments.board)
    print(sizing.text(lines))
    print()
    print(f"{match.shown(arguments.board)}: " + ", ".join(f"{name} {match.spice_text(values[name], match.unit(name))}" for name in match.board_parameters(values)))


def predicted_all(found, design, corners, board):
    return {corner.name: report.predicted(found, design, corner, board) for corner in corners}


def predict_command(arguments):
    found, design, _, corners = inputs(arguments)
    predictions = predicted_all(found, design, corners, match.read_board())
    header = ["Corner"] + [f"{figure.name}" for figure in report.FIGURES] + ["vce_peak_v"]
    rows = [
        [corner.name]
        + [report.number(predictions[corner.name][figure.name], figure.digits) for figure in report.FIGURES]
        + [report.number(predictions[corner.name]["vce_peak_v"], 2)]
        for corner in corners
    ]
    print(report.table_text(header, rows))


def report_command(arguments):
    found, design, kit, corners = inputs(arguments)
    typical = {corner.name: corner for corner in corners}.get(found.match_corner)
    if arguments.document and typical is None:
        raise report.ReportError(f"{specification.shown(found.path)}: board.match_corner: corner {found.match_corner} is not among the corners run, and the plots are drawn there")
    board = match.read_board()
    predictions = predicted_all(found, design, corners, board)
    ci_names = {corner.name for corner in report.ci_corners_of(kit)}
    benches = sim.chosen(sim.read_benches(sim.BENCHES), list(report.BENCHES), "bench", sim.BENCHES)
    rows = sim.sweep(benches, corners, arguments.out, kit, arguments.netlist, workers=arguments.workers)
    table = report.compared(corners, predictions, report.simulated(rows))
    print("Miss of each figure at each corner, prediction minus simulation (per cent for currents)")
    print(report.corner_misses_text(table, corners, ci_names))
    print()
    print(report.summary_text(table))

    if arguments.document:
        # the chip at the carrier for the circles, with no return inductance as in the hand model
        carrier = sim.Bench(report.CARRIER_BENCH, report.ROOT / "benches" / f"{report.CARRIER_BENCH}.sp")
        sim.run(carrier, typical, arguments.out / report.CARRIER_BENCH / typical.name, kit, arguments.netlist, ["l_return_match=0"])
        report.write_document(arguments.document, arguments.run, found, corners, predictions, table, ci_names, arguments.out)


def main(argv=None):
    parser = measure.Parser(prog="python -m gigdrive")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (
        ("size", "sizing equations against the sizes, and the board's match written"),
        ("predict", "hand predictions at every corner"),
        ("report", "hand predictions against gigdrive.sim runs, with the miss of each figure"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("--specification", type=Path, default=specification.SPECIFICATION_FILE)
        command.add_argument("--corners", metavar="NAME,NAME", help="corners (default: every corner of the configurations)")
        if name == "size":
            command.add_argument("--board", type=Path, default=match.BOARD_FILE, help="board include to write")
            command.add_argument("--out", type=Path, default=report.ROOT / "build" / "size", help="run folder parent")
        if name == "report":
            command.add_argument("--out", type=Path, default=report.ROOT / "build" / "report", help="run folder parent")
            command.add_argument("--netlist", type=Path, default=sim.NETLIST, help="cell netlist (default the schematic)")
            command.add_argument("--workers", type=sim.count, help="runs at once")
            command.add_argument("--document", type=Path, help="write this document and its plots")
            command.add_argument("--run", default="a run of python -m gigdrive report", help="the run that the document names")
    arguments = parser.parse_args(argv)

    try:
        {"size": size, "predict": predict_command, "report": report_command}[arguments.command](arguments)
    except ERRORS as error:
        print(f"gigdrive {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
