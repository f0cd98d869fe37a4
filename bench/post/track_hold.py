#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

PERIOD = 100e-9
HOLD = 50e-9
SAMPLES = 64
CYCLES = 31
LISTED_SPURS = 5

# an offset of 1e-4 cycle over the record leaks about -80 dB into the bins next to the tone
CYCLES_TOLERANCE = 1e-4
TIME_TOLERANCE = 1e-12


class RefusedError(Exception):
    pass


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise RefusedError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RefusedError(f"{path} is empty")
    if lines[0].split() != list(names):
        raise RefusedError(f"{path} does not start with the columns {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise RefusedError(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RefusedError(f"{path}:{number}: '{line.strip()}' is not a row of numbers")
        if not all(math.isfinite(value) for value in row):
            raise RefusedError(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise RefusedError(f"{path} holds no rows")
    return np.array(rows)


def held_values(path):
    table = read_table(path, ("time", "held"))
    if len(table) != SAMPLES:
        raise RefusedError(f"{path} holds {len(table)} held values, not {SAMPLES}")
    time, held = table[:, 0], table[:, 1]

    # one read a period, each inside hold, which starts on the falling edge at k * PERIOD
    if np.max(np.abs(np.diff(time) - PERIOD)) > TIME_TOLERANCE:
        raise RefusedError(f"{path}: the held values are not read once a period")
    phase = time - np.floor(time / PERIOD + 1e-6) * PERIOD
    outside = (phase <= 0) | (phase >= HOLD)
    if np.any(outside):
        late = phase[int(np.argmax(outside))]
        raise RefusedError(f"{path}: a value is read {late * 1e9:.3f} ns after its "
                           f"sampling edge, outside hold")
    return held


def fit_residual(held, cycles):
    # the exact bins other than the tone and the bin below it are fitted as well, so that
    # no spur there pulls the frequency of the tone
    index = np.arange(len(held))
    columns = [np.ones(len(held)), np.cos(np.pi * index)]
    for frequency in list(range(1, CYCLES - 1)) + [cycles]:
        angle = 2 * np.pi * frequency * index / len(held)
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    coefficients = np.linalg.lstsq(basis, held, rcond=None)[0]
    residual = held - basis @ coefficients
    return float(residual @ residual)


def tone_cycles(held, amplitude):
    strongest = int(np.argmax(amplitude[1:])) + 1
    if strongest != CYCLES:
        raise RefusedError(f"the largest tone is in bin {strongest}, not in bin {CYCLES}")
    grid = np.linspace(CYCLES - 0.5, CYCLES + 0.5, 101)
    best = grid[int(np.argmin([fit_residual(held, cycles) for cycles in grid]))]
    result = optimize.minimize_scalar(lambda cycles: fit_residual(held, cycles),
                                      bounds=(best - 0.01, best + 0.01), method="bounded",
                                      options={"xatol": 1e-9})
    return float(result.x)


def spectrum(held):
    # single-sided amplitude; dc and the nyquist bin have no image
    amplitude = np.abs(np.fft.rfft(held)) * 2 / len(held)
    amplitude[0] /= 2
    amplitude[-1] /= 2
    return amplitude


def sfdr(held):
    amplitude = spectrum(held)
    cycles = tone_cycles(held, amplitude)
    if abs(cycles - CYCLES) > CYCLES_TOLERANCE:
        raise RefusedError(f"the tone makes {cycles:.6f} cycles in {SAMPLES} samples, "
                           f"not {CYCLES}: it is off its bin")
    spurs = sorted(((amplitude[bin], bin) for bin in range(1, len(amplitude)) if bin != CYCLES),
                   reverse=True)
    if spurs[0][0] <= 0:
        raise RefusedError("no bin other than the tone holds any amplitude")
    return 20 * math.log10(amplitude[CYCLES] / spurs[0][0]), amplitude, cycles, spurs


def average_current(path):
    table = read_table(path, ("time", "idd"))
    if len(table) < 2:
        raise RefusedError(f"{path} holds a single point")
    time, current = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RefusedError(f"{path}: time does not rise from row to row")

    span = time[-1] - time[0]
    periods = round(span / PERIOD)
    if periods < 1 or abs(span - periods * PERIOD) > TIME_TOLERANCE:
        raise RefusedError(f"{path} spans {span / PERIOD:.6f} clock periods, "
                           f"not a whole number of them")
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))
    return charge / span, periods


def main():
    parser = argparse.ArgumentParser(description="sfdr of the held values and average supply current")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--held", default="track_hold_held.txt")
    parser.add_argument("--idd", default="track_hold_idd.txt")
    options = parser.parse_args()

    try:
        if not options.dir:
            raise RefusedError("no run folder (SIGNOFF_DIR is not set)")
        folder = Path(options.dir)
        held = held_values(folder / options.held)
        sfdr_db, amplitude, cycles, spurs = sfdr(held)
        idd, periods = average_current(folder / options.idd)
    except RefusedError as error:
        print(f"track_hold: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr_db:.6g}")
    print(f"idd_avg_ua = {idd * 1e6:.6g}")
    print(f"held_amplitude_v = {amplitude[CYCLES]:.6g}")
    print(f"held_offset_mv = {np.mean(held) * 1e3:.6g}")
    print(f"track_hold: tone of {cycles:.7f} cycles in {SAMPLES} samples, "
          f"current over {periods} periods")
    for level, bin in spurs[:LISTED_SPURS]:
        relative = 20 * math.log10(level / amplitude[CYCLES]) if level > 0 else -math.inf
        print(f"track_hold: spur in bin {bin} at {relative:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
