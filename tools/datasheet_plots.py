import argparse
import csv
import io
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded_runs  # noqa: E402

ROOT = recorded_runs.ROOT

FREQUENCY_BENCH = "frequency"
FREQUENCY_DONE = "frequency sweep done"
BAND_MHZ = (6000, 8500)
BAND_POINTS = 26
FIGURES = ("gain", "s11", "nf")
FIGURE_NAMES = {"gain": "gain", "s11": "S11", "nf": "NF"}
LIMIT_ROWS = {"gain": "gain", "s11": "s11", "nf": "nf"}
CODES = range(16)
SIGNOFF_CONFIG = "signoff/noolin.toml"

# nan and inf are read here so that they fail with the figure and frequency named
PRINTED = re.compile(rf"^(gain|s11|nf)_db_(\d+) = ({recorded_runs.FLOAT})\s*$", re.I)
CODE_PRINTED = re.compile(r"^code = (\d+)\s*$")
COMMIT = re.compile(r"\b(working tree of )?commit ([0-9a-f]{7,40})\b")

# 640 x 400 pixels
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


class DatasheetError(recorded_runs.RunError):
    pass


# LIMITS AND CORNERS
def signed_off_corners(limits):
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise DatasheetError("the limits name no corners")
    return names


def limit_of(limits, row):
    for spec in limits.get("spec", []):
        if spec["name"] == row:
            return spec.get("min", spec.get("max"))
    raise DatasheetError(f"the limits hold no row {row}")


# CODES
def parse_codes(text, corners):
    """Codes given as tt=6,ss_hot=10,...; every signed-off corner exactly once."""
    codes = {}
    for piece in text.split(","):
        corner, equals, value = piece.strip().partition("=")
        if not equals or not re.fullmatch(r"\d+", value.strip()):
            raise DatasheetError(f"unreadable code {piece!r}, expected CORNER=CODE")
        if corner not in corners:
            raise DatasheetError(f"{corner!r} is not a signed-off corner")
        if corner in codes:
            raise DatasheetError(f"code of {corner} given twice")
        code = int(value)
        if code not in CODES:
            raise DatasheetError(f"code {code} of {corner} lies outside 0 to 15")
        codes[corner] = code
    missing = [corner for corner in corners if corner not in codes]
    if missing:
        raise DatasheetError(f"no code given for {', '.join(missing)}")
    return codes


def signoff_codes(folder, corners):
    """Each corner's code as the trim bench printed it in a sign-off run."""
    codes = {}
    for corner in corners:
        log = Path(folder) / "spec" / "trim" / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log} does not exist, so the code picked at {corner} is unknown")
        found = [CODE_PRINTED.match(line.strip()) for line in log.read_text().splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise DatasheetError(f"{log} holds {len(found)} code lines, expected one")
        codes[corner] = int(found[0].group(1))
    return codes


# FREQUENCY RUNS
@dataclass
class Curve:
    corner: str
    code: int
    megahertz: list
    values: dict = field(default_factory=dict)

    def band(self, figure):
        return [value for mhz, value in zip(self.megahertz, self.values[figure]) if BAND_MHZ[0] <= mhz <= BAND_MHZ[1]]


def run_log_curve(text, corner, code):
    """Gain, S11 and NF by frequency from the frequency bench's log."""
    if FREQUENCY_DONE not in text:
        raise DatasheetError(f"the frequency run at {corner} stops before its end")
    applied = [value for name, value in recorded_runs.printed_pairs(text) if name == "code_applied"]
    if len(applied) != 1 or abs(applied[0] - code) > 1e-3:
        raise DatasheetError(f"the frequency run at {corner} applied code {applied}, expected {code}")
    found = {figure: {} for figure in FIGURES}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        figure, mhz, value = match.group(1), int(match.group(2)), float(match.group(3))
        if not math.isfinite(value):
            raise DatasheetError(f"{figure} at {mhz} MHz at {corner} is {value}")
        if mhz in found[figure]:
            raise DatasheetError(f"{figure} at {mhz} MHz at {corner} printed twice")
        found[figure][mhz] = value
    frequencies = sorted(found["gain"])
    for figure in FIGURES:
        if sorted(found[figure]) != frequencies:
            raise DatasheetError(f"{figure} at {corner} is printed at other frequencies than the gain")
    in_band = [mhz for mhz in frequencies if BAND_MHZ[0] <= mhz <= BAND_MHZ[1]]
    if len(in_band) != BAND_POINTS or in_band[0] != BAND_MHZ[0] or in_band[-1] != BAND_MHZ[1]:
        raise DatasheetError(f"the run at {corner} holds {len(in_band)} points in the band, expected {BAND_POINTS}")
    return Curve(corner, code, frequencies, {figure: [found[figure][mhz] for mhz in frequencies] for figure in FIGURES})


def read_frequency_run(out, corner, code):
    found = sorted((Path(out) / "spec" / FREQUENCY_BENCH).glob(f"{corner}_code_*"))
    if len(found) != 1:
        raise DatasheetError(f"{out} holds {len(found)} frequency runs at {corner}, expected one")
    recorded_runs.check_extraction(found[0], DatasheetError)
    log = found[0] / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log} was not written")
    return run_log_curve(log.read_text(), corner, code)


