import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recorded_runs  # noqa: E402
import spice  # noqa: E402

ROOT = recorded_runs.ROOT
BENCH = "mismatch"
ROW = "iip3_mismatch"
# Codes that leave the RF design a code or two to move the peak either way
WINDOW = (2, 12)
PICKED = re.compile(r"^picked code (\d+), (\S+) dBm; default code (\d+), (\S+) dBm")
FIGURES = ("code", "iip3_trimmed_dbm", "iip3_untrimmed_dbm")
# The log carries two decimals.
AGREEMENT_DB = 0.006


class MismatchError(recorded_runs.RunError):
    pass


@dataclass
class Sample:
    seed: int
    code: int | None = None
    trimmed: float | None = None
    untrimmed: float | None = None
    default: int | None = None
    error: str | None = None


# ONE SAMPLE
def read_sample(seed, printed_text, log_text):
    """Picked code and model IIP3 after and at the default code, from the bench's output and its log."""
    if printed_text is None:
        return Sample(seed, error="the bench wrote no output")
    printed = spice.values(printed_text)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        tail = [line for line in printed_text.strip().splitlines() if line.strip()][-2:]
        return Sample(seed, error=f"no {', '.join(missing)} printed: {' / '.join(tail) or 'empty output'}")
    if log_text is None:
        raise MismatchError(f"sample {seed} printed its figures but wrote no mismatch.log")
    picks = [PICKED.match(line) for line in log_text.splitlines() if line.startswith("picked code")]
    if len(picks) != 1 or picks[0] is None:
        raise MismatchError(f"mismatch.log of sample {seed} holds {len(picks)} readable picks, expected one")
    code, trimmed, default, untrimmed = picks[0].groups()
    sample = Sample(seed, int(printed["code"]), printed["iip3_trimmed_dbm"], printed["iip3_untrimmed_dbm"], int(default))
    if sample.code != printed["code"] or sample.code != int(code):
        raise MismatchError(f"sample {seed} printed code {printed['code']:g}, its log {code}")
    for name, value, logged in (("trimmed", sample.trimmed, trimmed), ("untrimmed", sample.untrimmed, untrimmed)):
        if not math.isfinite(value) or abs(value - float(logged)) > AGREEMENT_DB:
            raise MismatchError(f"sample {seed} printed a {name} IIP3 of {value} dBm, its log {logged} dBm")
    return sample


def read_folder(folder, seed):
    folder = Path(folder)
    recorded_runs.check_extraction(folder, MismatchError)
    texts = [path.read_text() if path.is_file() else None for path in (folder / "command.log", folder / "mismatch.log")]
    return read_sample(seed, *texts)


def read_run(out, corner, samples):
    """Every sample of one run, seeds 1 to samples as signoff numbers them."""
    base = Path(out) / "spec" / BENCH
    expected = {f"{corner}_sample_{seed}": seed for seed in range(1, samples + 1)}
    found = {path.name for path in base.glob(f"{corner}_sample_*")} if base.is_dir() else set()
    if found - set(expected):
        raise MismatchError(f"{base} holds samples that this run does not: {sorted(found - set(expected))}")
    missing = sorted(set(expected) - found, key=expected.get)
    if missing:
        raise MismatchError(f"{base} lacks {len(missing)} of {samples} samples, {missing[0]} first")
    return [read_folder(base / name, seed) for name, seed in expected.items()]


# FIGURES
@dataclass
class Summary:
    lowest_trimmed: Sample
    lowest_untrimmed: Sample
    codes: list
    outside: list
    default: int


def lowest(samples, key):
    """Sample with the lowest figure; the lower seed wins a tie."""
    return min(samples, key=lambda sample: (getattr(sample, key), sample.seed))


def summarise(samples):
    done = [sample for sample in samples if sample.error is None]
    if not done:
        raise MismatchError("no sample gave figures")
    defaults = {sample.default for sample in done}
    if len(defaults) != 1:
        raise MismatchError(f"the samples name default codes {sorted(defaults)}")
    outside = [sample for sample in done if not WINDOW[0] <= sample.code <= WINDOW[1]]
    return Summary(lowest(done, "trimmed"), lowest(done, "untrimmed"), [sample.code for sample in done],
                   outside, defaults.pop())


