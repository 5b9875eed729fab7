import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import iip3  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402


def pick(predicted, default):
    """Code that the trim would pick, with the model's IIP3 there and at the default code."""
    if default not in predicted:
        raise trim.TrimError(f"the default code {default} was not modelled")
    if sorted(predicted) != list(trim.CODES):
        raise trim.TrimError(f"codes {sorted(predicted)} modelled, not all of {list(trim.CODES)}")
    code = trim.best_code({c: v for c, v in predicted.items() if c != 0})
    return code, predicted[code], predicted[default]


def main(argv=None):
    argparse.ArgumentParser(description="trim search of one mismatch sample on the model").parse_args(argv)
    started = time.time()

    header, netlist, folder, corner = trim.environment()
    seed = os.environ.get("SIGNOFF_SEED")
    if not seed:
        raise trim.TrimError("environment lacks SIGNOFF_SEED, so the sample is not fixed")
    folder.mkdir(parents=True, exist_ok=True)

    # One deck characterises all sixteen codes, so every code sees the same mismatch draw.
    with open(folder / "mismatch.log", "w") as log:
        def note(text):
            log.write(text + "\n")
            log.flush()

        note(f"corner {corner}, seed {seed}")
        modelled, _, _ = trim.search(folder, header, netlist, note)
        predicted = {code: reading.iip3_dbm for code, reading in modelled.readings.items()}
        default = trim.default_code()
        code, trimmed, untrimmed = pick(predicted, default)
        note("code  model (dBm)")
        for each in sorted(predicted):
            note(f"{each:4d}  {predicted[each]:7.2f}")
        note(f"picked code {code}, {trimmed:.2f} dBm; default code {default}, {untrimmed:.2f} dBm; "
             f"took {time.time() - started:.0f} s, ngspice CPU {trim.cpu_seconds():.1f} s")

    print(f"code = {code}")
    print(f"iip3_trimmed_dbm = {trimmed:.3f}")
    print(f"iip3_untrimmed_dbm = {untrimmed:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.TrimError, spice.SimulationError, fit.FitError, iip3.WaveformError, model.ModelError,
            OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
