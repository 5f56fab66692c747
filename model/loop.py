import json
import math
from dataclasses import dataclass, fields

import numpy as np

PARAMETERS = (
    "vref_v",
    "phase_ns",
    "int1_gain",
    "int1_ota_gain_db",
    "int1_tau_ns",
    "int1_slew_v_per_us",
    "int1_offset_mv",
    "int1_noise_uv",
    "int2_gain",
    "int2_dac_gain",
    "int2_ota_gain_db",
    "int2_noise_uv",
    "comp_offset_mv",
    "comp_hysteresis_mv",
)

# lowest value of each, and whether that value itself is allowed
LOWER_BOUNDS = {
    "vref_v": (0.0, False),
    "phase_ns": (0.0, False),
    "int1_gain": (0.0, False),
    "int1_ota_gain_db": (0.0, False),
    "int1_tau_ns": (0.0, True),
    "int1_slew_v_per_us": (0.0, False),
    "int1_noise_uv": (0.0, True),
    "int2_gain": (0.0, False),
    "int2_dac_gain": (0.0, False),
    "int2_ota_gain_db": (0.0, False),
    "int2_noise_uv": (0.0, True),
    "comp_hysteresis_mv": (0.0, True),
}


class ParameterError(ValueError):
    def __init__(self, name, message):
        super().__init__(f"{name}: {message}")
        self.name = name


