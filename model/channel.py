"""Behavioural model of the readout channel, with parameters from block simulations at one corner."""

import json
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELLS = 8
BAND_HZ = (2.0, 50.0)


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    # Front end: current into sum against the sensor current, a1 i + a2 i^2 + a3 i^3
    a1: float               # A/A, about -1/50
    a2: float               # 1/A
    a3: float               # 1/A^2

    # Pseudo-resistor chain: I = Ix tanh((V - V0) / (2 CELLS Ut)), V = ota_out - vcm
    ix: float               # A
    ut: float               # V, slope factor included
    v0: float               # V, quiescent ota_out against vcm
    cf: float               # F

    # OTA: A0 / (1 + j f / fp)
    a0: float
    fp: float               # Hz

    # Buffer: out = b0 + b1 V + b2 V^2 + b3 V^3
    b0: float               # V
    b1: float
    b2: float               # 1/V
    b3: float               # 1/V^2

    # Noise: sensor-referred current density of the front end and chain, OTA input voltage density
    si_white: float         # A^2/Hz
    si_flicker: float       # A^2, density si_flicker / f
    sv_white: float         # V^2/Hz
    sv_flicker: float       # V^2, density sv_flicker / f

    temp: float = 27.0      # C, the corner's temperature, for the record

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} is missing")
        try:
            values = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ModelError(f"{path} is not a table of parameters")
        names = {field.name for field in fields(cls)}
        missing = sorted(names - set(values) - {"temp"})
        if missing:
            raise ModelError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"{path} has unknown parameters {', '.join(unknown)}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"{path}: {name} is not a finite number")
        return cls(**values)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def grid(time):
    """A time grid and its step, which must be finite, rising in equal steps, and at least two samples long."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)):
        raise ModelError("the time grid must be one-dimensional, finite and at least two samples long")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ModelError("the time grid must rise in equal steps")
    return time, step.mean()


class Channel:
    def __init__(self, parameters):
        self.p = parameters
        if self.p.ix <= 0 or self.p.ut <= 0 or self.p.cf <= 0 or self.p.a1 == 0:
            raise ModelError("the chain needs positive Ix, Ut and Cf, and the front end a nonzero gain")

    # SMALL SIGNAL

    @property
    def resistance(self):
        """R = 2 CELLS Ut / Ix, the chain's small-signal resistance at its quiescent point."""
        return 2 * CELLS * self.p.ut / self.p.ix

    def feedback_admittance(self, frequency):
        return 1 / self.resistance + 2j * np.pi * np.asarray(frequency) * self.p.cf

    def ota_gain(self, frequency):
        return self.p.a0 / (1 + 1j * np.asarray(frequency) / self.p.fp)

    def transimpedance(self, frequency):
        """Sensor current to out: the front end's gain, the feedback network with the OTA's loop, the buffer."""
        feedback = self.feedback_admittance(frequency)
        return -self.p.a1 * self.p.b1 / (feedback * (1 + 1 / self.ota_gain(frequency)))

    def z10(self):
        return abs(self.transimpedance(10.0))

    def band_edge(self):
        """Upper frequency where the transimpedance falls 3 dB under its 10 Hz value."""
        target = self.z10() / np.sqrt(2)
        low, high = 10.0, 1e5
        if abs(self.transimpedance(high)) > target:
            raise ModelError("no upper band edge under 100 kHz")
        return optimize.brentq(lambda f: abs(self.transimpedance(f)) - target, low, high, xtol=1e-6)

    # LARGE SIGNAL

    def front_end(self, current):
        return self.p.a1 * current + self.p.a2 * current**2 + self.p.a3 * current**3

    def chain(self, voltage):
        return self.p.ix * np.tanh((voltage - self.p.v0) / (2 * CELLS * self.p.ut))

    def buffer(self, voltage):
        x = voltage - self.p.v0
        return self.p.b0 + self.p.b1 * x + self.p.b2 * x**2 + self.p.b3 * x**3

    def respond(self, time, current):
        """Output for a sensor current sampled on a uniform time grid.

        The OTA holds sum at vcm, so Cf dV/dt = -front_end(i) - chain(V). The grid is integrated with
        the implicit trapezoid rule, because the feedback pole is far faster than most records.
        """
        time, step = grid(time)
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise ModelError("the current must be finite and of the time grid's length")

        drive = -self.front_end(current) / self.p.cf
        voltage = np.empty_like(time)
        voltage[0] = self.p.v0 + self.settle(current[0])
        for k in range(1, len(time)):
            previous = voltage[k - 1]
            known = previous + 0.5 * step * (drive[k - 1] + drive[k] - self.chain(previous) / self.p.cf)
            guess = previous
            for _ in range(20):
                residual = guess + 0.5 * step * self.chain(guess) / self.p.cf - known
                slope = 1 + 0.5 * step * self.p.ix / (2 * CELLS * self.p.ut * self.p.cf) \
                    / np.cosh((guess - self.p.v0) / (2 * CELLS * self.p.ut)) ** 2
                guess -= residual / slope
                if abs(residual) < 1e-12:
                    break
            voltage[k] = guess
        return self.buffer(voltage)

    def settle(self, current):
        """Steady chain voltage against V0 for a constant sensor current."""
        share = -self.front_end(current) / self.p.ix
        if abs(share) >= 1:
            raise ModelError(f"a steady {current:g} A exceeds what the chain can carry")
        return 2 * CELLS * self.p.ut * np.arctanh(share)

    def thd(self, peak, frequency=10.0, periods=4, points=2000, orders=9):
        """THD in percent of the output for a sine of the given peak, over the last period."""
        time = np.arange(periods * points + 1) / (points * frequency)
        out = self.respond(time, peak * np.sin(2 * np.pi * frequency * time))
        last = out[-points - 1:-1]
        spectrum = np.abs(np.fft.rfft(last)) / points
        fundamental = spectrum[1]
        harmonics = spectrum[2:orders + 1]
        return 100 * np.sqrt(np.sum(harmonics**2)) / fundamental

    # NOISE

    def input_noise_density(self, frequency):
        """Sensor-referred current noise density in A^2/Hz: the front end and chain, and the OTA's voltage
        noise driven through the feedback admittance and referred back through the front end's gain."""
        frequency = np.asarray(frequency, dtype=float)
        front = self.p.si_white + self.p.si_flicker / frequency
        ota = (self.p.sv_white + self.p.sv_flicker / frequency) * np.abs(self.feedback_admittance(frequency)) ** 2
        return front + ota / self.p.a1**2

    def input_noise_rms(self, low=BAND_HZ[0], high=BAND_HZ[1]):
        total, _ = integrate.quad(self.input_noise_density, low, high, limit=200)
        return np.sqrt(total)

    def noise_record(self, time, seed):
        """A sensor-referred noise current on a uniform grid, drawn with the model's density from a seeded
        generator. The record's spectrum is shaped in the frequency domain and has no DC component."""
        time, step = grid(time)
        count = len(time)
        frequency = np.fft.rfftfreq(count, step)
        generator = np.random.default_rng(seed)
        white = generator.standard_normal(count)
        spectrum = np.fft.rfft(white)
        density = np.zeros_like(frequency)
        density[1:] = self.input_noise_density(frequency[1:])
        # A unit-variance white record has a one-sided density of 2 step, so scale to the model's density
        spectrum *= np.sqrt(density / (2 * step))
        return np.fft.irfft(spectrum, count)
