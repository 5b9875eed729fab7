import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded_runs  # noqa: E402

ROOT = recorded_runs.ROOT
BENCH = "wake_envelope"
# The fastest typical wake-up and the slowest one
CORNERS = ("tt", "ss_cold")
DONE = "wake envelope done"
SETTLED = "settled_gain_db"
WINDOW = re.compile(r"^gain_db_(\d+)$")
# After a failed measure ngspice goes on with the value that the name held before, so a window
# after an error may print a plausible gain.
ERROR = re.compile(r"^(error\b(?!\s*=)|fatal\b)|\bfailed!$", re.I)
DELAYS_NS = tuple(range(0, 1001, 20))
STAMP = {"command": str, "tree": str, "start": str}
WITHIN_DB = 1.0


class WakeError(recorded_runs.RunError):
    pass


@dataclass
class Envelope:
    corner: str
    settled_db: float | None = None
    gains_db: dict = field(default_factory=dict)
    error: str | None = None

    @property
    def within_from(self):
        return within_from(self.gains_db, self.settled_db)


# RUN LOG
def read_log(text):
    """Settled gain and the gain of every window, by its delay in ns, from the bench's ngspice log."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise WakeError(f"the log stops before '{DONE}'")
    settled = []
    gains = {}
    for number, line in enumerate(lines, start=1):
        if ERROR.search(line):
            raise WakeError(f"line {number} reports an error: {line!r}")
        if not line.startswith(("gain_db", SETTLED)):
            continue
        pairs = recorded_runs.printed_pairs(line)
        name, value = pairs[0] if pairs else (None, math.nan)
        window = WINDOW.match(name) if name else None
        if (name != SETTLED and window is None) or not math.isfinite(value):
            raise WakeError(f"line {number} is garbled: {line!r}")
        if window is None:
            settled.append(value)
            continue
        delay = int(window.group(1))
        if delay in gains:
            raise WakeError(f"the log prints gain_db_{delay} twice")
        gains[delay] = value
    if len(settled) != 1:
        raise WakeError(f"the log prints {SETTLED} {len(settled)} times, expected once")
    missing = [delay for delay in DELAYS_NS if delay not in gains]
    if missing:
        raise WakeError(f"the log lacks {len(missing)} of {len(DELAYS_NS)} windows, gain_db_{missing[0]} first")
    extra = sorted(set(gains) - set(DELAYS_NS))
    if extra:
        raise WakeError(f"the log prints windows at {', '.join(map(str, extra))} ns, "
                        f"outside {DELAYS_NS[0]} to {DELAYS_NS[-1]} ns every 20 ns")
    return settled[0], {delay: gains[delay] for delay in DELAYS_NS}


def within_from(gains, settled, limit=WITHIN_DB):
    """First delay from which every window lies within limit of the settled gain; None where the last does not."""
    first = None
    for delay in sorted(gains, reverse=True):
        if abs(gains[delay] - settled) > limit:
            break
        first = delay
    return first


# RUN FOLDERS
def read_run(folder, corner):
    """Envelope of the run at one corner, or the reason why it gives none."""
    run = Path(folder) / "spec" / BENCH / corner
    log = run / "run.log"
    if not log.is_file():
        return Envelope(corner, error=f"{log} was not written")
    try:
        recorded_runs.check_extraction(run, WakeError)
    except WakeError as error:
        return Envelope(corner, error=str(error))
    try:
        settled, gains = read_log(log.read_text())
    except WakeError as error:
        return Envelope(corner, error=f"{log}: {error}")
    return Envelope(corner, settled, gains)


def check_command_log(job):
    """The command and output that signoff left beside a run folder must be of this bench at this corner."""
    log = recorded_runs.log_file(job.folder)
    if not log.is_file() or f" {BENCH} --corner {job.corner} " not in log.read_text().partition("\n")[0] + " ":
        raise WakeError(f"{log} holds no run of {BENCH} at {job.corner}")


# DOCUMENT
def within_words(envelope):
    delay = envelope.within_from
    if delay is None:
        return f"never within {WITHIN_DB:g} dB"
    return f"within {WITHIN_DB:g} dB from {delay} ns on"


def report(envelopes, command, tree, started, out, read_again=None):
    """read_again is the command that read the runs made by `command` again, where one did."""
    ran = f"{recorded_runs.ran(command, tree, started)}, with its runs in {out}."
    if read_again:
        ran += f" We read those runs again with `{read_again}`."
    lines = [
        "# Gain of a tone through the wake-up from en",
        "",
        recorded_runs.written_by("tools/wake_envelope.py", read_again or command),
        "",
        f"{ran} Each corner is one run of `signoff sim {recorded_runs.CONFIG} {BENCH} --corner CORNER`.",
        "",
        "Every gain comes from the extracted layout of noolin_core at the default code, with the mixer load in "
        "place, and is the voltage gain from the incident wave at the 50-ohm input to out. A -30 dBm tone at "
        "7.25 GHz runs from 5 ns, and en rises at 20 ns with a 100 ps edge. Each gain is read over a 40-period "
        "window that starts the given delay after en rises, every 20 ns up to 1 us, from a transient at 8 ps "
        "steps with the trapezoidal rule. The settled gain comes from .ac with en high.",
        "",
        f"A corner is within {WITHIN_DB:g} dB from N ns on where the window at N ns and every later window lie "
        f"within {WITHIN_DB:g} dB of its settled gain.",
        "",
    ]
    rows = [[envelope.corner, "failed", "failed"] if envelope.error is not None else
            [envelope.corner, f"{envelope.settled_db:.2f}", within_words(envelope)] for envelope in envelopes]
    lines += recorded_runs.table(["corner", "settled gain (dB)", "windows against the settled gain"], rows)
    failed = [envelope for envelope in envelopes if envelope.error is not None]
    if failed:
        lines.append("")
        lines += [f"- The run at {envelope.corner} failed: {envelope.error}" for envelope in failed]

    lines += ["", "## Gain against delay", ""]
    heading = ["delay (ns)"] + [f"{envelope.corner} gain (dB)" for envelope in envelopes]
    rows = [[str(delay)] + ["failed" if envelope.error is not None else f"{envelope.gains_db[delay]:.2f}"
                            for envelope in envelopes] for delay in DELAYS_NS]
    lines += recorded_runs.table(heading, rows)
    return "\n".join(lines) + "\n"


def options(argv):
    parser = argparse.ArgumentParser(description="gain of a tone through the wake-up from en, extracted")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    recorded_runs.add_record_options(parser, "build/wake_envelope", "doc/runs/wake_envelope.md")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--read-only", action="store_true",
                        help="read the runs already in --out instead of running them again")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = options(argv)

    corners = arguments.corners
    for corner in corners:
        if not re.fullmatch(r"\w+", corner):
            raise WakeError(f"{corner!r} is not a corner name")
    if len(set(corners)) != len(corners):
        raise WakeError(f"a corner is given twice: {' '.join(corners)}")
    out = (ROOT / arguments.out).resolve()
    # signoff empties its run folders, so the stamp lies beside them
    stamp = out.with_name(out.name + "_provenance.json")
    command = recorded_runs.run_command("make wake-envelope", "tools/wake_envelope.py",
                                        sys.argv[1:] if argv is None else argv)
    jobs = [recorded_runs.Job(BENCH, corner, out / corner) for corner in corners]
    read_again = None
    if arguments.read_only:
        command_made, tree, started = recorded_runs.read_stamp(stamp, out, STAMP, WakeError)
        for job in jobs:
            check_command_log(job)
        read_again, command = command, command_made
        envelopes = [read_run(job.folder, job.corner) for job in jobs]
    else:
        record = recorded_runs.provenance(command)
        tree, started = record.tree, record.started
        out.mkdir(parents=True, exist_ok=True)
        recorded_runs.write_stamp(stamp, [command, tree, started])
        envelopes = [read_run(run.folder, run.corner) if run.finished else
                     Envelope(run.corner, error=f"signoff exited with {run.returncode}; see {run.log}")
                     for run in recorded_runs.run_all(jobs, arguments.workers)]
    text = report(envelopes, command, tree, started, arguments.out, read_again)
    failed = [envelope.corner for envelope in envelopes if envelope.error is not None]
    return recorded_runs.publish(text, arguments.report, "wake_envelope", failed)


if __name__ == "__main__":
    recorded_runs.exit_with(main, "wake_envelope")
