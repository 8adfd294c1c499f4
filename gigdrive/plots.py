import argparse
import math
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from gigdrive import linearity, measure
from gigdrive.files import ROOT, FileError, read_configs, shown

# fixed metadata, so a redrawn picture differs only where its data differ
METADATA = {"Software": None}


def smith_grid(axes):
    angle = np.linspace(0, 2 * np.pi, 361)
    axes.plot(np.cos(angle), np.sin(angle), color="black", linewidth=1.0)
    axes.plot([-1, 1], [0, 0], color="0.7", linewidth=0.5)

    # constant resistance and reactance
    for resistance in (0.2, 0.5, 1.0, 2.0, 5.0):
        centre, radius = resistance / (1 + resistance), 1 / (1 + resistance)
        axes.plot(centre + radius * np.cos(angle), radius * np.sin(angle), color="0.8", linewidth=0.5)
    for reactance in (0.2, 0.5, 1.0, 2.0, 5.0):
        for sign in (1, -1):
            z = 1j * sign * reactance + np.linspace(0, 50, 2000) ** 2
            gamma = (z - 1) / (z + 1)
            axes.plot(gamma.real, gamma.imag, color="0.8", linewidth=0.5)


def stability_circles(path, circles, points, title):
    figure, axes = plt.subplots(figsize=(6, 6))
    smith_grid(axes)
    angle = np.linspace(0, 2 * np.pi, 721)
    styles = {"source": "tab:blue", "load": "tab:red"}
    for label, kind, centre, radius, dashed in circles:
        curve = centre + radius * np.exp(1j * angle)
        axes.plot(curve.real, curve.imag, color=styles[kind], linestyle="--" if dashed else "-", linewidth=1.2, label=label)
    for label, kind, gamma in points:
        axes.plot(gamma.real, gamma.imag, marker="o", color=styles[kind], linestyle="none", label=label)
    axes.set_xlim(-1.6, 1.6)
    axes.set_ylim(-1.6, 1.6)
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])
    axes.set_title(title, fontsize=10)
    axes.legend(loc="lower left", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)


def k_against_frequency(path, curves, band, title):
    figure, axes = plt.subplots(figsize=(7, 4))
    for label, frequency, k, dashed in curves:
        axes.semilogx(np.asarray(frequency) / 1e9, k, linestyle="--" if dashed else "-", linewidth=1.2, label=label)
    axes.axhline(1.0, color="black", linewidth=0.8)
    for edge in band:
        axes.axvline(edge / 1e9, color="0.6", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett K")
    top = max(float(np.max(k)) for _, _, k, _ in curves)
    axes.set_ylim(0, min(math.ceil(top + 0.5), 20))
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=METADATA)
    plt.close(figure)


# linearity

SPECTRUM_HZ = (1.894e9, 1.905e9)
CONFIGURATION = ROOT / "signoff" / "driver.toml"
LINEARITY_BENCH = "linearity"
RUN_FOLDERS = ROOT / "build" / "signoff" / "driver" / "spec" / LINEARITY_BENCH
GENERATOR = "python -m gigdrive.plots linearity"

# single_steps needs the feed's resistance for Q1's base current, which is
# not drawn, so any positive value does.
UNDRAWN_FEED_OHM = 1.0


class PlotError(Exception):
    pass


def post_option(tokens, name):
    for index, token in enumerate(tokens):
        if token == name:
            return tokens[index + 1] if index + 1 < len(tokens) else ""
        if token.startswith(name + "="):
            return token.split("=", 1)[1]
    return None


def post_timing(configuration):
    # settling and carrier periods from the bench's post line
    try:
        tables = read_configs([configuration], ROOT, shown)
    except FileError as error:
        raise PlotError(str(error)) from None
    for path, data in tables:
        benches = data.get("bench", [])
        if not isinstance(benches, list):
            continue
        for bench in benches:
            if not isinstance(bench, dict) or bench.get("name") != LINEARITY_BENCH:
                continue
            post = bench.get("post")
            if not isinstance(post, str):
                raise PlotError(f"{shown(path)}: bench {LINEARITY_BENCH}: post is {post!r}, not a command line")
            try:
                tokens = shlex.split(post)
            except ValueError as error:
                raise PlotError(f"{shown(path)}: bench {LINEARITY_BENCH}: post does not split into words ({error})") \
                    from None
            timing = []
            for name, convert in (("--settle", measure.duration), ("--periods", measure.whole)):
                text = post_option(tokens, name)
                if text is None:
                    raise PlotError(f"{shown(path)}: bench {LINEARITY_BENCH}: post has no {name}")
                try:
                    timing.append(convert(text))
                except argparse.ArgumentTypeError as error:
                    raise PlotError(f"{shown(path)}: bench {LINEARITY_BENCH}: post {name} {error}") from None
            return tuple(timing)
    raise PlotError(f"{shown(configuration)}: no bench {LINEARITY_BENCH} to take the settling and the window from")
    return None


