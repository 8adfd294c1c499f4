import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DATA_FILE = "linearity.dat"
FEED = ("r_ballast", "r_series")
CORNER_FIELDS = ("process", "hbt", "res", "cap", "vdd", "temp")

LOAD_OHM = 50.0
SOURCE_OHM = 50.0

CARRIER_HZ = 1.9e9
NARROW_HZ = (1.899e9, 1.900e9)
WIDE_HZ = (1.895e9, 1.905e9)

COMPRESSION_DB = 1.0
MONOTONIC_FROM_DB = 0.5
MONOTONIC_WINDOW_DB = 8.0
FINEST_STEP_DB = 1.0
REFERENCE_BELOW_DB = 20.0
TONE_BELOW_DB = 20.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
HARMONICS = 8
MOST_LOSS_DB = 0.2

# the gates and levels that the deck's PWL sources hold steady over a segment
COLUMNS = ("v(power)", "v(tone)", "v(lower)", "v(wide)", "v(drive)", "v(load)", "v(rfout)", "i(vdd)",
           "v(xdut.ref)", "v(xdut.qb)")
LEVEL_TOLERANCE = 1e-6
GRID_TOLERANCE = 1e-6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class LinearityError(Exception):
    pass


@dataclass
class Waveforms:
    path: Path
    time: np.ndarray
    columns: dict
    step: float


@dataclass
class Segment:
    kind: str
    start: float
    end: float
    power_dbm: float


@dataclass
class Step:
    power_dbm: float
    gain_db: float
    phase_deg: float
    icc_ma: float
    vce_peak_v: float
    base_ua: float
    base_v: float


@dataclass
class TwoTone:
    tone_in_dbm: float
    tones_out_dbm: tuple
    im3_dbm: tuple
    oip3_dbm: tuple
    segment: Segment = None


@dataclass
class Compression:
    small_signal_db: float
    crossings: list
    op1db_dbm: float
    ip1db_dbm: float
    icc_max_ma: float
    am_pm_deg: float
    am_pm_signed_deg: float
    vce_peak_v: float
    gain_rise_db: float
    base_min_ua: float
    base_at_op1db_ua: float
    base_rise_mv: float
    window_end_dbm: float
    steps: list = field(default_factory=list)


# Q1's mean base current is read across r_ballast and r_series, whose
# resistance at the run's corner comes from the kit's card.
def feed_resistance(environment, design_path=None):
    from gigdrive import predict, sizes, specification

    corner = {"name": environment.get("SIGNOFF_CORNER", "")}
    for name in CORNER_FIELDS:
        key = f"SIGNOFF_{name.upper()}"
        text = environment.get(key)
        if not text:
            raise LinearityError(f"{key} is not set, so the base feed's resistance at the corner is unknown")
        if name in ("vdd", "temp"):
            try:
                corner[name] = float(text)
            except ValueError:
                raise LinearityError(f"{key} reads {text!r}, not a number") from None
        else:
            corner[name] = text
    try:
        found = specification.load()
        design = sizes.load(design_path or found.sizes)
        kit = predict.Kit(found.kit_root.parent, corner)
        return sum(kit.resistors.value("rppd", design[name]["w"], design[name]["l"]) for name in FEED)
    except (predict.PredictError, specification.SpecificationError, sizes.SizesError) as error:
        raise LinearityError(str(error)) from None


# reading

