import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import iip3  # noqa: E402

MODES = ("high", "low")
SIGNAL = "out"
PICK = re.compile(r"^pick_(high|low) = (\d+)\s*$", re.M)
DONE = "diff two-tone done"


class TwoToneError(RuntimeError):
    pass


def picks(log):
    if DONE not in log:
        raise TwoToneError("the two-tone deck did not finish")
    found = {}
    for mode, code in PICK.findall(log):
        if mode in found:
            raise TwoToneError(f"the log names the {mode} mode's code twice")
        found[mode] = int(code)
    missing = [mode for mode in MODES if mode not in found]
    if missing:
        raise TwoToneError(f"the log names no code for the {' and '.join(missing)} mode")
    for mode, code in found.items():
        if not 1 <= code <= 14:
            raise TwoToneError(f"the {mode} mode's code {code} leaves no neighbour on both sides")
    return found


def reading(folder, mode, code):
    path = Path(folder) / f"two_tone_{mode}_code{code}.txt"
    try:
        time, signal = iip3.read_wrdata(path, SIGNAL)
        return iip3.iip3(time, signal).iip3_dbm
    except iip3.WaveformError as error:
        raise TwoToneError(f"{mode} mode, code {code}: {error}") from None


# FIGURES
def figures(folder, codes):
    lines = []
    at_pick = {}
    for mode in MODES:
        pick = codes[mode]
        values = {code: reading(folder, mode, code) for code in (pick, pick - 1, pick + 1, 0)}
        at_pick[mode] = values[pick]
        lines += [f"iip3_{mode}_dbm = {values[pick]:.4f}",
                  f"iip3_{mode}_below_dbm = {values[pick - 1]:.4f}",
                  f"iip3_{mode}_above_dbm = {values[pick + 1]:.4f}",
                  f"iip3_{mode}_code0_dbm = {values[0]:.4f}",
                  f"improvement_{mode}_db = {values[pick] - values[0]:.4f}",
                  f"pick_margin_{mode}_db = {values[pick] - max(values[pick - 1], values[pick + 1]):.4f}"]
    lines.append(f"iip3_low_less_high_db = {at_pick['low'] - at_pick['high']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 of the differential two-tone bench's runs in $SIGNOFF_DIR")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folder or not Path(arguments.folder).is_dir():
            raise TwoToneError("no run folder given, and SIGNOFF_DIR names none")
        log = Path(arguments.folder) / "run.log"
        if not log.is_file():
            raise TwoToneError(f"{log} was not written")
        print("\n".join(figures(arguments.folder, picks(log.read_text()))))
    except TwoToneError as error:
        print(f"diff_two_tone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
