#!/usr/bin/env python3
"""The production tester's procedure, which reduces a four-tone test-mode capture to gain, band edges and offset."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# TEST PROGRAM
TONES_HZ = (2.0, 10.0, 50.0, 140.0)    # 140 Hz, so that no low-order product of 50 Hz lands on a tone
TONE_PEAK_A = 5e-9      # 20 nA peak in all, where the chain is still close to linear
TONES_START_S = 0.100        # forced current is zero before this
FULL_SCALE_A = 50e-9
OFFSET_WINDOW_S = (0.050, 0.100)
ANALYSIS_WINDOW_S = (0.150, 0.650)
REFERENCE_HZ = 10.0
FLATNESS_HZ = (2.0, 50.0)
LEAST_RATE_HZ = 10 * max(TONES_HZ)

# LIMITS ON A CAPTURE
STEP_JITTER = 0.01           # of the median step
CLIP_MARGIN_V = 0.010        # from either rail
FLAT_TOP_BAND_V = 0.1e-3
FLAT_TOP_SHARE = 0.005       # of the analysis window's samples
DEFAULT_VDD = 1.8


class CaptureError(Exception):
    pass


def forced_current(time):
    time = np.asarray(time, dtype=float)
    running = time >= TONES_START_S
    current = np.zeros_like(time)
    for frequency in TONES_HZ:
        current += TONE_PEAK_A * np.sin(2 * np.pi * frequency * (time - TONES_START_S))
    return np.where(running, current, 0.0)


# READ

def read(path):
    """Time and output of a capture: a header of two names, then rows of seconds and volts."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError("missing")
    numbered = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not numbered:
        raise CaptureError("empty")

    header = numbered[0][1].split(",")
    if len(header) != 2:
        raise CaptureError(f"garbled: the header has {len(header)} names, not two")
    rows = []
    for number, line in numbered[1:]:
        cells = line.split(",")
        if len(cells) != 2:
            raise CaptureError(f"garbled: line {number} has {len(cells)} cells, not two")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise CaptureError(f"garbled: line {number} holds a cell that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CaptureError(f"garbled: line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise CaptureError("empty: a header and no samples")

    time, out = np.array(rows).T
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        number = numbered[falls[0] + 2][0]
        raise CaptureError(f"garbled: line {number} has a time of {time[falls[0] + 1]:.9g} s, which does not rise")
    return time, out


# CHECK

def step_of(time):
    return float(np.median(np.diff(time)))


def check(time, out, vdd=DEFAULT_VDD):
    """Refuse a capture that the procedure can't measure exactly."""
    if len(time) < 2:
        raise CaptureError("too short: a single sample")

    steps = np.diff(time)
    step = step_of(time)
    jitter = float(np.max(np.abs(steps - step))) / step
    if jitter > STEP_JITTER:
        worst = int(np.argmax(np.abs(steps - step)))
        raise CaptureError(f"sampled non-uniformly: the step at {1000 * time[worst]:.4g} ms is "
                           f"{1e6 * steps[worst]:.4g} us against a median of {1e6 * step:.4g} us, "
                           f"{100 * jitter:.3g} % off (at most {100 * STEP_JITTER:g} %)")

    tolerance = STEP_JITTER * step
    if time[0] > step + tolerance or time[-1] < ANALYSIS_WINDOW_S[1] - tolerance:
        raise CaptureError(f"too short: it spans {1000 * time[0]:.4g} to {1000 * time[-1]:.4g} ms, and must cover "
                           f"0 to {1000 * ANALYSIS_WINDOW_S[1]:g} ms (first sample within one step of 0)")

    if 1 / step < LEAST_RATE_HZ * (1 - 1e-9):
        raise CaptureError(f"sampled too slowly: {1 / step:.5g} Hz, under {LEAST_RATE_HZ:g} Hz")

    for rail, near in ((0.0, out <= CLIP_MARGIN_V), (vdd, out >= vdd - CLIP_MARGIN_V)):
        if np.any(near):
            first = int(np.argmax(near))
            raise CaptureError(f"clipped: {out[first]:.4g} V at {1000 * time[first]:.4g} ms lies within "
                               f"{1000 * CLIP_MARGIN_V:g} mV of the {rail:g} V rail or beyond")

    window = out[analysis(time)]
    for name, extreme in (("maximum", window.max()), ("minimum", window.min())):
        share = float(np.mean(np.abs(window - extreme) <= FLAT_TOP_BAND_V))
        if share > FLAT_TOP_SHARE:
            raise CaptureError(f"clipped: {100 * share:.3g} % of the analysis window lies within "
                               f"{1000 * FLAT_TOP_BAND_V:g} mV of its {name} of {extreme:.5g} V "
                               f"(a flat top, at most {100 * FLAT_TOP_SHARE:g} %)")


def analysis(time):
    """The samples of the analysis window, a whole number of steps long."""
    step = step_of(time)
    start, stop = ANALYSIS_WINDOW_S
    count = round((stop - start) / step)
    first = int(np.searchsorted(time, start - step / 2))
    if first + count > len(time):
        raise CaptureError(f"too short: the analysis window needs {count} samples from {1000 * start:g} ms")
    return slice(first, first + count)


# PHASOR AND GAINS

def phasor(time, values, frequency):
    """Single-bin DFT, exact over a whole number of periods."""
    values = values - np.mean(values)
    return 2 * complex(np.mean(values * np.exp(-2j * np.pi * frequency * time)))


def gains(time, out):
    """Complex gain in ohms at each tone, output phasor over forced-current phasor."""
    window = analysis(time)
    time, out = time[window], out[window]
    current = forced_current(time)
    return {frequency: phasor(time, out, frequency) / phasor(time, current, frequency) for frequency in TONES_HZ}


def decibels(ratio):
    return 20 * math.log10(ratio)


# EDGES

def edges(gain):
    """Lower and upper -3 dB edges of the first-order band-pass whose 1/|H|^2 = a + b f^2 + c/f^2 fits the tones.

    fl^2 and fh^2 are the roots of x^2 - (a/b) x + c/b. When c comes out not positive the channel is DC
    coupled, the lower root is not above 0, and the lower edge is given as 0.
    """
    frequency = np.array(list(gain))
    inverse = 1 / np.abs(np.array(list(gain.values()))) ** 2
    basis = np.column_stack([np.ones_like(frequency), frequency ** 2, frequency ** -2.0])

    # Each row is divided by its own 1/|H|^2, so that every tone weighs by its relative error.
    a, b, c = np.linalg.lstsq(basis / inverse[:, None], np.ones_like(frequency), rcond=None)[0]
    if b <= 0:
        raise CaptureError(f"the tones show no upper edge (b = {b:.4g} in the fit)")
    middle, product = a / b, c / b
    discriminant = middle ** 2 - 4 * product
    if discriminant < 0:
        raise CaptureError("the tones do not fit a first-order band-pass (its edges come out complex)")
    high = (middle + math.sqrt(discriminant)) / 2
    if high <= 0:
        raise CaptureError("the tones show no upper edge (both roots of the fit are negative)")
    low = (middle - math.sqrt(discriminant)) / 2 if c > 0 else 0.0
    return math.sqrt(low), math.sqrt(high)


# OFFSET

def quiescent(time, out):
    start, stop = OFFSET_WINDOW_S
    quiet = (time >= start) & (time < stop)
    if not np.any(quiet):
        raise CaptureError(f"too short: no sample from {1000 * start:g} to {1000 * stop:g} ms")
    return float(np.mean(out[quiet]))


# PROCEDURE

def procedure(path, vdd=DEFAULT_VDD, nominal=None):
    """Every figure of one capture, in the order that the tester logs them."""
    try:
        time, out = read(path)
        check(time, out, vdd)
        gain = gains(time, out)
        low, high = edges(gain)
        level = quiescent(time, out)
    except CaptureError as error:
        raise CaptureError(f"{path}: {error}") from None
    reference = gain[REFERENCE_HZ]

    figures = {}
    for frequency in TONES_HZ:
        figures[f"gain_{frequency:g}hz_mohm"] = abs(gain[frequency]) / 1e6
    figures["phase_10hz_deg"] = math.degrees(np.angle(reference))
    figures["sign_10hz"] = 1.0 if reference.real >= 0 else -1.0
    for frequency in FLATNESS_HZ:
        figures[f"flat_{frequency:g}hz_db"] = decibels(abs(gain[frequency]) / abs(reference))
    figures["f_low_hz"] = low
    figures["f_high_hz"] = high
    figures["dc_coupled"] = 1.0 if low == 0 else 0.0
    figures["quiescent_v"] = level
    if nominal is not None:
        figures["offset_mv"] = 1000 * (level - nominal)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", help="CSV of time in s and output in V")
    parser.add_argument("--vdd", type=float, default=DEFAULT_VDD, help="supply in V, for the clipping check")
    parser.add_argument("--nominal", type=float, help="nominal output level in V, for the offset")
    options = parser.parse_args(arguments)
    try:
        figures = procedure(options.capture, options.vdd, options.nominal)
    except CaptureError as error:
        print(f"tester: refused {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