def read(path):
    path = Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise LinearityError(f"{path}: cannot read ({error.strerror})") from None
    try:
        lines = [(number, line) for number, line in enumerate(text.decode("utf-8").splitlines(), start=1) if line.strip()]
    except UnicodeDecodeError:
        raise LinearityError(f"{path}: not UTF-8 text") from None
    if not lines:
        raise LinearityError(f"{path}: empty file")

    # A row cut inside its last number still reads as a number, so a file
    # whose last line has no line end is taken as cut short.
    if not text.endswith(b"\n"):
        raise LinearityError(f"{path}:{lines[-1][0]}: the last line has no line end, so the file is cut short")

    header_number, header = lines[0]
    names = header.split()
    if not names or names[0] != "time":
        raise LinearityError(f"{path}:{header_number}: first column is not time (set wr_vecnames and wr_singlescale)")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise LinearityError(f"{path}:{header_number}: no column {missing[0]}")
    if len(lines) < 3:
        raise LinearityError(f"{path}: fewer than two data rows")

    table = np.empty((len(lines) - 1, len(names)))
    for row, (number, line) in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(names):
            raise LinearityError(f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        for column, text_value in enumerate(fields):
            if not NUMBER.fullmatch(text_value):
                raise LinearityError(f"{path}:{number}: {names[column]} reads {text_value!r}, not a number")
            table[row, column] = float(text_value)
        if not np.all(np.isfinite(table[row])):
            raise LinearityError(f"{path}:{number}: a value is out of floating-point range")

    # the post script needs the uniform grid that linearize writes
    time = table[:, 0]
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.any(np.abs(steps - step) > GRID_TOLERANCE * step + 1e-21):
        index = int(np.argmax(np.abs(steps - step))) + 1
        raise LinearityError(f"{path}:{lines[index + 1][0]}: time is not on a uniform grid (run linearize before wrdata)")
    columns = {name: table[:, names.index(name)] for name in COLUMNS}
    return Waveforms(path, time, columns, step)


# segments

def steady_runs(waveforms):
    keys = np.stack([waveforms.columns[name] for name in ("v(power)", "v(tone)", "v(lower)", "v(wide)")], axis=1)
    change = np.any(np.abs(np.diff(keys, axis=0)) > LEVEL_TOLERANCE * np.maximum(1, np.abs(keys[1:])), axis=1)
    edges = np.flatnonzero(change) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(waveforms.time)]))
    runs = []
    for start, end in zip(starts, ends):
        if end - start < 2:
            continue
        runs.append((int(start), int(end) - 1))
    return runs


# Where a ramp ends between two simulator points, linearize leaves the gate
# slightly off its level, and steady_runs joins that sample to the run when
# it lies within LEVEL_TOLERANCE. A gate is therefore read as 0 or 1 within
# the same tolerance.
def segment_kind(path, gates, time):
    levels = []
    for name, value in zip(("tone", "lower", "wide"), gates):
        level = float(round(value))
        if level not in (0.0, 1.0) or abs(value - level) > LEVEL_TOLERANCE:
            raise LinearityError(f"{path}: gate {name} reads {value:g} at {time * 1e9:.4g} ns, neither 0 nor 1")
        levels.append(level)
    tone, lower, wide = levels
    kinds = {(1.0, 0.0, 0.0): "single", (1.0, 1.0, 0.0): "narrow", (0.0, 0.0, 1.0): "wide", (0.0, 0.0, 0.0): "off"}
    key = (tone, lower, wide)
    if key not in kinds:
        raise LinearityError(f"{path}: gates tone {tone:g}, lower {lower:g}, wide {wide:g} at {time * 1e9:.4g} ns "
                             "name no segment")
    return kinds[key]


def segments(waveforms):
    found = []
    for first, last in steady_runs(waveforms):
        gates = tuple(float(waveforms.columns[name][first]) for name in ("v(tone)", "v(lower)", "v(wide)"))
        kind = segment_kind(waveforms.path, gates, waveforms.time[first])
        if kind == "off":
            continue
        found.append(Segment(kind, float(waveforms.time[first]), float(waveforms.time[last]),
                             float(waveforms.columns["v(power)"][first])))
    return found


