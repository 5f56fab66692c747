import math
import subprocess
import sys
from pathlib import Path

import pytest

from papmod.measure import commonmode, density, drift, overload, power, settling, stability
from papmod.measure.table import MeasureError, average, read_table, reset_release

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.048e6


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def clock(time, delay=0.0):
    return [1.8 if ((t - delay) % PERIOD) < PERIOD / 2 else 0.0 for t in time]


def grid(stop, points_per_cycle=40, edges=()):
    """Time points, with each clock edge and each of edges drawn as a step two picoseconds wide."""
    count = int(stop / PERIOD * points_per_cycle)
    points = {i * stop / count for i in range(count + 1)}
    clock_edges = [k * PERIOD / 2 for k in range(int(2 * stop / PERIOD) + 2)]
    for edge in clock_edges + list(edges):
        if 0 < edge - 1e-12 and edge + 1e-12 < stop:
            points.update((edge - 1e-12, edge + 1e-12))
    return sorted(points)


# the reset flip-flop's delay from the CLK fall
RETIME = 0.6e-9


def retimed(pin):
    """Fall of the internal reset for an RST pin that falls at pin: the next CLK fall, plus the delay."""
    return (math.floor(pin / PERIOD - 0.5) + 1.5) * PERIOD + RETIME


def step_down(time, at):
    return [1.8 if t < at else 0.0 for t in time]


# table reading

def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.dat", ["time"])


