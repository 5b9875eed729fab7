import argparse
import hashlib
import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import iip3  # noqa: E402
import recorded_runs  # noqa: E402

ROOT = recorded_runs.ROOT
DONE = "two-tone band done"
WAVEFORM = "two_tone.txt"
SPACING = 100e6
STAMP = {"command": str, "tree": str, "start": str}
ANALYSIS_TIME = re.compile(rf"^Total analysis time \(seconds\) = ({recorded_runs.DECIMAL})\s*$", re.M)


class BandError(recorded_runs.RunError):
    pass


# MACROS
@dataclass(frozen=True)
class Mode:
    name: str
    at: tuple = ()
    # A code, or the name of the .param in the macro's code file that holds it
    trimmed: int | str = 10
    # Codes of the small-tone chains beside the trimmed one and code 0
    more_codes: tuple = ()


@dataclass(frozen=True)
class Macro:
    name: str
    core: str
    bench: str
    signal: str
    corners: tuple
    modes: tuple
    extracted: bool
    source: str
    # A macro whose configuration names no band bench gets one written beside its runs, which includes
    # base and names deck.
    config: str | None = recorded_runs.CONFIG
    base: str | None = None
    deck: str | None = None
    codes_file: str | None = None
    off: int = 0
    band_step: float = 2e-12

    @property
    def netlist(self):
        return "extracted layout" if self.extracted else "schematic"


MACROS = {macro.name: macro for macro in (
    Macro("noolin", "noolin_core", "two_tone_band", "v(out)", ("tt", "ss_hot", "ss_cold", "ff_cold"),
          (Mode("", (), 10, (7,)),), True, "a 50-ohm source"),
    Macro("noolin_diff", "noolin_diff_core", "two_tone_band", "out_diff", ("tt",),
          (Mode("high gain", (("gain_mode", 1),), "code_high"), Mode("low gain", (("gain_mode", 0),), "code_low")),
          False, "a 100-ohm differential source through an ideal balun",
          config=None, base="signoff/noolin_diff.toml", deck="benches/diff_two_tone_band.sp",
          codes_file="benches/diff_codes.sp", band_step=1e-12),
)}

# PLAN
BAND_PIN_DBM = -20
# Lower tones, each with the plan's improvement at tt in dB
BAND_AIMS = {6.0e9: ("6.0 GHz", 3.0), 7.2e9: ("7.25 GHz", 5.0), 8.4e9: ("8.5 GHz", 3.0)}
BAND_TONES = tuple(BAND_AIMS)
SMALL_PIN_DBM = -35
SMALL_AIM_DB = 3.0
SMALL_CORNER = "tt"
SMALL_TONE = 7.2e9
STEPS = (2e-12, 1e-12, 0.5e-12, 0.25e-12)
AGREE_DB = 0.1
# Two steps can agree by chance. On the extraction at code 10 the 2 and 1 ps figures lie 0.02 dB
# apart and the 0.5 ps figure half a dB below them, so every chain runs its first three steps.
FIRST_STEPS = 3

# Printed name and scale of each setting that the deck reads back
APPLIED = {"code": ("code_applied", 1.0), "frequency": ("frequency_ghz_applied", 1e-9),
           "pin": ("pin_dbm_applied", 1.0), "step": ("step_ps_applied", 1e12)}