def gain_and_am_pm(path, curve, title, metadata):
    powers = [step.power_dbm for step in curve.steps]
    gains = [step.gain_db for step in curve.steps]
    shift = linearity.phase_shift(curve.steps)
    figure, gain_axes = plt.subplots(figsize=(7, 4.5))
    phase_axes = gain_axes.twinx()

    # The window is shaded on the phase axes, which lie below the gain axes,
    # so that it hides neither curve.
    phase_axes.axvspan(curve.ip1db_dbm, curve.window_end_dbm, color="0.9", zorder=0,
                      label=f"monotonic window, {linearity.MONOTONIC_WINDOW_DB:g} dB past IP1dB")
    gain_axes.axhline(curve.small_signal_db - linearity.COMPRESSION_DB, color="0.6", linewidth=0.6, linestyle=":")
    gain_axes.axvline(curve.ip1db_dbm, color="black", linewidth=0.8, linestyle="--",
                      label=f"IP1dB {curve.ip1db_dbm:.1f} dBm, OP1dB {curve.op1db_dbm:.1f} dBm")

    # one point per single-tone step
    gain_axes.plot(powers, gains, color="tab:blue", marker="o", markersize=3, linewidth=1.2, label="transducer gain")
    phase_axes.plot(powers, shift, color="tab:red", marker="s", markersize=3, linewidth=1.2, label="AM-PM")

    # A phase axis narrower than a degree is widened about its middle, so
    # that rounding noise on a flat phase is not drawn as AM-PM.
    low, high = min(float(shift.min()), 0.0), max(float(shift.max()), 0.0)
    if high - low < 1.0:
        phase_axes.set_ylim((low + high) / 2 - 0.5, (low + high) / 2 + 0.5)

    gain_axes.set_xlabel("available input power (dBm)")
    gain_axes.set_ylabel("transducer gain (dB)", color="tab:blue")
    phase_axes.set_ylabel("AM-PM against small signal (degrees)", color="tab:red")
    gain_axes.set_zorder(phase_axes.get_zorder() + 1)
    gain_axes.patch.set_visible(False)
    gain_axes.grid(True, linewidth=0.3)
    gain_axes.set_title(title, fontsize=10)
    handles = [gain_axes.get_legend_handles_labels(), phase_axes.get_legend_handles_labels()]
    gain_axes.legend(handles[0][0] + handles[1][0], handles[0][1] + handles[1][1], loc="upper center",
                     bbox_to_anchor=(0.5, -0.14), ncol=2, fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=metadata)
    plt.close(figure)


def two_tone_spectrum(path, frequencies, levels, pair, title, metadata):
    low, high = sorted(linearity.NARROW_HZ)
    products = (2 * low - high, 2 * high - low)
    top = 10 * math.ceil(max(pair.tones_out_dbm) / 10 + 2)
    floor = 10 * math.floor(min(pair.im3_dbm) / 10 - 3)

    # lines below the floor are cut there and carry no marker
    above = levels > floor
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.vlines(frequencies / 1e9, floor, np.clip(levels, floor, None), color="tab:blue", linewidth=1.2)
    axes.plot(frequencies[above] / 1e9, levels[above], color="tab:blue", marker="o", markersize=3, linestyle="none")

    # tones and IM3 products, with the figures of the post script
    labels = [(frequency, level, "tone") for frequency, level in zip((low, high), pair.tones_out_dbm)]
    labels += [(frequency, level, "IM3") for frequency, level in zip(products, pair.im3_dbm)]
    for frequency, level, kind in labels:
        side = -1 if frequency < (low + high) / 2 else 1
        axes.annotate(f"{kind} {frequency / 1e9:.3f} GHz\n{level:.1f} dBm", (frequency / 1e9, level),
                      xytext=(5 * side, 4), textcoords="offset points", ha="right" if side < 0 else "left",
                      va="bottom", fontsize=7)

    axes.set_xlim(SPECTRUM_HZ[0] / 1e9 - 0.0005, SPECTRUM_HZ[1] / 1e9 + 0.0005)
    axes.set_ylim(floor, top)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output power into 50 ohm (dBm)")
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.grid(True, linewidth=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata=metadata)
    plt.close(figure)