def frequency_report(curves, command, tree, started, code_source):
    lines = [
        "# Gain, S11 and NF against frequency at every signed-off corner",
        "",
        recorded_runs.written_by("tools/datasheet_plots.py", command),
        "",
        f"{recorded_runs.ran(command, tree, started)}. Every figure comes from the extracted layout of noolin_core, "
        f"by `signoff sim {recorded_runs.CONFIG} {FREQUENCY_BENCH} --corner CORNER --at code=N` at {code_source}.",
        "",
        "Gain is the voltage gain from the incident wave at the 50-ohm input to the mixer load, and S11 is read "
        "with the mixer load alone at out, as in the S-parameter bench. NF comes from .noise with the Sparse "
        "solver, referred to a 290 K source. The band is 6.0 to 8.5 GHz.",
        "",
    ]
    rows = [[curve.corner, str(curve.code), f"{min(curve.band('gain')):.2f}", f"{max(curve.band('s11')):.2f}",
             f"{max(curve.band('nf')):.2f}"] for curve in curves]
    lines += recorded_runs.table(["corner", "code", "lowest gain in the band (dB)", "highest S11 in the band (dB)",
                                  "highest NF in the band (dB)"], rows)
    heading = ["frequency (GHz)"]
    for curve in curves:
        heading += [f"{curve.corner} {FIGURE_NAMES[figure]} (dB)" for figure in FIGURES]
    frequencies = curves[0].megahertz
    for curve in curves:
        if curve.megahertz != frequencies:
            raise DatasheetError(f"the run at {curve.corner} holds other frequencies than at {curves[0].corner}")
    rows = []
    for index, mhz in enumerate(frequencies):
        cells = [f"{mhz / 1000:.2f}"]
        for curve in curves:
            cells += [f"{curve.values[figure][index]:.2f}" for figure in FIGURES]
        rows.append(cells)
    lines += [""] + recorded_runs.table(heading, rows)
    return "\n".join(lines) + "\n"


def run_frequency(arguments):
    limits = recorded_runs.load(recorded_runs.LIMITS)
    corners = signed_off_corners(limits)
    if arguments.codes:
        codes = parse_codes(arguments.codes, corners)
        code_source = "the codes given to the command"
    else:
        codes = signoff_codes(arguments.signoff, corners)
        code_source = f"the code that the trim bench printed at each corner in the sign-off run in {arguments.signoff}"
    command = recorded_runs.run_command("make frequency" + (f" CODES={arguments.codes}" if arguments.codes else ""),
                                        "tools/datasheet_plots.py", arguments.argv)
    record = recorded_runs.provenance(command)
    out = (ROOT / arguments.out).resolve()
    jobs = [recorded_runs.Job(FREQUENCY_BENCH, corner, out / corner, {"code": codes[corner]}) for corner in corners]
    for run in recorded_runs.run_all(jobs, arguments.workers):
        if not run.finished:
            raise DatasheetError(f"signoff sim exited with {run.returncode} at {run.corner}; see {run.log}")
    curves = [read_frequency_run(job.folder, job.corner, job.at["code"]) for job in jobs]
    text = frequency_report(curves, record.command, record.tree, record.started, code_source)
    return recorded_runs.publish(text, arguments.report, "datasheet_plots")