# CODES AND CONFIGURATIONS
def resolve(macro):
    """The macro with each mode's trimmed code as a number, read from its code file where the mode names a
    .param."""
    if all(isinstance(mode.trimmed, int) for mode in macro.modes):
        return macro
    if macro.codes_file is None:
        raise BandError(f"{macro.name} names its codes by .param but has no code file")
    path = ROOT / macro.codes_file
    if not path.is_file():
        raise BandError(f"{macro.codes_file} was not found")
    text = path.read_text()
    modes = []
    for mode in macro.modes:
        if isinstance(mode.trimmed, int):
            modes.append(mode)
            continue
        found = re.findall(rf"^\.param\s+{re.escape(mode.trimmed)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise BandError(f"{macro.codes_file} sets {mode.trimmed} {len(found)} times, expected once")
        if not re.fullmatch(r"\d+", found[0]) or int(found[0]) > 15:
            raise BandError(f"{macro.codes_file} sets {mode.trimmed} to {found[0]}, which is no code of 0 to 15")
        modes.append(replace(mode, trimmed=int(found[0])))
    return replace(macro, modes=tuple(modes))


def config_path(macro, out):
    if macro.config is not None:
        return macro.config
    path = (Path(out) / f"{macro.name}.toml").resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def config_text(macro):
    return "\n".join([
        f'include = "{macro.base}"',
        f'name = "{macro.name}-iip3-band"',
        "",
        "[[bench]]",
        f'name = "{macro.bench}"',
        f'deck = "{macro.deck}"',
        f'post = "python3 tools/iip3_band.py --post --macro {macro.name}"',
        "minutes = 20",
        "",
    ])


def write_config(macro, out):
    if macro.config is None:
        path = ROOT / config_path(macro, out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(config_text(macro))


# RUNNING
@dataclass
class BandJob(recorded_runs.Job):
    config: str = recorded_runs.CONFIG

    def command(self):
        words = super().command()
        words[2] = self.config
        return words


def mode_label(mode):
    return "_".join(f"{name}_{value}" for name, value in mode.at)


def band_job(macro, mode, corner, code, frequency, out):
    folder = Path(out) / macro.name / mode_label(mode) / "band" / f"{corner}_code_{code}_{frequency / 1e6:.0f}mhz"
    at = {"code": code, "frequency": round(frequency), "pin": BAND_PIN_DBM, "step": macro.band_step, **dict(mode.at)}
    return BandJob(macro.bench, corner, folder, at, config=config_path(macro, out))


def small_job(macro, mode, code, step, out):
    folder = Path(out) / macro.name / mode_label(mode) / "small" / f"code_{code}_{step * 1e15:.0f}fs"
    at = {"code": code, "frequency": round(SMALL_TONE), "pin": SMALL_PIN_DBM, "step": step, **dict(mode.at)}
    return BandJob(macro.bench, SMALL_CORNER, folder, at, config=config_path(macro, out))


def run_jobs(jobs, follow, workers, simulate=recorded_runs.simulate):
    """Runs at most workers jobs at once. follow(job, run) gives the jobs that a finished run opens,
    which go ahead of those still waiting. Runs come back in the order in which they finished."""
    waiting = list(jobs)
    running = {}
    runs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            while waiting and len(running) < workers:
                job = waiting.pop(0)
                running[pool.submit(simulate, job)] = job
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            opened = []
            for future in finished:
                job = running.pop(future)
                runs.append(future.result())
                opened += follow(job, runs[-1])
            waiting[:0] = opened
    return runs


# READING ONE RUN
@dataclass
class Outcome:
    reading: iip3.Reading | None = None
    seconds: float | None = None
    error: str | None = None
    netlist: str | None = None

    @property
    def iip3_dbm(self):
        return None if self.reading is None else self.reading.iip3_dbm


def applied(text):
    """Settings that the deck read back, in Hz, dBm and s. A name printed twice counts at its last line."""
    if DONE not in text:
        raise BandError("the log stops before the end of the two-tone")
    values = dict(recorded_runs.printed_pairs(text))
    settings = {}
    for name, (printed, scale) in APPLIED.items():
        if printed not in values:
            raise BandError(f"the log holds no {printed}")
        settings[name] = values[printed] / scale
    return settings


def check_settings(text, wanted):
    """Each setting asked for must be the one the deck ran. A mode's own parameter is read back as NAME_applied."""
    values = dict(recorded_runs.printed_pairs(text))
    for name, value in wanted.items():
        printed, scale = APPLIED.get(name, (f"{name}_applied", 1.0))
        if printed not in values:
            raise BandError(f"the log holds no {printed}")
        expected = float(value) * scale
        if abs(values[printed] - expected) > 1e-4 * abs(expected) + 1e-3:
            raise BandError(f"the log reads {printed} {values[printed]:g}, expected {expected:g}")


def measure(folder, settings, signal):
    time, values = iip3.read_wrdata(Path(folder) / WAVEFORM, signal)
    tones = (settings["frequency"], settings["frequency"] + SPACING)
    return iip3.iip3(time, values, settings["pin"], tones=tones, max_step=settings["step"])


def analysis_seconds(text):
    found = ANALYSIS_TIME.findall(text)
    if len(found) != 1:
        raise BandError(f"the log prints ngspice's analysis time {len(found)} times, expected once")
    return float(found[0])


def run_folder(job):
    """The one folder of the bench's run under the job's signoff --out folder."""
    found = sorted((Path(job.folder) / "spec" / job.bench).glob(f"{job.corner}_*"))
    if len(found) != 1:
        raise BandError(f"{job.folder} holds {len(found)} runs of {job.bench} at {job.corner}, expected one")
    return found[0]


def summary_line(job, text):
    """signoff's line for the run, which holds the post script's iip3_dbm unless the run failed."""
    command, _, output = text.partition("\n")
    if command != " ".join(job.command()):
        raise BandError(f"{recorded_runs.log_file(job.folder)} holds another command: {command}")
    lines = [line for line in output.splitlines() if line.startswith(f"{job.bench} {job.corner} ")]
    if len(lines) != 1:
        raise BandError(f"signoff printed {len(lines)} result lines for {job.bench} at {job.corner}, expected one")
    figures = lines[0].partition(": ")[2]
    if not re.search(rf"(^|, )iip3_dbm=({recorded_runs.DECIMAL})(,|$)", figures):
        raise BandError(f"signoff reads no IIP3: {figures}")
    return figures


def check_netlist(folder, macro):
    """Raises BandError unless the run simulated the macro's core as its configuration draws it."""
    if macro.extracted:
        recorded_runs.check_extraction(folder, BandError)
        return
    netlist = Path(folder) / "cells.spice"
    lines = netlist.read_text()[:400].splitlines() if netlist.is_file() else []
    if len(lines) < 2 or lines[1].strip() != f"* {macro.core}":
        raise BandError(f"{netlist} is not the schematic of {macro.core}")


def netlist_print(folder):
    """A digest of the cells and the deck that the run simulated, without the settings that signoff adds."""
    folder = Path(folder)
    for name in ("cells.spice", "run.sp"):
        if not (folder / name).is_file():
            raise BandError(f"{folder / name} was not written")
    lines = (folder / "run.sp").read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise BandError(f"{folder / 'run.sp'} holds no deck between .include cells.spice and .endc")
    text = (folder / "cells.spice").read_text() + "\n".join(lines[starts[0]:ends[-1] + 1])
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def read_job(job, macro):
    """Reading of one job's run, or the reason why it gives none."""
    log = recorded_runs.log_file(job.folder)
    try:
        if not log.is_file():
            raise BandError(f"{log} was not written")
        summary_line(job, log.read_text())
        folder = run_folder(job)
        check_netlist(folder, macro)
        run_log = folder / "run.log"
        if not run_log.is_file():
            raise BandError(f"{run_log} was not written")
        text = run_log.read_text()
        settings = applied(text)
        check_settings(text, job.at)
        return Outcome(measure(folder, settings, macro.signal), analysis_seconds(text), netlist=netlist_print(folder))
    except (BandError, iip3.WaveformError, OSError) as error:
        return Outcome(error=str(error))


# CONVERGENCE
def next_step(figures):
    """The next step to run for one code, given its figures by step so far, or None once it has converged,
    failed or reached the finest step. A step whose run failed holds None."""
    done = [step for step in STEPS if step in figures]
    if done != list(STEPS[:len(done)]) or len(done) != len(figures):
        return None
    if any(figures[step] is None for step in done) or len(done) == len(STEPS):
        return None
    if len(done) >= FIRST_STEPS and abs(figures[done[-1]] - figures[done[-2]]) < AGREE_DB:
        return None
    return STEPS[len(done)]


@dataclass
class Convergence:
    step: float
    iip3_dbm: float
    difference_db: float

    @property
    def converged(self):
        return abs(self.difference_db) < AGREE_DB


def convergence(figures):
    """The figure at the finest step and its difference to the figure at twice that step, or None where a step
    run has no figure or fewer than the first steps have run."""
    done = [step for step in STEPS if figures.get(step) is not None]
    if len(done) < FIRST_STEPS or done != list(STEPS[:len(done)]) or len(done) != len(figures):
        return None
    return Convergence(done[-1], figures[done[-1]], figures[done[-1]] - figures[done[-2]])


# THE WHOLE RECORD
@dataclass
class Record:
    macro: Macro
    mode: Mode
    band: dict = field(default_factory=dict)
    small: dict = field(default_factory=dict)

    @property
    def trimmed(self):
        return self.mode.trimmed

    @property
    def off(self):
        return self.macro.off

    @property
    def small_codes(self):
        return tuple(dict.fromkeys((self.trimmed, self.off, *self.mode.more_codes)))


def band_jobs(macro, mode, out):
    return {(corner, code, frequency): band_job(macro, mode, corner, code, frequency, out)
            for corner in macro.corners for code in dict.fromkeys((mode.trimmed, macro.off))
            for frequency in BAND_TONES}


def collect(macros, out, workers, read_only, simulate=recorded_runs.simulate):
    """Outcomes of every run, run here or read from an earlier command's folders."""
    macros = [resolve(macro) for macro in macros]
    if not read_only:
        for macro in macros:
            write_config(macro, out)
    records = [Record(macro, mode) for macro in macros for mode in macro.modes]
    # by job folder, the record and the band's key or the small-tone code
    owners = {}
    band = []
    chains = []
    for record in records:
        for key, job in band_jobs(record.macro, record.mode, out).items():
            owners[job.folder] = (record, key)
            band.append(job)
        for code in record.small_codes:
            record.small[code] = {}
            for step in STEPS[:FIRST_STEPS]:
                job = small_job(record.macro, record.mode, code, step, out)
                owners[job.folder] = (record, code)
                chains.append(job)

    def follow(job, run):
        record, key = owners[job.folder]
        if run is not None and not run.finished:
            found = Outcome(error=f"signoff exited with {run.returncode}; see {run.log}")
        else:
            found = read_job(job, record.macro)
        if isinstance(key, tuple):
            record.band[key] = found
            return []
        figures = record.small[key]
        figures[job.at["step"]] = found
        # The first steps run together, so the last of them to finish opens the next.
        following = next_step({step: each.iip3_dbm for step, each in figures.items()})
        if following is None or len(figures) < FIRST_STEPS:
            return []
        opened = small_job(record.macro, record.mode, key, following, out)
        owners[opened.folder] = (record, key)
        return [opened]

    # Each macro's runs go together, so that its files are read over as short a time as its runs allow, and
    # the schematic's short runs go first. Within a macro the small-tone chains go first, since their finer
    # steps take longest.
    names = list(dict.fromkeys(record.macro.name for record in records))
    firsts = {job.folder for job in chains}

    def rank(job):
        macro = owners[job.folder][0].macro
        return macro.extracted, names.index(macro.name), job.folder not in firsts

    jobs = sorted(chains + band, key=rank)
    if read_only:
        waiting = list(jobs)
        for _ in range(len(band) + len(chains) * len(STEPS)):
            if not waiting:
                break
            job = waiting.pop(0)
            waiting[:0] = follow(job, None)
    else:
        run_jobs(jobs, follow, workers, simulate)
    check_netlists(records)
    return records


def check_netlists(records):
    """Fails every run of a macro whose runs simulated more than one netlist, since a file that they read
    changed while the command ran."""
    by_macro = {}
    for record in records:
        outcomes = list(record.band.values()) + [found for chain in record.small.values() for found in chain.values()]
        by_macro.setdefault(record.macro.name, []).extend(outcomes)
    for name, outcomes in by_macro.items():
        prints = sorted({found.netlist for found in outcomes if found.error is None})
        if len(prints) < 2:
            continue
        for found in outcomes:
            if found.error is None:
                found.error = (f"the runs of {name} simulated {len(prints)} netlists, so a file that they read "
                               f"changed while the command ran; this run's is {found.netlist}")
                found.reading = None


# FIGURES AGAINST THE PLAN
def improvement(first, second):
    if any(found is None or found.error is not None for found in (first, second)):
        return None
    return first.iip3_dbm - second.iip3_dbm


def band_improvement(record, corner, frequency):
    return improvement(record.band.get((corner, record.trimmed, frequency)),
                       record.band.get((corner, record.off, frequency)))


def small_results(record):
    return {code: convergence({step: found.iip3_dbm for step, found in record.small.get(code, {}).items()})
            for code in record.small_codes}


def small_improvement(record, code, results):
    """The code's figure at its finest step less that of code 0 at its own, and whether both converged."""
    mine, off = results.get(code), results.get(record.off)
    if mine is None or off is None:
        return None, False
    return mine.iip3_dbm - off.iip3_dbm, mine.converged and off.converged


def verdict(gained, aim, decided=True):
    """A figure that failed or has not converged is never met."""
    if gained is None:
        return "failed"
    if not decided:
        return "undecided, not converged"
    return "met" if gained >= aim else "missed"


def aims(record):
    """Rows of where, plan in dB, figure in dB or None, and verdict."""
    rows = []
    for frequency, (where, aim) in BAND_AIMS.items():
        gained = band_improvement(record, SMALL_CORNER, frequency)
        rows.append((f"{where}, {BAND_PIN_DBM} dBm tones at {tones_words(frequency)} GHz", aim, gained,
                     verdict(gained, aim)))
    results = small_results(record)
    for code in record.small_codes:
        if code == record.off:
            continue
        gained, decided = small_improvement(record, code, results)
        rows.append((f"{SMALL_PIN_DBM} dBm tones at {tones_words(SMALL_TONE)} GHz, code {code}", SMALL_AIM_DB,
                     gained, verdict(gained, SMALL_AIM_DB, decided)))
    return rows


# DOCUMENT
def ghz(frequency):
    return f"{frequency / 1e9:.1f}"


def tones_words(frequency):
    return f"{ghz(frequency)} and {ghz(frequency + SPACING)}"


def step_words(step):
    return f"{step * 1e12:g} ps"


def figure(outcome):
    return "failed" if outcome is None or outcome.error is not None else f"{outcome.iip3_dbm:.2f}"


def side(outcome):
    if outcome is None or outcome.error is not None:
        return "failed"
    return "lower" if outcome.reading.low_dbm <= outcome.reading.high_dbm else "upper"


def decibels(value):
    return "failed" if value is None else f"{value:.2f}"


def failures(record):
    found = [(f"{corner}, code {code}, tones at {tones_words(frequency)} GHz", outcome.error)
             for (corner, code, frequency), outcome in record.band.items() if outcome.error is not None]
    found += [(f"{SMALL_PIN_DBM} dBm tones, code {code}, {step_words(step)} steps", outcome.error)
              for code, outcomes in record.small.items() for step, outcome in outcomes.items()
              if outcome.error is not None]
    return found


def heading(record):
    return f"{record.macro.name}, {record.mode.name}" if record.mode.name else record.macro.name


def aims_section(records):
    lines = ["## Against the plan", "",
             f"The plan asks for an improvement of {BAND_AIMS[7.2e9][1]:g} dB at 7.25 GHz and aims at "
             f"{BAND_AIMS[6.0e9][1]:g} dB at 6.0 and at 8.5 GHz and {SMALL_AIM_DB:g} dB with {SMALL_PIN_DBM} dBm "
             "tones, each at tt (architecture, section Differential version with a gain step, and the design "
             "review of the plan for the differential version). Each band figure is read on the pair of tones at "
             "that end or at the middle of the band. Each small-tone figure is the code's IIP3 at its finest step "
             "less that of code 0 at its own, and it is decided only where both have converged.", ""]
    rows = [[heading(record), where, f"{aim:g}", decibels(gained), judged]
            for record in records for where, aim, gained, judged in aims(record)]
    lines += recorded_runs.table(["macro", "improvement over code 0", "plan (dB)", "figure (dB)", "verdict"], rows)
    return lines


def band_section(record):
    macro = record.macro
    lines = [f"## {heading(record)} across the band with {BAND_PIN_DBM} dBm tones", ""]
    rows = []
    for corner in macro.corners:
        for frequency in BAND_TONES:
            trimmed = record.band.get((corner, record.trimmed, frequency))
            off = record.band.get((corner, record.off, frequency))
            rows.append([corner, tones_words(frequency), figure(trimmed), side(trimmed), figure(off), side(off),
                         decibels(improvement(trimmed, off))])
    lines += recorded_runs.table(
        ["corner", "tones (GHz)", f"code {record.trimmed} IIP3 (dBm)", "weaker side", f"code {record.off} IIP3 (dBm)",
         "weaker side", "improvement (dB)"], rows)
    if len(macro.corners) < 2:
        return lines

    lines += ["", "The improvement at each place of the plan, at tt and at the corner where it is lowest:", ""]
    rows = []
    for frequency, (where, aim) in BAND_AIMS.items():
        gained = band_improvement(record, SMALL_CORNER, frequency)
        others = {corner: band_improvement(record, corner, frequency) for corner in macro.corners}
        known = {corner: value for corner, value in others.items() if value is not None}
        lowest = min(known, key=known.get) if known else None
        rows.append([where, tones_words(frequency), f"{aim:g}", decibels(gained), verdict(gained, aim),
                     "failed" if lowest is None or len(known) < len(others) else f"{known[lowest]:.2f} ({lowest})"])
    lines += recorded_runs.table(["plan at", "tones (GHz)", "plan (dB)", "improvement at tt (dB)", "at tt",
                                  "lowest over the corners (dB)"], rows)
    return lines


def small_section(record):
    lines = [f"## {heading(record)} with {SMALL_PIN_DBM} dBm tones against the time step", "",
             f"Each code runs at {', '.join(step_words(step) for step in STEPS[:FIRST_STEPS - 1])} and "
             f"{step_words(STEPS[FIRST_STEPS - 1])} steps and then at half the finest step until a step and its "
             f"half differ by less than {AGREE_DB:g} dB, down to {step_words(STEPS[-1])}. The first steps are "
             "run even where two of them agree, because two steps can agree by chance. The tones lie at "
             f"{tones_words(SMALL_TONE)} GHz at {SMALL_CORNER}.", ""]
    rows = []
    results = small_results(record)
    for code in record.small_codes:
        outcomes = record.small.get(code, {})
        cells = [f"code {code}"] + [figure(outcomes[step]) if step in outcomes else "not run" for step in STEPS]
        result = results[code]
        if result is None:
            cells += ["failed"] * 4
        else:
            cells += [step_words(result.step), f"{result.iip3_dbm:.2f}", f"{result.difference_db:+.2f}",
                      "yes" if result.converged else "no"]
        rows.append(cells)
    lines += recorded_runs.table(["code"] + [f"{step_words(step)} (dBm)" for step in STEPS] +
                                 ["finest step", "IIP3 there (dBm)", "less the IIP3 at twice the step (dB)",
                                  "converged"], rows)
    lines.append("")
    open_codes = [code for code, result in results.items() if result is not None and not result.converged]
    if open_codes:
        for code in open_codes:
            result = results[code]
            lines.append(f"- Code {code} has not converged. At {step_words(result.step)} it reads "
                         f"{result.iip3_dbm:.2f} dBm, {abs(result.difference_db):.2f} dB "
                         f"{'above' if result.difference_db > 0 else 'below'} its figure at "
                         f"{step_words(2 * result.step)}, against less than {AGREE_DB:g} dB that we ask.")
        lines.append("")
    rows = []
    for code in record.small_codes:
        if code == record.off:
            continue
        gained, decided = small_improvement(record, code, results)
        mine, off = results[code], results[record.off]
        rows.append([f"code {code}", decibels(gained),
                     "failed" if gained is None else f"{step_words(mine.step)} against {step_words(off.step)}",
                     f"{SMALL_AIM_DB:g}", verdict(gained, SMALL_AIM_DB, decided)])
    lines += [f"The improvement with {SMALL_PIN_DBM} dBm tones is each code's figure at its finest step less that "
              f"of code {record.off} at its own.", ""]
    lines += recorded_runs.table(["code", f"improvement over code {record.off} (dB)", "steps", "plan (dB)",
                                  "verdict"], rows)
    return lines


def timing_section(records):
    by_step = {}
    for record in records:
        netlist = f"{record.macro.core}, {record.macro.netlist}"
        for outcome in record.band.values():
            if outcome.seconds is not None:
                by_step.setdefault((netlist, record.macro.band_step, BAND_PIN_DBM), []).append(outcome.seconds)
        for outcomes in record.small.values():
            for step, outcome in outcomes.items():
                if outcome.seconds is not None:
                    by_step.setdefault((netlist, step, SMALL_PIN_DBM), []).append(outcome.seconds)
    rows = [[netlist, step_words(step), f"{pin:g}", str(len(seconds)), f"{sum(seconds) / len(seconds):.0f}",
             f"{max(seconds):.0f}", f"{sum(seconds):.0f}"]
            for (netlist, step, pin), seconds in sorted(by_step.items(), key=lambda item: (item[0][0], -item[0][1]))]
    lines = ["## Run time", "",
             "ngspice's total analysis time of each run, in CPU seconds of one thread, by netlist and time step. "
             "The table of runs below gives each run's own.", ""]
    lines += recorded_runs.table(["netlist", "step", "tones (dBm)", "runs", "mean (s)", "longest (s)", "total (s)"],
                                 rows)
    return lines


def seconds_words(outcome):
    return "failed" if outcome is None or outcome.seconds is None else f"{outcome.seconds:.1f}"


def runs_section(records):
    rows = []
    for record in records:
        for (corner, code, frequency), outcome in sorted(record.band.items(),
                                                         key=lambda item: (record.macro.corners.index(item[0][0]),
                                                                           item[0][2], -item[0][1])):
            rows.append([heading(record), corner, str(code), tones_words(frequency), f"{BAND_PIN_DBM:g}",
                         step_words(record.macro.band_step), figure(outcome), seconds_words(outcome)])
        for code in record.small_codes:
            for step, outcome in sorted(record.small.get(code, {}).items(), reverse=True):
                rows.append([heading(record), SMALL_CORNER, str(code), tones_words(SMALL_TONE), f"{SMALL_PIN_DBM:g}",
                             step_words(step), figure(outcome), seconds_words(outcome)])
    lines = ["## Runs", ""]
    lines += recorded_runs.table(["macro", "corner", "code", "tones (GHz)", "tones (dBm)", "step", "IIP3 (dBm)",
                                  "CPU (s)"], rows)
    return lines


def netlist_prints(records, macro):
    return sorted({found.netlist for record in records if record.macro == macro
                   for found in list(record.band.values()) + [each for chain in record.small.values()
                                                              for each in chain.values()]
                   if found.netlist is not None})


def macro_row(macro, out, prints):
    modes = "".join(f" --at {name}=M" for name in dict.fromkeys(name for mode in macro.modes for name, _ in mode.at))
    command = (f"`signoff sim {config_path(macro, out)} {macro.bench} --corner C --at code=N --at frequency=F "
               f"--at pin=P --at step=S{modes}`")
    output = "v(out)" if macro.signal == "v(out)" else "v(out_p) less v(out_n)"
    codes = ", ".join(f"{mode.trimmed} in {mode.name}" if mode.name else str(mode.trimmed) for mode in macro.modes)
    return [macro.name, f"{macro.netlist} of {macro.core}", command, macro.source, output, codes,
            " and ".join(prints) or "none"]


def products_words(records):
    """The range of the small-tone products against their tones, on the weaker side of each run."""
    found = [2 * (outcome.iip3_dbm - SMALL_PIN_DBM) for record in records for chain in record.small.values()
             for outcome in chain.values() if outcome.error is None]
    if not found:
        return "an unknown level"
    return f"{min(found):.0f} to {max(found):.0f} dB"


def report(records, command, tree, started, out, plot, place, read_again=None):
    """place is the record's path, for the plot's link. read_again is the command that read the runs made by
    `command` again, where one did."""
    ran = f"{recorded_runs.ran(command, tree, started)}, with its runs in {out}."
    if read_again:
        ran += f" We read those runs again with `{read_again}`."
    macros = list(dict.fromkeys(record.macro for record in records))
    lines = [
        "# IIP3 across the band",
        "",
        recorded_runs.written_by("tools/iip3_band.py", read_again or command),
        "",
        f"{ran} Each figure is one transistor two-tone, one run of the command of its macro below.",
        "",
    ]
    lines += recorded_runs.table(["macro", "netlist", "command", "each tone's available power from",
                                  "output read", "trimmed code", "netlist digest"],
                                 [macro_row(macro, out, netlist_prints(records, macro)) for macro in macros])
    lines += [""]
    written = [macro for macro in macros if macro.config is None]
    for macro in written:
        lines += [f"The configuration of {macro.name} is written beside its runs. It includes {macro.base} and "
                  f"names {macro.deck} as its bench, because the sign-off configuration names no band bench.", ""]
    lines += [
        "We checked the netlist of every run against its macro's, the extraction by Magic or the schematic. The "
        "digest covers the cells and the deck that a run simulated, less the settings, and every run of a macro "
        "must give one digest, or else a file changed under the command and all its runs fail. Two "
        "tones 100 MHz apart drive the macro with the mixer load in place, under the trapezoidal rule. The output "
        "is read over exactly 10 ns after 2 ns of settling. Each product, 2 f1 - f2 and 2 f2 - f1, is read beside "
        "its nearer tone, and IIP3 is the lower of the two sides' figures, as in the trim bench. Code 0 turns M1b "
        "off, and the improvement is the trimmed code's IIP3 less that of code 0.",
        "",
        f"The {BAND_PIN_DBM} dBm two-tones run at {step_words(MACROS['noolin'].band_step)} steps on the "
        "single-ended extraction, which at tt read -20 dBm tones within 0.25 dB of 0.5 ps (Notes on the tools and "
        "the kit, section ngspice), so its band figures carry that much. The differential's run at "
        f"{step_words(MACROS['noolin_diff'].band_step)}, since 2 ps read its code 0 1.4 dB low in high gain at tt "
        "(note on the differential two-tone's time step). "
        f"The {SMALL_PIN_DBM} dBm two-tones, whose weaker side's product lies {products_words(records)} below its "
        "tone, are shown against half the step. The datasheet's figures with -35 dBm tones (section Large-signal "
        "behaviour) were read at 2 ps, and the figures at the finest step below stand in their place.",
        "",
        f"![IIP3 against frequency]({os.path.relpath(ROOT / plot, (ROOT / place).parent)})",
        "",
    ]
    lines += aims_section(records) + [""]
    for record in records:
        lines += band_section(record) + [""] + small_section(record) + [""]
    lines += timing_section(records) + [""] + runs_section(records)
    failed = [(record, where, error) for record in records for where, error in failures(record)]
    if failed:
        lines += ["", "## Failed runs", ""]
        lines += [f"- {heading(record)}, {where}: {error}" for record, where, error in failed]
    return "\n".join(lines) + "\n"


# PLOT
def short_tree(tree):
    """commit X, or the working tree of commit X, without the list of changed files."""
    return tree.partition(", which differed")[0]


def plot(records, command, tree, path):
    import datasheet_plots

    plt = datasheet_plots.pyplot()
    width, height = datasheet_plots.FIGURE_SIZE
    figure, panels = plt.subplots(1, len(records), figsize=(width * len(records), height), squeeze=False)
    for axes, record in zip(panels[0], records):
        macro = record.macro
        for corner in macro.corners:
            for code, style in ((record.trimmed, "-"), (record.off, "--")):
                points = [(frequency, record.band.get((corner, code, frequency))) for frequency in BAND_TONES]
                points = [(frequency, found.iip3_dbm) for frequency, found in points
                          if found is not None and found.error is None]
                if points:
                    axes.plot([frequency / 1e9 for frequency, _ in points], [value for _, value in points],
                              linestyle=style, marker="o", markersize=3, color=datasheet_plots.colour(corner),
                              label=f"{corner}, code {code}")
        axes.set_xlabel("lower tone (GHz), the upper 100 MHz above")
        axes.set_ylabel(f"IIP3 (dBm), {BAND_PIN_DBM} dBm tones")
        axes.set_xticks([frequency / 1e9 for frequency in BAND_TONES])
        axes.set_title(f"{heading(record)}, {macro.netlist}", fontsize=8)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6, ncol=2)
    # one caption for the panels, since the command is too long to repeat over each
    figure.suptitle(f"IIP3 across the band: {command}, {short_tree(tree)}", fontsize=8)
    return datasheet_plots.save(figure, plt, ROOT / path)


# POST-PROCESSING OF ONE RUN
def post(folder, macro):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise BandError(f"{log} was not written")
    settings = applied(log.read_text())
    reading = measure(folder, settings, macro.signal)
    return [f"iip3_dbm = {reading.iip3_dbm:.4f}",
            f"iip3_low_dbm = {reading.low_dbm:.4f}",
            f"iip3_high_dbm = {reading.high_dbm:.4f}"]


def options(argv):
    parser = argparse.ArgumentParser(description="IIP3 across the band and small-tone IIP3 against the time step")
    parser.add_argument("--post", action="store_true", help="read one run in $SIGNOFF_DIR and print its IIP3")
    parser.add_argument("--macro", action="append", choices=list(MACROS), default=None,
                        help="a macro of the table, every macro by default")
    recorded_runs.add_record_options(parser, "build/iip3_band", "doc/runs/iip3_band.md")
    parser.add_argument("--plot", default="doc/plots/iip3_band.png")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in --out instead of running them again")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = options(argv)
    names = arguments.macro or list(MACROS)

    if arguments.post:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise BandError("SIGNOFF_DIR names no folder")
        if len(names) != 1:
            raise BandError("--post reads the run of one macro, named by --macro")
        print("\n".join(post(folder, MACROS[names[0]])))
        return 0

    if arguments.workers < 1:
        raise BandError("--workers must be 1 or more")
    out = (ROOT / arguments.out).resolve()
    stamp = out / "provenance.json"
    command = recorded_runs.run_command("make iip3-band", "tools/iip3_band.py",
                                        sys.argv[1:] if argv is None else argv)
    read_again = None
    if arguments.read_only:
        command_made, tree, started = recorded_runs.read_stamp(stamp, out, STAMP, BandError)
        read_again, command = command, command_made
    else:
        record = recorded_runs.provenance(command)
        tree, started = record.tree, record.started
        out.mkdir(parents=True, exist_ok=True)
        recorded_runs.write_stamp(stamp, [command, tree, started])
    records = collect([MACROS[name] for name in names], out, arguments.workers, arguments.read_only)
    plot(records, command, tree, arguments.plot)
    text = report(records, command, tree, started, arguments.out, arguments.plot, arguments.report, read_again)
    failed = [f"{heading(record)}, {where}" for record in records for where, _ in failures(record)]
    return recorded_runs.publish(text, arguments.report, "iip3_band", failed)


if __name__ == "__main__":
    recorded_runs.exit_with(main, "iip3_band", (iip3.WaveformError,))
