import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import iip3  # noqa: E402
import recorded_runs  # noqa: E402
import trim  # noqa: E402

ROOT = recorded_runs.ROOT
BENCH = "power_sweep"
CORNER = "tt"
DONE = "power sweep done"
LOAD_OHMS = 50.0
COMPRESSION_DB = 1.0

ONE_TONE = 7.25e9
ONE_TONE_WINDOW = 8e-9
ONE_TONE_POINTS = 4000
WAVEFORM = re.compile(r"^(one_tone|two_tone)_([-+]?\d+)\.txt$")


class SweepError(recorded_runs.RunError):
    pass


# LEVELS
def dbm(amplitude, load=LOAD_OHMS):
    """Power that a sine of this peak amplitude would deliver into the load, in dBm."""
    amplitude = abs(amplitude)
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise SweepError(f"no level for an amplitude of {amplitude}")
    return 10 * math.log10(amplitude ** 2 / (2 * load) / 1e-3)


def volts_db_to_dbm(level_db, load=LOAD_OHMS):
    """dB of a peak amplitude in volts to the dBm that it would deliver into the load."""
    return level_db + 10 * math.log10(1 / (2 * load) / 1e-3)


@dataclass
class TwoTone:
    pin_dbm: float
    tones_dbm: tuple
    products_dbm: tuple
    iip3_dbm: float

    @property
    def fundamental_dbm(self):
        """The weaker of the two tones."""
        return min(self.tones_dbm)

    @property
    def third_dbm(self):
        """The stronger of the two third-order products."""
        return max(self.products_dbm)


@dataclass
class OneTone:
    pin_dbm: float
    output_dbm: float

    @property
    def gain_db(self):
        return self.output_dbm - self.pin_dbm


@dataclass
class Compression:
    input_dbm: float
    output_dbm: float
    small_signal_gain_db: float


def two_tone_levels(time, signal, pin_dbm):
    reading = iip3.iip3(time, signal, pin_dbm)
    return TwoTone(pin_dbm, tuple(volts_db_to_dbm(level) for level in reading.tone_db),
                   tuple(volts_db_to_dbm(level) for level in reading.product_db), reading.iip3_dbm)


def one_tone_level(time, signal, pin_dbm):
    samples = iip3.uniform(time, signal, iip3.SETTLE, ONE_TONE_WINDOW, ONE_TONE_POINTS)
    amplitude = iip3.lines(samples, [ONE_TONE], ONE_TONE_WINDOW)[0]
    return OneTone(pin_dbm, dbm(amplitude))


# COMPRESSION
def compression_point(points, drop_db=COMPRESSION_DB):
    """Input power at which the gain first falls drop_db below its value at the lowest input.

    The point is interpolated linearly in input power between the two readings around it.
    None means that the gain never fell so far within the sweep.
    """
    points = sorted(points, key=lambda point: point.pin_dbm)
    if len(points) < 3:
        raise SweepError(f"{len(points)} single-tone readings, at least 3 are needed")
    powers = [point.pin_dbm for point in points]
    if len(set(powers)) != len(powers):
        raise SweepError("two single-tone readings at the same input power")
    if not all(math.isfinite(point.pin_dbm) and math.isfinite(point.output_dbm) for point in points):
        raise SweepError("a single-tone reading is not finite")

    reference = points[0].gain_db
    target = reference - drop_db
    for before, after in zip(points, points[1:]):
        if after.gain_db <= target:
            share = (before.gain_db - target) / (before.gain_db - after.gain_db)
            input_dbm = before.pin_dbm + share * (after.pin_dbm - before.pin_dbm)
            return Compression(input_dbm, input_dbm + target, reference)
    return None


# RUN FOLDERS
def run_folder(out):
    """The one folder of the bench's run under a signoff --out folder."""
    found = sorted((Path(out) / "spec" / BENCH).glob(f"{CORNER}*"))
    if len(found) != 1:
        raise SweepError(f"{out} holds {len(found)} runs of {BENCH} at {CORNER}, expected one")
    return found[0]


def waveforms(folder, kind):
    """Input power and path of every waveform of one kind, lowest power first."""
    found = []
    for path in Path(folder).iterdir():
        match = WAVEFORM.match(path.name)
        if match and match.group(1) == kind:
            found.append((float(match.group(2)), path))
    return sorted(found)


