import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402


def pick(predicted, default):
    """Code that the trim would pick, with the composition's IIP3 there and at the default code."""
    if default not in predicted:
        raise trim.TrimError(f"the default code {default} was not composed")
    if sorted(predicted) != list(trim.CODES):
        raise trim.TrimError(f"codes {sorted(predicted)} composed, not all of {list(trim.CODES)}")
    code = trim.best_code({c: v for c, v in predicted.items() if c != 0})
    return code, predicted[code], predicted[default]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search of one mismatch sample, composition only")
    parser.add_argument("--macro", default=str(trim.ROOT / "circuits" / "noolin.sp"))
    arguments = parser.parse_args(argv)
    started = time.time()

    header, netlist, folder, corner = trim.environment()
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise trim.TrimError("environment lacks SIGNOFF_SEED, so the sample is not fixed")
    folder.mkdir(parents=True, exist_ok=True)

    # One deck holds all sixteen codes, so every code sees the same mismatch draw.
    with open(folder / "mismatch.log", "w") as log:
        def note(text):
            log.write(text + "\n")
            log.flush()

        context = trim.prepare(folder, header, netlist, arguments.macro, f"corner {corner}, seed {seed}", note)
        predicted, _ = trim.search(folder, context, list(trim.CODES), note)
        default = trim.default_code()
        code, trimmed, untrimmed = pick(predicted, default)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"picked code {code}, {trimmed:.2f} dBm; default code {default}, {untrimmed:.2f} dBm; "
             f"took {time.time() - started:.0f} s, ngspice CPU {children.ru_utime + children.ru_stime:.1f} s")

    print(f"code = {code}")
    print(f"iip3_trimmed_dbm = {trimmed:.3f}")
    print(f"iip3_untrimmed_dbm = {untrimmed:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, spice.SimulationError, fit.FitError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