def test_read_table_garbled_line(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v"])


def test_read_table_short_line(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("time v\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v"])


def test_read_table_missing_column(tmp_path):
    path = write(tmp_path / "a.dat", {"time": [0, 1], "v": [0, 1]})
    with pytest.raises(MeasureError):
        read_table(path, ["time", "w"])


def test_average_trapezoid():
    time = [0.0, 1.0, 3.0]
    value = [0.0, 2.0, 2.0]
    assert average(time, value, 0.0, 3.0) == pytest.approx(5.0 / 3.0)
    assert average(time, value, 0.5, 1.0) == pytest.approx(1.5)


# density

def density_table(bits, vin, pin=3 * PERIOD + 20e-9, blocked=0):
    """BIT for decisions counted from the first CLK rise after the internal reset falls, blocked
    (0 or 1) in the cycle before, and mid-rail after the last."""
    release = retimed(pin)
    stop = release + (len(bits) + 2) * PERIOD
    time = grid(stop, 20, (pin, release))
    first_rise = math.ceil(release / PERIOD) * PERIOD
    level = []
    for t in time:
        k = math.floor((t - first_rise - 50e-9) / PERIOD)
        level.append(1.8 * bits[k] if 0 <= k < len(bits) else 0.9 if k >= len(bits) else 1.8 * blocked if k == -1 else 0.0)
    return {
        "time": time,
        "clk": clock(time),
        "rst": step_down(time, pin),
        "rsti": step_down(time, release),
        "bit": level,
        "vin": [vin] * len(time),
        "vref": [0.8] * len(time),
        "vdd": [1.8] * len(time),
        "cycles": [len(bits)] * len(time),
    }


def test_density_known_answer():
    bits = [1, 1, 1, 0] * 25
    figures = density.measure(read_like(density_table(bits, 0.4)))
    assert figures["value"] == pytest.approx(0.75)
    assert figures["ideal"] == pytest.approx(0.75)
    assert figures["error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["code"] == 2 ** 22


@pytest.mark.parametrize("value, word", [(0.0, -(2 ** 23)), (1.0, 2 ** 23 - 1), (0.5, 0), (0.25, -(2 ** 22))])
def test_density_code(value, word):
    assert density.code(value) == word


def test_density_error_sign_both_ways():
    low = density.measure(read_like(density_table([1, 0, 0, 0] * 25, 0.0)))
    high = density.measure(read_like(density_table([1, 1, 1, 0] * 25, 0.0)))
    assert low["signed_error"] == pytest.approx(-0.25)
    assert high["signed_error"] == pytest.approx(0.25)
    assert low["error"] == pytest.approx(0.25)
    assert high["error"] == pytest.approx(0.25)


def test_density_counts_from_release():
    # read at CLK fall: a read at the rise would take the bit before and give 0.75
    table = density_table([1] * 4 + [0] * 4, 0.0)
    table["cycles"] = [4] * len(table["time"])
    assert density.measure(read_like(table))["value"] == 1.0


@pytest.mark.parametrize("offset, first_rise", [(-1e-9, 4 * PERIOD), (1e-9, 5 * PERIOD)])
def test_release_read_from_the_internal_reset(offset, first_rise):
    # The pin changes 1 ns before or after the CLK fall at 3.5 periods. After it, the analog leaves
    # reset a period later, and the latch of the cycle between is blocked though BIT reads 1 there.
    pin = 3.5 * PERIOD + offset
    table = read_like(density_table([0] * 40, -0.8, pin=pin, blocked=1))
    assert reset_release(table) == pytest.approx(first_rise - PERIOD / 2 + RETIME, abs=1e-12)
    assert density.decision_times(table)[0][0] == pytest.approx(first_rise, abs=1e-12)
    assert density.measure(table)["value"] == 0.0


def test_release_from_the_pin_fails():
    # an internal reset that does not follow a CLK fall is not one
    table = read_like(density_table([1, 0] * 10, 0.0, pin=3.2 * PERIOD))
    table["rsti"] = table["rst"]
    with pytest.raises(MeasureError):
        density.measure(table)


def test_density_short_record_fails():
    table = density_table([1, 0] * 10, 0.0)
    table["cycles"] = [400] * len(table["time"])
    with pytest.raises(MeasureError):
        density.measure(read_like(table))


def test_density_mid_rail_bit_fails():
    table = density_table([1, 0] * 10, 0.0)
    table["bit"] = [0.9] * len(table["time"])
    with pytest.raises(MeasureError):
        density.measure(read_like(table))


def read_like(columns):
    return {name: list(values) for name, values in columns.items()}


# settling

def slewed(t, step, tau, slew, kick=0.0):
    """Output that kicks back by kick times the step in 5 ns, slews at a constant rate until it is
    slew*tau from its final value, then settles."""
    if slew is None:
        return step * (1 - math.exp(-t / tau))
    if kick:
        if t < 5e-9:
            return -kick * step * t / 5e-9
        return slewed(t - 5e-9 - kick * abs(step) / slew, step, tau, slew) if t > 5e-9 + kick * abs(step) / slew \
            else -kick * step + math.copysign(slew * (t - 5e-9), step)
    knee = abs(step) / slew - tau
    if t < knee:
        return math.copysign(slew * t, step)
    return step - math.copysign(slew * tau * math.exp(-(t - knee) / tau), step)


def settling_table(step, tau, gain_input=-1.6, phase=1.2e-6, record_ends_in_phase=True, slew=None, kick=0.0,
                   move=0.0, gap=0.0):
    """Step of the state by step from the end of the phase 2 before. In the phase 1 between, the
    output moves by move, and in the gap before phase 2 by gap more."""
    start = 737.5e-9
    held = start - PERIOD / 2
    phase1 = (held + 5e-9, start - 10e-9)
    end = start + phase
    stop = end if record_ends_in_phase else end + 100e-9
    time = [i * 0.25e-9 for i in range(int(stop / 0.25e-9) + 1)]
    v1 = []
    for t in time:
        if t < phase1[0]:
            v1.append(0.0)
        elif t < phase1[1]:
            v1.append(move * (t - phase1[0]) / (phase1[1] - phase1[0]))
        elif t < start:
            v1.append(move + gap * min(1.0, (t - phase1[1]) / 5e-9))
        elif t <= end:
            v1.append(move + gap + slewed(t - start, step - move - gap, tau, slew, kick))
        else:
            v1.append(v1[-1])
    p2 = [1.8 if start - PERIOD <= t < held or start <= t < end or record_ends_in_phase and t >= start else 0.0
          for t in time]
    p1 = [1.8 if held + 3e-9 <= t < phase1[1] else 0.0 for t in time]
    return {
        "time": time,
        "p1": p1,
        "p2": p2,
        "v1": v1,
        "ustep": [gain_input] * len(time),
        "tstep": [start + 10e-9] * len(time),
        "vdd": [1.8] * len(time),
    }


def test_settling_exponential():
    tau = 20e-9
    figures = settling.measure(settling_table(-0.4, tau))
    assert figures["t_settle_ns"] == pytest.approx(tau * math.log(1000) * 1e9, rel=0.005)
    assert figures["step_gain"] == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("step", [-0.4, 0.4])
def test_settling_slew_and_tail(step):
    # 4 V/us for 87 ns, then 13 ns: the first integrator's step at ss, 125 C looks like this
    figures = settling.measure(settling_table(step, 13e-9, gain_input=step / 0.25, slew=4e6))
    assert figures["slew_v_per_us"] == pytest.approx(4.0, rel=0.01)
    assert figures["tau_ns"] == pytest.approx(13.0, rel=0.01)
    knee = 0.4 / 4e6 - 13e-9
    assert figures["t_settle_ns"] == pytest.approx((knee + 13e-9 * math.log(4e6 * 13e-9 / 0.4e-3)) * 1e9, rel=0.005)


@pytest.mark.parametrize("step", [-0.4, 0.4])
def test_settling_slew_after_a_kick(step):
    # the output first jumps 90% of the step the wrong way, then slews back at 7 V/us
    figures = settling.measure(settling_table(step, 12e-9, gain_input=step / 0.25, slew=7e6, kick=0.9))
    assert figures["slew_v_per_us"] == pytest.approx(7.0, rel=0.01)
    assert figures["tau_ns"] == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("taus", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_settling_tail_of_a_single_pole(taus):
    first, second = (settling.measure(settling_table(-0.4, tau)) for tau in taus)
    assert first["tau_ns"] == pytest.approx(taus[0] * 1e9, rel=0.01)
    assert second["tau_ns"] == pytest.approx(taus[1] * 1e9, rel=0.01)
    # a single pole moves from 10% to 50% in tau ln(0.9/0.5)
    assert first["slew_v_per_us"] == pytest.approx(0.16 / (taus[0] * math.log(1.8)) * 1e-6, rel=0.01)


def test_settling_single_pole_past_the_limit():
    # 30 ns settles to 0.1% in 207 ns, which the old reading against the end of a 235 ns phase gave as 197 ns
    figures = settling.measure(settling_table(-0.4, 30e-9))
    assert figures["t_settle_ns"] == pytest.approx(30 * math.log(1000), rel=0.005)
    assert figures["t_settle_ns"] > 200


def test_settling_cut_short_by_the_phase_fails():
    with pytest.raises(MeasureError):
        settling.measure(settling_table(-0.4, 30e-9, phase=234e-9, record_ends_in_phase=False))


def test_settling_phase_that_falls_after_settling():
    figures = settling.measure(settling_table(0.4, 20e-9, gain_input=1.6, record_ends_in_phase=False))
    assert figures["t_settle_ns"] == pytest.approx(20 * math.log(1000), rel=0.005)


@pytest.mark.parametrize("taus", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_settling_sign_and_speed(taus):
    first, second = (settling.measure(settling_table(0.4, tau, gain_input=1.6)) for tau in taus)
    assert first["step_gain"] == pytest.approx(0.25, rel=1e-3)
    assert first["t_settle_ns"] / second["t_settle_ns"] == pytest.approx(taus[0] / taus[1], rel=0.01)


@pytest.mark.parametrize("move, gap", [(0.01, -0.004), (-0.003, 0.008)])
def test_settling_gain_from_phase2_ends(move, gap):
    # the output moves in phase 1 and again in the gap, so the step from the phase 2 rise is off by both
    figures = settling.measure(settling_table(-0.4, 15e-9, move=move, gap=gap))
    assert figures["step_gain"] == pytest.approx(0.25, rel=1e-4)
    assert figures["phase1_move_mv"] == pytest.approx(move * 1e3, rel=1e-3)
    assert figures["step_v"] == pytest.approx(-0.4 - move - gap, rel=1e-4)


def test_settling_without_an_earlier_phase2_fails():
    table = settling_table(-0.4, 15e-9)
    table["p2"] = [0.0 if t < 737.5e-9 else value for t, value in zip(table["time"], table["p2"])]
    with pytest.raises(MeasureError):
        settling.measure(table)


def test_settling_without_a_phase1_fails():
    table = settling_table(-0.4, 15e-9)
    table["p1"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        settling.measure(table)


def test_settling_flat_output_fails():
    table = settling_table(0.0, 10e-9)
    with pytest.raises(MeasureError):
        settling.measure(table)


# drift

def drift_table(slope, settle=10, cycles=32):
    stop = (settle + cycles + 4) * PERIOD
    release = retimed(1.05 * PERIOD)
    time = grid(stop, 20, (release,))
    # held output, a staircase that moves in each phase 2
    v1 = [0.01 + slope * max(0, math.floor((t - release) / PERIOD)) for t in time]
    return {
        "time": time,
        "clk": clock(time),
        "rsti": step_down(time, release),
        "v1": v1,
        "vdd": [1.8] * len(time),
        "settle": [settle] * len(time),
        "cycles": [cycles] * len(time),
        "ratio": [0.25] * len(time),
    }


@pytest.mark.parametrize("slope", [0.5e-3, -0.5e-3])
def test_drift_known_answer(slope):
    figures = drift.measure(drift_table(slope))
    assert figures["drift_uv"] == pytest.approx(slope * 1e6, rel=1e-6)
    assert figures["vos_mv"] == pytest.approx(slope / 0.25 * 1e3, rel=1e-6)


def test_drift_short_record_fails():
    table = drift_table(1e-4, settle=10, cycles=32)
    table["cycles"] = [64] * len(table["time"])
    with pytest.raises(MeasureError):
        drift.measure(table)


# power

def test_power_average_known_answer():
    time = grid(4 * PERIOD)
    table = {
        "time": time,
        "t_from": [PERIOD] * len(time),
        "t_to": [3 * PERIOD] * len(time),
        "p_vdd": [0.9e-3 if c > 0 else 0.1e-3 for c in clock(time)],
        "p_ref": [2e-5] * len(time),
    }
    figures = power.measure(table, ["vdd", "ref"])
    assert figures["vdd_mw"] == pytest.approx(0.5, rel=0.02)
    assert figures["total_mw"] == pytest.approx(0.52, rel=0.02)


def test_power_without_columns_fails(tmp_path):
    write(tmp_path / "power.dat", {"time": [0, 1], "t_from": [0, 0], "t_to": [1, 1]})
    with pytest.raises(MeasureError):
        power.run(tmp_path)


# phase margin

def loop_gain(dc, poles, frequencies):
    values = []
    for f in frequencies:
        t = complex(dc)
        for pole in poles:
            t /= 1 + 1j * f / pole
        values.append(t)
    return values


def frequencies():
    return [1e3 * 10 ** (i / 40) for i in range(6 * 40 + 1)]


def test_phase_margin_two_poles():
    f = frequencies()
    t = loop_gain(1000.0, [10e3, 10e6], f)
    # unity gain near 10 MHz: second pole gives about 45 degrees there
    crossing = next(x for x, v in zip(f, t) if abs(v) < 1)
    margin = stability.phase_margin(f, [v.real for v in t], [v.imag for v in t])
    expected = 180 - math.degrees(math.atan(crossing / 10e3) + math.atan(crossing / 10e6))
    assert margin == pytest.approx(expected, abs=1.0)
    assert 45 < margin < 60


def test_phase_margin_single_pole_is_ninety():
    f = frequencies()
    t = loop_gain(1000.0, [10e3], f)
    assert stability.phase_margin(f, [v.real for v in t], [v.imag for v in t]) == pytest.approx(90, abs=0.5)


def test_phase_margin_positive_feedback_fails():
    f = frequencies()
    t = [-v for v in loop_gain(1000.0, [10e3, 10e6], f)]
    with pytest.raises(MeasureError):
        stability.phase_margin(f, [v.real for v in t], [v.imag for v in t])


def test_phase_margin_no_crossing_fails():
    f = frequencies()
    t = loop_gain(0.5, [10e3], f)
    with pytest.raises(MeasureError):
        stability.phase_margin(f, [v.real for v in t], [v.imag for v in t])


def write_loop(folder, name, poles):
    f = frequencies()
    t = loop_gain(1000.0, poles, f)
    write(folder / f"loop_{name}.dat", {"frequency": f, "tre": [v.real for v in t], "tim": [v.imag for v in t]})


@pytest.mark.parametrize("order", [(1e6, 30e6), (30e6, 1e6)])
def test_stability_takes_worst_phase(tmp_path, order):
    write_loop(tmp_path, "int1_phi1", [1e3, order[0]])
    write_loop(tmp_path, "int1_phi2", [1e3, order[1]])
    for name in ("int2_phi1", "int2_phi2", "cm_int1", "cm_int2"):
        write_loop(tmp_path, name, [1e3, 100e6])
    figures = stability.run(tmp_path)
    worse = min(figures["pm_int1_phi1_deg"], figures["pm_int1_phi2_deg"])
    assert figures["pm_int1_deg"] == worse
    assert worse < 60
    assert figures["pm_int2_deg"] > 80


def test_stability_missing_loop_fails(tmp_path):
    write_loop(tmp_path, "int1_phi1", [1e3, 1e6])
    with pytest.raises(MeasureError):
        stability.run(tmp_path)


# common mode

def startup_table(error1, error2):
    time = grid(4 * PERIOD)
    ripple = [0.01 if c > 0 else -0.01 for c in clock(time)]
    return {
        "time": time,
        "cm1": [0.9 + error1 + r for r in ripple],
        "cm2": [0.9 + error2 - r for r in ripple],
        "vcm": [0.9] * len(time),
        "t_check": [3 * PERIOD] * len(time),
        "period": [PERIOD] * len(time),
    }


@pytest.mark.parametrize("errors", [(0.005, -0.030), (-0.030, 0.005)])
def test_startup_takes_worst_magnitude(errors):
    figures = commonmode.startup(startup_table(*errors))
    assert figures["cm_error_mv"] == pytest.approx(30.0, rel=0.02)
    assert figures["cm1_error_signed_mv"] == pytest.approx(errors[0] * 1e3, rel=0.02, abs=0.2)


def reset_table(offset, pin=1.05 * PERIOD, y=0.0, early=0.0):
    """Summing-node common mode off by offset in the first phase 2 after the internal reset falls,
    by early in the phase 2s before, and Y at y from the pin's fall."""
    release = retimed(pin)
    # phase 2 rises 13 ns after CLK falls, as from the clock generator
    time = grid(6 * PERIOD, 40, (pin, release) + tuple((k + 0.5) * PERIOD + 13e-9 for k in range(6)))
    p2 = [1.8 - c for c in clock(time, 13e-9)]
    first = math.ceil(release / PERIOD) * PERIOD
    return {
        "time": time,
        "clk": clock(time),
        "rst": step_down(time, pin),
        "rsti": step_down(time, release),
        "p2": p2,
        "y": [y if t >= pin else 0.0 for t in time],
        "xcm": [0.2 + (offset if first - PERIOD / 2 < t < first else early if t < first else 0.0) for t in time],
        "vcmi": [0.2] * len(time),
        "vdd": [1.8] * len(time),
    }


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_reset_first_phase_two(offset):
    figures = commonmode.reset(reset_table(offset))
    assert figures["cm_error_mv"] == pytest.approx(300.0, rel=1e-6)
    assert figures["cm_error_signed_mv"] == pytest.approx(offset * 1e3, rel=1e-6)


@pytest.mark.parametrize("offset, lag", [(-1e-9, 1e-9 + RETIME), (1e-9, PERIOD - 1e-9 + RETIME)])
def test_reset_reads_the_phase_after_the_internal_release(offset, lag):
    # the phase 2 that follows a pin edge 1 ns after a CLK fall is still in reset, and its error
    # must not be read
    figures = commonmode.reset(reset_table(0.02, pin=1.5 * PERIOD + offset, early=0.3))
    assert figures["cm_error_mv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["release_after_pin_ns"] == pytest.approx(lag * 1e9, abs=1e-3)


@pytest.mark.parametrize("y", [0.02, 1.8])
def test_reset_y_peak(y):
    assert commonmode.reset(reset_table(0.0, y=y))["y_peak"] == pytest.approx(y / 1.8)


def test_reset_without_release_fails():
    table = reset_table(0.0)
    table["rsti"] = [1.8] * len(table["time"])
    with pytest.raises(MeasureError):
        commonmode.reset(table)


def test_reset_before_the_pin_fails():
    table = reset_table(0.0)
    table["rst"] = [1.8] * len(table["time"])
    with pytest.raises(MeasureError):
        commonmode.reset(table)


# command line

def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "papmod.measure", "density", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "density.dat" in result.stderr


def test_command_prints_figures(tmp_path):
    write(tmp_path / "density.dat", density_table([1, 1, 1, 0] * 25, 0.4))
    result = subprocess.run([sys.executable, "-m", "papmod.measure", "density", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "error = 0\n" in result.stdout
    assert "value = 0.75\n" in result.stdout


# overload recovery

@pytest.mark.parametrize("held, stuck", [(1, 24), (0, 9)])
def test_recovery_counts_the_held_run(held, stuck):
    bits = [held] * stuck + [1 - held, held, 1 - held] * 20
    assert overload.recovery(bits, held) == stuck


def test_recovery_at_once():
    assert overload.recovery([0, 1, 1], 1) == 0


def test_no_recovery_fails():
    with pytest.raises(MeasureError):
        overload.recovery([1] * 200, 1)
