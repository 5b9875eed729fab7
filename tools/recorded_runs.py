import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/recorded_runs.toml"
LIMITS = ROOT / "signoff" / "noolin.limits.toml"
EXTRACTED = "extracted by Magic"

# A decimal figure, and a float as Python prints it, which may also be nan or inf
DECIMAL = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FLOAT = rf"{DECIMAL}|[-+]?nan|[-+]?inf"
# One figure of signoff's line for a bench, "bench corner: name=value, name=value"
BENCH_FIGURE = re.compile(rf"^(\w+)=({FLOAT})$")
# A line that a bench printed itself
PRINTED = re.compile(rf"^(\w+) = ({DECIMAL})\s*$")


class RunError(RuntimeError):
    pass


# RUNNING
@dataclass
class Job:
    bench: str
    corner: str
    folder: Path
    at: dict = field(default_factory=dict)
    cores: int = 1

    def command(self):
        settings = [word for name, value in self.at.items() for word in ("--at", f"{name}={value}")]
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner, *settings,
                "-j", str(self.cores), "--out", str(self.folder)]


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    returncode: int
    output: str

    @property
    def finished(self):
        # signoff exits with 1 where a row is missed
        return self.returncode in (0, 1)

    @property
    def log(self):
        return log_file(self.folder)


def log_file(folder):
    """The command and output of a run, kept beside its folder, which signoff empties."""
    return Path(folder).with_suffix(".log")


def simulate(job):
    """One bench at one corner through signoff; a signoff that cannot start gives a run that exited with -1."""
    folder = Path(job.folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = job.command()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, returncode = result.stdout + result.stderr, result.returncode
    except OSError as error:
        output, returncode = f"signoff could not be started: {error}", -1
    log_file(folder).write_text(" ".join(command) + "\n" + output)
    return Run(job.bench, job.corner, folder, returncode, output)


def run_all(jobs, workers):
    """Runs come back in the order of the jobs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(simulate, jobs))


# READING
def bench_line(run):
    """Figures that signoff printed for the run's bench at its corner, or the error that stopped the bench."""
    prefix = f"{run.bench} {run.corner}: "
    lines = [line[len(prefix):] for line in run.output.splitlines() if line.startswith(prefix)]
    if not lines:
        tail = [line for line in run.output.strip().splitlines() if line.strip()][-3:]
        return None, " / ".join(tail) or "signoff printed nothing"
    if len(lines) > 1:
        raise RunError(f"signoff printed {len(lines)} result lines for {run.bench} at {run.corner}")
    figures = {}
    for piece in lines[0].split(", "):
        match = BENCH_FIGURE.match(piece.strip())
        if not match:
            return None, lines[0]
        figures[match.group(1)] = float(match.group(2))
    return figures, None


def printed_pairs(text):
    """Name and value of every "name = decimal" line of a bench's log, in order; other lines are passed over."""
    matches = (PRINTED.match(line.strip()) for line in text.splitlines())
    return [(match.group(1), float(match.group(2))) for match in matches if match]


def check_extraction(folder, error=RunError):
    """Raises error unless the bench's run in folder simulated the extracted core."""
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file() or EXTRACTED not in netlist.read_text()[:400]:
        raise error(f"{netlist} is not the extracted core")


def load(path):
    """A TOML file, by its path from the top of the checkout."""
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# PROVENANCE
@dataclass(frozen=True)
class Provenance:
    commit: str
    changed: tuple
    started: str
    command: str

    @property
    def tree(self):
        return tree_text(self.commit, self.changed)


def provenance(command):
    """The tree that a record is made on, with the time now and the command that makes it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = tuple(git("diff", "--name-only", "HEAD").split())
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return Provenance(commit, changed, started, command)


def write_stamp(stamp, entries):
    """Keeps what made a record's runs beside them, for a later read-only pass."""
    Path(stamp).write_text(json.dumps(list(entries)))


def read_stamp(stamp, out, kinds, error=RunError):
    """Entries that write_stamp kept, one for each name of kinds, each of its type and not empty."""
    stamp = Path(stamp)
    if not stamp.is_file():
        raise error(f"{stamp} was not written, so the runs in {out} are not of this command")
    try:
        found = json.loads(stamp.read_text())
    except ValueError:
        found = None
    if (not isinstance(found, list) or len(found) != len(kinds)
            or not all(type(item) is kind and item != "" for item, kind in zip(found, kinds.values()))):
        names = [f"the {name}" for name in kinds]
        raise error(f"{stamp} does not hold {', '.join(names[:-1])} and {names[-1]} of the runs")
    return found


def run_command(make, script, argv):
    """The command that made a record: the make target when make ran it, else the script's own line."""
    if os.environ.get("MAKELEVEL"):
        return make
    return " ".join(["python3", script, *argv])


def tree_text(commit, changed):
    if not changed:
        return f"commit {commit}"
    return f"the working tree of commit {commit}, which differed from it in {', '.join(changed)}"


def written_by(script, command):
    return f"Written by {script} (`{command}`). Do not edit by hand."


def ran(command, tree, started):
    """The start of a record's sentence on its run, without the full stop."""
    return f"We ran `{command}` on {tree}, starting at {started}"


# RECORDS
def table(heading, rows):
    """Lines of a markdown table."""
    if not heading:
        raise RunError("a table needs a heading")
    lines = [table_line(heading), "|" + "---|" * len(heading)]
    for cells in rows:
        if len(cells) != len(heading):
            raise RunError(f"a row of {len(cells)} cells under a heading of {len(heading)}: {cells}")
        lines.append(table_line(cells))
    return lines


def table_line(cells):
    for cell in cells:
        if "|" in cell or "\n" in cell:
            raise RunError(f"a table cell holds a bar or a line break: {cell!r}")
    return "| " + " | ".join(cells) + " |"


def add_record_options(parser, out, report):
    """--out, the folder of the runs, and --report, the record, both from the top of the checkout."""
    parser.add_argument("--out", default=out)
    parser.add_argument("--report", default=report)


def publish(text, report, script, failed=(), what="runs"):
    """Writes and prints a record; its status is 1 where the record lists failed runs."""
    (ROOT / report).write_text(text)
    print(text)
    if failed:
        print(f"{script}: failed {what}, recorded in {report}: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def exit_with(main, script, errors=()):
    """Exits with the status of main, or with 1 and one line on an error of a run, a file or one of errors."""
    try:
        status = main()
    except (RunError, OSError, *errors) as error:
        print(f"{script}: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
