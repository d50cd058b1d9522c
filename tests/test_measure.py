import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(arguments, capsys):
    code = measure.main([str(word) for word in arguments])
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return code, values, printed


# RECORDS

def test_complex_vector_takes_two_columns(tmp_path):
    path = write(tmp_path / "ac.data", ["frequency", "t", "t", "vm(b)"],
                 [[1.0, 2.0, 3.0], [0.5, 0.4, 0.3], [-0.1, -0.2, -0.3], [0.51, 0.45, 0.42]])
    scale, vectors = measure.read(path)
    assert list(scale) == [1.0, 2.0, 3.0]
    assert vectors["t"][1] == pytest.approx(0.4 - 0.2j)
    assert vectors["vm(b)"][2] == pytest.approx(0.42)


@pytest.mark.parametrize("case", ["garbled_row.data", "short_row.data", "falling_scale.data", "header_only.data"])
def test_garbled_record_fails(case, capsys):
    code, values, printed = run(["least", CASES / case, "--signals", "v(out)", "--name", "low"], capsys)
    assert code == 1
    assert printed.startswith("Error:")
    assert not values


def test_missing_record_fails(tmp_path, capsys):
    code, values, printed = run(["least", tmp_path / "absent.data", "--signals", "v(out)", "--name", "low"], capsys)
    assert code == 1 and "missing" in printed and not values


def test_missing_vector_fails(tmp_path, capsys):
    path = write(tmp_path / "r.data", ["time", "v(a)"], [[0, 1, 2], [1, 2, 3]])
    code, values, printed = run(["least", path, "--signals", "v(b)", "--name", "low"], capsys)
    assert code == 1 and "no vector v(b)" in printed and not values


# FLATNESS

def low_pass(tmp_path, pole, gain=4e6):
    frequency = np.logspace(0, 3, 61)
    response = gain / (1 + 1j * frequency / pole)
    return write(tmp_path / "ac.data", ["frequency", "vm(out)"], [frequency, np.abs(response)])


def test_flatness_of_a_single_pole(tmp_path, capsys):
    code, values, _ = run(["flatness", low_pass(tmp_path, 133.0), "--signal", "vm(out)", "--reference", 10, "--low", 2,
                           "--high", 50, "--unit", 1e6, "--name", "flat_db", "--name-reference", "z10_mohm"], capsys)
    assert code == 0
    expected_droop = 10 * math.log10((1 + (50 / 133) ** 2) / (1 + (10 / 133) ** 2))
    assert values["flat_db"] == pytest.approx(expected_droop, abs=0.01)
    assert values["z10_mohm"] == pytest.approx(4 / math.sqrt(1 + (10 / 133) ** 2), rel=1e-3)


@pytest.mark.parametrize("rise, droop", [(1.0, 0.3), (0.3, 1.0)])
def test_flatness_takes_the_larger_departure(rise, droop):
    frequency = np.array([1.0, 2.0, 10.0, 50.0, 100.0])
    magnitude = np.array([1.0, 10 ** (rise / 20), 1.0, 10 ** (-droop / 20), 1.0])
    _, flat = measure.flatness(frequency, magnitude, 10, 2, 50)
    assert flat == pytest.approx(max(rise, droop), abs=1e-9)


def test_flatness_needs_the_whole_band(tmp_path):
    frequency = np.logspace(1, 3, 10)
    with pytest.raises(measure.RecordError):
        measure.flatness(frequency, np.ones(10), 10, 2, 50)


# DISTORTION

def test_thd_of_known_harmonics(tmp_path, capsys):
    time = np.sort(np.concatenate([np.linspace(0.19, 0.3, 3001), 0.19 + 0.11 * np.random.default_rng(5).random(500)]))
    signal = 0.9 + 0.2 * np.sin(2 * math.pi * 10 * time) + 0.006 * np.sin(2 * math.pi * 20 * time + 0.4) \
        + 0.008 * np.cos(2 * math.pi * 30 * time)
    path = write(tmp_path / "thd.data", ["time", "v(out)"], [time, signal])
    code, values, _ = run(["thd", path, "--signal", "v(out)", "--frequency", 10, "--name", "thd_pct",
                           "--name-amplitude", "swing_mv"], capsys)
    assert code == 0
    assert values["thd_pct"] == pytest.approx(5.0, abs=0.02)
    assert values["swing_mv"] == pytest.approx(200.0, rel=1e-3)


