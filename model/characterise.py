"""The model bench, which fits the model from block simulations and holds it against the channel's .ac."""

import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# The chain is fitted where a full-scale sine spends most of its time. Beyond about 0.2 V the chain at
# sf_cold turns away from the tanh law, and a wider span halves the model's THD there.
FIT_SPAN_V = 0.16            # of ota_out about vcm, inside the triangle's 0.25 V
FIT_SPAN_A = 55e-9           # of sensor current, inside the triangle's 60 nA
NOISE_FIT_HZ = (1.0, 200.0)
OTA_FIT_HZ = (1.0, 1000.0)
CF_AT_HZ = 100.0
THD_PEAK_A = 50e-9

# Each rig runs as a deck of its own, because an analysis solves every circuit of its deck and only
# the first rig needs the 2 s transient.
DECKS = ("rig_sweep", "rig", "ota", "channel")


class FitError(Exception):
    pass


# TRIANGLE SWEEPS

def halves(time, start, stop):
    """The rising and falling halves of a triangle 0, +peak, -peak, 0 between start and stop."""
    quarter = (stop - start) / 4
    # The ends are left out, because a sample there sits at zero sweep but carries the last step's slope.
    window = (time > start) & (time < stop)
    falling = window & (time > start + quarter) & (time < stop - quarter)
    rising = window & ~falling
    return rising, falling


def mean_of_halves(time, sweep, signal, start, stop, grid):
    """The signal on the grid of the swept quantity, as the mean of the two halves, and their half difference."""
    curves = []
    for half in halves(time, start, stop):
        order = np.argsort(sweep[half])
        x, y = sweep[half][order], signal[half][order]
        if grid[0] < x[0] or grid[-1] > x[-1]:
            raise FitError(f"the sweep from {x[0]:g} to {x[-1]:g} does not cover {grid[0]:g} to {grid[-1]:g}")
        curves.append(np.interp(grid, x, y))
    rising, falling = curves
    return (rising + falling) / 2, (rising - falling) / 2


# FITS