def window(waveforms, segment, length, settle):
    # the last LENGTH seconds of a steady segment, after SETTLE seconds of it
    held = segment.end - segment.start
    if held + GRID_TOLERANCE * waveforms.step < settle + length:
        raise LinearityError(
            f"{waveforms.path}: the {segment.kind} segment at {segment.power_dbm:g} dBm from "
            f"{segment.start * 1e9:.6g} ns holds {held * 1e9:.6g} ns, less than {settle * 1e9:g} ns of settling "
            f"and a {length * 1e9:.6g} ns window")
    points = length / waveforms.step
    if abs(points - round(points)) > GRID_TOLERANCE * points:
        raise LinearityError(f"{waveforms.path}: a {length * 1e9:.6g} ns window is not a whole number of "
                             f"{waveforms.step * 1e12:.6g} ps samples")
    last = int(np.searchsorted(waveforms.time, segment.end - 0.5 * waveforms.step)) + 1
    first = last - int(round(points))
    return slice(first, last)


def whole_periods(length, frequencies, what):
    for frequency in frequencies:
        cycles = length * frequency
        if abs(cycles - round(cycles)) > GRID_TOLERANCE * max(cycles, 1) or round(cycles) < 1:
            raise LinearityError(f"the {length * 1e9:.6g} ns {what} window holds {cycles:.6g} periods of "
                                 f"{frequency / 1e9:.6g} GHz, not a whole number")


# spectra

def phasors(samples):
    # the complex amplitude of each component with a whole number of periods in the window
    return 2 * np.fft.rfft(samples) / samples.size


def phasor(samples, cycles):
    return phasors(samples)[cycles]


def dbm(amplitude, resistance=LOAD_OHM):
    power = abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def available_dbm(emf):
    return dbm(emf, 4 * SOURCE_OHM)


def peak(samples, cycles):
    # peak of the waveform rebuilt from its mean and first harmonics on a fine grid
    count = samples.size
    spectrum = np.fft.rfft(samples) / count
    fine = np.linspace(0, 1, 1024 * cycles, endpoint=False)
    rebuilt = np.full(fine.size, spectrum[0].real)
    for harmonic in range(1, HARMONICS + 1):
        index = harmonic * cycles
        if index >= spectrum.size:
            break
        rebuilt += 2 * np.real(spectrum[index] * np.exp(2j * np.pi * index * fine))
    return float(rebuilt.max())


# single tone

def single_steps(waveforms, found, settle, periods, feed_ohm, carrier=CARRIER_HZ):
    length = periods / carrier
    whole_periods(length, (carrier,), "single-tone")
    steps = []
    for segment in (item for item in found if item.kind == "single"):
        where = window(waveforms, segment, length, settle)
        columns = waveforms.columns
        emf = phasor(columns["v(drive)"][where], periods)
        load = phasor(columns["v(load)"][where], periods)
        loss = interpolation_loss(waveforms.path, segment, emf)
        if abs(load) == 0:
            raise LinearityError(f"{waveforms.path}: no output in the single-tone window at {segment.power_dbm:g} dBm")
        base_v = float(np.mean(columns["v(xdut.ref)"][where] - columns["v(xdut.qb)"][where]))
        steps.append(Step(
            power_dbm=segment.power_dbm,
            gain_db=dbm(load) + loss - segment.power_dbm,
            phase_deg=math.degrees(np.angle(load / emf)),
            icc_ma=-float(np.mean(columns["i(vdd)"][where])) * 1e3,
            vce_peak_v=peak(columns["v(rfout)"][where], periods),
            base_ua=base_v / feed_ohm * 1e6,
            base_v=float(np.mean(columns["v(xdut.qb)"][where])),
        ))
    if len(steps) < 2:
        raise LinearityError(f"{waveforms.path}: {len(steps)} single-tone step(s), too few for a compression curve")
    # the bench steps the power downwards, so the curve is put in rising order
    steps.sort(key=lambda step: step.power_dbm)
    powers = [step.power_dbm for step in steps]
    if any(later == earlier for earlier, later in zip(powers, powers[1:])):
        raise LinearityError(f"{waveforms.path}: two single-tone steps share {powers[0]:g} dBm")
    return steps