# DOCUMENT
def report(samples, corner, command, tree, started, out, read_again=None):
    """read_again is the command that read a run made by `command` again, where one did."""
    summary = summarise(samples)
    failed = [sample for sample in samples if sample.error is not None]
    ran = f"{recorded_runs.ran(command, tree, started)}, with its runs in {out}."
    if read_again:
        ran += f" We read those runs again with `{read_again}`."
    codes = summary.codes
    sigma = statistics.stdev(codes) if len(codes) > 1 else math.nan
    lines = [
        f"# Mismatch run at {corner}",
        "",
        recorded_runs.written_by("tools/mismatch_corner.py", command),
        "",
        f"{ran} Each sample is one run of the mismatch bench by `signoff sim {recorded_runs.CONFIG} {BENCH} "
        f"--corner {corner}`, with signoff's fixed seeds 1 to {len(samples)}, as row {ROW} runs it at tt. "
        "The search characterises the extracted layout of noolin_core, and every IIP3 is the Verilog-A model's "
        f"two-tone with that sample's coefficients. The default code is {summary.default}.",
        "",
    ]
    rows = [[str(sample.seed), "failed", "failed", "failed"] if sample.error is not None else
            [str(sample.seed), str(sample.code), f"{sample.trimmed:.2f}", f"{sample.untrimmed:.2f}"]
            for sample in samples]
    lines += recorded_runs.table(["sample", "picked code", "IIP3 after trim (dBm)", "IIP3 at the default code (dBm)"],
                                 rows)
    inside = ("Every sample's pick lies within codes {0} to {1}" if not summary.outside else
              "{2} of {3} picks lie outside codes {0} to {1} (samples {4})")
    # The records write the empty sample cell of the last row as "| |", narrower than table() writes it.
    lines += [
        "",
        "| figure | value | sample |",
        "|---|---|---|",
        f"| lowest IIP3 after trim | {summary.lowest_trimmed.trimmed:.2f} dBm | {summary.lowest_trimmed.seed} |",
        f"| lowest IIP3 at the default code {summary.default} | {summary.lowest_untrimmed.untrimmed:.2f} dBm | "
        f"{summary.lowest_untrimmed.seed} |",
        f"| picked codes | {min(codes)} to {max(codes)}, mean {statistics.mean(codes):.2f}, sigma {sigma:.2f} | |",
        "",
        "- " + inside.format(*WINDOW, len(summary.outside), len(codes),
                             ", ".join(str(sample.seed) for sample in summary.outside)) + ".",
    ]
    lines += [f"- Sample {sample.seed} failed: {sample.error}" for sample in failed]
    return "\n".join(lines) + "\n"


def sample_count():
    rows = [row for row in recorded_runs.load(recorded_runs.LIMITS)["spec"] if row["name"] == ROW]
    if len(rows) != 1 or not rows[0].get("samples"):
        raise MismatchError(f"the limits hold no row {ROW} with samples")
    return rows[0]["samples"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the mismatch bench's samples at one corner")
    parser.add_argument("--corner", default="ss_cold")
    recorded_runs.add_record_options(parser, "build/mismatch_ss_cold", "doc/runs/mismatch_ss_cold.md")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--read-only", action="store_true",
                        help="read the run already in --out instead of running it again")
    arguments = parser.parse_args(argv)

    samples = sample_count()
    out = (ROOT / arguments.out).resolve()
    # signoff empties its run folder, so the stamp lies beside it
    stamp = out.with_name(out.name + "_provenance.json")
    command = recorded_runs.run_command("make mismatch-ss-cold", "tools/mismatch_corner.py",
                                        sys.argv[1:] if argv is None else argv)
    read_again = None
    if arguments.read_only:
        log = recorded_runs.log_file(out)
        if not log.is_file() or f"--corner {arguments.corner} " not in log.read_text().partition("\n")[0]:
            raise MismatchError(f"{log} holds no run of {BENCH} at {arguments.corner}")
        read_again = command
        command, tree, started = recorded_runs.read_stamp(stamp, out, {"command": str, "tree": str, "start": str},
                                                          MismatchError)
    else:
        record = recorded_runs.provenance(command)
        tree, started = record.tree, record.started
        out.parent.mkdir(parents=True, exist_ok=True)
        recorded_runs.write_stamp(stamp, [command, tree, started])
        run = recorded_runs.simulate(recorded_runs.Job(BENCH, arguments.corner, out, cores=arguments.cores))
        if not run.finished:
            raise MismatchError(f"signoff exited with {run.returncode}; see {run.log}")
    results = read_run(out, arguments.corner, samples)
    text = report(results, arguments.corner, command, tree, started, arguments.out, read_again)
    failed = [str(sample.seed) for sample in results if sample.error is not None]
    return recorded_runs.publish(text, arguments.report, "mismatch_corner", failed, "samples")


if __name__ == "__main__":
    recorded_runs.exit_with(main, "mismatch_corner")
