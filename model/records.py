"""Long records from the behavioural model: minimum detectable current, linearity, THD and noise curves."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

# SENSOR PULSE
RISE_S = 3.2e-3
DECAY_S = 102.4e-3

# PULSE TRAIN AND DETECTOR
RECORD_S = 10.0
RATE_HZ = 2000.0
SPACING_S = 0.5
FIRST_S = 0.25
BASELINE_S = (-0.025, -0.005)    # against the pulse's start
PEAK_S = (0.002, 0.022)
FALSE_ALARM_Z = 3.090            # one false alarm in 1000 windows of a Gaussian statistic
DETECTED_SHARE = 0.9
DETECTION_Z = 1.282              # the Gaussian's 90 % point
SEED = 20261223


class RecordsError(Exception):
    pass


def pulse(time, peak):
    """Double-exponential sensor current scaled to the given peak, zero before time 0."""
    shape = np.where(time >= 0, np.exp(-np.clip(time, 0, None) / DECAY_S) - np.exp(-np.clip(time, 0, None) / RISE_S), 0.0)
    top = RISE_S * DECAY_S / (DECAY_S - RISE_S) * np.log(DECAY_S / RISE_S)
    return peak * shape / (np.exp(-top / DECAY_S) - np.exp(-top / RISE_S))


def train(time, peak):
    starts = FIRST_S + SPACING_S * np.arange(int((RECORD_S - FIRST_S) / SPACING_S))
    return sum(pulse(time - start, peak) for start in starts), starts


def window_mean(time, signal, start, span):
    inside = (time >= start + span[0]) & (time < start + span[1])
    return signal[inside].mean()


def statistic(time, out, start):
    """Detector: the output over the expected peak against the output just before the pulse."""
    return window_mean(time, out, start, PEAK_S) - window_mean(time, out, start, BASELINE_S)


# MINIMUM DETECTABLE CURRENT

def detection(model, seed=SEED):
    """The smallest pulse peak that the detector finds in at least 90 % of a train's pulses, at the
    threshold that gives the stated false-alarm rate on the same noise with no pulse."""
    time = np.arange(int(RECORD_S * RATE_HZ)) / RATE_HZ
    noise = model.noise_record(time, seed)
    quiet = model.respond(time, noise)
    positions = np.arange(-BASELINE_S[0], RECORD_S - PEAK_S[1], 0.005)
    sigma = np.std([statistic(time, quiet, start) for start in positions])
    threshold = FALSE_ALARM_Z * sigma

    def found(peak):
        current, starts = train(time, peak)
        out = model.respond(time, current + noise)
        values = np.array([statistic(time, out, start) for start in starts])
        return np.mean(values > threshold), len(starts)

    low, high = 0.0, 1e-9
    while found(high)[0] < DETECTED_SHARE:
        high *= 2
        if high > 50e-9:
            raise RecordsError("no pulse up to 50 nA is detected")
    for _ in range(14):
        middle = (low + high) / 2
        if found(middle)[0] >= DETECTED_SHARE:
            high = middle
        else:
            low = middle
    share, count = found(high)
    gain = statistic(time, model.respond(time, train(time, 1e-9)[0]), FIRST_S + SPACING_S)
    return {"mdc_pa": 1e12 * high, "sigma_uv": 1e6 * sigma, "threshold_uv": 1e6 * threshold,
            "detected": share * count, "pulses": count, "statistic_uv_per_na": 1e6 * gain}


# CURVES

def linearity(model, peaks):
    """Peak output excursion over peak current for single pulses of each signed peak, in MOhm."""
    time = np.arange(int(0.4 * RATE_HZ)) / RATE_HZ
    quiet = model.respond(time, np.zeros_like(time))[0]
    gains = []
    for peak in peaks:
        out = model.respond(time, pulse(time - 0.01, peak)) - quiet
        excursion = out.max() if peak > 0 else out.min()
        gains.append(excursion / peak / 1e6)
    return np.array(gains)


def corner_models(run):
    """The model at every nominal corner of a finished run, from each model bench folder's parameters."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise RecordsError(f"{folder} is missing: run signoff on signoff/pyro.toml first")
    corners = sorted((path for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name),
                     key=lambda path: (path.name != "tt", path.name))
    if not corners:
        raise RecordsError(f"{folder} holds no corner")
    return {path.name: channel.Channel(channel.Parameters.load(path / "parameters.json")) for path in corners}


