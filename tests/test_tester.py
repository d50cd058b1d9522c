import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import tester  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = dict(gain=3.91e6, low=0.0, high=130.0, sign=1, level=0.943)


def response(frequency, gain, low, high, sign):
    """A first-order band-pass, or a low-pass when low is 0."""
    s = 1j * frequency
    shape = 1 / (1 + s / high)
    if low:
        shape *= (s / low) / (1 + s / low)
    return sign * gain * shape


def samples(gain, low, high, sign, level, step=100e-6, start=0.0, stop=0.65):
    """Steady-state output to the test program's tones, sampled every step."""
    time = start + step * np.arange(int(math.floor((stop - start) / step + 1e-6)) + 1)
    out = np.full_like(time, level)
    running = time >= tester.TONES_START_S
    for frequency in tester.TONES_HZ:
        transfer = response(frequency, gain, low, high, sign)
        angle = 2 * np.pi * frequency * (time - tester.TONES_START_S) + np.angle(transfer)
        out += np.where(running, tester.TONE_PEAK_A * abs(transfer) * np.sin(angle), 0.0)
    return time, out


def write(path, time, out):
    lines = ["time_s,out_v"] + [f"{t:.12e},{v:.12e}" for t, v in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def capture(tmp_path, name="capture.csv", **overrides):
    parameters = {**TYPICAL, **overrides}
    sampling = {key: parameters.pop(key) for key in ("step", "start", "stop") if key in parameters}
    return write(tmp_path / name, *samples(**parameters, **sampling))


def run(arguments, capsys):
    code = tester.main([str(word) for word in arguments])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, printed.err


def refused(path, capsys, *words, vdd=None):
    arguments = [path] + (["--vdd", vdd] if vdd is not None else [])
    code, values, error = run(arguments, capsys)
    assert code == 2
    assert not values
    assert error.count("\n") == 1 and error.startswith("tester: refused ")
    for word in words:
        assert word in error
    with pytest.raises(tester.CaptureError):
        tester.procedure(path, vdd=tester.DEFAULT_VDD if vdd is None else vdd)
    return error


# TEST PROGRAM

def test_tones_fill_the_window_with_whole_periods():
    start, stop = tester.ANALYSIS_WINDOW_S
    periods = [(stop - start) * frequency for frequency in tester.TONES_HZ]
    assert periods == pytest.approx([1, 5, 25, 70], abs=1e-9)
    assert start >= tester.TONES_START_S and tester.OFFSET_WINDOW_S[1] <= tester.TONES_START_S


def test_tones_stay_under_full_scale():
    time = np.linspace(0, 0.65, 650001)
    assert np.max(np.abs(tester.forced_current(time))) < tester.FULL_SCALE_A
    assert np.all(tester.forced_current(time[time < tester.TONES_START_S]) == 0)
    assert tester.LEAST_RATE_HZ == pytest.approx(1400)


# MEASUREMENT

def test_phasor_gives_peak_and_phase():
    time = 0.15 + np.arange(5000) * 100e-6
    values = 0.7 + 0.03 * np.sin(2 * np.pi * 10 * time + 0.4) + 0.01 * np.sin(2 * np.pi * 50 * time)
    assert tester.phasor(time, values, 10.0) == pytest.approx(0.03 * np.exp(1j * (0.4 - np.pi / 2)), abs=1e-12)
    assert abs(tester.phasor(time, values, 2.0)) < 1e-12


def test_settling_before_the_offset_window_is_ignored(tmp_path):
    time, out = samples(**TYPICAL)
    out[time < tester.OFFSET_WINDOW_S[0]] += 0.05
    figures = tester.procedure(write(tmp_path / "settling.csv", time, out), nominal=TYPICAL["level"])
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)

