# Leakage and noise model

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from phalanxpad import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
FEMTO = 1e15

# pad-side junction groups of the strings, each swept with its own centre forced
JUNCTIONS = ("pnp", "npn_primary", "npn_secondary")

# input-referred noise band and terms
BAND_HZ = (0.5, 100.0)
TERMS = ("electrode", "pnp_flicker", "pnp_shot", "guard", "preamp")


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


@dataclass
class Junction:
    """One group of pad-side junctions at forward bias v.

    I(v) = I_T + I_S (1 + 1/beta) (exp(v / n V_T) - 1) + I_SE (exp(v / n_E V_T) - 1)

    I_T is the transport into the substrate at zero bias: the pnp's I_S, and none for the npn,
    whose collector sits on its base. diffusion_a is I_S (1 + 1/beta) for the pnp and I_S / beta
    for the npn, whose collector current never leaves the centre. p_on_pad says which side of the
    junction is the pad: P+ on the pad (pnp) is forward biased by PAD - GUARD = -V_os and its
    current flows into the pad, N+ on the pad (npn) by +V_os and its current flows out.
    """

    transport_a: float
    diffusion_a: float
    n: float
    recombination_a: float
    n_recombination: float
    p_on_pad: bool

    def forward_current(self, bias_v, temp_c):
        vt = thermal_voltage(temp_c)
        return (self.transport_a
                + self.diffusion_a * np.expm1(bias_v / (self.n * vt))
                + self.recombination_a * np.expm1(bias_v / (self.n_recombination * vt)))

    def bias(self, offset_v):
        return -offset_v if self.p_on_pad else offset_v

    def pad_current(self, offset_v, temp_c):
        """Current into the pad at a guard error V_os = GUARD - PAD."""
        current = self.forward_current(self.bias(offset_v), temp_c)
        return current if self.p_on_pad else -current

    def conductance(self, offset_v, temp_c):
        """Small-signal conductance between the pad and the guard at V_os."""
        vt = thermal_voltage(temp_c)
        bias = self.bias(offset_v)
        return (self.diffusion_a / (self.n * vt) * np.exp(bias / (self.n * vt))
                + self.recombination_a / (self.n_recombination * vt) * np.exp(bias / (self.n_recombination * vt)))


def pad_current(junctions, offset_v, temp_c):
    """Pad current, the sum over every pad-side junction group at the guard error V_os."""
    return sum(junction.pad_current(offset_v, temp_c) for junction in junctions.values())


def transport_current(junctions):
    return sum(junction.transport_a if junction.p_on_pad else -junction.transport_a for junction in junctions.values())


def conductance(junctions, offset_v, temp_c):
    return sum(junction.conductance(offset_v, temp_c) for junction in junctions.values())


def in_range(source):
    """Points of the input range, by the leakage extraction's own rule."""
    try:
        return measure.in_range(source)
    except measure.ExtractionError as error:
        raise ModelError(str(error)) from None


def mean_magnitude(source, current):
    """Mean |I| over the input range of the electrode's source, in fA."""
    return float(np.mean(np.abs(current[in_range(source)])) * FEMTO)


# junction fit
# The fit works on log parameters and on residuals relative to each point's own current, so the
# few millivolts that the channel uses weigh as much as the 0.3 V end that sets n and I_S.
N_BOUNDS = (0.8, 1.5)
N_RECOMBINATION_BOUNDS = (1.2, 4.0)
RESOLUTION_A = 1e-19


def fit_junction(bias_v, forward_a, transport_a, temp_c, p_on_pad):
    """Fit I_S (1 + 1/beta), n, I_SE and n_E to the forward current less the transport.

    bias_v must reach forward bias where the diffusion term dominates and hold points within
    about 10 mV of zero, where the recombination term does.
    """
    bias_v = np.asarray(bias_v, dtype=float)
    excess = np.asarray(forward_a, dtype=float) - transport_a
    vt = thermal_voltage(temp_c)
    used = np.abs(bias_v) > 1e-4
    if used.sum() < 6 or bias_v.max() < 0.15:
        raise ModelError("the junction sweep needs at least six points off zero and forward bias past 0.15 V")
    if not np.all(np.isfinite(excess)):
        raise ModelError("a junction current is not finite")
    bias_v, excess = bias_v[used], excess[used]
    scale = np.abs(excess) + RESOLUTION_A

    def currents(parameters):
        diffusion, n, recombination, n_recombination = (math.exp(parameters[0]), parameters[1],
                                                        math.exp(parameters[2]), parameters[3])
        return (diffusion * np.expm1(bias_v / (n * vt)) + recombination * np.expm1(bias_v / (n_recombination * vt)))

    def residual(parameters):
        return (currents(parameters) - excess) / scale

    # start from the top point for diffusion and the smallest positive one for recombination
    top = int(np.argmax(bias_v))
    small = np.flatnonzero(bias_v > 0)
    small = small[np.argmin(bias_v[small])] if len(small) else top
    diffusion_start = max(abs(excess[top]) / math.expm1(bias_v[top] / vt), 1e-30)
    recombination_start = max(abs(excess[small]) * 2 * vt / max(bias_v[small], 1e-3) * 0.5, 1e-30)
    start = [math.log(diffusion_start), 1.02, math.log(recombination_start), 1.8]
    lower = [math.log(1e-35), N_BOUNDS[0], math.log(1e-35), N_RECOMBINATION_BOUNDS[0]]
    upper = [math.log(1e-3), N_BOUNDS[1], math.log(1e-3), N_RECOMBINATION_BOUNDS[1]]
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    solution = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
    error = np.abs(residual(solution.x))
    junction = Junction(transport_a=float(transport_a), diffusion_a=math.exp(solution.x[0]), n=float(solution.x[1]),
                        recombination_a=math.exp(solution.x[2]), n_recombination=float(solution.x[3]),
                        p_on_pad=p_on_pad)
    return junction, float(error.max() * 100)


