import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded_runs  # noqa: E402

ROOT = recorded_runs.ROOT
BENCH = "curve"
CODES = range(16)
# The printed figures carry five digits, the log two decimals.
AGREEMENT_DB = 0.01

PICKED = re.compile(r"^picked code (\d+), model (\S+) dBm")
TABLE_HEADER = re.compile(r"^code\s+two-tone \(dBm\)\s+low\s+high\s+model \(dBm\)\s+low\s+high\s*$")
TABLE_ROW = re.compile(rf"^\s*(\d+)((?:\s+(?:{recorded_runs.FLOAT})){{6}})\s*$")
# The table ends at the bench's closing lines
TABLE_END = ("whole bench took", "at 7.25 GHz", "noise figure at 7.25 GHz")


class SweepError(recorded_runs.RunError):
    pass


@dataclass
class Curve:
    corner: str
    picked: int | None = None
    predicted_at_pick: float | None = None
    two_tone: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    error: str | None = None


# TRIM LOG
def read_trim_log(text, corner):
    """Picked code and the two-tone and model IIP3 at every code, from trim.py's log."""
    curve = Curve(corner)
    lines = text.splitlines()
    picks = [PICKED.match(line) for line in lines if line.startswith("picked code")]
    if len(picks) != 1 or picks[0] is None:
        raise SweepError(f"trim log at {corner} holds {len(picks)} readable picks, expected one")
    curve.picked = int(picks[0].group(1))
    curve.predicted_at_pick = float(picks[0].group(2))
    headers = [index for index, line in enumerate(lines) if TABLE_HEADER.match(line)]
    if len(headers) != 1:
        raise SweepError(f"trim log at {corner} holds {len(headers)} two-tone tables, expected one")
    for line in lines[headers[0] + 1:]:
        if line.startswith(TABLE_END):
            break
        match = TABLE_ROW.match(line)
        if not match:
            raise SweepError(f"trim log at {corner}: unreadable two-tone line: {line!r}")
        code = int(match.group(1))
        if code in curve.two_tone:
            raise SweepError(f"trim log at {corner} holds code {code} twice")
        iip3, _low, _high, predicted, _model_low, _model_high = (float(word) for word in match.group(2).split())
        if not math.isfinite(iip3):
            raise SweepError(f"trim log at {corner}: two-tone IIP3 of code {code} is {iip3}")
        curve.two_tone[code] = iip3
        curve.predicted[code] = predicted
    else:
        raise SweepError(f"trim log at {corner} ends inside the two-tone table")
    missing = sorted(set(CODES) - set(curve.two_tone))
    if missing:
        raise SweepError(f"trim log at {corner} holds no two-tone at codes {missing}")
    return curve


def best_code(values):
    """Code of the highest IIP3; the lower code wins a tie, code 0 (M1b off) never wins."""
    candidates = {code: value for code, value in values.items() if code != 0}
    if not candidates:
        raise SweepError("no code with M1b on")
    if not all(math.isfinite(value) for value in candidates.values()):
        raise SweepError("an IIP3 to rank is not finite")
    return max(sorted(candidates), key=lambda code: candidates[code])


def pick_loss(curve):
    """Two-tone IIP3 that the search's pick gives away against the highest two-tone, in dB."""
    if curve.picked not in curve.two_tone:
        raise SweepError(f"no two-tone at the picked code {curve.picked} at {curve.corner}")
    return curve.two_tone[best_code(curve.two_tone)] - curve.two_tone[curve.picked]


def read_curve(run):
    printed, error = recorded_runs.bench_line(run)
    if error is not None:
        return Curve(run.corner, error=error)
    folder = run.folder / "spec" / BENCH / run.corner
    recorded_runs.check_extraction(folder, SweepError)
    log = folder / "trim.log"
    if not log.is_file():
        raise SweepError(f"{log} was not written")
    curve = read_trim_log(log.read_text(), run.corner)
    if printed.get("search_code") != curve.picked:
        raise SweepError(f"the bench printed search code {printed.get('search_code')} at {run.corner}, "
                         f"its log {curve.picked}")
    kept = printed.get("code")
    if kept not in curve.two_tone:
        raise SweepError(f"the bench printed code {kept} at {run.corner}, which its log lacks")
    if abs(printed.get("iip3_dbm", math.nan) - curve.two_tone[kept]) > AGREEMENT_DB:
        raise SweepError(f"the bench printed IIP3 {printed.get('iip3_dbm')} dBm at {run.corner}, "
                         f"its log {curve.two_tone[kept]} dBm")
    return curve