# MARKDOWN TABLES
@dataclass
class Table:
    path: str
    section: str
    heading: list
    rows: list  # (line number, cells)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the {what} cannot be plotted")
    return path.read_text()


def tables(text, path):
    """Every table of a markdown text, with the section that holds it."""
    found = []
    section = ""
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("#"):
            section = line.lstrip("#").strip()
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if current is None:
                current = Table(path, section, cells, [])
                found.append(current)
            elif all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                continue
            else:
                current.rows.append((number, cells))
        else:
            current = None
    return found


def table_with(found, path, first, section=None):
    matches = [table for table in found if table.heading and table.heading[0] == first
               and (section is None or table.section.startswith(section))]
    if len(matches) != 1:
        raise DatasheetError(f"{path} holds {len(matches)} tables headed {first!r}, expected one")
    return matches[0]


def number(cell, path, line):
    text = cell.strip().strip("*")
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{line}: unreadable number {cell!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line}: {cell!r} is not a finite number")
    return value


def checked_cells(table, line, cells):
    if len(cells) != len(table.heading):
        raise DatasheetError(f"{table.path}:{line}: {len(cells)} cells, expected {len(table.heading)}")
    return cells


def run_of(text, path):
    """Commit of the run that wrote a recorded table, marked where the tree held changes."""
    match = COMMIT.search(text)
    if not match:
        raise DatasheetError(f"{path} names no commit for its run")
    return match.group(2) + (" with changes" if match.group(1) else "")


# FREQUENCY TABLE
def read_frequency(path, corners):
    text = read_text(path, "frequency curves")
    found = tables(text, path)
    summary = table_with(found, path, "corner")
    codes = {}
    for line, cells in summary.rows:
        checked_cells(summary, line, cells)
        codes[cells[0]] = int(number(cells[1], path, line))
    table = table_with(found, path, "frequency (GHz)")
    columns = {}
    for index, cell in enumerate(table.heading[1:], start=1):
        match = re.fullmatch(r"(\w+) (gain|S11|NF) \(dB\)", cell)
        if not match:
            raise DatasheetError(f"{path}: unreadable column {cell!r}")
        columns[(match.group(1), match.group(2).lower())] = index
    curves = {}
    for corner in corners:
        missing = [figure for figure in FIGURES if (corner, figure) not in columns]
        if missing or corner not in codes:
            raise DatasheetError(f"{path} holds no {', '.join(missing) or 'code'} at corner {corner}")
        curves[corner] = Curve(corner, codes[corner], [], {figure: [] for figure in FIGURES})
    for line, cells in table.rows:
        checked_cells(table, line, cells)
        gigahertz = number(cells[0], path, line)
        for corner, curve in curves.items():
            curve.megahertz.append(round(gigahertz * 1000))
            for figure in FIGURES:
                curve.values[figure].append(number(cells[columns[(corner, figure)]], path, line))
    if not table.rows:
        raise DatasheetError(f"{path}: the frequency table holds no rows")
    if any(later <= earlier for earlier, later in zip(curves[corners[0]].megahertz, curves[corners[0]].megahertz[1:])):
        raise DatasheetError(f"{path}: the frequencies do not rise from row to row")
    return curves, run_of(text, path)


# IIP3 AGAINST CODE
@dataclass
class CodeCurve:
    corner: str
    two_tone: dict
    predicted: dict
    picked: int
    ranking: str = "predicted"


# The search ranked the codes by the Python composition of fitted devices ("predicted") in
# earlier runs, and by the Verilog-A model's two-tone ("model") since.
RANKINGS = {"predicted": "the search's composition", "model": "Verilog-A model"}