def test_thd_needs_one_whole_period():
    time = np.linspace(0, 0.09, 100)
    with pytest.raises(measure.RecordError):
        measure.thd(time, np.sin(2 * math.pi * 10 * time), 10)


# HELD SAMPLES

def held_record(tmp_path, gain=1.0, lag=0.0, second=0.0, end=0.1305):
    """Held levels at 101.5 us into every millisecond, the reset level of 0.9 V in between, and a start-up
    in the first 20 ms that the held channel alone shows."""
    starts = np.arange(0, end, 1e-3)
    time = np.sort(np.concatenate([starts, starts + 101e-6, starts + 102e-6, starts + 103e-6]))
    time = time[time <= end]
    phase = 2 * math.pi * 10 * time
    reference = 0.9 + 0.2 * np.sin(phase)
    held = 0.9 + gain * 0.2 * np.sin(phase - lag) + second * np.sin(2 * phase) + 0.3 * (time < 0.02)
    between = ~np.isclose(time % 1e-3, 101e-6, atol=1e-9) & ~np.isclose(time % 1e-3, 102e-6, atol=1e-9)
    held[between] = 0.9
    return write(tmp_path / "sampling.data", ["time", "v(hold)", "v(out)"], [time, held, reference])


def sampled(record, capsys, interval=1e-3):
    return run(["sampled", record, "--held", "v(hold)", "--reference", "v(out)", "--interval", interval,
                "--delay", 101.5e-6, "--frequency", 10, "--name-gain", "gain_error_pct", "--name-thd", "thd_pct"], capsys)


def test_sampled_gain_and_distortion_of_known_samples(tmp_path, capsys):
    code, values, _ = sampled(held_record(tmp_path, gain=0.9, second=0.009), capsys)
    assert code == 0
    assert values["gain_error_pct"] == pytest.approx(10.0, abs=0.01)
    assert values["thd_pct"] == pytest.approx(5.0, abs=0.01)


def test_sampled_gain_counts_a_lag(tmp_path, capsys):
    code, values, _ = sampled(held_record(tmp_path, lag=0.05), capsys)
    assert code == 0
    assert values["gain_error_pct"] == pytest.approx(200 * math.sin(0.025), abs=0.01)
    assert values["thd_pct"] == pytest.approx(0.0, abs=1e-6)


def reference_record(tmp_path, gain=1.0, end=0.1305):
    """The static run's output alone, on a time grid of its own."""
    time = np.linspace(0, end, 2611)
    return write(tmp_path / "static.data", ["time", "v(out)"], [time, 0.9 + gain * 0.2 * np.sin(2 * math.pi * 10 * time)])


@pytest.mark.parametrize("held_gain, reference_gain", [(0.9, 1.0), (1.0, 0.9)])
def test_sampled_reads_its_reference_from_another_record(tmp_path, capsys, held_gain, reference_gain):
    code, values, _ = run(["sampled", held_record(tmp_path, gain=held_gain), "--held", "v(hold)", "--reference", "v(out)",
                           "--reference-record", reference_record(tmp_path, gain=reference_gain), "--interval", 1e-3,
                           "--delay", 101.5e-6, "--frequency", 10, "--name-gain", "gain_error_pct", "--name-thd", "thd_pct"],
                          capsys)
    assert code == 0
    assert values["gain_error_pct"] == pytest.approx(100 * abs(held_gain / reference_gain - 1), abs=0.01)


def test_sampled_refuses_a_reference_record_that_ends_early(tmp_path, capsys):
    code, values, printed = run(["sampled", held_record(tmp_path), "--held", "v(hold)", "--reference", "v(out)",
                                 "--reference-record", reference_record(tmp_path, end=0.1), "--interval", 1e-3,
                                 "--delay", 101.5e-6, "--frequency", 10, "--name-gain", "g", "--name-thd", "t"], capsys)
    assert code == 1 and "does not cover" in printed and not values


def test_sampled_needs_a_whole_period(tmp_path, capsys):
    code, values, printed = sampled(held_record(tmp_path, end=0.09), capsys)
    assert code == 1 and "too short" in printed and not values


def test_sampled_needs_whole_samples_a_period(tmp_path, capsys):
    code, values, printed = sampled(held_record(tmp_path), capsys, interval=3e-3)
    assert code == 1 and printed.startswith("Error:") and not values


def test_sampled_fails_on_a_missing_vector(tmp_path, capsys):
    record = held_record(tmp_path)
    code, values, printed = run(["sampled", record, "--held", "v(cap)", "--reference", "v(out)", "--interval", 1e-3,
                                 "--delay", 101.5e-6, "--frequency", 10, "--name-gain", "g", "--name-thd", "t"], capsys)
    assert code == 1 and "no vector v(cap)" in printed and not values


