import argparse
import csv
import datetime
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

CROSSINGS = {
    "ss_cold_typ_rc": "slow and cold, typical passives",
    "ff_hot_low_vdd": "fast and hot at low supply",
    "ss_bcs_rc": "slow transistors, fast passives",
    "ff_wcs_rc": "fast transistors, slow passives",
}
# Shortest bench that shows each block working
BENCHES = {
    "startup": "bias generator and start-up",
    "sparam": "RF path",
    "noise": "RF path",
    "trim": "DAC and post-distortion",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
PAIR = re.compile(rf"^(\w+)=({NUMBER})$")
ROW_LINE = re.compile(r"^row (\w+), ([a-z ]+): (.*)$")
STATUSES = {"met", "missed", "not measured"}


class CrossingError(RuntimeError):
    pass


# RUNNING
@dataclass
class Run:
    bench: str
    corner: str
    folder: Path
    returncode: int
    output: str


def simulate(bench, corner, folder, cores=1):
    """One bench at one corner through signoff; its output is kept beside the folder."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(cores), "--out", str(folder)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output, returncode = result.stdout + result.stderr, result.returncode
    except OSError as error:
        output, returncode = f"signoff could not be started: {error}", -1
    folder.with_suffix(".log").write_text(" ".join(command) + "\n" + output)
    return Run(bench, corner, folder, returncode, output)


def run_all(jobs, workers):
    """jobs is a list of (bench, corner, folder); runs come back in the same order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


# READING SIGNOFF'S OUTPUT
@dataclass
class Row:
    name: str
    status: str
    detail: str
    value: float | None = None


@dataclass
class Result:
    bench: str
    corner: str
    printed: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    error: str | None = None

    @property
    def failed(self):
        return self.error is not None


def bench_line(output, bench, corner):
    """What the bench printed at the corner: its figures, or the error that stopped it."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if not lines:
        tail = [line for line in output.strip().splitlines() if line.strip()][-3:]
        return None, " / ".join(tail) or "signoff printed nothing"
    if len(lines) > 1:
        raise CrossingError(f"signoff printed {len(lines)} result lines for {bench} at {corner}")
    printed = {}
    for piece in lines[0].split(", "):
        match = PAIR.match(piece.strip())
        if not match:
            return None, lines[0]
        printed[match.group(1)] = float(match.group(2))
    return printed, None


def row_lines(output, corner):
    rows = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match or match.group(2) not in STATUSES:
            raise CrossingError(f"unreadable row line: {line}")
        name, status, detail = match.groups()
        if status != "not measured" and not detail.endswith(f" at {corner}"):
            raise CrossingError(f"row {name} was judged at another corner than {corner}: {line}")
        rows[name] = Row(name, status, detail)
    return rows


def row_values(path, corner):
    """Figures by row from signoff's values.csv of one run."""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["where"] != corner:
                raise CrossingError(f"{path} holds a figure at {line['where']}, not at {corner}")
            try:
                found[line["row"]] = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
    return found


def read_run(run, expected):
    """Result of one run, with every expected row judged, or the error that stopped the bench."""
    printed, error = bench_line(run.output, run.bench, run.corner)
    result = Result(run.bench, run.corner, error=error)
    if error is None and run.returncode not in (0, 1):
        result.error = f"signoff exited with {run.returncode}"
    rows = row_lines(run.output, run.corner)
    if result.failed:
        result.rows = {name: rows.get(name, Row(name, "not measured", result.error)) for name in expected}
        return result
    result.printed = printed
    netlist = run.folder / "spec" / run.bench / run.corner / "cells.spice"
    if not netlist.is_file() or EXTRACTED not in netlist.read_text()[:400]:
        raise CrossingError(f"{netlist} is not the extracted core")
    values = row_values(run.folder / "spec" / "values.csv", run.corner)
    for name in expected:
        if name not in rows:
            raise CrossingError(f"signoff judged no row {name} for {run.bench} at {run.corner}")
        row = rows[name]
        if row.status in ("met", "missed"):
            if name not in values:
                raise CrossingError(f"row {name} is {row.status} at {run.corner} but values.csv holds no figure")
            row.value = values[name]
        result.rows[name] = row
    return result


# LIMITS
def limit_rows(bench, limits):
    """Rows of the bench that hold at every corner, in the order of the limits file."""
    return [row for row in limits["spec"] if row["figure"].split(".")[0] == bench
            and "corners" not in row and "samples" not in row]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def figure_text(row, unit):
    if row.value is None:
        return "none"
    return f"{row.value:.4g}{' ' + unit if unit else ''}"


# DOCUMENT
def provenance():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("diff", "--name-only", "HEAD").split()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return commit, changed, started


def run_command(make, script, argv):
    """The command that made a record: the make target when make ran it, else the script's own line."""
    if os.environ.get("MAKELEVEL"):
        return make
    return " ".join(["python3", script, *argv])


def tree_provenance():
    """Text naming the tree that a recorded run ran on, and its start time."""
    commit, changed, started = provenance()
    return tree_text(commit, changed), started


def tree_text(commit, changed):
    if not changed:
        return f"commit {commit}"
    return f"the working tree of commit {commit}, which differed from it in {', '.join(changed)}"


def corner_text(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    passives = f"{res} resistors and capacitors" if res == cap else f"{res} resistors, {cap} capacitors"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def crossing_section(name, corner, results, limits):
    lines = [f"## {name}", "", f"{CROSSINGS[name].capitalize()} ({corner_text(corner)}).", "",
             "| block | bench | row | limit | figure | status |", "|---|---|---|---|---|---|"]
    notes = []
    for result in results:
        for row in limit_rows(result.bench, limits):
            judged = result.rows[row["name"]]
            status = "failed" if result.failed else judged.status
            lines.append(f"| {BENCHES[result.bench]} | {result.bench} | {row['name']} | {limit_text(row)} | "
                         f"{figure_text(judged, row.get('unit', ''))} | {status} |")
            if not result.failed and judged.status == "not measured":
                notes.append(f"Row {row['name']} was not measured: {judged.detail}")
        if result.failed:
            notes.append(f"The {result.bench} bench failed: {result.error}")
        elif result.bench == "trim":
            if any(key not in result.printed for key in ("code", "search_code", "iip3_model_dbm")):
                raise CrossingError(f"the trim bench printed no code, search code or model IIP3 at {name}")
            notes.append(f"The trim search picked code {result.printed['search_code']:.0f} and the trim kept code "
                         f"{result.printed['code']:.0f}, where the model read {result.printed['iip3_model_dbm']:.2f} dBm.")
    return lines + [""] + [f"- {note}" for note in notes] + [""]


def report(results, corners, limits, command, commit, changed, started):
    lines = [
        "# Benches at the crossings of the specification's ranges",
        "",
        f"Written by tools/crossings.py (`{command}`). Do not edit by hand.",
        "",
        f"We ran `{command}` on {tree_text(commit, changed)}, starting at {started}. "
        "Every figure comes from the extracted layout of noolin_core, each bench run once by "
        f"`signoff sim {CONFIG} BENCH --corner CROSSING`.",
        "",
        "The crossings are the corners of the supply, temperature, process and passive ranges that "
        "the signed-off corners (tt, ss_hot, ss_cold, ff_cold) leave out. Each block runs its shortest "
        "bench, and every row that holds at every corner is listed with its limit. Rows bound to the "
        "typical corner alone are left out.",
        "",
        "| crossing | case | process | supply (V) | temperature (C) | resistors | capacitors |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in CROSSINGS:
        corner = corners[name]
        lines.append(f"| {name} | {CROSSINGS[name]} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} |")
    lines.append("")
    for name in CROSSINGS:
        lines += crossing_section(name, corners[name], [r for r in results if r.corner == name], limits)
    return "\n".join(lines).rstrip() + "\n"


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def crossing_corners():
    corners = {corner["name"]: corner for corner in load(CONFIG).get("corner", [])}
    missing = sorted(set(CROSSINGS) - set(corners))
    if missing:
        raise CrossingError(f"{CONFIG} lacks the crossings {missing}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--report", default="doc/runs/crossings.md")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    limits = load(LIMITS)
    corners = crossing_corners()
    commit, changed, started = provenance()
    out = (ROOT / arguments.out).resolve()
    # The trim runs go first, so that two workers finish together.
    jobs = [(bench, name, out / name / bench) for bench in reversed(BENCHES) for name in CROSSINGS]
    runs = run_all(jobs, arguments.workers)
    results = [read_run(run, [row["name"] for row in limit_rows(run.bench, limits)]) for run in runs]
    results.sort(key=lambda result: list(BENCHES).index(result.bench))
    text = report(results, corners, limits, "make crossings", commit, changed, started)
    (ROOT / arguments.report).write_text(text)
    print(text)
    failed = [f"{result.bench} at {result.corner}" for result in results if result.failed]
    if failed:
        print(f"crossings: failed runs, recorded in {arguments.report}: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
