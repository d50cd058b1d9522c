#!/usr/bin/env python3
"""Figures the benches compute from the records that ngspice's wrdata writes."""

import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


# RECORDS

def table(path):
    """The header names and the rows of numbers of a record written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    status = path.stat()
    names, rows = parsed(str(path.resolve()), status.st_mtime_ns, status.st_size)
    return list(names), rows.copy()


@functools.lru_cache(maxsize=8)
def parsed(path, modified, size):
    """A record is parsed once however many figures a run takes from it, and again once it changes."""
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path} has a row that is not numbers: {error}") from None
    if rows.size and (rows.ndim != 2 or rows.shape[1] != len(lines[0])):
        raise RecordError(f"{path} has rows of another width than its header of {len(lines[0])} names")
    if not np.all(np.isfinite(rows)):
        raise RecordError(f"{path} holds a value that is not finite")
    return tuple(lines[0]), rows


def read(path):
    """The scale and every vector of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one name, real part first.
    """
    names, rows = table(path)
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} rows, too few to measure")

    vectors, column = {}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            vectors[name] = rows[:, column]
            column += 1
    scale = rows[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise RecordError(f"{path} has a scale that does not rise")
    return scale, vectors


def read_level(path):
    """A record of one operating point, whose single row gives each vector's value after the scale."""
    names, rows = table(path)
    if len(rows) != 1:
        raise RecordError(f"{path} is not one named row")
    return dict(zip(names[1:], rows[0, 1:]))


PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def printed(path, name):
    """The one value that a log gives under a name, as ngspice's print and meas and the bench scripts write it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = [value for key, value in PRINTED.findall(path.read_text(errors="replace")) if key == name]
    if len(found) != 1:
        raise RecordError(f"{path} gives {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"{path} gives {name} as {found[0]}, not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path} gives {name} as {found[0]}")
    return value


def pick(vectors, name, path):
    if name not in vectors:
        raise RecordError(f"{path} has no vector {name} (it has {', '.join(vectors) or 'none'})")
    return vectors[name]


# FIGURES

def flatness(frequency, magnitude, reference, low, high):
    """The magnitude at the reference frequency, and the largest departure from it in dB over the band."""
    if not frequency[0] <= low < high <= frequency[-1] or not low <= reference <= high:
        raise RecordError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(magnitude <= 0):
        raise RecordError("a magnitude is not positive")
    logs = np.log(frequency)
    at_reference = np.exp(np.interp(math.log(reference), logs, np.log(magnitude)))
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate([[np.interp(math.log(low), logs, np.log(magnitude))], np.log(magnitude[inside]),
                           [np.interp(math.log(high), logs, np.log(magnitude))]])
    departures = 20 / math.log(10) * (band - math.log(at_reference))
    return at_reference, float(np.max(np.abs(departures)))


def harmonics(time, signal, frequency, orders):
    """Amplitudes of the fundamental and its harmonics over the last whole period of the record."""
    period = 1 / frequency
    start = time[-1] - period
    if start < time[0] - 1e-12 * period:
        raise RecordError(f"the record lasts {time[-1] - time[0]:g} s, less than one period of {period:g} s")
    points = 4096
    uniform = start + period * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(uniform, time, signal)) / points
    return 2 * np.abs(spectrum[1:orders + 1])


def thd(time, signal, frequency, orders=9):
    amplitudes = harmonics(time, signal, frequency, orders)
    if amplitudes[0] <= 0:
        raise RecordError("the record has no fundamental")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0], amplitudes[0]


def sample_instants(time, interval, delay, frequency):
    """The instants of the last whole signal period of samples, one each interval at delay into it."""
    count = round(1 / (frequency * interval))
    if count < 4 or not math.isclose(count * interval * frequency, 1, rel_tol=1e-6):
        raise RecordError(f"an interval of {interval:g} s does not divide the period of {1 / frequency:g} s "
                          "into whole samples")
    last = math.floor((time[-1] - delay) / interval + 1e-9)
    instants = delay + interval * np.arange(last - count + 1, last + 1)
    if instants[0] < time[0]:
        raise RecordError(f"the record lasts {time[-1] - time[0]:g} s, too short for {count} samples")
    return instants


def sampled_gain(held, reference, orders=9):
    """Gain error in percent of the held samples against the reference samples, from the complex
    fundamentals of one period, and the THD in percent of the held samples."""
    held_spectrum = np.fft.rfft(held) / len(held)
    reference_spectrum = np.fft.rfft(reference) / len(reference)
    if orders >= len(held_spectrum):
        raise RecordError(f"{len(held)} samples a period cannot resolve {orders} harmonics")
    if abs(reference_spectrum[1]) <= 0 or abs(held_spectrum[1]) <= 0:
        raise RecordError("the samples have no fundamental")
    error = 100 * abs(held_spectrum[1] / reference_spectrum[1] - 1)
    distortion = 100 * math.sqrt(float(np.sum(np.abs(held_spectrum[2:orders + 1]) ** 2))) / abs(held_spectrum[1])
    return error, distortion


def settling(time, signal, level, band):
    """The last time the signal stands more than band away from level; the end of a record that ends outside."""
    outside = np.abs(signal - level) > band
    if not np.any(outside):
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1]])


def deviation(time, signal, level, at):
    if not time[0] <= at <= time[-1]:
        raise RecordError(f"{at:g} s lies outside the record")
    return abs(float(np.interp(at, time, signal)) - level)


def loop_gain(x_voltage, y_voltage, probe_current):
    """Middlebrook's double injection. The probe source runs from the amplifier's input x to the returning
    node y, and the probe current of 1 A is injected into y."""
    voltage_ratio = -y_voltage / x_voltage
    current_ratio = -(probe_current + 1) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """The first unity-gain crossing from above and 180 degrees plus the phase there."""
    magnitude = np.abs(gain)
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise RecordError(f"the loop gain has a phase of {np.angle(gain[0], deg=True):.0f} degrees at {frequency[0]:g} Hz, "
                          "so the loop is not negative feedback there, or the probe is reversed")
    if magnitude[0] <= 1:
        raise RecordError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so it never crosses unity from above")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RecordError(f"the loop gain stays above unity up to {frequency[-1]:g} Hz")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logs, decibels = np.log(frequency[index - 1:index + 1]), 20 * np.log10(magnitude[index - 1:index + 1])
    share = decibels[0] / (decibels[0] - decibels[1])
    crossing = math.exp(logs[0] + share * (logs[1] - logs[0]))
    at_crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossing, 180 + at_crossing


# COMMANDS

def show(name, value):
    print(f"{name} = {value:.6e}")


def command_flatness(options):
    frequency, vectors = read(options.record)
    magnitude = np.abs(pick(vectors, options.signal, options.record))
    at_reference, flat = flatness(frequency, magnitude, options.reference, options.low, options.high)
    show(options.name_reference, at_reference / options.unit)
    show(options.name, flat)


def command_thd(options):
    time, vectors = read(options.record)
    value, fundamental = thd(time, pick(vectors, options.signal, options.record).real, options.frequency, options.orders)
    show(options.name, value)
    show(options.name_amplitude, 1000 * fundamental)


def command_sampled(options):
    time, vectors = read(options.record)
    instants = sample_instants(time, options.interval, options.delay, options.frequency)
    held = np.interp(instants, time, pick(vectors, options.held, options.record).real)
    record = options.reference_record or options.record
    reference_time, reference_vectors = read(record)
    if not (reference_time[0] <= instants[0] and instants[-1] <= reference_time[-1]):
        raise RecordError(f"{record} does not cover the samples from {instants[0]:g} s to {instants[-1]:g} s")
    reference = np.interp(instants, reference_time, pick(reference_vectors, options.reference, record).real)
    error, distortion = sampled_gain(held, reference, options.orders)
    show(options.name_gain, error)
    show(options.name_thd, distortion)


def command_settle(options):
    level = pick(read_level(options.level), options.level_name, options.level)
    runs = {}
    for record in options.records:
        time, vectors = read(record)
        for name, vector in vectors.items():
            if name in runs:
                raise RecordError(f"{name} stands in both {runs[name][2]} and {record}")
            runs[name] = (time, vector, record)
    times = []
    for name in options.signals:
        if name not in runs:
            raise RecordError(f"no record has a vector {name} (they have {', '.join(runs) or 'none'})")
        time, vector, _ = runs[name]
        times.append(settling(time, vector.real, level, options.band))
    show(options.name, 1000 * max(times))


def command_deviation(options):
    time, vectors = read(options.record)
    level = pick(read_level(options.level), options.level_name, options.level)
    values = [deviation(time, pick(vectors, name, options.record).real, level, options.at) for name in options.signals]
    show(options.name, 1000 * max(values))


def command_extreme(options):
    _, vectors = read(options.record)
    show(options.name, options.unit * options.extreme(float(options.extreme(pick(vectors, name, options.record).real))
                                                      for name in options.signals))


def command_margin(options):
    voltage_frequency, voltage = read(options.voltage)
    current_frequency, current = read(options.current)
    if voltage_frequency.shape != current_frequency.shape or not np.allclose(voltage_frequency, current_frequency):
        raise RecordError("the two injections were swept over different frequencies")
    gain = loop_gain(pick(voltage, options.x, options.voltage), pick(voltage, options.y, options.voltage),
                     pick(current, options.probe, options.current))
    crossing, margin = phase_margin(voltage_frequency, gain)
    show(options.name, margin)
    show(options.name_crossing, crossing / 1000)


def parser():
    top = argparse.ArgumentParser(description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    flat = commands.add_parser("flatness", help="magnitude at a frequency and the largest departure over a band")
    flat.add_argument("record")
    flat.add_argument("--signal", required=True)
    flat.add_argument("--reference", type=float, required=True)
    flat.add_argument("--low", type=float, required=True)
    flat.add_argument("--high", type=float, required=True)
    flat.add_argument("--unit", type=float, default=1.0, help="divides the magnitude at the reference")
    flat.add_argument("--name", required=True)
    flat.add_argument("--name-reference", required=True)
    flat.set_defaults(run=command_flatness)

    distortion = commands.add_parser("thd", help="THD in percent over the last period")
    distortion.add_argument("record")
    distortion.add_argument("--signal", required=True)
    distortion.add_argument("--frequency", type=float, required=True)
    distortion.add_argument("--orders", type=int, default=9)
    distortion.add_argument("--name", required=True)
    distortion.add_argument("--name-amplitude", required=True, help="fundamental amplitude in mV")
    distortion.set_defaults(run=command_thd)

    samples = commands.add_parser("sampled", help="gain error and THD of held samples over the last period")
    samples.add_argument("record")
    samples.add_argument("--held", required=True, help="the sampling capacitor")
    samples.add_argument("--reference", required=True, help="the output it is compared with")
    samples.add_argument("--reference-record", help="the record of the reference, if not the held samples' own")
    samples.add_argument("--interval", type=float, required=True, help="sampling interval in s")
    samples.add_argument("--delay", type=float, required=True, help="instant of the held level within the interval")
    samples.add_argument("--frequency", type=float, required=True)
    samples.add_argument("--orders", type=int, default=9)
    samples.add_argument("--name-gain", required=True, help="gain error in percent")
    samples.add_argument("--name-thd", required=True, help="THD of the held samples in percent")
    samples.set_defaults(run=command_sampled)

    settle = commands.add_parser("settle", help="worst time in ms to stay within a band of an operating point")
    settle.add_argument("records", nargs="+", help="records of the runs, each with its own vector names")
    settle.add_argument("--level", required=True, help="record of the operating point")
    settle.add_argument("--level-name", required=True)
    settle.add_argument("--band", type=float, required=True)
    settle.add_argument("--signals", nargs="+", required=True)
    settle.add_argument("--name", required=True)
    settle.set_defaults(run=command_settle)

    away = commands.add_parser("deviation", help="worst distance in mV from an operating point at one time")
    away.add_argument("record")
    away.add_argument("--level", required=True)
    away.add_argument("--level-name", required=True)
    away.add_argument("--at", type=float, required=True)
    away.add_argument("--signals", nargs="+", required=True)
    away.add_argument("--name", required=True)
    away.set_defaults(run=command_deviation)

    for name, extreme, words in (("least", min, "lowest"), ("greatest", max, "highest")):
        extremes = commands.add_parser(name, help=f"{words} value of several signals over the record")
        extremes.add_argument("record")
        extremes.add_argument("--signals", nargs="+", required=True)
        extremes.add_argument("--unit", type=float, default=1.0, help="multiplies the result")
        extremes.add_argument("--name", required=True)
        extremes.set_defaults(run=command_extreme, extreme=extreme)

    margin = commands.add_parser("margin", help="phase margin from the two injections of one probe")
    margin.add_argument("--voltage", required=True, help="record of the voltage injection")
    margin.add_argument("--current", required=True, help="record of the current injection")
    margin.add_argument("--x", required=True, help="the amplifier's side of the probe")
    margin.add_argument("--y", required=True, help="the returning side of the probe")
    margin.add_argument("--probe", required=True, help="current through the probe source")
    margin.add_argument("--name", required=True)
    margin.add_argument("--name-crossing", required=True, help="unity-gain frequency in kHz")
    margin.set_defaults(run=command_margin)
    return top


def main(arguments=None):
    """Each command of a list joined by --then runs in turn, so a record read by several is parsed once."""
    words = list(sys.argv[1:] if arguments is None else arguments)
    commands, start = [], 0
    for index, word in enumerate(words + ["--then"]):
        if word == "--then":
            commands.append(words[start:index])
            start = index + 1
    if any(not command for command in commands):
        parser().error("--then must stand between two commands")
    every = [parser().parse_args(command) for command in commands]
    try:
        for options in every:
            options.run(options)
    except RecordError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