# SETTLING, DEVIATION AND LOWEST LEVEL

def settle_case(tmp_path, final_offsets):
    time = np.linspace(0, 0.15, 1501)
    columns, names = [time], ["time"]
    for index, (tau, offset) in enumerate(final_offsets):
        columns.append(1.0 + offset + (0.0 - 1.0 - offset) * np.exp(-time / tau))
        names.append(f"v(out{index})")
    record = write(tmp_path / "startup.data", names, columns)
    level = write(tmp_path / "level.data", ["scale", "level"], [[0.0], [1.0]])
    return record, level, names[1:]


@pytest.mark.parametrize("taus", [(0.002, 0.004), (0.004, 0.002)])
def test_settle_takes_the_slower_run(tmp_path, capsys, taus):
    record, level, names = settle_case(tmp_path, [(tau, 0.0) for tau in taus])
    code, values, _ = run(["settle", record, "--level", level, "--level-name", "level", "--band", 0.01,
                           "--signals", *names, "--name", "settle_ms"], capsys)
    assert code == 0
    assert values["settle_ms"] == pytest.approx(1000 * 0.004 * math.log(100), abs=0.15)


def test_settle_reads_a_run_that_ends_outside_the_band_as_its_end(tmp_path, capsys):
    record, level, names = settle_case(tmp_path, [(0.002, 0.0), (0.002, -0.3)])
    code, values, _ = run(["settle", record, "--level", level, "--level-name", "level", "--band", 0.01,
                           "--signals", *names, "--name", "settle_ms"], capsys)
    assert code == 0 and values["settle_ms"] == pytest.approx(150.0)


@pytest.mark.parametrize("taus", [(0.002, 0.004), (0.004, 0.002)])
def test_settle_takes_the_slower_run_over_separate_records(tmp_path, capsys, taus):
    records = []
    for index, tau in enumerate(taus):
        time = np.linspace(0, 0.15 + 0.01 * index, 1501)
        records.append(write(tmp_path / f"run{index}.data", ["time", f"out{index}"], [time, 1.0 - np.exp(-time / tau)]))
    level = write(tmp_path / "level.data", ["scale", "level"], [[0.0], [1.0]])
    code, values, _ = run(["settle", *records, "--level", level, "--level-name", "level", "--band", 0.01,
                           "--signals", "out0", "out1", "--name", "settle_ms"], capsys)
    assert code == 0
    assert values["settle_ms"] == pytest.approx(1000 * 0.004 * math.log(100), abs=0.15)


def test_settle_refuses_a_vector_in_two_records(tmp_path, capsys):
    record, level, names = settle_case(tmp_path, [(0.002, 0.0)])
    code, values, printed = run(["settle", record, record, "--level", level, "--level-name", "level", "--band", 0.01,
                                 "--signals", *names, "--name", "settle_ms"], capsys)
    assert code == 1 and "stands in both" in printed and not values


def test_settle_fails_on_a_missing_record(tmp_path, capsys):
    record, level, names = settle_case(tmp_path, [(0.002, 0.0)])
    code, values, printed = run(["settle", record, tmp_path / "absent.data", "--level", level, "--level-name", "level",
                                 "--band", 0.01, "--signals", *names, "--name", "settle_ms"], capsys)
    assert code == 1 and "missing" in printed and not values