CHANNELS = {
    "dc_coupled": dict(gain=3.91e6, low=0.0, high=130.0, sign=1, level=0.943),
    "inverting": dict(gain=3.91e6, low=0.0, high=130.0, sign=-1, level=0.943),
    "band_pass": dict(gain=2.0e6, low=1.0, high=100.0, sign=1, level=0.60),
    "narrow_band_pass": dict(gain=5.0e6, low=5.0, high=60.0, sign=-1, level=1.20),
}


@pytest.mark.parametrize("case", CHANNELS)
def test_band_pass_is_recovered(case, tmp_path):
    channel = CHANNELS[case]
    path = capture(tmp_path, **channel)
    figures = tester.procedure(path, nominal=0.9)
    gain = {frequency: response(frequency, channel["gain"], channel["low"], channel["high"], channel["sign"])
            for frequency in tester.TONES_HZ}

    for frequency in tester.TONES_HZ:
        assert figures[f"gain_{frequency:g}hz_mohm"] == pytest.approx(abs(gain[frequency]) / 1e6, rel=1e-6)
    assert figures["phase_10hz_deg"] == pytest.approx(math.degrees(np.angle(gain[10.0])), abs=1e-4)
    assert figures["sign_10hz"] == channel["sign"]
    assert figures["flat_2hz_db"] == pytest.approx(20 * math.log10(abs(gain[2.0] / gain[10.0])), abs=1e-5)
    assert figures["flat_50hz_db"] == pytest.approx(20 * math.log10(abs(gain[50.0] / gain[10.0])), abs=1e-5)
    assert figures["f_low_hz"] == pytest.approx(channel["low"], rel=1e-5, abs=1e-9)
    assert figures["f_high_hz"] == pytest.approx(channel["high"], rel=1e-5)
    assert figures["dc_coupled"] == (channel["low"] == 0)
    assert figures["quiescent_v"] == pytest.approx(channel["level"], abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(1000 * (channel["level"] - 0.9), abs=1e-6)


def test_edges_come_out_in_order():
    for low, high in ((1.0, 100.0), (20.0, 40.0), (0.5, 400.0)):
        gain = {frequency: response(frequency, 1e6, low, high, 1) for frequency in tester.TONES_HZ}
        assert tester.edges(gain) == pytest.approx((low, high), rel=1e-9)


def test_dc_coupled_channel_has_no_lower_edge():
    gain = {frequency: response(frequency, 1e6, 0.0, 130.0, 1) for frequency in tester.TONES_HZ}
    assert tester.edges(gain) == (0.0, pytest.approx(130.0, rel=1e-9))


def test_low_frequency_rise_counts_as_dc_coupled():
    inverse = {frequency: 1 + (frequency / 130) ** 2 - 0.05 * (2 / frequency) ** 2 for frequency in tester.TONES_HZ}
    low, high = tester.edges({frequency: 1 / math.sqrt(value) for frequency, value in inverse.items()})
    assert low == 0
    assert high == pytest.approx(130, rel=1e-4)


def test_edges_refuse_a_rising_response():
    gain = {frequency: 1e6 * (1 + frequency / 20) for frequency in tester.TONES_HZ}
    with pytest.raises(tester.CaptureError, match="no upper edge"):
        tester.edges(gain)


@pytest.mark.parametrize("step, start", [(1 / 1400, 0.0), (20e-6, 0.0), (100e-6, 50e-6)])
def test_any_uniform_grid_is_exact(step, start, tmp_path):
    path = capture(tmp_path, step=step, start=start, stop=0.6501)
    figures = tester.procedure(path)
    expected = abs(response(10.0, TYPICAL["gain"], 0.0, TYPICAL["high"], 1)) / 1e6
    assert figures["gain_10hz_mohm"] == pytest.approx(expected, rel=1e-6)
    assert figures["f_high_hz"] == pytest.approx(TYPICAL["high"], rel=1e-5)


def test_command_prints_figures(tmp_path, capsys):
    path = capture(tmp_path)
    code, values, error = run([path, "--vdd", "1.8", "--nominal", "0.95"], capsys)
    assert code == 0 and not error
    assert values["gain_10hz_mohm"] == pytest.approx(abs(response(10.0, 3.91e6, 0.0, 130.0, 1)) / 1e6, rel=1e-5)
    assert values["offset_mv"] == pytest.approx(-7.0, abs=1e-3)
    assert values["f_low_hz"] == 0 and values["dc_coupled"] == 1

    code, values, error = run([path], capsys)
    assert code == 0 and "offset_mv" not in values and "quiescent_v" in values


# REFUSALS

def test_missing_capture_is_refused(tmp_path, capsys):
    refused(tmp_path / "absent.csv", capsys, "missing")


def test_empty_capture_is_refused(tmp_path, capsys):
    path = tmp_path / "empty.csv"
    path.write_text("")
    refused(path, capsys, "empty")


@pytest.mark.parametrize("case, words", [
    ("capture_garbled.csv", ("garbled", "line 3", "not a number")),
    ("capture_columns.csv", ("garbled", "line 3", "3 cells")),
    ("capture_spaces.csv", ("garbled", "header has 1 names")),
    ("capture_infinite.csv", ("garbled", "line 3", "not finite")),
    ("capture_falling.csv", ("garbled", "line 4", "does not rise")),
    ("capture_header.csv", ("empty",)),
])
def test_garbled_capture_is_refused(case, words, capsys):
    refused(CASES / case, capsys, *words)


@pytest.mark.parametrize("stretch", [1.02, 0.98])
def test_uneven_step_is_refused(stretch, tmp_path, capsys):
    time, out = samples(**TYPICAL)
    time[3000:] += (stretch - 1) * 100e-6
    refused(write(tmp_path / "uneven.csv", time, out), capsys, "non-uniformly", "299.9 ms")


def test_small_jitter_is_accepted(tmp_path):
    time, out = samples(**TYPICAL)
    time[3000:] += 0.005 * 100e-6
    tester.procedure(write(tmp_path / "jitter.csv", time, out))


@pytest.mark.parametrize("start, stop", [(0.0, 0.6), (0.0, 0.6499), (0.0002, 0.65)])
def test_short_capture_is_refused(start, stop, tmp_path, capsys):
    refused(capture(tmp_path, start=start, stop=stop), capsys, "too short")


def test_slow_capture_is_refused(tmp_path, capsys):
    refused(capture(tmp_path, step=1 / 1300), capsys, "too slowly", "1300 Hz")


@pytest.mark.parametrize("level, words", [(0.07, ("clipped", "0 V rail")), (1.73, ("clipped", "1.8 V rail"))])
def test_output_at_a_rail_is_refused(level, words, tmp_path, capsys):
    refused(capture(tmp_path, level=level), capsys, *words)


def test_rail_follows_the_supply(tmp_path, capsys):
    path = capture(tmp_path, level=1.74)
    tester.procedure(path, vdd=1.98)
    refused(path, capsys, "clipped", "1.8 V rail")


@pytest.mark.parametrize("extreme", ["maximum", "minimum"])
def test_flat_top_is_refused(extreme, tmp_path, capsys):
    time, out = samples(**TYPICAL)
    window = (time >= 0.15) & (time < 0.65)
    if extreme == "maximum":
        out = np.minimum(out, out[window].max() - 0.02)
    else:
        out = np.maximum(out, out[window].min() + 0.02)
    refused(write(tmp_path / "flat.csv", time, out), capsys, "clipped", "flat top", extreme)


def test_sharp_peaks_are_not_a_flat_top(tmp_path):
    time, out = samples(**TYPICAL)
    window = out[(time >= 0.15) & (time < 0.65)]
    for extreme in (window.max(), window.min()):
        assert np.mean(np.abs(window - extreme) <= tester.FLAT_TOP_BAND_V) < tester.FLAT_TOP_SHARE / 4
