import math

from .table import MeasureError, read_table

LOOPS = {
    "pm_int1_deg": ["int1_phi1", "int1_phi2"],
    "pm_int2_deg": ["int2_phi1", "int2_phi2"],
    "pm_cm_deg": ["cm_int1", "cm_int2"],
}


def phase_margin(frequency, real, imag):
    """Least phase margin over every unity-gain crossing of the loop gain T, closed loop 1/(1+T)."""
    magnitude = [math.hypot(a, b) for a, b in zip(real, imag)]
    phase = [math.degrees(math.atan2(b, a)) for a, b in zip(real, imag)]
    for i in range(1, len(phase)):
        while phase[i] - phase[i - 1] > 180:
            phase[i] -= 360
        while phase[i] - phase[i - 1] < -180:
            phase[i] += 360
    if abs(phase[0]) > 100:
        raise MeasureError(f"loop gain phase {phase[0]:.0f} degrees at {frequency[0]:g} Hz, not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossing above it")
    margins = []
    for i in range(1, len(magnitude)):
        a, b = math.log10(magnitude[i - 1]), math.log10(magnitude[i])
        if (a > 0) != (b > 0):
            share = a / (a - b)
            margins.append(180 + phase[i - 1] + share * (phase[i] - phase[i - 1]))
    if not margins:
        raise MeasureError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    return min(margins)


def run(folder):
    figures = {}
    for name, loops in LOOPS.items():
        worst = None
        for loop in loops:
            table = read_table(folder / f"loop_{loop}.dat", ["frequency", "tre", "tim"])
            margin = phase_margin(table["frequency"], table["tre"], table["tim"])
            figures[f"pm_{loop}_deg"] = margin
            worst = margin if worst is None else min(worst, margin)
        figures[name] = worst
    return figures