def linearity_plots(data, folder, corner, netlist, settle, periods):
    data = Path(data)
    folder = Path(folder)
    targets = {"gain": folder / "linearity_gain.png", "spectrum": folder / "linearity_spectrum.png"}

    # a bad output folder is refused before the long read
    if not folder.is_dir():
        reason = "no such folder" if not folder.exists() else "not a folder"
        raise PlotError(f"{folder}: {reason}, so the linearity plots are not written")
    for target in targets.values():
        if target.exists() and not target.is_file():
            raise PlotError(f"{target}: not a file, so the linearity plots are not written")

    # every number is the post script's
    try:
        waveforms = linearity.read(data)
        result = linearity.analyse(waveforms, settle, periods, UNDRAWN_FEED_OHM)
        frequencies, levels = linearity.spectrum(waveforms, result.narrow.segment, settle, linearity.NARROW_HZ,
                                                 SPECTRUM_HZ)
    except linearity.LinearityError as error:
        raise PlotError(str(error)) from None

    # both are drawn beside their targets before either is replaced
    metadata = {**METADATA, "Description": f"generated by {GENERATOR} from {shown(data)}"}
    spacing = (max(linearity.NARROW_HZ) - min(linearity.NARROW_HZ)) / 1e6
    partial = {name: target.with_name(target.stem + ".partial.png") for name, target in targets.items()}
    try:
        gain_and_am_pm(partial["gain"], result.compression,
                       f"Gain and AM-PM at {linearity.CARRIER_HZ / 1e9:g} GHz, {corner}, {netlist}", metadata)
        two_tone_spectrum(partial["spectrum"], frequencies, levels, result.narrow,
                          f"Output of the {spacing:g} MHz pair at {result.narrow.tone_in_dbm:g} dBm per tone, "
                          f"{corner}, {netlist}", metadata)
        for name, target in targets.items():
            partial[name].replace(target)
    except OSError as error:
        raise PlotError(f"{folder}: cannot write the linearity plots ({error.strerror})") from None
    finally:
        for leftover in partial.values():
            leftover.unlink(missing_ok=True)
    return list(targets.values())


def text_argument(text):
    if not text.strip():
        raise argparse.ArgumentTypeError("the name is empty")
    return text


def main(argv=None):
    parser = measure.Parser(prog="python -m gigdrive.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("linearity", help="gain, AM-PM and two-tone spectrum of one linearity run")
    command.add_argument("--corner", type=text_argument, default="tt", help="corner named in the titles (default tt)")
    command.add_argument("--data", type=Path,
                         help="the run's wrdata (default build/signoff/driver/spec/linearity/CORNER/linearity.dat)")
    command.add_argument("--output-folder", type=Path, default=ROOT / "doc",
                         help="folder of the PNG files (default doc)")
    command.add_argument("--netlist", type=text_argument, default="rc-extracted netlist",
                         help="netlist named in the titles (default rc-extracted netlist)")
    command.add_argument("--settle", type=measure.duration,
                         help="settling of each step in seconds "
                              "(default the bench's post line)")
    command.add_argument("--periods", type=measure.whole,
                         help="carrier periods in each single-tone window "
                              "(default the bench's post line)")
    command.add_argument("--configuration", type=Path, default=CONFIGURATION, help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    try:
        timing = (arguments.settle, arguments.periods)
        if arguments.settle is None or arguments.periods is None:
            timing = post_timing(arguments.configuration)
        settle = timing[0] if arguments.settle is None else arguments.settle
        periods = timing[1] if arguments.periods is None else arguments.periods
        data = arguments.data or RUN_FOLDERS / arguments.corner / linearity.DATA_FILE
        written = linearity_plots(data, arguments.output_folder, arguments.corner, arguments.netlist, settle, periods)
    except PlotError as error:
        print(f"plots {arguments.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(shown(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