def read_iip3_sweep(path, corners):
    text = read_text(path, "IIP3 against code")
    table = table_with(tables(text, path), path, "code")
    columns = {}
    rankings = set()
    for index, cell in enumerate(table.heading[1:], start=1):
        match = re.fullmatch(r"(\w+) (two-tone|predicted|model)", cell)
        if not match:
            raise DatasheetError(f"{path}: unreadable column {cell!r}")
        kind = match.group(2)
        if kind != "two-tone":
            rankings.add(kind)
            kind = "predicted"
        columns[(match.group(1), kind)] = index
    if len(rankings) != 1:
        raise DatasheetError(f"{path} holds {len(rankings)} kinds of ranking column, expected one")
    ranking = rankings.pop()
    values = {key: {} for key in columns}
    picked = {}
    for line, cells in table.rows:
        checked_cells(table, line, cells)
        if cells[0] == "picked by the search":
            for (corner, kind), index in columns.items():
                if kind == "two-tone":
                    picked[corner] = int(number(cells[index], path, line))
            continue
        if not re.fullmatch(r"\d+", cells[0]):
            continue
        code = int(cells[0])
        for key, index in columns.items():
            if code in values[key]:
                raise DatasheetError(f"{path}:{line}: code {code} appears twice")
            values[key][code] = number(cells[index], path, line)
    curves = {}
    for corner in corners:
        for kind in ("two-tone", "predicted"):
            if (corner, kind) not in columns:
                raise DatasheetError(f"{path} holds no {kind} column at corner {corner}")
            missing = sorted(set(CODES) - set(values[(corner, kind)]))
            if missing:
                raise DatasheetError(f"{path} holds no {kind} IIP3 at {corner} for codes {missing}")
        if corner not in picked:
            raise DatasheetError(f"{path} names no picked code at corner {corner}")
        curves[corner] = CodeCurve(corner, values[(corner, "two-tone")], values[(corner, "predicted")], picked[corner],
                                   ranking)
    return curves, run_of(text, path)


# POWER SWEEP
@dataclass
class PowerSweep:
    codes: tuple
    two_tone: dict   # code: [(input, fundamental, third)]
    one_tone: list   # [(input, output)]
    one_tone_code: int
    compression: float | None


def read_power_sweep(path):
    text = read_text(path, "power sweep")
    found = tables(text, path)
    two = table_with(found, path, "input (dBm)", "Two tones")
    codes = []
    for cell in two.heading[1::3]:
        match = re.fullmatch(r"code (\d+) fundamental \(dBm\)", cell)
        if not match:
            raise DatasheetError(f"{path}: unreadable two-tone column {cell!r}")
        codes.append(int(match.group(1)))
    if len(codes) != 2 or len(two.heading) != 7:
        raise DatasheetError(f"{path}: the two-tone table does not hold two codes")
    sweep = {code: [] for code in codes}
    for line, cells in two.rows:
        checked_cells(two, line, cells)
        level = number(cells[0], path, line)
        for index, code in enumerate(codes):
            group = cells[1 + 3 * index:4 + 3 * index]
            if group == ["none"] * 3:
                continue
            sweep[code].append((level, number(group[0], path, line), number(group[1], path, line)))
    for code in codes:
        if len(sweep[code]) < 2:
            raise DatasheetError(f"{path}: fewer than two two-tone readings at code {code}")

    one = table_with(found, path, "input (dBm)", "One tone at code")
    one_code = int(re.fullmatch(r"One tone at code (\d+)", one.section).group(1)) \
        if re.fullmatch(r"One tone at code (\d+)", one.section) else None
    if one_code is None:
        raise DatasheetError(f"{path}: unreadable single-tone section {one.section!r}")
    single = []
    for line, cells in one.rows:
        checked_cells(one, line, cells)
        single.append((number(cells[0], path, line), number(cells[1], path, line)))
    if len(single) < 3:
        raise DatasheetError(f"{path}: fewer than three single-tone readings")

    compression = None
    figures = [table for table in found if table.heading[0] == "figure"]
    for table in figures:
        for line, cells in table.rows:
            checked_cells(table, line, cells)
            if cells[0] == "input-referred 1-dB compression point":
                compression = number(cells[1].removesuffix(" dBm"), path, line)
    if compression is None and "is not measured" not in text:
        raise DatasheetError(f"{path} gives no compression point and does not say that it is not measured")
    return PowerSweep(tuple(codes), sweep, single, one_code, compression), run_of(text, path)


