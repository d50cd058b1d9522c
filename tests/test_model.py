import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402
import characterise  # noqa: E402
import measure  # noqa: E402
import records  # noqa: E402

TYPICAL = dict(a1=-0.02, a2=0.0, a3=0.0, ix=2.3e-9, ut=0.0285, v0=0.0, cf=6e-12, a0=3e4, fp=1.0,
               b0=0.94, b1=0.994, b2=0.0, b3=0.0, si_white=5.8e-24, si_flicker=1.7e-22,
               sv_white=5.7e-13, sv_flicker=3.3e-11)
IDEAL_OTA = dict(a0=1e15, fp=1e15)
DETECTED_Z = 1.2816          # 90 % of a Gaussian lies above -1.2816 sigma
PEAK_TIME_S = 3.2e-3 * 102.4e-3 / (102.4e-3 - 3.2e-3) * math.log(102.4 / 3.2)


def model(**changes):
    return channel.Channel(channel.Parameters(**{**TYPICAL, **changes}))


@pytest.fixture
def typical():
    return channel.Parameters(**TYPICAL)


# REFERENCE ANSWERS

def pole_gain(chain):
    """Low-frequency transimpedance and time constant of the chain with Cf, for an ideal OTA."""
    return -chain.p.a1 * chain.p.b1 * chain.resistance, chain.resistance * chain.p.cf


def pulse_output(chain, time):
    """Output excursion for a sensor pulse of 1 A peak starting at time 0, through the single pole."""
    gain, tau = pole_gain(chain)
    time = np.clip(time, 0, None)

    def through_pole(constant):
        return constant / (constant - tau) * (np.exp(-time / constant) - np.exp(-time / tau))

    scale = math.exp(-PEAK_TIME_S / records.DECAY_S) - math.exp(-PEAK_TIME_S / records.RISE_S)
    return gain * (through_pole(records.DECAY_S) - through_pole(records.RISE_S)) / scale


def statistic_per_ampere(chain):
    """Detector statistic for a lone pulse of 1 A peak that starts on a sample."""
    time = np.arange(round(records.PEAK_S[0] * records.RATE_HZ), round(records.PEAK_S[1] * records.RATE_HZ)) \
        / records.RATE_HZ
    return pulse_output(chain, time).mean()


def detector_sigma(chain):
    """Standard deviation of the detector statistic on noise alone, integrated from the model's density.

    The statistic is the difference of two 20 ms window means whose centres lie 27 ms apart.
    """
    gain, tau = pole_gain(chain)
    length = records.PEAK_S[1] - records.PEAK_S[0]
    separation = (sum(records.PEAK_S) - sum(records.BASELINE_S)) / 2

    def integrand(frequency):
        window = np.sinc(frequency * length) ** 2 * 4 * np.sin(np.pi * frequency * separation) ** 2
        return chain.input_noise_density(frequency) * gain**2 / (1 + (2 * np.pi * frequency * tau) ** 2) * window

    variance, _ = integrate.quad(integrand, 1e-3, records.RATE_HZ / 2, limit=500)
    return math.sqrt(variance)


def crossing(time, out, level):
    """First time the output rises through a level, interpolated."""
    k = np.nonzero(out >= level)[0][0]
    return np.interp(level, out[k - 1:k + 1], time[k - 1:k + 1])


def sine_fit(time, out, frequency):
    """Complex amplitude of a sine of the given frequency in a record, by least squares."""
    angle = 2 * np.pi * frequency * time
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(design, out, rcond=None)
    return in_phase + 1j * quadrature


# PARAMETERS

def test_parameters_round_trip(tmp_path, typical):
    path = tmp_path / "parameters.json"
    typical.temp = -40.0
    typical.save(path)
    assert channel.Parameters.load(path) == typical

    values = asdict(typical)
    del values["temp"]
    path.write_text(json.dumps(values))
    assert channel.Parameters.load(path).temp == 27.0


