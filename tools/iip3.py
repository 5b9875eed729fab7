import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TONES = (7.2e9, 7.3e9)
PRODUCTS = (7.1e9, 7.4e9)
SETTLE = 2e-9
WINDOW = 10e-9
POINTS = 5000
MAX_STEP = 3e-12
STENCIL = 6
PIN_DBM = -20.0


class WaveformError(ValueError):
    pass


@dataclass
class Reading:
    iip3_dbm: float
    low_dbm: float
    high_dbm: float
    tone_db: tuple
    product_db: tuple

    @property
    def floor_dbc(self):
        """Products against the stronger tone, for the linear-network floor."""
        return max(self.product_db) - max(self.tone_db)


# READING
def read_wrdata(path, column=None):
    """Time and one signal from an ngspice wrdata file, with or without a name line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names = lines.pop(0)
    if len(lines) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, start=2 if names else 1):
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {' '.join(fields)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")

    if column is None:
        index = width - 1
    elif isinstance(column, int):
        index = column
    else:
        if names is None or column not in names:
            raise WaveformError(f"{path}: no column named {column}")
        index = names.index(column)
    if width < 2 or not 0 < index < width:
        raise WaveformError(f"{path}: no signal column {column}")
    return data[:, 0], data[:, index]


# RESAMPLING
def uniform(time, signal, start=SETTLE, window=WINDOW, points=POINTS, max_step=MAX_STEP):
    """Signal on a uniform grid over [start, start + window), by local Lagrange interpolation.

    ngspice writes its own time steps, which follow the envelope of the beat. A
    six-point stencil keeps the interpolation error near -120 dBc at 2 ps steps, so
    the grid does not limit the product reading.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise WaveformError("time and signal differ in shape")
    if time.size < STENCIL or not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise WaveformError("too few or non-finite samples")

    # ngspice repeats a time point at some breakpoints, so keep the last of equal times
    keep = np.append(np.diff(time) != 0, True)
    time, signal = time[keep], signal[keep]
    if np.any(np.diff(time) < 0):
        raise WaveformError("time runs backwards")

    step = window / points
    grid = start + step * np.arange(points)
    tolerance = 1e-6 * step
    if time[0] > grid[0] + tolerance or time[-1] < grid[-1] - tolerance:
        raise WaveformError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                            f"not the window {grid[0]:.4g} to {grid[-1]:.4g} s")
    inside = (time >= grid[0] - max_step) & (time <= grid[-1] + max_step)
    widest = np.max(np.diff(time[inside])) if np.count_nonzero(inside) > 1 else math.inf
    if widest > max_step * (1 + 1e-6):
        raise WaveformError(f"time step of {widest:.3g} s in the window, above {max_step:.3g} s")

    lower = np.clip(np.searchsorted(time, grid) - STENCIL // 2, 0, time.size - STENCIL)
    nodes = lower[:, None] + np.arange(STENCIL)[None, :]
    abscissa = time[nodes]
    values = signal[nodes]
    result = np.zeros(points)
    for j in range(STENCIL):
        weight = np.ones(points)
        for m in range(STENCIL):
            if m != j:
                weight *= (grid - abscissa[:, m]) / (abscissa[:, j] - abscissa[:, m])
        result += weight * values[:, j]
    return result


# SPECTRUM
def lines(samples, frequencies, window=WINDOW):
    """Complex amplitude (peak) of each frequency, which must sit on a bin of the window."""
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    found = []
    for frequency in frequencies:
        index = frequency * window
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < spectrum.size - 1:
            raise WaveformError(f"{frequency:.4g} Hz is not a bin of a {window:.3g} s window")
        found.append(spectrum[round(index)])
    return np.array(found)


def decibel(amplitude):
    return 20 * math.log10(max(abs(amplitude), 1e-300))


def products(tones):
    """Third-order products 2 f1 - f2 and 2 f2 - f1, each in the place of its nearer tone."""
    first, second = tones
    if not (math.isfinite(first) and math.isfinite(second)) or first <= 0 or second <= 0 or first == second:
        raise WaveformError(f"tones at {first:.4g} and {second:.4g} Hz are no two-tone")
    if 2 * first - second <= 0 or 2 * second - first <= 0:
        raise WaveformError(f"tones at {first:.4g} and {second:.4g} Hz put a product at or below zero")
    return (2 * first - second, 2 * second - first)


def iip3(time, signal, pin_dbm=PIN_DBM, start=SETTLE, tones=TONES, max_step=MAX_STEP):
    """IIP3 of a two-tone waveform, the lower of the two sides."""
    samples = uniform(time, signal, start, max_step=max_step)
    tone = lines(samples, tones)
    product = lines(samples, products(tones))
    tone_db = tuple(decibel(a) for a in tone)
    product_db = tuple(decibel(a) for a in product)
    peak = np.max(np.abs(samples))
    if peak == 0 or min(abs(tone)) < 1e-6 * peak:
        raise WaveformError("a tone is missing from the waveform")
    if max(product_db) >= min(tone_db):
        raise WaveformError("a product is as strong as a tone, so the two-tone is not in its cubic range")

    # each product beside its nearer tone, 7.1 GHz with 7.2 GHz and 7.4 GHz with 7.3 GHz
    low = pin_dbm + (tone_db[0] - product_db[0]) / 2
    high = pin_dbm + (tone_db[1] - product_db[1]) / 2
    return Reading(min(low, high), low, high, tone_db, product_db)


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 of a two-tone ngspice waveform")
    parser.add_argument("waveform")
    parser.add_argument("--column", default=None)
    parser.add_argument("--pin", type=float, default=PIN_DBM, help="available power of one tone, dBm")
    parser.add_argument("--start", type=float, default=SETTLE)
    parser.add_argument("--tones", type=float, nargs=2, default=TONES, metavar=("FIRST", "SECOND"),
                        help="frequencies of the two tones, Hz")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="widest time step allowed in the window, s")
    arguments = parser.parse_args(argv)
    try:
        time, signal = read_wrdata(arguments.waveform, arguments.column)
        reading = iip3(time, signal, arguments.pin, arguments.start, tuple(arguments.tones), arguments.max_step)
    except WaveformError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {reading.iip3_dbm:.4f}")
    print(f"iip3_low_dbm = {reading.low_dbm:.4f}")
    print(f"iip3_high_dbm = {reading.high_dbm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