def number(name, value):
    if isinstance(value, bool) or value is None:
        raise ParameterError(name, f"{value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ParameterError(name, f"{value!r} is not a number") from None
    if not math.isfinite(result):
        raise ParameterError(name, f"{value!r} is not finite")
    if name in LOWER_BOUNDS:
        bound, allowed = LOWER_BOUNDS[name]
        if result < bound or (result == bound and not allowed):
            relation = "below" if allowed else "at or below"
            raise ParameterError(name, f"{result:g} is {relation} {bound:g}")
    return result


def linear(gain_db):
    return 10 ** (gain_db / 20)


@dataclass(frozen=True)
class Loop:
    vref_v: float
    phase_ns: float
    int1_gain: float
    int1_ota_gain_db: float
    int1_tau_ns: float
    int1_slew_v_per_us: float
    int1_offset_mv: float
    int1_noise_uv: float
    int2_gain: float
    int2_dac_gain: float
    int2_ota_gain_db: float
    int2_noise_uv: float
    comp_offset_mv: float
    comp_hysteresis_mv: float

    @classmethod
    def from_parameters(cls, mapping):
        if not hasattr(mapping, "keys"):
            raise ParameterError("parameters", f"expected a mapping of names to values, got {type(mapping).__name__}")
        for name in mapping:
            if name not in PARAMETERS:
                raise ParameterError(name, "unknown parameter")
        for name in PARAMETERS:
            if name not in mapping:
                raise ParameterError(name, "missing")
        return cls(**{name: number(name, mapping[name]) for name in PARAMETERS})

    @classmethod
    def ideal(cls):
        return cls(
            vref_v=0.8,
            phase_ns=235.0,
            int1_gain=0.25,
            int1_ota_gain_db=math.inf,
            int1_tau_ns=0.0,
            int1_slew_v_per_us=math.inf,
            int1_offset_mv=0.0,
            int1_noise_uv=0.0,
            int2_gain=0.5,
            int2_dac_gain=0.25,
            int2_ota_gain_db=math.inf,
            int2_noise_uv=0.0,
            comp_offset_mv=0.0,
            comp_hysteresis_mv=0.0,
        )

    def parameters(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}

    def replace(self, **changes):
        values = self.parameters()
        values.update(changes)
        return type(self)(**values)

    # first integrator, HMT
    @property
    def int1_pole(self):
        # C4 stores the OTA input of the hold phase, -v1h/A with v1h = v1[n] A/(A+1), and sits in
        # series with the OTA input in phase 2. X then rests at -(v1[n+1] - v1h)/A, not -v1[n+1]/A.
        # with k = Cs1/Ci1, the charge Cs1 takes back is k (v1[n+1] - v1[n])/A + k v1[n]/(A (A+1))
        # in units of Ci1. the first term only scales the step by 1/(1 + k/A), which the measured
        # step gain holds. the second is the leak:
        #   v1[n+1] (1 + k/A) = v1[n] (1 + k/A - k/(A (A+1))) + k w[n]
        #   pole = 1 - k/((A+1)(A+k)), about 1 - k/A^2 against 1 - k/A for a plain integrator
        gain = linear(self.int1_ota_gain_db)
        if math.isinf(gain):
            return 1.0
        k = self.int1_gain
        return 1 - k / ((gain + 1) * (gain + k))

    # second integrator, stray insensitive
    @property
    def int2_error(self):
        # both Cs2 and Cd2 leave the summing node in phase 1, so both set the leak
        gain = linear(self.int2_ota_gain_db)
        if math.isinf(gain):
            return 1.0, 1.0
        k = self.int2_gain + self.int2_dac_gain
        denominator = 1 + (1 + k) / gain
        return (1 + 1 / gain) / denominator, 1 / denominator


def settling_residual(step, phase_ns, tau_ns, slew_v_per_ns):
    """Error left at the end of the phase on an output step, with the sign of the step."""
    size = abs(step)
    knee = slew_v_per_ns * tau_ns if tau_ns > 0 else 0.0
    if size <= knee:
        return step * math.exp(-phase_ns / tau_ns) if tau_ns > 0 else 0.0
    slewing = (size - knee) / slew_v_per_ns
    if slewing >= phase_ns:
        return math.copysign(size - slew_v_per_ns * phase_ns, step)
    if tau_ns == 0:
        return 0.0
    return math.copysign(knee * math.exp(-(phase_ns - slewing) / tau_ns), step)


def read_parameters(path):
    """Loop from a JSON file of parameters. A file that cannot be opened raises OSError."""
    with open(path) as file:
        try:
            mapping = json.load(file)
        except json.JSONDecodeError as error:
            raise ParameterError("parameters", f"{path} is not JSON ({error})") from None
    return Loop.from_parameters(mapping)


def simulate(loop, x, seed=1, noise=True, states=False):
    """Decisions of the modulator for input x (differential volts, one value a sample).

    Both integrators start at 0 and the latch holds its reset preset Y = 0 (a decision of -1), which
    is applied in the first update.
    bits[n] is decided on v2 after update n + 1. With states, v1[n] and v2[n] are the states after
    that update, the ones bits[n] is decided on.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("input must be a one-dimensional array of finite values")
    count = len(x)

    # inputs with offset and noise
    drive = x + loop.int1_offset_mv * 1e-3
    disturbance = np.zeros(count)
    if noise:
        generator = np.random.default_rng(seed)
        first = generator.standard_normal(count)
        second = generator.standard_normal(count)
        drive = drive + loop.int1_noise_uv * 1e-6 * first
        disturbance = loop.int2_noise_uv * 1e-6 * second
    drive = drive.tolist()
    disturbance = disturbance.tolist()

    # coefficients
    vref = loop.vref_v
    pole1, gain1 = loop.int1_pole, loop.int1_gain
    pole2, factor2 = loop.int2_error
    gain2, dac2 = factor2 * loop.int2_gain, factor2 * loop.int2_dac_gain
    phase, tau = loop.phase_ns, loop.int1_tau_ns
    slew = loop.int1_slew_v_per_us * 1e-3
    settles = tau > 0 or math.isfinite(slew)
    threshold = loop.comp_offset_mv * 1e-3
    half_hysteresis = loop.comp_hysteresis_mv * 0.5e-3

    bits = [0] * count
    trace1 = [0.0] * count if states else None
    trace2 = [0.0] * count if states else None
    v1 = v2 = 0.0
    y = -1
    for n in range(count):
        feedback = y * vref
        target = pole1 * v1 + gain1 * (drive[n] - feedback)
        if settles:
            target -= settling_residual(target - v1, phase, tau, slew)
        v2 = pole2 * v2 + gain2 * (v1 + disturbance[n]) - dac2 * feedback
        v1 = target

        # the trip point moves towards the previous decision, and a tie decides +1
        y = 1 if v2 >= threshold - half_hysteresis * y else -1
        bits[n] = y
        if states:
            trace1[n] = v1
            trace2[n] = v2

    bits = np.array(bits, dtype=np.int8)
    if states:
        return bits, np.array(trace1), np.array(trace2)
    return bits


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no decisions")
    return (1 + float(np.mean(bits))) / 2