def fit_chain(voltage, current):
    """Ix, Ut and V0 of I = Ix tanh((V - V0) / (2 CELLS Ut))."""
    def law(v, ix, ut, v0):
        return ix * np.tanh((v - v0) / (2 * channel.CELLS * ut))

    slope = np.polyfit(voltage[np.abs(voltage) < 0.05], current[np.abs(voltage) < 0.05], 1)[0]
    if not slope > 0:
        raise FitError(f"the chain's current does not rise with its voltage (slope {slope:g} A/V at rest)")
    guess = (np.max(np.abs(current)) * 1.5, 0.026, 0.0)
    guess = (guess[0], guess[0] / (2 * channel.CELLS * slope), 0.0)
    try:
        (ix, ut, v0), _ = optimize.curve_fit(law, voltage, current, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise FitError(f"the chain's tanh law did not fit: {error}") from None
    if not (np.isfinite([ix, ut, v0]).all() and ix > 0 and ut > 0):
        raise FitError(f"the chain's tanh law gave Ix = {ix:g} A and Ut = {ut:g} V")
    worst = np.max(np.abs(law(voltage, ix, ut, v0) - current)) / np.max(np.abs(current))
    return ix, ut, v0, worst


def fit_density(frequency, density, low, high):
    """White and flicker parts (w, k) of a power density w + k/f, fitted in relative error."""
    band = (frequency >= low) & (frequency <= high)
    f, s = frequency[band], density[band]
    if len(f) < 4:
        raise FitError(f"too few noise points from {low:g} to {high:g} Hz")
    design = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def fit_single_pole(frequency, gain, low, high):
    """A0 and fp of A0 / (1 + j f/fp), from 1/|A|^2 = 1/A0^2 + f^2/(A0 fp)^2."""
    band = (frequency >= low) & (frequency <= high)
    f, magnitude = frequency[band], np.abs(gain[band])
    design = np.column_stack([np.ones_like(f), f**2]) * magnitude[:, None] ** 2
    (inverse_dc, inverse_slope), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if inverse_dc <= 0 or inverse_slope <= 0:
        raise FitError("the OTA's open-loop response is not a single pole below 1 kHz")
    return 1 / np.sqrt(inverse_dc), np.sqrt(inverse_dc / inverse_slope)


def at_frequency(frequency, values, target):
    return np.interp(np.log(target), np.log(frequency), values)


# PARAMETERS

def parameters(folder, temp):
    folder = Path(folder)
    time, ramp = measure.read(folder / "ramp.data")
    sum_current = measure.pick(ramp, "i(vsum)", folder / "ramp.data")
    sensor = measure.pick(ramp, "i(vsens_rig)", folder / "ramp.data")
    voltage = measure.pick(ramp, "v(ota_out_rig)", folder / "ramp.data") - measure.pick(ramp, "v(vcm_rig)", folder / "ramp.data")
    out = measure.pick(ramp, "v(out_rig)", folder / "ramp.data")

    # Chain and buffer, from the drive triangle
    grid = np.linspace(-FIT_SPAN_V, FIT_SPAN_V, 33)
    chain_current, _ = mean_of_halves(time, voltage, sum_current, 0.0, 1.0, grid)
    buffer_out, _ = mean_of_halves(time, voltage, out, 0.0, 1.0, grid)
    ix, ut, v0, chain_error = fit_chain(grid, chain_current)
    b3, b2, b1, b0 = np.polyfit(grid - v0, buffer_out, 3)

    # Front end, from the sensor triangle
    currents = np.linspace(-FIT_SPAN_A, FIT_SPAN_A, 45)
    front, _ = mean_of_halves(time, sensor, sum_current, 1.0, 2.0, currents)
    front -= np.interp(0.0, currents, front)
    scaled = currents / FIT_SPAN_A
    cubic, square, linear = np.linalg.lstsq(np.column_stack([scaled**3, scaled**2, scaled]), front, rcond=None)[0]
    a1, a2, a3 = linear / FIT_SPAN_A, square / FIT_SPAN_A**2, cubic / FIT_SPAN_A**3

    # Cf from the feedback admittance
    frequency, small = measure.read(folder / "feedback.data")
    admittance = measure.pick(small, "i(vsum)", folder / "feedback.data")
    cf = at_frequency(frequency, admittance.imag, CF_AT_HZ) / (2 * np.pi * CF_AT_HZ)
    conductance = at_frequency(frequency, admittance.real, 1.0)

    # OTA open loop
    frequency, ota = measure.read(folder / "ota.data")
    gain = -measure.pick(ota, "v(ota_out_ota)", folder / "ota.data") / measure.pick(ota, "v(inn_ota)", folder / "ota.data")
    a0, fp = fit_single_pole(frequency, gain, *OTA_FIT_HZ)

    # Noise densities
    densities = []
    for name in ("noise_front.data", "noise_ota.data"):
        frequency, noise = measure.read(folder / name)
        densities.append(fit_density(frequency, measure.pick(noise, "inoise_spectrum", folder / name) ** 2, *NOISE_FIT_HZ))
    (si_white, si_flicker), (sv_white, sv_flicker) = densities

    fitted = channel.Parameters(a1=a1, a2=a2, a3=a3, ix=ix, ut=ut, v0=v0, cf=cf, a0=a0, fp=fp,
                                b0=b0, b1=b1, b2=b2, b3=b3, si_white=si_white, si_flicker=si_flicker,
                                sv_white=sv_white, sv_flicker=sv_flicker, temp=temp)
    return fitted, {"chain_fit_error_pct": 100 * chain_error, "chain_g_ac_ns": 1e9 * conductance}


# TRANSISTOR FIGURES OF THE SAME RUN

def transistor_figures(folder):
    folder = Path(folder)
    frequency, vectors = measure.read(folder / "channel.data")
    magnitude = np.abs(measure.pick(vectors, "v(out)", folder / "channel.data"))
    z10 = at_frequency(frequency, magnitude, 10.0)
    above = np.nonzero((frequency > 10) & (magnitude < z10 / np.sqrt(2)))[0]
    if not len(above):
        raise FitError("the channel's .ac has no upper band edge")
    k = above[0]
    edge = np.exp(np.interp(z10 / np.sqrt(2), [magnitude[k], magnitude[k - 1]],
                            [np.log(frequency[k]), np.log(frequency[k - 1])]))
    log = folder / "channel.log"
    noise = measure.printed(log, "channel_rms_pa")
    return {"z10_ac_mohm": z10 / 1e6, "f_high_ac_hz": edge, "in_rms_ac_pa": noise}


def main():
    try:
        corner = spice.Corner()
        for name in DECKS:
            title, body = (spice.ROOT / "model" / f"{name}.sp").read_text().split("\n", 1)
            spice.run(name, spice.deck(title, corner, body), corner.folder)
        fitted, checks = parameters(corner.folder, corner.temp)
        fitted.save(corner.folder / "parameters.json")
        transistors = transistor_figures(corner.folder)
        model = channel.Channel(fitted)
        figures = {
            "z10_mohm": model.z10() / 1e6,
            "f_high_hz": model.band_edge(),
            "thd_pct": model.thd(THD_PEAK_A),
            "in_rms_pa": 1e12 * model.input_noise_rms(),
            "r_gohm": model.resistance / 1e9,
            "cf_pf": 1e12 * fitted.cf,
            "ratio": -1 / fitted.a1,
            **checks,
            **transistors,
        }
        figures["z10_error_pct"] = 100 * abs(figures["z10_mohm"] / figures["z10_ac_mohm"] - 1)
        figures["cpu_s"] = spice.cpu_seconds()
    except (spice.SimulationError, measure.RecordError, FitError, channel.ModelError) as error:
        sys.exit(f"Error: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