# MISMATCH SAMPLES
def read_mismatch(path):
    """IIP3 after and before trim of every sample, from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the mismatch run cannot be plotted")
    rows = {"iip3_mismatch": {}, "iip3_mismatch_untrimmed": {}}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            if entry["row"] not in rows:
                continue
            match = re.fullmatch(r"tt sample (\d+)", entry["where"] or "")
            if not match:
                raise DatasheetError(f"{path}:{line}: {entry['row']} is not of a tt sample: {entry['where']!r}")
            sample = int(match.group(1))
            if sample in rows[entry["row"]]:
                raise DatasheetError(f"{path}:{line}: sample {sample} of {entry['row']} appears twice")
            rows[entry["row"]][sample] = number(entry["value"] or "", path, line)
    after, before = rows["iip3_mismatch"], rows["iip3_mismatch_untrimmed"]
    if not after or not before:
        raise DatasheetError(f"{path} holds no mismatch samples of both rows")
    if set(after) != set(before):
        raise DatasheetError(f"{path}: the samples after and before trim differ")
    samples = sorted(after)
    return [after[s] for s in samples], [before[s] for s in samples]


# WAKE ENVELOPE
@dataclass
class WakeCurve:
    corner: str
    settled_db: float
    delays_ns: list = field(default_factory=list)
    gains_db: list = field(default_factory=list)


def read_wake_envelope(path):
    """Gain against delay after en rises and the settled gain of every corner of the wake envelope's record."""
    text = read_text(path, "wake envelope")
    found = tables(text, path)
    summary = table_with(found, path, "corner")
    settled = {}
    for line, cells in summary.rows:
        checked_cells(summary, line, cells)
        if "failed" in cells:
            raise DatasheetError(f"{path}:{line}: the run at {cells[0]} failed")
        if cells[0] in settled:
            raise DatasheetError(f"{path}:{line}: corner {cells[0]} appears twice")
        settled[cells[0]] = number(cells[1], path, line)
    table = table_with(found, path, "delay (ns)")
    corners = []
    for cell in table.heading[1:]:
        match = re.fullmatch(r"(\w+) gain \(dB\)", cell)
        if not match:
            raise DatasheetError(f"{path}: unreadable column {cell!r}")
        corners.append(match.group(1))
    if not corners or sorted(corners) != sorted(settled):
        raise DatasheetError(f"{path}: the gain table holds corners {corners}, the settled gains {sorted(settled)}")
    curves = {corner: WakeCurve(corner, settled[corner]) for corner in corners}
    for line, cells in table.rows:
        checked_cells(table, line, cells)
        delay = number(cells[0], path, line)
        for corner, cell in zip(corners, cells[1:]):
            curves[corner].delays_ns.append(delay)
            curves[corner].gains_db.append(number(cell, path, line))
    delays = curves[corners[0]].delays_ns
    if len(delays) < 2:
        raise DatasheetError(f"{path}: the gain table holds {len(delays)} rows, expected at least two")
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise DatasheetError(f"{path}: the delays do not rise from row to row")
    return curves, run_of(text, path)


def wake_limit_us(config):
    rows = [spec for spec in config.get("spec", []) if spec["name"] == "wake_time"]
    if len(rows) != 1 or rows[0].get("unit") != "us" or "max" not in rows[0]:
        raise DatasheetError("the sign-off configuration holds no row wake_time with a maximum in us")
    return rows[0]["max"]


def signoff_run_name(folder, commit=None):
    """Name of the sign-off run; the folder keeps no commit, so the caller names it where HEAD has moved on."""
    if commit:
        return f"sign-off run of commit {commit}"
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        return f"sign-off run in {folder}"
    return f"sign-off run of commit {result.stdout.strip()}"


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    return plt