# DOCUMENT
def cell(value, bold):
    if value is None or not math.isfinite(value):
        return "none"
    text = f"{value:.2f}"
    return f"**{text}**" if bold else text


def table(curves):
    heading = ["code"]
    for curve in curves:
        heading += [f"{curve.corner} two-tone", f"{curve.corner} model"]
    rows = []
    for code in CODES:
        cells = [str(code)]
        for curve in curves:
            if curve.error is not None:
                cells += ["failed", "failed"]
                continue
            picked = code == curve.picked
            cells += [cell(curve.two_tone[code], picked), cell(curve.predicted.get(code), picked)]
        rows.append(cells)
    summary = {"picked by the search": lambda c: c.picked,
               "highest two-tone at": lambda c: best_code(c.two_tone),
               "two-tone given away by the pick (dB)": lambda c: f"{pick_loss(c):.2f}"}
    for label, pick in summary.items():
        cells = [label]
        for curve in curves:
            cells += (["failed", ""] if curve.error is not None else [str(pick(curve)), ""])
        rows.append(cells)
    return recorded_runs.table(heading, rows)


def report(curves, record, read_only=False):
    ran = (f"We read the runs that `make iip3-sweep` had left in build/sweep again with `{record.command}` on "
           f"{record.tree}, at {record.started}." if read_only else
           f"{recorded_runs.ran(record.command, record.tree, record.started)}.")
    lines = [
        "# IIP3 against code at every signed-off corner",
        "",
        recorded_runs.written_by("tools/iip3_sweep.py", record.command),
        "",
        f"{ran} Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor "
        f"two-tone at every code after its search (`signoff sim {recorded_runs.CONFIG} {BENCH} --corner CORNER`, "
        "which runs `tools/trim.py --curve`).",
        "",
        "Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two "
        "third-order products' figures, referred to the available power of one tone. The model figure is the "
        "two-tone of the Verilog-A model with that code's parameters, which the search ranks the codes by. "
        "Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.",
        "",
    ]
    lines += table(curves)
    failures = [f"- The run at {curve.corner} failed: {curve.error}" for curve in curves if curve.error is not None]
    if failures:
        lines += [""] + failures
    return "\n".join(lines) + "\n"


def saved_run(folder, corner):
    """A run from its saved output, whose first line is the command that made it."""
    log = recorded_runs.log_file(folder)
    if not log.is_file():
        raise SweepError(f"{log} was not written")
    command, _, output = log.read_text().partition("\n")
    if BENCH not in command.split() or corner not in command.split():
        raise SweepError(f"{log} holds a run of another bench or corner: {command}")
    return recorded_runs.Run(BENCH, corner, folder, 0, output)


def signed_off_corners():
    return [corner["name"] for corner in recorded_runs.load(recorded_runs.LIMITS)["corner"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor IIP3 at every code and signed-off corner")
    recorded_runs.add_record_options(parser, "build/sweep", "doc/runs/iip3_sweep.md")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in --out instead of running them again")
    arguments = parser.parse_args(argv)

    corners = signed_off_corners()
    command = "python3 tools/iip3_sweep.py --read-only" if arguments.read_only else "make iip3-sweep"
    record = recorded_runs.provenance(command)
    out = (ROOT / arguments.out).resolve()
    if arguments.read_only:
        runs = [saved_run(out / corner, corner) for corner in corners]
    else:
        runs = recorded_runs.run_all([recorded_runs.Job(BENCH, corner, out / corner) for corner in corners],
                                     arguments.workers)
    curves = [read_curve(run) for run in runs]
    text = report(curves, record, arguments.read_only)
    failed = [curve.corner for curve in curves if curve.error is not None]
    return recorded_runs.publish(text, arguments.report, "iip3_sweep", failed)


if __name__ == "__main__":
    recorded_runs.exit_with(main, "iip3_sweep")