def read_run(folder, code, tones):
    """Readings of one run, checked to be of the extracted core at the code and tone count asked for."""
    folder = Path(folder)
    recorded_runs.check_extraction(folder, SweepError)
    log = folder / "run.log"
    if not log.is_file():
        raise SweepError(f"{log} was not written")
    text = log.read_text()
    if DONE not in text:
        raise SweepError(f"{log} stops before the end of the sweep")
    # A name printed twice counts at its last line
    values = dict(recorded_runs.printed_pairs(text))
    for name, wanted in (("code_applied", code), ("tones_applied", tones)):
        if name not in values:
            raise SweepError(f"{log} holds no {name}")
        if abs(values[name] - wanted) > 1e-3:
            raise SweepError(f"{log} reads {name} {values[name]:g}, expected {wanted}")

    kind = "two_tone" if tones == 2 else "one_tone"
    found = waveforms(folder, kind)
    if not found:
        raise SweepError(f"{folder} holds no {kind} waveform")
    readings = []
    for pin_dbm, path in found:
        time, signal = iip3.read_wrdata(path, "v(out)")
        readings.append(two_tone_levels(time, signal, pin_dbm) if tones == 2 else one_tone_level(time, signal, pin_dbm))
    return readings


# POST-PROCESSING OF ONE RUN
def post(folder):
    """Levels of one run as name = value lines, for signoff to print."""
    two = waveforms(folder, "two_tone")
    one = waveforms(folder, "one_tone")
    if bool(two) == bool(one):
        raise SweepError(f"{folder} holds {len(two)} two-tone and {len(one)} single-tone waveforms, expected one kind")
    lines = []
    for pin_dbm, path in two + one:
        time, signal = iip3.read_wrdata(path, "v(out)")
        label = f"m{-pin_dbm:.0f}" if pin_dbm < 0 else f"p{pin_dbm:.0f}"
        if two:
            reading = two_tone_levels(time, signal, pin_dbm)
            lines += [f"fundamental_dbm_{label} = {reading.fundamental_dbm:.3f}",
                      f"third_dbm_{label} = {reading.third_dbm:.3f}",
                      f"iip3_dbm_{label} = {reading.iip3_dbm:.3f}"]
        else:
            lines.append(f"output_dbm_{label} = {one_tone_level(time, signal, pin_dbm).output_dbm:.3f}")
    if one:
        readings = [one_tone_level(*iip3.read_wrdata(path, "v(out)"), pin_dbm) for pin_dbm, path in one]
        point = compression_point(readings)
        if point is not None:
            lines.append(f"p1db_input_dbm = {point.input_dbm:.3f}")
    return lines


# RUNNING
def job(code, tones, out):
    kind = "two_tone" if tones == 2 else "one_tone"
    return recorded_runs.Job(BENCH, CORNER, out / f"code_{code}_{kind}", {"code": code, "tones": tones})


# DOCUMENT
def trimmed_words(code):
    """Names the run's trimmed code, which --code may set apart from the default code."""
    default = trim.default_code()
    if code == default:
        return f"The default code is {code}"
    return f"The trimmed code of this run is {code}, where the default code is {default}"


def level(value):
    return f"{value:.2f}"