@pytest.mark.parametrize("first, second", [(0.003, -0.008), (-0.008, 0.003)])
def test_deviation_takes_the_worse_signal(tmp_path, capsys, first, second):
    time = np.linspace(0, 0.06, 61)
    record = write(tmp_path / "o.data", ["time", "v(a)", "v(b)"], [time, 1.0 + first + 0 * time, 1.0 + second + 0 * time])
    level = write(tmp_path / "level.data", ["scale", "level"], [[0.0], [1.0]])
    code, values, _ = run(["deviation", record, "--level", level, "--level-name", "level", "--at", 0.04,
                           "--signals", "v(a)", "v(b)", "--name", "recovery_mv"], capsys)
    assert code == 0 and values["recovery_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.02, 0.05), (0.05, -0.02)])
def test_least_takes_the_lower_signal(tmp_path, capsys, first, second):
    time = np.linspace(0, 1, 11)
    record = write(tmp_path / "l.data", ["time", "v(a)", "v(b)"], [time, first + time, second + time])
    code, values, _ = run(["least", record, "--signals", "v(a)", "v(b)", "--unit", 1000, "--name", "low_mv"], capsys)
    assert code == 0 and values["low_mv"] == pytest.approx(-20.0)


@pytest.mark.parametrize("first, second", [(0.9, 1.3), (1.3, 0.9)])
def test_greatest_takes_the_higher_signal(tmp_path, capsys, first, second):
    time = np.linspace(0, 1, 11)
    record = write(tmp_path / "g.data", ["time", "v(a)", "v(b)"], [time, first - time, second - 2 * time])
    code, values, _ = run(["greatest", record, "--signals", "v(a)", "v(b)", "--name", "high_v"], capsys)
    assert code == 0 and values["high_v"] == pytest.approx(1.3)


def test_greatest_fails_on_a_missing_record(tmp_path, capsys):
    code, values, printed = run(["greatest", tmp_path / "absent.data", "--signals", "v(out)", "--name", "high"], capsys)
    assert code == 1 and "missing" in printed and not values



def test_chained_commands_parse_a_record_once(tmp_path, capsys):
    time = np.linspace(0, 1, 11)
    record = write(tmp_path / "c.data", ["time", "v(a)", "v(b)"], [time, 0.5 - time, 2 * time])
    measure.parsed.cache_clear()
    code, values, _ = run(["least", record, "--signals", "v(a)", "--name", "low", "--then",
                           "greatest", record, "--signals", "v(b)", "--name", "high"], capsys)
    assert code == 0 and values == {"low": pytest.approx(-0.5), "high": pytest.approx(2.0)}
    assert measure.parsed.cache_info().misses == 1


def test_a_changed_record_is_parsed_again(tmp_path, capsys):
    time = np.linspace(0, 1, 11)
    record = write(tmp_path / "c.data", ["time", "v(a)"], [time, time])
    assert run(["greatest", record, "--signals", "v(a)", "--name", "high"], capsys)[1]["high"] == pytest.approx(1.0)
    write(record, ["time", "v(a)", "v(b)"], [time, 3 * time, time])
    assert run(["greatest", record, "--signals", "v(a)", "--name", "high"], capsys)[1]["high"] == pytest.approx(3.0)


def test_a_failing_command_of_a_chain_fails_the_chain(tmp_path, capsys):
    time = np.linspace(0, 1, 11)
    record = write(tmp_path / "c.data", ["time", "v(a)"], [time, time])
    code, _, printed = run(["greatest", record, "--signals", "v(a)", "--name", "high", "--then",
                            "least", tmp_path / "absent.data", "--signals", "v(a)", "--name", "low"], capsys)
    assert code == 1 and "missing" in printed


@pytest.mark.parametrize("words", [["--then", "least"], ["least", "x.data", "--signals", "v(a)", "--name", "low", "--then"]])
def test_a_dangling_then_is_refused(words):
    with pytest.raises(SystemExit):
        measure.main(words)

# PHASE MARGIN

def two_pole(frequency, dc_gain=1000.0, first=10.0, second=30e3):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def injections(tmp_path, source, load, sign=1):
    """Probe records of an amplifier whose open-circuit return -A v_x drives the probe through source into load."""
    frequency = np.logspace(0, 7, 561)
    amplifier = sign * two_pole(frequency)
    admittance = 1 / load

    # voltage injection of 1 V from x to y
    v_x = 1 / (1 + amplifier + source * admittance)
    v_y = v_x - 1

    # current injection of 1 A into y; the probe carries the input current from x to y
    node = 1 / (admittance + (1 + amplifier) / source)
    probe = -node * admittance + 0j

    voltage = write(tmp_path / "voltage.data", ["frequency", "v(x)", "v(x)", "v(y)", "v(y)"],
                    [frequency, v_x.real, v_x.imag, v_y.real, v_y.imag])
    current = write(tmp_path / "current.data", ["frequency", "i(vprobe)", "i(vprobe)"], [frequency, probe.real, probe.imag])
    return voltage, current, frequency, amplifier


def expected_margin(frequency, gain):
    magnitude = np.abs(gain)
    index = np.nonzero(magnitude <= 1)[0][0]
    return 180 + math.degrees(np.angle(gain[index]))


def test_margin_of_an_unloaded_two_pole_loop(tmp_path, capsys):
    voltage, current, frequency, amplifier = injections(tmp_path, source=1e3, load=1e12)
    code, values, _ = run(["margin", "--voltage", voltage, "--current", current, "--x", "v(x)", "--y", "v(y)",
                           "--probe", "i(vprobe)", "--name", "pm_deg", "--name-crossing", "crossing_khz"], capsys)
    assert code == 0
    crossing = values["crossing_khz"] * 1000
    exact = 180 + math.degrees(np.angle(two_pole(np.array([crossing]))[0]))
    assert values["pm_deg"] == pytest.approx(exact, abs=0.3)
    assert crossing == pytest.approx(9.53e3, rel=0.01)
    assert values["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(9.53e3 / 30e3)), abs=0.3)


def test_margin_removes_the_loading_of_the_probe(tmp_path, capsys):
    voltage, current, frequency, amplifier = injections(tmp_path, source=1e5, load=1e5)
    code, values, _ = run(["margin", "--voltage", voltage, "--current", current, "--x", "v(x)", "--y", "v(y)",
                           "--probe", "i(vprobe)", "--name", "pm_deg", "--name-crossing", "crossing_khz"], capsys)
    assert code == 0
    loaded = amplifier * 0.5
    assert values["pm_deg"] == pytest.approx(expected_margin(frequency, loaded), abs=1.0)


def test_margin_fails_when_the_gain_never_falls_below_unity(tmp_path, capsys):
    frequency = np.logspace(0, 2, 21)
    ones = np.ones_like(frequency)
    voltage = write(tmp_path / "v.data", ["frequency", "v(x)", "v(x)", "v(y)", "v(y)"],
                    [frequency, 0.001 * ones, 0 * ones, -0.999 * ones, 0 * ones])
    current = write(tmp_path / "i.data", ["frequency", "i(vprobe)", "i(vprobe)"], [frequency, -1e-9 * ones, 0 * ones])
    code, values, printed = run(["margin", "--voltage", voltage, "--current", current, "--x", "v(x)", "--y", "v(y)",
                                 "--probe", "i(vprobe)", "--name", "pm_deg", "--name-crossing", "crossing_khz"], capsys)
    assert code == 1 and "Error" in printed and not values


def test_settle_fails_on_a_garbled_level(tmp_path, capsys):
    record, _, names = settle_case(tmp_path, [(0.002, 0.0)])
    level = tmp_path / "level.data"
    level.write_text(" scale level\n 0.0 nan-ish\n")
    code, values, printed = run(["settle", record, "--level", level, "--level-name", "level", "--band", 0.01,
                                 "--signals", *names, "--name", "settle_ms"], capsys)
    assert code == 1 and printed.startswith("Error:") and not values


def test_margin_fails_on_positive_feedback(tmp_path, capsys):
    voltage, current, _, _ = injections(tmp_path, source=1e3, load=1e12, sign=-1)
    code, values, printed = run(["margin", "--voltage", voltage, "--current", current, "--x", "v(x)", "--y", "v(y)",
                                 "--probe", "i(vprobe)", "--name", "pm_deg", "--name-crossing", "crossing_khz"], capsys)
    assert code == 1 and "not negative feedback" in printed and not values


def test_margin_fails_on_a_reversed_probe(tmp_path, capsys):
    voltage, current, _, _ = injections(tmp_path, source=1e3, load=1e12)
    code, values, printed = run(["margin", "--voltage", voltage, "--current", current, "--x", "v(y)", "--y", "v(x)",
                                 "--probe", "i(vprobe)", "--name", "pm_deg", "--name-crossing", "crossing_khz"], capsys)
    assert code == 1 and printed.startswith("Error:") and not values


# PRINTED FIGURES

def test_printed_reads_meas_and_print_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("base_small          =  9.425457e-01 from=  8.0e-03 to=  1.0e-02\ncpu_s = 3.07\n")
    assert measure.printed(log, "base_small") == pytest.approx(0.9425457)
    assert measure.printed(log, "cpu_s") == pytest.approx(3.07)


@pytest.mark.parametrize("text, message", [("cpu_s = 1\ncpu_s = 2\n", "2 times"), ("other = 1\n", "0 times"),
                                           ("cpu_s = fast\n", "not a number"), ("cpu_s = nan\n", "cpu_s as nan")])
def test_printed_refuses_anything_but_one_number(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.RecordError, match=message):
        measure.printed(log, "cpu_s")


def test_printed_fails_on_a_missing_log(tmp_path):
    with pytest.raises(measure.RecordError, match="missing"):
        measure.printed(tmp_path / "run.log", "cpu_s")
