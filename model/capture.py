#!/usr/bin/env python3
"""The capture bench, which runs the tester's procedure on a simulated test-mode capture and checks it against .ac."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402
import tester  # noqa: E402

RECORD_STEP_S = 100e-6
MAX_STEP_S = 100e-6       # against 50 us, it moves gain_error_pct at tt from 0.4520 to 0.4513 % at two thirds of the cost

TITLE = "Four-tone test-mode capture for the tester's procedure, with the .ac transimpedance of the same channel"


def tones():
    """One SIN source into tin for each tone, silent until the tones start."""
    lines = []
    for frequency in tester.TONES_HZ:
        lines.append(f"Itone_{frequency:g}hz 0 tin dc 0 sin(0 {tester.TONE_PEAK_A:.6g} {frequency:g} "
                     f"{tester.TONES_START_S:.6g} 0 0)")
    return "\n".join(lines)


def body():
    stop = tester.ANALYSIS_WINDOW_S[1]
    return f"""
Vdd vdd 0 {{vdd}}
Vtesting tdrive 0 {{vdd}}
Isens_idle 0 sens 0

* FORCED CURRENT
{tones()}
Iac 0 tin dc 0 ac 1
Xtesting vdd sens tin tdrive out fixture

* The extracted blocks bring about a thousand devices, where the sparse solver pays.
.options klu

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(out) v(xtesting.xdut.ota_out) v(xtesting.xdut.vcm)

* OPERATING POINT
op
if abs(v(xtesting.xdut.ota_out) - v(xtesting.xdut.vcm)) > 0.1
  echo "Error: the test-mode channel is not in the working state"
end
wrdata level.data v(out)

* CAPTURE
* linearize puts the record on the tran step, so the step given to tran is the record's.
tran {RECORD_STEP_S:g} {stop:g} 0 {MAX_STEP_S:g}
linearize v(out)
wrdata capture.data v(out)

* TRANSIMPEDANCE
ac lin 1 {tester.REFERENCE_HZ:g} {tester.REFERENCE_HZ:g}
wrdata ac.data v(out)
.endc
"""


def deck(corner):
    return spice.deck(TITLE, corner, body())


# RECORDS

def single_row(path, columns):
    """The one row of numbers that an operating point or a one-frequency .ac writes."""
    _, rows = measure.table(path)
    if rows.shape != (1, columns):
        raise measure.RecordError(f"{path} holds {rows.shape[0]} rows of {columns} numbers, not one")
    return rows[0]


def write_capture(record, path):
    time, vectors = measure.read(record)
    out = measure.pick(vectors, "v(out)", record).real
    lines = ["time_s,out_v"] + [f"{instant:.9e},{level:.9e}" for instant, level in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        corner = spice.Corner()
        spice.run("capture", deck(corner), corner.folder)
        level = float(single_row(corner.folder / "level.data", 2)[1])
        frequency, real, imaginary = single_row(corner.folder / "ac.data", 3)
        z10 = abs(complex(real, imaginary))
        path = corner.folder / "capture.csv"
        write_capture(corner.folder / "capture.data", path)
        figures = tester.procedure(path, vdd=corner.vdd, nominal=level)
    except (spice.SimulationError, measure.RecordError, tester.CaptureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    gain = figures["gain_10hz_mohm"]
    z10_mohm = z10 / 1e6
    results = {
        "gain_10hz_mohm": gain,
        "z10_ac_mohm": z10_mohm,
        "gain_error_pct": 100 * abs(gain / z10_mohm - 1),
        "flat_2hz_db": figures["flat_2hz_db"],
        "flat_50hz_db": figures["flat_50hz_db"],
        "f_high_hz": figures["f_high_hz"],
        "offset_mv": figures["offset_mv"],
        "cpu_s": spice.cpu_seconds(),
    }
    for name, value in results.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
