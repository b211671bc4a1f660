"""Tracking error of the envelope bench"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SHAPINGS = ("plain", "doherty")
GAIN = 3
HEADER = ["time", "v(vin)", "v(vout)"]

# Stop the sub-step search once the delay is known to this fraction of the grid step.
TOLERANCE = 1e-4


class Failure(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description="Print the NMSE, delay and peak error of VOUT against 3 * VIN for"
                                                 " each waveform that the envelope deck wrote to $SIGNOFF_DIR.")
    parser.add_argument("--start-us", type=float, default=1.0, help="start of the window, after the lead-in (1)")
    parser.add_argument("--stop-us", type=float, default=11.0, help="end of the window (11)")
    parser.add_argument("--longest-ns", type=float, default=200.0, help="end of the delay search, from 0 (200)")
    options = parser.parse_args(argv)
    for name in ("start_us", "stop_us", "longest_ns"):
        if not math.isfinite(getattr(options, name)) or getattr(options, name) <= 0:
            parser.error(f"--{name.replace('_', '-')} must be a positive number")
    if options.stop_us <= options.start_us:
        parser.error("--stop-us must lie after --start-us")
    return options


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise Failure("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(name)


def waveform(path):
    """Time, VIN and VOUT columns of a wrdata file, checked line by line"""
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    lines = path.read_text(errors="replace").split("\n")
    if lines[0].split() != HEADER:
        raise Failure(f"{path} does not begin with the columns {' '.join(HEADER)}: {lines[0].strip()[:80]!r}")

    # read every row as three finite numbers
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(HEADER) or not all(map(math.isfinite, row)):
            raise Failure(f"line {number} of {path} is not three finite numbers: {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 3:
        raise Failure(f"{path} holds {len(rows)} rows, too few for a waveform")
    time, vin, vout = np.array(rows).T

    # Take the grid from the span rather than from one row, because wrdata rounds each time to nine digits.
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise Failure(f"{path} is not on a fixed time grid; linearize the vectors before wrdata")
    return time[0], step, vin, vout


def delayed(values, places):
    """Cubic (Catmull-Rom) interpolation of values at fractional sample places"""
    whole = np.floor(places).astype(int)
    fraction = places - whole
    # Clip the places at the last row, because a delay under one step reaches one row past the file there.
    before, here, after, beyond = (values[np.minimum(whole + offset, len(values) - 1)] for offset in (-1, 0, 1, 2))
    return here + 0.5 * fraction * (after - before + fraction * (2 * before - 5 * here + 4 * after - beyond
                                                                 + fraction * (3 * (here - after) + beyond - before)))


def nmse_db(vout, reference):
    error = np.sum((vout - reference) ** 2)
    return 10 * math.log10(error / np.sum(reference ** 2)) if error > 0 else -math.inf


def tracking(name, path, options):
    start, step, vin, vout = waveform(path)
    window = np.arange(math.ceil((options.start_us * 1e-6 - start) / step - 1e-6),
                       math.floor((options.stop_us * 1e-6 - start) / step + 1e-6) + 1)
    longest = round(options.longest_ns * 1e-9 / step)

    # check that the file covers the window, and the search before it
    if window[-1] >= len(vin):
        end = start + (len(vin) - 1) * step
        raise Failure(f"{path} ends at {end * 1e6:.6g} us, before the window ends at {options.stop_us:g} us")
    if window[0] - longest - 2 < 0:
        raise Failure(f"{path} starts at {start * 1e6:.6g} us, too late for a search of {options.longest_ns:g} ns"
                      f" before the window at {options.start_us:g} us")
    if longest < 2:
        raise Failure(f"a search of {options.longest_ns:g} ns spans fewer than two steps of {step * 1e9:.4g} ns")
    if not np.any(vin[window]):
        raise Failure(f"VIN in {path} is zero over the window")
    print(f"{name}: {len(window)} points of {step * 1e9:.4g} ns from {options.start_us:g} to {options.stop_us:g} us,"
          f" delays up to {longest * step * 1e9:.4g} ns")

    # search whole steps first
    output = vout[window]
    coarse = [nmse_db(output, GAIN * vin[window - shift]) for shift in range(longest + 1)]
    shift = int(np.argmin(coarse))
    if shift in (0, longest):
        raise Failure(f"the best delay of the {name} shaping lies at {shift * step * 1e9:.4g} ns, the end of the"
                      f" search from 0 to {longest * step * 1e9:.4g} ns, so the search is undecided")

    # refine between the neighbouring steps by golden section
    def cost(delay):
        return nmse_db(output, GAIN * delayed(vin, window - delay))

    golden = (math.sqrt(5) - 1) / 2
    low, high = shift - 1.0, shift + 1.0
    inner, outer = high - golden * (high - low), low + golden * (high - low)
    inner_cost, outer_cost = cost(inner), cost(outer)
    while high - low > TOLERANCE:
        if inner_cost < outer_cost:
            high, outer, outer_cost = outer, inner, inner_cost
            inner = high - golden * (high - low)
            inner_cost = cost(inner)
        else:
            low, inner, inner_cost = inner, outer, outer_cost
            outer = low + golden * (high - low)
            outer_cost = cost(outer)
    delay = (low + high) / 2
    reference = GAIN * delayed(vin, window - delay)
    figure = nmse_db(output, reference)
    peak = np.max(np.abs(output - reference))
    if not (math.isfinite(figure) and math.isfinite(peak)):
        raise Failure(f"the {name} shaping gives no finite NMSE")
    return figure, delay * step * 1e9, peak * 1e3


def main(argv=None):
    options = arguments(argv)
    try:
        run = folder()
        figures = {name: tracking(name, run / f"envelope_{name}.txt", options) for name in SHAPINGS}
    except Failure as failure:
        sys.exit(f"envelope_post.py: {failure}")

    # print only once every figure is measured
    for name, (nmse, delay, peak) in figures.items():
        print(f"nmse_{name}_db = {nmse:.3f}")
        print(f"delay_{name}_ns = {delay:.4f}")
        print(f"peak_error_{name}_mv = {peak:.2f}")


if __name__ == "__main__":
    main()
