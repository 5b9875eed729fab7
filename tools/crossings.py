import argparse
import csv
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded_runs  # noqa: E402

ROOT = recorded_runs.ROOT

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
    "wake": "power-down and wake-up",
    "trim": "DAC and post-distortion",
}
# The wake bench's rows are the project's own, in the configuration beside the limits
OWN_ROWS = "signoff/noolin.toml"

ROW_LINE = re.compile(r"^row (\w+), ([a-z ]+): (.*)$")
STATUSES = {"met", "missed", "not measured"}


class CrossingError(recorded_runs.RunError):
    pass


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


def row_lines(output, corner, expected):
    """Judged rows of the expected names. A row with settings of its own (temp=85 beside the corner)
    is judged at a case of its own, so only the expected rows must lie at the corner."""
    rows = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match or match.group(2) not in STATUSES:
            raise CrossingError(f"unreadable row line: {line}")
        name, status, detail = match.groups()
        if name not in expected:
            continue
        if status != "not measured" and not detail.endswith(f" at {corner}"):
            raise CrossingError(f"row {name} was judged at another corner than {corner}: {line}")
        rows[name] = Row(name, status, detail)
    return rows


def row_values(path, corner, expected):
    """Figures of the expected rows from signoff's values.csv of one run."""
    path = Path(path)
    if not path.is_file():
        return {}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] not in expected:
                continue
            if line["where"] != corner:
                raise CrossingError(f"{path} holds a figure at {line['where']}, not at {corner}")
            try:
                found[line["row"]] = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
    return found


def read_run(run, expected):
    """Result of one run, with every expected row judged, or the error that stopped the bench."""
    printed, error = recorded_runs.bench_line(run)
    result = Result(run.bench, run.corner, error=error)
    if error is None and not run.finished:
        result.error = f"signoff exited with {run.returncode}"
    rows = row_lines(run.output, run.corner, expected)
    if result.failed:
        result.rows = {name: rows.get(name, Row(name, "not measured", result.error)) for name in expected}
        return result
    result.printed = printed
    recorded_runs.check_extraction(run.folder / "spec" / run.bench / run.corner, CrossingError)
    values = row_values(run.folder / "spec" / "values.csv", run.corner, expected)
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


def all_rows():
    """Rows of the specification's limits and of the project's own configuration."""
    return {"spec": recorded_runs.load(recorded_runs.LIMITS)["spec"] + recorded_runs.load(OWN_ROWS)["spec"]}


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
def corner_text(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    passives = f"{res} resistors and capacitors" if res == cap else f"{res} resistors, {cap} capacitors"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def crossing_section(name, corner, results, limits):
    rows = []
    notes = []
    for result in results:
        for row in limit_rows(result.bench, limits):
            judged = result.rows[row["name"]]
            status = "failed" if result.failed else judged.status
            rows.append([BENCHES[result.bench], result.bench, row["name"], limit_text(row),
                         figure_text(judged, row.get("unit", "")), status])
            if not result.failed and judged.status == "not measured":
                notes.append(f"Row {row['name']} was not measured: {judged.detail}")
        if result.failed:
            notes.append(f"The {result.bench} bench failed: {result.error}")
        elif result.bench == "trim":
            if any(key not in result.printed for key in ("code", "search_code", "iip3_model_dbm")):
                raise CrossingError(f"the trim bench printed no code, search code or model IIP3 at {name}")
            notes.append(f"The trim search picked code {result.printed['search_code']:.0f} and the trim kept code "
                         f"{result.printed['code']:.0f}, where the model read {result.printed['iip3_model_dbm']:.2f} dBm.")
    lines = [f"## {name}", "", f"{CROSSINGS[name].capitalize()} ({corner_text(corner)}).", ""]
    lines += recorded_runs.table(["block", "bench", "row", "limit", "figure", "status"], rows)
    return lines + [""] + [f"- {note}" for note in notes] + [""]


def report(results, corners, limits, record):
    lines = [
        "# Benches at the crossings of the specification's ranges",
        "",
        recorded_runs.written_by("tools/crossings.py", record.command),
        "",
        f"{recorded_runs.ran(record.command, record.tree, record.started)}. "
        "Every figure comes from the extracted layout of noolin_core, each bench run once by "
        f"`signoff sim {recorded_runs.CONFIG} BENCH --corner CROSSING`.",
        "",
        "The crossings are the corners of the supply, temperature, process and passive ranges that "
        "the signed-off corners (tt, ss_hot, ss_cold, ff_cold) leave out. Each block runs its shortest "
        "bench, and every row that holds at every corner is listed with its limit, the specification's "
        "and the project's own. Rows bound to fewer corners are left out.",
        "",
    ]
    rows = []
    for name in CROSSINGS:
        corner = corners[name]
        rows.append([name, CROSSINGS[name], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typ"), corner.get("cap", "typ")])
    lines += recorded_runs.table(["crossing", "case", "process", "supply (V)", "temperature (C)", "resistors",
                                  "capacitors"], rows)
    lines.append("")
    for name in CROSSINGS:
        lines += crossing_section(name, corners[name], [r for r in results if r.corner == name], limits)
    return "\n".join(lines).rstrip() + "\n"


def crossing_corners():
    corners = {corner["name"]: corner for corner in recorded_runs.load(recorded_runs.CONFIG).get("corner", [])}
    missing = sorted(set(CROSSINGS) - set(corners))
    if missing:
        raise CrossingError(f"{recorded_runs.CONFIG} lacks the crossings {missing}")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    recorded_runs.add_record_options(parser, "build/crossings", "doc/runs/crossings.md")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    limits = all_rows()
    corners = crossing_corners()
    record = recorded_runs.provenance("make crossings")
    out = (ROOT / arguments.out).resolve()
    # The trim runs go first, so that two workers finish together.
    jobs = [recorded_runs.Job(bench, name, out / name / bench) for bench in reversed(BENCHES) for name in CROSSINGS]
    runs = recorded_runs.run_all(jobs, arguments.workers)
    results = [read_run(run, [row["name"] for row in limit_rows(run.bench, limits)]) for run in runs]
    results.sort(key=lambda result: list(BENCHES).index(result.bench))
    text = report(results, corners, limits, record)
    failed = [f"{result.bench} at {result.corner}" for result in results if result.failed]
    return recorded_runs.publish(text, arguments.report, "crossings", failed)


if __name__ == "__main__":
    recorded_runs.exit_with(main, "crossings")