def broken_file(path, case):
    values = dict(TYPICAL)
    if case == "missing":
        return path
    if case == "lacking":
        del values["cf"]
    elif case == "unknown":
        values["gain"] = 1.0
    elif case == "text":
        values["ix"] = "2.3e-9"
    elif case == "list":
        values["ix"] = [2.3e-9]
    text = json.dumps(values)
    if case == "nan":
        text = text.replace('"ut": 0.0285', '"ut": NaN')
    elif case == "infinite":
        text = text.replace('"b1": 0.994', '"b1": -Infinity')
    elif case == "truncated":
        text = text[:len(text) // 2]
    path.write_text(text)
    return path


@pytest.mark.parametrize("case, words", [
    ("missing", "is missing"), ("lacking", "lacks cf"), ("unknown", "unknown parameters gain"),
    ("nan", "ut is not a finite"), ("infinite", "b1 is not a finite"), ("text", "ix is not a finite"),
    ("list", "ix is not a finite"), ("truncated", "is not JSON")])
def test_load_refuses(tmp_path, case, words):
    path = broken_file(tmp_path / "parameters.json", case)
    with pytest.raises(channel.ModelError, match=words):
        channel.Parameters.load(path)


@pytest.mark.parametrize("text", ["3", "null"])
def test_load_refuses_json_other_than_an_object(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(channel.ModelError):
        channel.Parameters.load(path)


def test_load_refuses_undecodable_bytes(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_bytes(b"\xff\xfe{\x00")
    with pytest.raises(channel.ModelError):
        channel.Parameters.load(path)


def test_load_refuses_boolean(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({**TYPICAL, "b1": True}))
    with pytest.raises(channel.ModelError, match="b1"):
        channel.Parameters.load(path)


@pytest.mark.parametrize("changes", [dict(ix=0.0), dict(ix=-2.3e-9), dict(ut=-0.0285), dict(cf=0.0), dict(a1=0.0)])
def test_channel_refuses_unphysical_parameters(changes):
    with pytest.raises(channel.ModelError):
        model(**changes)


# SMALL SIGNAL

def test_resistance():
    assert model().resistance == pytest.approx(16 * 0.0285 / 2.3e-9, rel=1e-12)
    assert model(ix=4.6e-9).resistance == pytest.approx(8 * 0.0285 / 2.3e-9, rel=1e-12)


def test_transimpedance_is_single_pole_with_ideal_ota():
    chain = model(**IDEAL_OTA)
    gain, tau = pole_gain(chain)
    frequency = np.array([0.1, 1.0, 10.0, 50.0, 135.0, 500.0, 2000.0])
    expected = abs(gain) / np.sqrt(1 + (2 * np.pi * frequency * tau) ** 2)
    assert np.abs(chain.transimpedance(frequency)) == pytest.approx(expected, rel=1e-9)
    assert chain.z10() == pytest.approx(expected[2], rel=1e-9)
    assert gain == pytest.approx(0.02 * 0.994 * 16 * 0.0285 / 2.3e-9, rel=1e-12)


@pytest.mark.parametrize("a1", [-0.02, 0.02])
def test_transimpedance_sign_and_phase(a1):
    chain = model(a1=a1, **IDEAL_OTA)
    gain, tau = pole_gain(chain)
    low = chain.transimpedance(0.01)
    assert np.sign(low.real) == -np.sign(a1)
    assert abs(low.imag) < 1e-3 * abs(low.real)
    lag = np.angle(chain.transimpedance(135.0) / gain)
    assert lag == pytest.approx(-math.atan(2 * np.pi * 135.0 * tau), abs=1e-9)


def test_band_edge_is_3db_under_the_10hz_value():
    chain = model(**IDEAL_OTA)
    pole = 1 / (2 * np.pi * chain.resistance * chain.p.cf)
    # The edge is taken against the 10 Hz value, not the DC value, so it lies slightly above the pole.
    assert chain.band_edge() == pytest.approx(math.sqrt(pole**2 + 2 * 10.0**2), rel=1e-6)
    assert chain.band_edge() == pytest.approx(pole, rel=0.01)
    assert model(cf=12e-12, **IDEAL_OTA).band_edge() == pytest.approx(math.sqrt((pole / 2) ** 2 + 200), rel=1e-6)


def test_finite_open_loop_gain():
    ideal = model(**IDEAL_OTA)
    assert model(a0=50.0, fp=1e15).z10() == pytest.approx(ideal.z10() / (1 + 1 / 50), rel=1e-9)

    frequency = np.array([1.0, 10.0, 100.0])
    expected = ideal.transimpedance(frequency) / (1 + (1 + 1j * frequency / 4.0) / 3e4)
    assert model(a0=3e4, fp=4.0).transimpedance(frequency) == pytest.approx(expected, rel=1e-9)


def test_typical_figures():
    chain = model()
    assert chain.z10() == pytest.approx(3.93e6, rel=0.01)
    assert chain.band_edge() == pytest.approx(134.5, rel=0.01)


def test_band_edge_refused_beyond_100khz():
    with pytest.raises(channel.ModelError, match="no upper band edge"):
        model(cf=1e-18, **IDEAL_OTA).band_edge()


# LARGE SIGNAL

def test_settle_follows_atanh():
    chain = model()
    for current in (20e-9, -35e-9):
        expected = 16 * 0.0285 * math.atanh(0.02 * current / 2.3e-9)
        assert chain.settle(current) == pytest.approx(expected, rel=1e-12)
    assert chain.settle(1e-9) > 0
    assert chain.front_end(1e-9) + chain.chain(chain.settle(1e-9)) == pytest.approx(0, abs=1e-24)


@pytest.mark.parametrize("current", [116e-9, -116e-9])
def test_settle_refuses_current_beyond_the_chain(current):
    with pytest.raises(channel.ModelError, match="exceeds"):
        model().settle(current)


@pytest.mark.parametrize("current", [1e-9, -1e-9])
def test_step_settles_with_r_cf(current):
    chain = model()
    gain, tau = pole_gain(chain)
    time = np.arange(12001) * 1e-6
    start = 1e-3
    out = chain.respond(time, np.where(time >= start, current, 0.0))

    final = 0.94 + 0.994 * chain.settle(current)
    assert out[-1] == pytest.approx(final, rel=1e-6)
    assert out[-1] - 0.94 == pytest.approx(gain * current, rel=1e-3)
    assert out[0] == pytest.approx(0.94, abs=1e-12)

    rise = np.sign(current) * (out - 0.94)
    assert crossing(time, rise, (1 - math.exp(-1)) * abs(gain * current)) - start == pytest.approx(tau, rel=0.02)


def test_quiescent_offset_cancels():
    time = np.arange(4001) * 5e-6
    current = np.where(time > 2e-3, 30e-9, -10e-9)
    centred = model().respond(time, current)
    for v0 in (0.03, -0.03):
        assert model(v0=v0).respond(time, current) == pytest.approx(centred, abs=1e-9)


def test_small_sine_follows_the_transfer():
    chain = model()
    frequency = 135.0
    time = np.arange(7500) * 10e-6
    out = chain.respond(time, 1e-9 * np.sin(2 * np.pi * frequency * time))
    last = time > time[-1] - 2 / frequency
    measured = sine_fit(time[last], out[last], frequency)
    expected = 1e-9 * model(**IDEAL_OTA).transimpedance(frequency)
    assert abs(measured) == pytest.approx(abs(expected), rel=0.005)
    assert np.degrees(np.angle(measured / expected)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("case", ["uneven", "falling", "matrix", "lengths", "single", "overload"])
def test_respond_refuses(case):
    time = np.arange(100) * 1e-4
    current = np.zeros_like(time)
    if case == "uneven":
        time[50:] += 3e-5
    elif case == "falling":
        time = time[::-1].copy()
    elif case == "matrix":
        time, current = time.reshape(10, 10), current.reshape(10, 10)
    elif case == "lengths":
        current = current[:-1]
    elif case == "single":
        time, current = time[:1], current[:1]
    elif case == "overload":
        current[:] = 200e-9
    with pytest.raises(channel.ModelError):
        model().respond(time, current)


@pytest.mark.parametrize("where", ["time", "current"])
def test_respond_refuses_non_finite(where):
    time = np.arange(100) * 1e-4
    current = np.zeros_like(time)
    {"time": time, "current": current}[where][40] = np.nan
    with pytest.raises(channel.ModelError):
        model().respond(time, current)


def test_thd_of_the_tanh_chain():
    chain = model()
    share = 0.2
    peak = share * 2.3e-9 / 0.02
    assert chain.thd(peak, frequency=1.0) == pytest.approx(100 * share**2 / 12, rel=0.15)

    values = [chain.thd(peak) for peak in (10e-9, 30e-9, 50e-9)]
    assert values[0] < values[1] < values[2]
    assert model(ix=4.6e-9).thd(30e-9) < values[1] / 3


# NOISE

def test_density_parts():
    front = model(sv_white=0.0, sv_flicker=0.0)
    assert front.input_noise_density(4.0) == pytest.approx(5.8e-24 + 1.7e-22 / 4, rel=1e-12)

    ota = model(si_white=0.0, si_flicker=0.0, sv_flicker=0.0)
    admittance = (1 / ota.resistance) ** 2 + (2 * np.pi * 1000 * 6e-12) ** 2
    assert ota.input_noise_density(1000.0) == pytest.approx(5.7e-13 * admittance / 0.02**2, rel=1e-9)
    assert ota.input_noise_density(1000.0) == pytest.approx(2.03e-24, rel=0.01)


def test_rms_over_the_band():
    chain = model(sv_white=0.0, sv_flicker=0.0)
    assert chain.input_noise_rms() == pytest.approx(math.sqrt(5.8e-24 * 48 + 1.7e-22 * math.log(25)), rel=1e-9)
    assert model().input_noise_rms() > chain.input_noise_rms()


def test_noise_record_matches_the_density():
    chain = model()
    rate = 2000.0
    count = 2**18
    time = np.arange(count) / rate
    noise = chain.noise_record(time, seed=7)

    assert abs(noise.mean()) < 1e-6 * noise.std()
    variance, _ = integrate.quad(chain.input_noise_density, 1 / (count / rate), rate / 2, limit=200)
    assert noise.var() == pytest.approx(variance, rel=0.1)

    frequency, density = signal.welch(noise, rate, nperseg=8192)
    for low, high in ((3.0, 6.0), (15.0, 30.0), (80.0, 120.0), (400.0, 600.0)):
        band = (frequency >= low) & (frequency <= high)
        expected = chain.input_noise_density(frequency[band]).mean()
        assert density[band].mean() == pytest.approx(expected, rel=0.1), f"{low:g} to {high:g} Hz"


def test_noise_record_seed():
    chain = model()
    time = np.arange(20000) / 2000.0
    first = chain.noise_record(time, seed=11)
    assert np.array_equal(first, chain.noise_record(time, seed=11))
    other = chain.noise_record(time, seed=12)
    assert abs(np.corrcoef(first, other)[0, 1]) < 0.1


@pytest.mark.parametrize("case", ["uneven", "single"])
def test_noise_record_refuses_bad_grid(case):
    time = np.arange(100) * 1e-3
    if case == "uneven":
        time[50:] += 3e-4
    else:
        time = time[:1]
    with pytest.raises(channel.ModelError):
        model().noise_record(time, seed=1)


# TRIANGLE SWEEPS AND FITS

def triangle(time, start, stop, peak):
    """0, +peak, -peak, 0 between start and stop, and 0 outside."""
    phase = np.clip((time - start) / (stop - start), 0, 1)
    return peak * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))


def triangle_slope(time, start, stop, peak):
    """The triangle's slope, taken as rising at its ends."""
    phase = (time - start) / (stop - start)
    inside = (phase >= 0) & (phase <= 1)
    falling = (phase > 0.25) & (phase < 0.75)
    return np.where(inside, np.where(falling, -1, 1) * 4 * peak / (stop - start), 0.0)


def test_halves_follow_the_slope():
    time = np.arange(3001) / 1000
    sweep = triangle(time, 1.0, 2.0, 0.25)
    rising, falling = characterise.halves(time, 1.0, 2.0)
    assert np.all((rising | falling)[(time > 1.0) & (time < 2.0)])
    assert not np.any((rising | falling)[(time < 1.0) | (time > 2.0)])
    assert not np.any(rising & falling)

    step = np.diff(sweep)
    assert np.all(step[rising[:-1] & rising[1:]] >= 0)
    assert np.all(step[falling[:-1] & falling[1:]] < 0)
    assert np.count_nonzero(falling) == 499


@pytest.mark.parametrize("capacitance", [6e-12, -6e-12])
def test_mean_of_halves_splits_static_and_capacitive(capacitance):
    time = np.arange(3001) / 1000
    sweep = triangle(time, 1.0, 2.0, 0.25)

    def static(voltage):
        return 2.3e-9 * np.tanh(voltage / 0.456) + 4e-9 * voltage**2

    measured = static(sweep) + capacitance * triangle_slope(time, 1.0, 2.0, 0.25)
    grid = np.linspace(-0.2, 0.2, 41)
    mean, difference = characterise.mean_of_halves(time, sweep, measured, 1.0, 2.0, grid)
    assert mean == pytest.approx(static(grid), abs=1e-5 * 2.3e-9)
    assert difference == pytest.approx(np.full_like(grid, capacitance * 1.0), rel=1e-6)


def test_mean_of_halves_refuses_a_short_sweep():
    time = np.arange(1001) / 1000
    sweep = triangle(time, 0.0, 1.0, 0.25)
    with pytest.raises(characterise.FitError, match="does not cover"):
        characterise.mean_of_halves(time, sweep, sweep, 0.0, 1.0, np.linspace(-0.3, 0.3, 7))


@pytest.mark.parametrize("v0", [0.012, -0.012])
def test_fit_chain_recovers_the_tanh(v0):
    voltage = np.linspace(-0.16, 0.16, 33)
    current = 2.3e-9 * np.tanh((voltage - v0) / (16 * 0.0285))
    ix, ut, fitted_v0, worst = characterise.fit_chain(voltage, current)
    assert ix == pytest.approx(2.3e-9, rel=1e-4)
    assert ut == pytest.approx(0.0285, rel=1e-4)
    assert fitted_v0 == pytest.approx(v0, abs=1e-6)
    assert worst < 1e-5


def test_fit_chain_refuses_a_flat_current():
    voltage = np.linspace(-0.16, 0.16, 33)
    with pytest.raises(characterise.FitError):
        characterise.fit_chain(voltage, np.zeros_like(voltage))


@pytest.mark.parametrize("white, flicker", [(5.8e-24, 1.7e-22), (5.7e-13, 3.3e-11), (2e-24, 0.0)])
def test_fit_density_recovers_white_and_flicker(white, flicker):
    frequency = np.logspace(0, 3, 31)
    fitted = characterise.fit_density(frequency, white + flicker / frequency, 1.0, 200.0)
    assert fitted == pytest.approx((white, flicker), rel=1e-6, abs=1e-6 * white)


def test_fit_density_refuses_too_few_points():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(characterise.FitError, match="too few"):
        characterise.fit_density(frequency, 1e-24 + 0 * frequency, 300.0, 500.0)


@pytest.mark.parametrize("a0, fp", [(3e4, 1.0), (800.0, 250.0)])
def test_fit_single_pole_recovers_a0_and_fp(a0, fp):
    frequency = np.logspace(0, 5, 51)
    gain = -a0 / (1 + 1j * frequency / fp)
    assert characterise.fit_single_pole(frequency, gain, 1.0, 1000.0) == pytest.approx((a0, fp), rel=1e-6)


def test_fit_single_pole_refuses_a_rising_gain():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(characterise.FitError, match="single pole"):
        characterise.fit_single_pole(frequency, 10 * (1 + 1j * frequency / 10), 1.0, 1000.0)


def test_at_frequency_interpolates_in_log_frequency():
    frequency = np.logspace(0, 3, 4)
    assert characterise.at_frequency(frequency, np.log10(frequency), math.sqrt(1000)) == pytest.approx(1.5)


# PARAMETERS FROM BLOCK RECORDS

def write_record(path, names, columns):
    """A record as wrdata writes it, with a complex vector in two columns of one name."""
    header, values = [], []
    for name, column in zip(names, columns):
        if np.iscomplexobj(column):
            header += [name, name]
            values += [column.real, column.imag]
        else:
            header.append(name)
            values.append(column)
    rows = np.column_stack(values)
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def block_records(folder, truth, on_breakpoints=False):
    """The five block records that a channel with the given parameters would give.

    The ramp is sampled either between the triangles' breakpoints, or on them as the simulator writes it,
    where each sample carries the capacitive current of the step that ends there.
    """
    chain = channel.Channel(truth)
    time = np.arange(2001) / 1000 if on_breakpoints else (np.arange(2000) + 0.5) / 1000
    voltage = triangle(time, 0.0, 1.0, 0.25)
    sensor = triangle(time, 1.0, 2.0, 60e-9)
    if on_breakpoints:
        voltage_slope, sensor_slope = (np.concatenate([[0.0], np.diff(sweep) / np.diff(time)])
                                       for sweep in (voltage, sensor))
    else:
        voltage_slope, sensor_slope = triangle_slope(time, 0.0, 1.0, 0.25), triangle_slope(time, 1.0, 2.0, 60e-9)
    vcm = 0.9

    # Both sweeps draw a current in proportion to their slope, which the mean of the halves must remove
    sum_current = chain.chain(voltage) + truth.cf * voltage_slope + chain.front_end(sensor) + 1e-4 * sensor_slope
    write_record(folder / "ramp.data",
                 ["time", "i(vsum)", "i(vsens_rig)", "v(ota_out_rig)", "v(vcm_rig)", "v(out_rig)"],
                 [time, sum_current, sensor, vcm + voltage, np.full_like(time, vcm), chain.buffer(voltage)])

    frequency = np.logspace(0, 5, 51)
    conductance = truth.ix / (16 * truth.ut) / np.cosh(truth.v0 / (16 * truth.ut)) ** 2
    write_record(folder / "feedback.data", ["frequency", "i(vsum)"],
                 [frequency, conductance + 2j * np.pi * frequency * truth.cf])

    inverting = 1e-3 * np.exp(0.3j) * np.ones_like(frequency)
    write_record(folder / "ota.data", ["frequency", "v(ota_out_ota)", "v(inn_ota)"],
                 [frequency, -chain.ota_gain(frequency) * inverting, inverting])

    frequency = np.logspace(0, 3, 31)
    write_record(folder / "noise_front.data", ["frequency", "inoise_spectrum"],
                 [frequency, np.sqrt(truth.si_white + truth.si_flicker / frequency)])
    write_record(folder / "noise_ota.data", ["frequency", "inoise_spectrum"],
                 [frequency, np.sqrt(truth.sv_white + truth.sv_flicker / frequency)])
    return conductance


@pytest.mark.parametrize("v0, a2", [(0.012, 4e3), (-0.012, -4e3)])
def test_parameters_recovered_from_block_records(tmp_path, v0, a2):
    truth = channel.Parameters(**{**TYPICAL, "v0": v0, "a2": a2, "b2": 0.05, "b3": -0.3})
    conductance = block_records(tmp_path, truth)
    fitted, checks = characterise.parameters(tmp_path, 85.0)

    assert fitted.temp == 85.0
    for name in ("a1", "ix", "ut", "cf", "a0", "fp", "b0", "b1", "si_white", "si_flicker", "sv_white", "sv_flicker"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3), name
    for name in ("a2", "b2", "b3"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.01), name
    assert abs(fitted.a3) < 1e-3 * 1e11
    assert fitted.v0 == pytest.approx(v0, abs=1e-5)
    assert checks["chain_fit_error_pct"] < 0.05
    assert checks["chain_g_ac_ns"] == pytest.approx(1e9 * conductance, rel=1e-6)


def test_parameters_from_a_record_sampled_on_the_breakpoints(tmp_path):
    truth = channel.Parameters(**{**TYPICAL, "v0": 0.012, "a2": 4e3})
    block_records(tmp_path, truth, on_breakpoints=True)
    fitted, _ = characterise.parameters(tmp_path, 27.0)
    assert fitted.a2 == pytest.approx(4e3, rel=0.05)
    for name in ("a1", "ix", "ut"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=1e-3), name
    assert fitted.v0 == pytest.approx(0.012, abs=1e-5)


def test_parameters_recover_a_cubic_front_end(tmp_path):
    truth = channel.Parameters(**{**TYPICAL, "a2": 4e3, "a3": -1e11})
    block_records(tmp_path, truth)
    fitted, _ = characterise.parameters(tmp_path, 27.0)
    assert fitted.a3 == pytest.approx(-1e11, rel=0.01)
    assert fitted.a1 == pytest.approx(-0.02, rel=1e-3)


@pytest.mark.parametrize("name", ["ramp.data", "feedback.data", "ota.data", "noise_front.data", "noise_ota.data"])
def test_parameters_refuse_a_missing_record(tmp_path, typical, name):
    block_records(tmp_path, typical)
    (tmp_path / name).unlink()
    with pytest.raises(measure.RecordError, match=name.replace(".", r"\.")):
        characterise.parameters(tmp_path, 27.0)


def test_parameters_refuse_a_short_ramp(tmp_path, typical):
    block_records(tmp_path, typical)
    lines = (tmp_path / "ramp.data").read_text().splitlines()
    (tmp_path / "ramp.data").write_text("\n".join(lines[:1600]) + "\n")
    with pytest.raises(characterise.FitError, match="does not cover"):
        characterise.parameters(tmp_path, 27.0)


def test_parameters_name_the_noise_record_that_lacks_a_vector(tmp_path, typical):
    block_records(tmp_path, typical)
    path = tmp_path / "noise_ota.data"
    path.write_text(path.read_text().replace("inoise_spectrum", "onoise_spectrum", 1))
    with pytest.raises(measure.RecordError, match=r"noise_ota\.data"):
        characterise.parameters(tmp_path, 27.0)


# TRANSISTOR FIGURES

def band_pass(frequency, low=2.0, high=135.0):
    return 3.9e6 * (1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / high)


def channel_records(folder, response=band_pass, log="channel_rms_pa = 2.888000e+01\n"):
    frequency = np.logspace(0, 5, 51)
    write_record(folder / "channel.data", ["frequency", "v(out)"], [frequency, response(frequency)])
    (folder / "channel.log").write_text("Circuit: Blocks\n\nNo. of Data Rows : 51\n" + log)


def test_transistor_figures(tmp_path):
    channel_records(tmp_path)
    figures = characterise.transistor_figures(tmp_path)
    z10 = abs(band_pass(10.0))
    # The sweep starts below the low edge, so the first crossing of the target is the wrong one.
    edge = optimize.brentq(lambda f: abs(band_pass(f)) - z10 / math.sqrt(2), 10.0, 1e4)
    assert figures["z10_ac_mohm"] == pytest.approx(z10 / 1e6, rel=1e-6)
    assert figures["f_high_ac_hz"] == pytest.approx(edge, rel=0.005)
    assert figures["in_rms_ac_pa"] == 28.88


@pytest.mark.parametrize("log", ["", "channel_rms_pa = 28.8\nchannel_rms_pa = 28.9\n"])
def test_transistor_figures_refuse_a_log_without_one_rms(tmp_path, log):
    channel_records(tmp_path, log=log)
    with pytest.raises(measure.RecordError, match="channel_rms_pa"):
        characterise.transistor_figures(tmp_path)


def test_transistor_figures_refuse_a_response_without_an_edge(tmp_path):
    channel_records(tmp_path, response=lambda frequency: 3.9e6 + 0j * frequency)
    with pytest.raises(characterise.FitError, match="no upper band edge"):
        characterise.transistor_figures(tmp_path)


def test_transistor_figures_refuse_a_missing_response(tmp_path):
    channel_records(tmp_path)
    (tmp_path / "channel.data").unlink()
    with pytest.raises(measure.RecordError, match="channel.data"):
        characterise.transistor_figures(tmp_path)


def test_transistor_figures_refuse_a_missing_log(tmp_path):
    channel_records(tmp_path)
    (tmp_path / "channel.log").unlink()
    with pytest.raises((characterise.FitError, measure.RecordError)):
        characterise.transistor_figures(tmp_path)


def test_transistor_figures_refuse_a_garbled_rms(tmp_path):
    channel_records(tmp_path, log="channel_rms_pa = 2.8x8e+01\n")
    with pytest.raises(measure.RecordError, match="not a number"):
        characterise.transistor_figures(tmp_path)


# PULSES AND DETECTOR

@pytest.mark.parametrize("peak", [3e-9, -2e-9])
def test_pulse_peak_and_shape(peak):
    time = np.arange(-10000, 600001) * 1e-6
    current = records.pulse(time, peak)
    top = np.argmax(np.abs(current))
    assert current[top] == pytest.approx(peak, rel=1e-9)
    assert time[top] == pytest.approx(PEAK_TIME_S, abs=2e-6)
    assert PEAK_TIME_S == pytest.approx(11.45e-3, rel=1e-3)
    assert np.all(current[time < 0] == 0)
    late = np.searchsorted(time, [0.3, 0.4])
    span = time[late[1]] - time[late[0]]
    assert current[late[1]] / current[late[0]] == pytest.approx(math.exp(-span / 102.4e-3), rel=1e-9)


def test_train_spacing():
    time = np.arange(20000) / 2000.0
    current, starts = records.train(time, 1e-9)
    assert starts == pytest.approx(0.25 + 0.5 * np.arange(19))
    first = time < 0.75
    assert current[first] == pytest.approx(records.pulse(time[first] - 0.25, 1e-9), abs=1e-24)
    assert current.max() == pytest.approx(1e-9 * (1 + math.exp(-0.5 / 102.4e-3)), rel=0.01)


@pytest.mark.parametrize("height, delay, expected", [(1.0, 0.0, 1.0), (-0.5, 0.0, -0.5), (1.0, 0.03, 0.0)])
def test_statistic_compares_peak_with_baseline(height, delay, expected):
    time = np.arange(20000) / 2000.0
    start = 2.0
    out = 0.94 + np.where(time >= start + delay, height, 0.0)
    assert records.statistic(time, out, start) == pytest.approx(expected, abs=1e-12)


def test_linearity_of_a_small_pulse():
    chain = model()
    time = np.arange(800) / records.RATE_HZ
    expected = pulse_output(chain, time - 0.01).max() / 1e6
    assert records.linearity(chain, [1e-9, -1e-9]) == pytest.approx([expected, expected], rel=0.01)


def test_linearity_keeps_each_side():
    peaks = np.array([20e-9, -20e-9])
    straight = records.linearity(model(), peaks)
    swing = straight[0] * 1e6 * peaks[0] / 0.994    # chain voltage at the pulse's peak

    bent = records.linearity(model(b2=0.5), peaks)
    positive = (0.994 * swing + 0.5 * swing**2) / peaks[0] / 1e6
    negative = (0.994 * swing - 0.5 * swing**2) / peaks[0] / 1e6
    assert bent == pytest.approx([positive, negative], rel=1e-4)
    assert records.linearity(model(b2=0.5), peaks[::-1]) == pytest.approx([negative, positive], rel=1e-4)


WHITE = dict(si_flicker=0.0, sv_white=0.0, sv_flicker=0.0)


@pytest.fixture(scope="module")
def white_detection():
    return records.detection(model(**WHITE))


def test_detection_of_white_noise(white_detection):
    chain = model(**WHITE)
    sigma = detector_sigma(chain)
    gain = statistic_per_ampere(chain)
    figures = white_detection

    assert figures["pulses"] == 19
    assert figures["detected"] >= 0.9 * 19
    assert figures["sigma_uv"] == pytest.approx(1e6 * sigma, rel=0.1)
    assert figures["threshold_uv"] == pytest.approx(3.090 * figures["sigma_uv"], rel=1e-9)
    assert figures["statistic_uv_per_na"] == pytest.approx(1e6 * 1e-9 * gain, rel=0.01)
    assert figures["mdc_pa"] == pytest.approx(1e12 * (3.090 + DETECTED_Z) * sigma / gain, rel=0.2)


def test_detection_scales_with_white_noise(white_detection):
    doubled = records.detection(model(**WHITE, si_white=2 * TYPICAL["si_white"]))
    assert doubled["mdc_pa"] / white_detection["mdc_pa"] == pytest.approx(math.sqrt(2), rel=0.01)
    assert doubled["sigma_uv"] / white_detection["sigma_uv"] == pytest.approx(math.sqrt(2), rel=1e-6)


# CORNERS AND COMMAND

def corner_run(root, corners):
    folder = root / "spec" / "model"
    folder.mkdir(parents=True)
    for name, changes in corners.items():
        (folder / name).mkdir()
        channel.Parameters(**{**TYPICAL, **changes}).save(folder / name / "parameters.json")
    return folder


def test_corner_models_put_the_typical_corner_first(tmp_path):
    folder = corner_run(tmp_path, {"ss": {"cf": 7e-12}, "tt": {}, "ff": {"cf": 5e-12}})
    (folder / "tt_sample_3").mkdir()
    (folder / "tt_sample_3" / "parameters.json").write_text("{")
    (folder / "notes.txt").write_text("not a corner\n")
    models = records.corner_models(tmp_path)
    assert list(models) == ["tt", "ff", "ss"]
    assert [chain.p.cf for chain in models.values()] == [6e-12, 5e-12, 7e-12]


def test_corner_models_refuse(tmp_path):
    with pytest.raises(records.RecordsError, match="is missing"):
        records.corner_models(tmp_path)

    folder = corner_run(tmp_path, {})
    with pytest.raises(records.RecordsError, match="no corner"):
        records.corner_models(tmp_path)

    (folder / "ss").mkdir()
    with pytest.raises(channel.ModelError, match="is missing"):
        records.corner_models(tmp_path)

    (folder / "ss" / "parameters.json").write_text('{"a1": -0.02,')
    with pytest.raises(channel.ModelError, match="not JSON"):
        records.corner_models(tmp_path)


def test_transistor_values_keep_nominal_corners(tmp_path):
    with pytest.raises(records.RecordsError, match="values.csv"):
        records.transistor_values(tmp_path, "thd")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value\nthd,tt,0.91\nthd,ff,0.62\nthd,tt mc3,1.4\nz10,tt,3.9\n")
    assert records.transistor_values(tmp_path, "thd") == {"tt": 0.91, "ff": 0.62}


def test_transistor_values_refuse_a_garbled_value(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nthd,tt,0.9l\n")
    with pytest.raises(records.RecordsError):
        records.transistor_values(tmp_path, "thd")


@pytest.mark.parametrize("command", ["mdc", "curves"])
def test_main_refuses_a_run_without_models(tmp_path, command):
    arguments = [command, str(tmp_path)] + (["note.md", "train.png"] if command == "mdc" else [str(tmp_path)])
    with pytest.raises(SystemExit, match="records: .* is missing"):
        records.main(arguments)


def test_main_writes_the_mdc_note(tmp_path, capsys):
    folder = corner_run(tmp_path, {"tt": {}})
    (folder / "tt_sample_1").mkdir()
    (folder / "tt_sample_1" / "parameters.json").write_text("{")
    note, picture = tmp_path / "doc" / "mdc.md", tmp_path / "doc" / "img" / "mdc.png"
    picture.parent.mkdir(parents=True)
    records.main(["mdc", str(tmp_path), str(note), str(picture)])
    assert capsys.readouterr().out.startswith("tt: mdc_pa=")
    assert picture.stat().st_size > 1000

    text = note.read_text()
    assert "![Pulse train at the detection limit](img/mdc.png)" in text
    rows = [line.split("|")[1:-1] for line in text.splitlines() if line.startswith("| tt ")]
    assert len(rows) == 1
    mdc, closed = float(rows[0][1]), float(rows[0][2])
    assert rows[0][5].strip() in ("18 of 19", "19 of 19")

    chain = model()
    expected = 1e12 * (3.090 + DETECTED_Z) * detector_sigma(chain) / statistic_per_ampere(chain)
    assert mdc == pytest.approx(expected, rel=0.2)
    assert closed == pytest.approx(expected, rel=0.1)


def test_main_needs_the_typical_corner(tmp_path, monkeypatch):
    # The detection is replaced, because only the refusal after it is under test here.
    corner_run(tmp_path, {"ff": {}})
    monkeypatch.setattr(records, "detection", lambda chain: {"mdc_pa": 150.0, "sigma_uv": 118.0})
    note = tmp_path / "mdc.md"
    with pytest.raises(SystemExit, match="no typical corner"):
        records.main(["mdc", str(tmp_path), str(note), str(tmp_path / "mdc.png")])
    assert not note.exists()


def curve_run(root):
    folder = corner_run(root, {"tt": {}})
    frequency = np.logspace(0, 3, 31)
    write_record(folder / "tt" / "noise_channel.data", ["frequency", "inoise_spectrum"],
                 [frequency, np.sqrt(model().input_noise_density(frequency))])
    (root / "spec" / "values.csv").write_text(
        "row,where,value\nthd,tt,0.9\nfunction_typical,tt,3.9\nfunction_corners,tt,3.7\n")
    (root / "curves").mkdir()
    return folder


def test_main_draws_the_curves(tmp_path):
    curve_run(tmp_path)
    records.main(["curves", str(tmp_path), str(tmp_path / "curves")])
    for name in ("thd.png", "noise.png", "linearity.png"):
        assert (tmp_path / "curves" / name).stat().st_size > 1000, name


def test_main_refuses_curves_without_the_noise_record(tmp_path):
    folder = curve_run(tmp_path)
    (folder / "tt" / "noise_channel.data").unlink()
    with pytest.raises(SystemExit, match="records: .*noise_channel.data"):
        records.main(["curves", str(tmp_path), str(tmp_path / "curves")])