# PLOTS

def transistor_values(run, row):
    """A row's figures by corner from the run's values.csv, nominal corners only."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordsError(f"{path} is missing")
    try:
        with open(path, newline="") as handle:
            return {line["where"]: float(line["value"]) for line in csv.DictReader(handle)
                    if line["row"] == row and " " not in line["where"]}
    except (KeyError, ValueError, TypeError) as error:
        raise RecordsError(f"{path} is garbled: {error}") from None


def finish(figure, axis, path, title, xlabel, ylabel):
    import matplotlib.pyplot as plt

    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_curves(models, run, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import measure

    folder = Path(folder)
    source = "model fitted in the signoff run"
    colours = dict(zip(models, plt.rcParams["axes.prop_cycle"].by_key()["color"]))

    # THD against amplitude
    figure, axis = plt.subplots(figsize=(6, 3.5))
    amplitudes = np.linspace(5e-9, 60e-9, 12)
    measured = transistor_values(run, "thd")
    for name, model in models.items():
        axis.plot(1e9 * amplitudes, [model.thd(peak) for peak in amplitudes], color=colours[name], label=name)
        if name in measured:
            axis.plot(50, measured[name], "o", color=colours[name])
    finish(figure, axis, folder / "thd.png", f"THD: lines {source}, dots transistors (thd bench)",
           "sine peak at 10 Hz (nA)", "THD (%)")

    # Noise spectrum
    figure, axis = plt.subplots(figsize=(6, 3.5))
    frequency = np.logspace(0, 3, 200)
    for name, model in models.items():
        axis.loglog(frequency, 1e12 * np.sqrt(model.input_noise_density(frequency)), color=colours[name], label=name)
        record = Path(run) / "spec" / "model" / name / "noise_channel.data"
        try:
            points, vectors = measure.read(record)
            density = measure.pick(vectors, "inoise_spectrum", record)
        except measure.RecordError as error:
            raise RecordsError(str(error)) from None
        axis.loglog(points, 1e12 * density, ".", color=colours[name], markersize=4)
    axis.axvspan(*channel.BAND_HZ, color="grey", alpha=0.1)
    finish(figure, axis, folder / "noise.png", f"Noise: lines {source}, dots transistors (.noise)",
           "frequency (Hz)", "sensor-referred noise (pA/sqrt(Hz))")

    # Linearity
    figure, axis = plt.subplots(figsize=(6, 3.5))
    magnitudes = np.geomspace(2e-9, 50e-9, 9)
    small, large = transistor_values(run, "function_typical"), transistor_values(run, "function_corners")
    for name, model in models.items():
        axis.plot(1e9 * magnitudes, linearity(model, magnitudes), color=colours[name], label=name)
        axis.plot(1e9 * magnitudes, linearity(model, -magnitudes), "--", color=colours[name])
        if name in small:
            axis.plot(2, small[name], "o", color=colours[name])
        if name in large:
            axis.plot(50, large[name], "o", color=colours[name])
    axis.set_xscale("log")
    finish(figure, axis, folder / "linearity.png", f"Pulse gain: lines {source}, dots transistors (pulse bench)",
           "pulse peak (nA), solid positive, dashed negative", "peak output over peak current (MOhm)")


def plot_detection(model, peak, path):
    """Two seconds of the pulse train at the detection limit, with the model's noise."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.arange(int(RECORD_S * RATE_HZ)) / RATE_HZ
    current, starts = train(time, peak)
    out = model.respond(time, current + model.noise_record(time, SEED))
    shown = time < 2.0
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time[shown], 1e3 * (out[shown] - out[shown].mean()), linewidth=0.7)
    for start in starts[starts < 2.0]:
        axis.axvline(start, color="grey", alpha=0.4)
    axis.set_xlabel("time (s)")
    axis.set_ylabel("output (mV)")
    axis.set_title(f"Pulses of {1e12 * peak:.0f} pA peak with noise at tt, model fitted in the signoff run", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def report(rows, run, path, picture):
    """The minimum detectable current note, with its definition and the figure at each corner."""
    lines = [
        "# Minimum detectable current",
        "",
        f"<!-- generated by model/records.py (make mdc) from {run}; do not edit -->",
        "",
        "The minimum detectable current is the smallest peak of the sensor's double-exponential pulse "
        f"({1e3 * RISE_S:g} ms rise, {1e3 * DECAY_S:g} ms decay) that the readout finds in at least "
        f"{100 * DETECTED_SHARE:.0f} % of the pulses of a {RECORD_S:g} s train, at a threshold that gives one false "
        "alarm in 1000 detection windows. It comes from the behavioural model alone, with the parameters that "
        "the model bench fitted at each corner. No transistor bench gives it, because ngspice's devices make no "
        "noise in a transient.",
        "",
        "- The train holds one pulse every {:g} s from {:g} s, sampled at {:g} kHz.".format(
            SPACING_S, FIRST_S, RATE_HZ / 1e3),
        "- Noise is a seeded Gaussian record (seed {}) shaped to the model's sensor-referred density, white and "
        "flicker, and is added to the sensor current ahead of the model.".format(SEED),
        "- The detector knows when each pulse may start, as in an assay that heats or lights the sample on a "
        "schedule. Its statistic is the output's mean from {:g} to {:g} ms after the start less its mean from "
        "{:g} to {:g} ms before it.".format(1e3 * PEAK_S[0], 1e3 * PEAK_S[1], -1e3 * BASELINE_S[1], -1e3 * BASELINE_S[0]),
        "- The threshold is {:.2f} times the statistic's standard deviation over the same record with no pulse, "
        "taken every 5 ms.".format(FALSE_ALARM_Z),
        "- The search halves the peak 14 times between a peak that is missed and one that is found.",
        "",
        "| corner | minimum detectable peak (pA) | closed form (pA) | statistic sigma (uV) | threshold (uV) | detected | statistic per nA (uV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        closed = 1e3 * (FALSE_ALARM_Z + DETECTION_Z) * row["sigma_uv"] / row["statistic_uv_per_na"]
        lines.append(f"| {row['corner']} | {row['mdc_pa']:.0f} | {closed:.0f} | {row['sigma_uv']:.1f} | {row['threshold_uv']:.0f} | "
                     f"{row['detected']:.0f} of {row['pulses']:.0f} | {row['statistic_uv_per_na']:.0f} |")
    lines += [
        "",
        "The closed form is the figure that a Gaussian statistic gives, ({:.2f} + {:.2f}) sigma over the "
        "statistic per ampere, where {:.2f} is the {:.0f} % point of the detection. The search differs from it "
        "by the scatter of the few pulses in one train.".format(FALSE_ALARM_Z, DETECTION_Z, DETECTION_Z,
                                                                100 * DETECTED_SHARE),
        "",
        f"![Pulse train at the detection limit]({picture})",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    detect = commands.add_parser("mdc", help="minimum detectable current at every corner")
    detect.add_argument("run", help="a signoff run folder, such as build/signoff/pyro")
    detect.add_argument("report", help="markdown note to write")
    detect.add_argument("picture", help="PNG of the train at the typical corner's limit")
    curves = commands.add_parser("curves", help="THD, noise and pulse-gain curves beside the transistors")
    curves.add_argument("run", help="a signoff run folder, such as build/signoff/pyro")
    curves.add_argument("folder", help="folder for the PNGs")
    options = parser.parse_args(arguments)
    try:
        models = corner_models(options.run)
        if options.command == "curves":
            plot_curves(models, options.run, options.folder)
            return
        if "tt" not in models:
            raise RecordsError("the run has no typical corner for the picture")
        rows = []
        for name, model in models.items():
            figures = detection(model)
            rows.append({"corner": name, **figures})
            print(f"{name}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()))
        plot_detection(models["tt"], 1e-12 * next(row["mdc_pa"] for row in rows if row["corner"] == "tt"),
                       options.picture)
        picture = os.path.relpath(Path(options.picture).resolve(), Path(options.report).resolve().parent)
        report(rows, options.run, options.report, picture)
    except (RecordsError, channel.ModelError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