# parameter file
def save_parameters(path, temp_c, junctions, tracking, extra=None):
    content = {
        "temp_c": temp_c,
        "junctions": {name: asdict(junction) for name, junction in junctions.items()},
        "tracking": {"source_v": [float(value) for value in tracking[0]],
                     "offset_v": [float(value) for value in tracking[1]]},
    }
    content.update(extra or {})
    Path(path).write_text(json.dumps(content, indent=1) + "\n")


def load_parameters(path):
    """Temperature, junction groups and the tracking error over the range from a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        content = json.loads(path.read_text())
        temp_c = float(content["temp_c"])
        junctions = {}
        for name in JUNCTIONS:
            fields = content["junctions"][name]
            junction = Junction(**{key: (bool(fields[key]) if key == "p_on_pad" else float(fields[key]))
                                   for key in Junction.__dataclass_fields__})
            values = [value for key, value in asdict(junction).items() if key != "p_on_pad"]
            if not all(math.isfinite(value) and value >= 0 for value in values) or junction.n <= 0 \
                    or junction.n_recombination <= 0:
                raise ModelError(f"{path}: junction {name} has a negative, zero or non-finite parameter")
            junctions[name] = junction
        source = np.array(content["tracking"]["source_v"], dtype=float)
        offset = np.array(content["tracking"]["offset_v"], dtype=float)
    except ModelError:
        raise
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a parameter file ({type(error).__name__}: {error})") from None
    if len(source) < 2 or len(source) != len(offset) or not np.all(np.isfinite(source)) \
            or not np.all(np.isfinite(offset)):
        raise ModelError(f"{path}: the tracking error is empty, uneven or not finite")
    return temp_c, junctions, (source, offset)


# noise at the pad
def electrode_impedance(frequency, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def spectrum(frequency, inputs, conductance_s, temp_c):
    """Input-referred power densities at the pad (V^2/Hz), by term, and their total.

    inputs holds the electrode's resistance and capacitance, pnp_count, the pnp cell's
    base_current, collector_current, kf and af, and the preamp and guard densities (V/rtHz)
    on the frequency grid. conductance_s is the pad-side junctions' conductance to the guard.
    """
    f = np.asarray(frequency, dtype=float)
    kt = BOLTZMANN * (temp_c + KELVIN)
    z_e = electrode_impedance(f, inputs["resistance"], inputs["capacitance"])
    cells, i_b, i_c = inputs["pnp_count"], inputs["base_current"], inputs["collector_current"]
    e_n, e_g = np.asarray(inputs["preamp"], dtype=float), np.asarray(inputs["guard"], dtype=float)

    # sum the current noise into the pad (A^2/Hz)
    # ngspice puts shot noise of 2q|I_B| between the internal base and emitter and of 2q|I_C|
    # between the internal collector and emitter. With the emitter at the base's level both
    # currents are the N-well leakage, so both land on the pad.
    flicker = cells * inputs["kf"] * i_b ** inputs["af"] / f
    shot = cells * 2 * CHARGE * (i_b + i_c) * np.ones_like(f)
    guard = (e_g * conductance_s) ** 2

    # Each current is taken through Z_e alone. The pad's own admittance (pS of junction and a
    # few pF of junction, wiring and gate) is far below the electrode's 1 nS and 1 nF in the band.
    terms = {
        "electrode": 4 * kt * z_e.real,
        "pnp_flicker": abs(z_e) ** 2 * flicker,
        "pnp_shot": abs(z_e) ** 2 * shot,
        "guard": abs(z_e) ** 2 * guard,
        "preamp": e_n ** 2,
    }
    terms["total"] = sum(terms[name] for name in TERMS)
    return terms


def _power_law_segments(frequency, density):
    """Integral of each interval, taking the density as a power of frequency across it."""
    f0, f1, s0, s1 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        power = np.where(np.isclose(slope, -1.0), s0 * f0 * np.log(f1 / f0),
                         s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1))
    trapezoid = 0.5 * (s0 + s1) * (f1 - f0)
    usable = (s0 > 0) & (s1 > 0) & np.isfinite(power)
    return np.where(usable, power, trapezoid)


def _interpolate(frequency, density, point):
    """Density at point, as a power law between the grid points either side of it."""
    upper = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    f0, f1, s0, s1 = frequency[upper - 1], frequency[upper], density[upper - 1], density[upper]
    if s0 > 0 and s1 > 0:
        return s0 * (point / f0) ** (np.log(s1 / s0) / np.log(f1 / f0))
    return s0 + (s1 - s0) * (point - f0) / (f1 - f0)


def band_rms(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS over low to high of a power density in V^2/Hz, on a grid that must span the band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ModelError("the frequency and density must be one-dimensional, of one length, with two points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the frequency must rise and the density must be finite and not negative")
    tolerance = 1e-9 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise ModelError(f"the grid from {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")

    # cut the grid at the band's edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[_interpolate(frequency, density, low)], density[inside], [_interpolate(frequency, density, high)]])
    return float(np.sqrt(np.sum(_power_law_segments(grid, values))))


def noise_budget(frequency, inputs, conductance_s, temp_c):
    """The model's spectrum, each term's RMS over the band and its share of the total power."""
    terms = spectrum(frequency, inputs, conductance_s, temp_c)
    rms = {name: band_rms(frequency, density) for name, density in terms.items()}
    share = {name: rms[name] ** 2 / rms["total"] ** 2 for name in TERMS}
    return {"frequency": np.asarray(frequency, dtype=float), "density": terms, "rms": rms, "share": share}