def save(figure, plt, path):
    from PIL import Image

    # A palette of 64 colours keeps each plot well under 60 kB.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


def colour(corner):
    return CORNER_COLOURS.get(corner, None)


def frequency_plot(plt, curves, figure_name, limit, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, curve in curves.items():
        axes.plot([mhz / 1000 for mhz in curve.megahertz], curve.values[figure_name], marker=".", markersize=3,
                  color=colour(corner), label=f"{corner}, code {curve.code}")
    axes.axvspan(BAND_MHZ[0] / 1000, BAND_MHZ[1] / 1000, color="0.92", zorder=0)
    axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"{FIGURE_NAMES[figure_name]} (dB)")
    name = FIGURE_NAMES[figure_name]
    axes.set_title(f"{name[0].upper() + name[1:]} against frequency, extracted layout, picked codes\n"
                   f"make frequency, {run}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return save(figure, plt, path)


def iip3_plot(plt, curves, limit, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    ranking = next(iter(curves.values())).ranking
    for corner, curve in curves.items():
        codes = list(CODES)
        axes.plot(codes, [curve.two_tone[c] for c in codes], marker="o", markersize=3, color=colour(corner),
                  label=f"{corner} two-tone")
        axes.plot(codes, [curve.predicted[c] for c in codes], linestyle="--", color=colour(corner), linewidth=0.9,
                  label=f"{corner} {ranking}")
        axes.plot([curve.picked], [curve.two_tone[curve.picked]], marker="*", markersize=11, color=colour(corner),
                  markeredgecolor="white", linestyle="none")
    axes.set_xlabel("trim code (star: picked by the search)")
    axes.set_ylabel(f"IIP3 (dBm), limit {limit:g} dBm")
    axes.set_xticks(list(CODES))
    axes.set_title("IIP3 against code, transistor two-tone on the extracted layout (solid)\n"
                   f"and {RANKINGS[ranking]} (dashed), make iip3-sweep, {run}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=4)
    return save(figure, plt, path)


def power_plot(plt, sweep, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = dict(zip(sweep.codes, ("black", "tab:orange")))
    for code in sweep.codes:
        points = sweep.two_tone[code]
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, color=styles[code],
                  label=f"code {code} fundamental")
        axes.plot([p[0] for p in points], [p[2] for p in points], marker="s", markersize=3, linestyle="--",
                  color=styles[code], label=f"code {code} third-order")
    axes.plot([p[0] for p in sweep.one_tone], [p[1] for p in sweep.one_tone], color="tab:blue", linewidth=0.9,
              marker=".", markersize=3, label=f"code {sweep.one_tone_code} single tone")
    if sweep.compression is not None:
        axes.axvline(sweep.compression, color="tab:blue", linestyle=":", linewidth=0.9,
                     label=f"1-dB compression {sweep.compression:.1f} dBm")
    axes.set_xlabel("available input power of one tone (dBm)")
    axes.set_ylabel("output level into 50 ohm (dBm)")
    axes.set_title("Output levels against input power at tt, extracted layout\n"
                   f"make power-sweep, {run}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return save(figure, plt, path)


MISMATCH_SOURCES = {
    "model": "the Verilog-A model set from each sample's\ncharacterisation of the extracted layout",
    "composition": "the search's composition of\ndevices fitted on the extracted layout",
}


def mismatch_plot(plt, after, before, limit, run, source, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    low = math.floor(min(after + before) - 0.5)
    high = math.ceil(max(after + before) + 0.5)
    bins = [low + 0.25 * step for step in range(int((high - low) / 0.25) + 1)]
    axes.hist(after, bins=bins, alpha=0.7, color="tab:green", label=f"after trim ({len(after)} samples)")
    axes.hist(before, bins=bins, histtype="step", color="black", linewidth=1.2,
              label="before trim, default code")
    axes.set_xlabel(f"IIP3 (dBm), limit {limit:g} dBm")
    axes.set_ylabel("samples")
    axes.set_title(f"IIP3 over the mismatch samples at tt, {MISMATCH_SOURCES[source]}, {run}")
    axes.legend(fontsize=7)
    return save(figure, plt, path)


def wake_plot(plt, curves, limit_us, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, curve in curves.items():
        line, = axes.plot(curve.delays_ns, curve.gains_db, marker=".", markersize=3, color=colour(corner),
                          label=corner)
        axes.axhline(curve.settled_db, color=line.get_color(), linestyle="--", linewidth=0.8,
                     label=f"{corner} settled, {curve.settled_db:.2f} dB")
    axes.axvline(limit_us * 1000, color="0.4", linestyle=":", linewidth=1.0, label=f"wake limit {limit_us:g} us")
    axes.set_xlabel("start of the 40-period window after en rises (ns)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain of a -30 dBm tone at 7.25 GHz through the wake-up from en, extracted layout\n"
                   f"recorded wake envelope, commit {run}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    return save(figure, plt, path)


def run_plots(arguments):
    limits = recorded_runs.load(recorded_runs.LIMITS)
    corners = signed_off_corners(limits)
    frequency, frequency_run = read_frequency(ROOT / arguments.frequency, corners)
    codes, code_run = read_iip3_sweep(ROOT / arguments.iip3, corners)
    sweep, sweep_run = read_power_sweep(ROOT / arguments.power)
    wake, wake_run = read_wake_envelope(ROOT / arguments.wake)
    wake_limit = wake_limit_us(recorded_runs.load(SIGNOFF_CONFIG))
    signoff = Path(arguments.signoff)
    after, before = read_mismatch(signoff / "spec" / "values.csv")

    plt = pyplot()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    written = [frequency_plot(plt, frequency, figure, limit_of(limits, LIMIT_ROWS[figure]), frequency_run,
                              out / f"{figure}_frequency.png") for figure in FIGURES]
    written.append(iip3_plot(plt, codes, limit_of(limits, "iip3"), code_run, out / "iip3_code.png"))
    written.append(power_plot(plt, sweep, sweep_run, out / "power_sweep.png"))
    written.append(wake_plot(plt, wake, wake_limit, wake_run, out / "wake_envelope.png"))
    written.append(mismatch_plot(plt, after, before, limit_of(limits, "iip3_mismatch"),
                                 signoff_run_name(signoff, arguments.commit),
                                 arguments.mismatch_source, out / "mismatch_iip3.png"))
    for path in written:
        print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {path.stat().st_size} bytes")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="the datasheet's frequency runs and plots")
    commands = parser.add_subparsers(dest="command", required=True)
    frequency = commands.add_parser("frequency", help="gain, S11 and NF against frequency at every corner")
    frequency.add_argument("--signoff", default="build/signoff/noolin", help="sign-off run that picked the codes")
    frequency.add_argument("--codes", default=None, help="tt=6,ss_hot=10,... in place of the sign-off run's")
    recorded_runs.add_record_options(frequency, "build/frequency", "doc/runs/frequency.md")
    frequency.add_argument("--workers", type=int, default=2)
    plots = commands.add_parser("plots", help="the datasheet's PNGs from the recorded runs")
    plots.add_argument("--signoff", default="build/signoff/noolin", help="sign-off run with the mismatch samples")
    plots.add_argument("--frequency", default="doc/runs/frequency.md")
    plots.add_argument("--iip3", default="doc/runs/iip3_sweep.md")
    plots.add_argument("--power", default="doc/runs/power_sweep.md")
    plots.add_argument("--wake", default="doc/runs/wake_envelope.md")
    plots.add_argument("--out", default="doc/plots")
    plots.add_argument("--commit", default=None, help="commit of the sign-off run, where HEAD has moved on since")
    plots.add_argument("--mismatch-source", choices=sorted(MISMATCH_SOURCES), default="model",
                       help="what the sign-off run's mismatch bench simulated")
    arguments = parser.parse_args(argv)
    arguments.argv = argv
    if arguments.command == "frequency":
        return run_frequency(arguments)
    return run_plots(arguments)


if __name__ == "__main__":
    recorded_runs.exit_with(main, "datasheet_plots")