# Linearize interpolates between time points up to one step apart, which
# takes a few hundredths of a dB off a 1.9 GHz tone. The source EMF loses
# the same, so every output is corrected by the EMF's loss against the
# scheduled power, and a loss above MOST_LOSS_DB fails the run.
def interpolation_loss(path, segment, *emf):
    if not all(abs(value) > 0 for value in emf):
        raise LinearityError(f"{path}: no drive in the {segment.kind} window at {segment.power_dbm:g} dBm")
    loss = segment.power_dbm - float(np.mean([available_dbm(value) for value in emf]))
    if abs(loss) > MOST_LOSS_DB:
        raise LinearityError(f"{path}: the drive in the {segment.kind} window at {segment.power_dbm:g} dBm reads "
                             f"{segment.power_dbm - loss:.4g} dBm, {abs(loss):.3g} dB off its schedule")
    return loss


def interpolated(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def phase_shift(steps):
    # AM-PM of each step in degrees against the first, unwrapped across steps
    phases = np.unwrap(np.radians([step.phase_deg for step in steps]))
    return np.degrees(phases - phases[0])


def compression(steps, path="the single-tone steps"):
    powers = np.array([step.power_dbm for step in steps])
    gains = np.array([step.gain_db for step in steps])
    small = gains[0]
    drop = gains - small

    # first downward crossing of 1 dB below small signal, and every later one
    below = drop <= -COMPRESSION_DB
    if not np.any(below):
        raise LinearityError(f"{path}: the gain never falls {COMPRESSION_DB:g} dB below small signal "
                             f"(least {drop.min():+.3f} dB up to {powers[-1]:.3g} dBm)")
    crossings = []
    for index in range(1, len(steps)):
        if below[index] != below[index - 1]:
            x = interpolated(-COMPRESSION_DB, drop[index - 1], drop[index], powers[index - 1], powers[index])
            crossings.append((x, "down" if below[index] else "up"))
    first = int(np.argmax(below))
    if first == 0:
        raise LinearityError(f"{path}: the lowest step is already {COMPRESSION_DB:g} dB compressed")
    ip1db = crossings[0][0]
    if powers[first] - powers[first - 1] > FINEST_STEP_DB + 1e-6:
        raise LinearityError(f"{path}: the steps around the crossing at {ip1db:.3g} dBm are "
                             f"{powers[first] - powers[first - 1]:.3g} dB apart, more than {FINEST_STEP_DB:g} dB")
    if ip1db - powers[0] < REFERENCE_BELOW_DB:
        raise LinearityError(f"{path}: the small-signal step at {powers[0]:.3g} dBm lies only "
                             f"{ip1db - powers[0]:.3g} dB below the crossing at {ip1db:.3g} dBm")

    # the monotonic window must be covered in fine steps
    window_end = ip1db + MONOTONIC_WINDOW_DB
    if powers[-1] < window_end - 1e-6:
        raise LinearityError(f"{path}: the sweep ends at {powers[-1]:.3g} dBm, short of {window_end:.3g} dBm, "
                             f"{MONOTONIC_WINDOW_DB:g} dB past the crossing")
    inside = np.flatnonzero(powers <= window_end + 1e-6)
    last = int(inside[-1])
    if last + 1 < len(steps) and powers[last] < window_end - 1e-6:
        last += 1
    coarse = np.flatnonzero(np.diff(powers[first - 1:last + 1]) > FINEST_STEP_DB + 1e-6)
    if coarse.size:
        index = first - 1 + int(coarse[0])
        raise LinearityError(f"{path}: the steps from {powers[index]:.3g} dBm to {powers[index + 1]:.3g} dBm inside "
                             f"the compression window are more than {FINEST_STEP_DB:g} dB apart")

    # greatest rise after the gain first falls 0.5 dB
    rise = 0.0
    started = np.flatnonzero(drop <= -MONOTONIC_FROM_DB)
    lowest = math.inf
    for index in range(int(started[0]), len(steps)):
        if powers[index] > window_end + 1e-6:
            break
        lowest = min(lowest, drop[index])
        rise = max(rise, drop[index] - lowest)

    # figures at OP1dB, interpolated between the steps around it
    def at_crossing(values):
        return interpolated(ip1db, powers[first - 1], powers[first], values[first - 1], values[first])

    icc = np.array([step.icc_ma for step in steps])
    shift = phase_shift(steps)
    shift_at = at_crossing(shift)
    up_to = np.append(shift[:first], shift_at)
    signed = float(up_to[int(np.argmax(np.abs(up_to)))])
    base = np.array([step.base_ua for step in steps])
    base_v = np.array([step.base_v for step in steps])
    in_window = powers <= window_end + 1e-6
    return Compression(
        small_signal_db=float(small),
        crossings=crossings,
        op1db_dbm=float(ip1db + small - COMPRESSION_DB),
        ip1db_dbm=float(ip1db),
        icc_max_ma=float(max(icc[:first].max(), at_crossing(icc))),
        am_pm_deg=abs(signed),
        am_pm_signed_deg=signed,
        vce_peak_v=float(at_crossing(np.array([step.vce_peak_v for step in steps]))),
        gain_rise_db=float(rise),
        base_min_ua=float(base[in_window].min()),
        base_at_op1db_ua=float(at_crossing(base)),
        base_rise_mv=float((at_crossing(base_v) - base_v[0]) * 1e3),
        window_end_dbm=float(window_end),
        steps=steps,
    )


# two tones

def pair_window(waveforms, segment, settle, frequencies):
    # the pair's window of whole periods of both tones, their bins, and the drive's interpolation loss
    low, high = sorted(frequencies)
    length = 1 / math.gcd(round(low), round(high))
    whole_periods(length, (low, high), f"{(high - low) / 1e6:g} MHz two-tone")
    where = window(waveforms, segment, length, settle)
    cycles = [round(frequency * length) for frequency in (low, high)]
    emf = [phasor(waveforms.columns["v(drive)"][where], count) for count in cycles]
    loss = interpolation_loss(waveforms.path, segment, *emf)
    return where, length, cycles, loss


def two_tone(waveforms, segment, settle, frequencies):
    low, high = sorted(frequencies)
    where, _, cycles, loss = pair_window(waveforms, segment, settle, frequencies)
    lower_im3 = 2 * cycles[0] - cycles[1]
    upper_im3 = 2 * cycles[1] - cycles[0]
    load = waveforms.columns["v(load)"][where]
    tones = [dbm(phasor(load, count)) + loss for count in cycles]
    im3 = [dbm(phasor(load, count)) + loss for count in (lower_im3, upper_im3)]
    if not all(math.isfinite(value) for value in tones + im3):
        raise LinearityError(f"{waveforms.path}: a tone or an IM3 product of the {(high - low) / 1e6:g} MHz pair is zero")
    oip3 = tuple(tone + (tone - product) / 2 for tone, product in zip(tones, im3))
    return TwoTone(
        tone_in_dbm=segment.power_dbm,
        tones_out_dbm=tuple(tones),
        im3_dbm=tuple(im3),
        oip3_dbm=oip3,
        segment=segment,
    )


def spectrum(waveforms, segment, settle, frequencies, band):
    # each line of the pair's window inside BAND in dBm at the load, corrected as the tones are
    where, length, _, loss = pair_window(waveforms, segment, settle, frequencies)
    amplitudes = phasors(waveforms.columns["v(load)"][where])
    first = math.ceil(band[0] * length - GRID_TOLERANCE)
    last = math.floor(band[1] * length + GRID_TOLERANCE)
    if last >= amplitudes.size:
        raise LinearityError(f"{waveforms.path}: {band[1] / 1e9:g} GHz lies above half the "
                             f"{1 / waveforms.step / 1e9:.6g} GHz sampling rate")
    lines = np.arange(first, last + 1)
    return lines / length, np.array([dbm(amplitudes[line]) + loss for line in lines])


def slopes(first, second):
    run = first.tone_in_dbm - second.tone_in_dbm
    if abs(run) < 1:
        raise LinearityError(f"the two tone powers {first.tone_in_dbm:.3g} dBm and {second.tone_in_dbm:.3g} dBm "
                             "lie less than 1 dB apart for a slope")
    return tuple((a - b) / run for a, b in zip(first.im3_dbm, second.im3_dbm))


@dataclass
class Result:
    compression: Compression
    narrow: TwoTone
    wide: TwoTone
    slope: tuple


def analysed(path, settle, periods, feed_ohm):
    return analyse(read(path), settle, periods, feed_ohm)


def analyse(waveforms, settle, periods, feed_ohm):
    path = waveforms.path
    found = segments(waveforms)
    steps = single_steps(waveforms, found, settle, periods, feed_ohm)
    curve = compression(steps, str(path))

    narrow = [two_tone(waveforms, item, settle, NARROW_HZ) for item in found if item.kind == "narrow"]
    wide = [two_tone(waveforms, item, settle, WIDE_HZ) for item in found if item.kind == "wide"]
    if not narrow:
        raise LinearityError(f"{path}: no 1 MHz two-tone segment")
    if not wide:
        raise LinearityError(f"{path}: no 10 MHz two-tone segment")

    # the tone power must sit well below this corner's own OP1dB
    for pair in narrow + wide:
        loudest = max(pair.tones_out_dbm)
        if loudest > curve.op1db_dbm - TONE_BELOW_DB:
            raise LinearityError(f"{path}: a tone leaves at {loudest:.3g} dBm, less than {TONE_BELOW_DB:g} dB "
                                 f"below OP1dB {curve.op1db_dbm:.3g} dBm")

    slope = None
    if len(narrow) > 2:
        raise LinearityError(f"{path}: {len(narrow)} 1 MHz two-tone segments, more than two")
    if len(narrow) == 2:
        slope = slopes(narrow[0], narrow[1])
        for side, value in zip(("lower", "upper"), slope):
            if abs(value - SLOPE) > SLOPE_TOLERANCE:
                raise LinearityError(f"{path}: the {side} IM3 slope is {value:.3f} dB/dB, not {SLOPE:g} within "
                                     f"{SLOPE_TOLERANCE:g}")
    return Result(curve, narrow[0], wide[0], slope)


def figures(result):
    curve = result.compression
    narrow = result.narrow
    wide = result.wide
    out = {
        "gain_small_signal_db": curve.small_signal_db,
        "op1db_dbm": curve.op1db_dbm,
        "ip1db_dbm": curve.ip1db_dbm,
    }
    for number, (power, sense) in enumerate(curve.crossings[1:], start=2):
        out[f"crossing_{number}_{sense}_dbm"] = power + curve.small_signal_db - COMPRESSION_DB
    out.update({
        "oip3_dbm": min(narrow.oip3_dbm),
        "oip3_lower_dbm": narrow.oip3_dbm[0],
        "oip3_upper_dbm": narrow.oip3_dbm[1],
        "oip3_minus_op1db_db": min(narrow.oip3_dbm) - curve.op1db_dbm,
        "tone_in_dbm": narrow.tone_in_dbm,
        "im3_lower_dbm": narrow.im3_dbm[0],
        "im3_upper_dbm": narrow.im3_dbm[1],
        "oip3_wide_dbm": min(wide.oip3_dbm),
        "oip3_wide_lower_dbm": wide.oip3_dbm[0],
        "oip3_wide_upper_dbm": wide.oip3_dbm[1],
        "icc_max_ma": curve.icc_max_ma,
        "am_pm_deg": curve.am_pm_deg,
        "am_pm_signed_deg": curve.am_pm_signed_deg,
        "vce_peak_v": curve.vce_peak_v,
        "gain_rise_db": curve.gain_rise_db,
        "base_min_ua": curve.base_min_ua,
        "base_at_op1db_ua": curve.base_at_op1db_ua,
        "base_rise_mv": curve.base_rise_mv,
    })
    if result.slope is not None:
        out["im3_slope_lower"] = result.slope[0]
        out["im3_slope_upper"] = result.slope[1]
    return {name: float(value) for name, value in out.items()}
