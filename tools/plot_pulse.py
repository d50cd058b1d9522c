#!/usr/bin/env python3
"""Plot the pulse bench's record from a signoff sim run, for the datasheet."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="pulse.data written by benches/pulse.sp")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--title", help="the run that made the record, printed above the panels")
    options = parser.parse_args()
    try:
        time, vectors = measure.read(options.record)
        small, large = (measure.pick(vectors, name, options.record).real for name in ("v(out_small)", "v(out_large)"))
    except measure.RecordError as error:
        sys.exit(f"plot_pulse: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, signal, peak in ((axes[0], small, "2 nA"), (axes[1], large, "50 nA")):
        axis.plot(1000 * time, 1000 * (signal - signal[0]))
        axis.set_title(f"{peak} peak sensor pulse at 10 ms", fontsize=9)
        axis.set_xlabel("time (ms)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("output change (mV)")
    if options.title:
        figure.suptitle(options.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.plot, dpi=80)


if __name__ == "__main__":
    main()