def report(two_tone, one_tone, compression, codes, command, tree, started):
    default, off = codes
    lines = [
        "# Output levels against input power at tt",
        "",
        recorded_runs.written_by("tools/power_sweep.py", command),
        "",
        f"{recorded_runs.ran(command, tree, started)}. Every figure comes from the extracted layout of noolin_core "
        f"at tt, by `signoff sim {recorded_runs.CONFIG} {BENCH} --corner tt --at code=N --at tones=T`.",
        "",
        "Each input power is the available power of one tone from a 50-ohm source. Each output level is the "
        "power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output "
        "level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz "
        "and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the "
        "third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two "
        "sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after "
        f"2 ns. {trimmed_words(default)}, and code {off} turns M1b off.",
        "",
        "## Two tones",
        "",
    ]
    heading = ["input (dBm)"] + [f"code {code} {figure}" for code in codes
                                 for figure in ("fundamental (dBm)", "third-order (dBm)", "IIP3 (dBm)")]
    by_power = [{reading.pin_dbm: reading for reading in two_tone[code]} for code in codes]
    rows = []
    for pin_dbm in sorted(set(by_power[0]) | set(by_power[1])):
        cells = [f"{pin_dbm:g}"]
        for readings in by_power:
            reading = readings.get(pin_dbm)
            cells += ["none"] * 3 if reading is None else \
                [level(reading.fundamental_dbm), level(reading.third_dbm), level(reading.iip3_dbm)]
        rows.append(cells)
    lines += recorded_runs.table(heading, rows)

    lines += ["", f"## Code {default} against code {off}", ""]
    rows = [[f"{pin_dbm:g}", f"{by_power[0][pin_dbm].iip3_dbm - by_power[1][pin_dbm].iip3_dbm:.2f}"]
            for pin_dbm in sorted(set(by_power[0]) & set(by_power[1]))]
    lines += recorded_runs.table(["input (dBm)", f"IIP3 of code {default} less that of code {off} (dB)"], rows)

    lines += ["", f"## One tone at code {default}", ""]
    rows = [[f"{reading.pin_dbm:g}", level(reading.output_dbm), level(reading.gain_db)] for reading in one_tone]
    lines += recorded_runs.table(["input (dBm)", "output (dBm)", "gain (dB)"], rows)
    lines.append("")
    highest = max(reading.pin_dbm for reading in one_tone)
    if compression is None:
        lines.append(f"The gain stays within {COMPRESSION_DB:g} dB of its value at the lowest input up to "
                     f"{highest:g} dBm, so the input-referred 1-dB compression point lies above {highest:g} dBm "
                     "and is not measured.")
    else:
        lines += recorded_runs.table(["figure", "value"], [
            ["small-signal gain, at the lowest input", f"{compression.small_signal_gain_db:.2f} dB"],
            ["input-referred 1-dB compression point", f"{compression.input_dbm:.2f} dBm"],
            ["output level there", f"{compression.output_dbm:.2f} dBm"],
        ])
        lines += ["",
                  "The compression point is interpolated linearly in input power between the two readings around it."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="output levels against input power at tt, extracted")
    parser.add_argument("--post", action="store_true", help="read one run in $SIGNOFF_DIR and print its levels")
    recorded_runs.add_record_options(parser, "build/power_sweep", "doc/runs/power_sweep.md")
    parser.add_argument("--code", type=int, default=None, help="trimmed code, the default code by default")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--read-only", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args(argv)

    if arguments.post:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise SweepError("SIGNOFF_DIR names no folder")
        print("\n".join(post(Path(folder))))
        return 0

    out = (ROOT / arguments.out).resolve()
    stamp = out / "provenance.json"
    command = recorded_runs.run_command("make power-sweep", "tools/power_sweep.py",
                                        sys.argv[1:] if argv is None else argv)
    if arguments.read_only:
        tree, started, default = recorded_runs.read_stamp(stamp, out, {"tree": str, "start": str, "default code": int},
                                                          SweepError)
    else:
        default = trim.default_code() if arguments.code is None else arguments.code
        record = recorded_runs.provenance(command)
        tree, started = record.tree, record.started
        out.mkdir(parents=True, exist_ok=True)
        recorded_runs.write_stamp(stamp, [tree, started, default])
    codes = (default, 0)
    # The longest run goes first, so that two workers finish together.
    jobs = [job(default, 1, out)] + [job(code, 2, out) for code in codes]
    if not arguments.read_only:
        for run, each in zip(recorded_runs.run_all(jobs, arguments.workers), jobs):
            if not run.finished:
                raise SweepError(f"signoff sim exited with {run.returncode} for code {each.at['code']}, "
                                 f"{each.at['tones']} tones; see {run.log}")

    two_tone = {each.at["code"]: read_run(run_folder(each.folder), each.at["code"], 2)
                for each in jobs if each.at["tones"] == 2}
    one_tone = read_run(run_folder(jobs[0].folder), default, 1)
    compression = compression_point(one_tone)
    text = report(two_tone, one_tone, compression, codes, command, tree, started)
    return recorded_runs.publish(text, arguments.report, "power_sweep")


if __name__ == "__main__":
    recorded_runs.exit_with(main, "power_sweep", (trim.TrimError, iip3.WaveformError))
