import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import (
    PARAMETERS,
    Loop,
    ParameterError,
    coherent_tone,
    density,
    settling_residual,
    simulate,
    sndr,
    sndr_osr64_db,
    sndr_osr256_db,
)
from model.spectrum import FS, tone_sndr

ROOT = Path(__file__).resolve().parent.parent
A1, A2, B2, VREF = 0.25, 0.5, 0.25, 0.8


def plain(x):
    v1 = v2 = 0.0
    y = -1
    bits, states1, states2 = [], [], []
    for sample in x:
        v1, v2 = v1 + A1 * (sample - y * VREF), v2 + A2 * v1 - B2 * y * VREF
        y = 1 if v2 >= 0 else -1
        bits.append(y)
        states1.append(v1)
        states2.append(v2)
    return np.array(bits), np.array(states1), np.array(states2)


def nominal(**changes):
    values = {
        "vref_v": 0.8,
        "phase_ns": 235,
        "int1_gain": 0.25,
        "int1_ota_gain_db": 70,
        "int1_tau_ns": 12,
        "int1_slew_v_per_us": 40,
        "int1_offset_mv": 0.05,
        "int1_noise_uv": 150,
        "int2_gain": 0.5,
        "int2_dac_gain": 0.25,
        "int2_ota_gain_db": 65,
        "int2_noise_uv": 300,
        "comp_offset_mv": 3,
        "comp_hysteresis_mv": 5,
    }
    values.update(changes)
    return values


@pytest.fixture(scope="module")
def ideal_figures():
    loop = Loop.ideal()
    return sndr_osr256_db(loop), sndr_osr64_db(loop)


# ideal loop against the difference equations

@pytest.mark.parametrize("vin", [0.0, 0.3, -0.55])
def test_ideal_matches_equations_at_dc(vin):
    x = np.full(3000, vin)
    bits, v1, v2 = simulate(Loop.ideal(), x, states=True)
    expected = plain(x)
    assert np.array_equal(bits, expected[0])
    assert np.array_equal(v1, expected[1]) and np.array_equal(v2, expected[2])


def test_ideal_matches_equations_on_a_tone():
    x = 0.4 * np.sin(2 * np.pi * 3968.75 * np.arange(8192) / FS)
    bits, v1, v2 = simulate(Loop.ideal(), x, states=True)
    expected = plain(x)
    assert np.array_equal(bits, expected[0])
    assert np.array_equal(v1, expected[1]) and np.array_equal(v2, expected[2])


def test_first_decision_follows_the_preset():
    bits, v1, v2 = simulate(Loop.ideal(), np.zeros(4), states=True)
    assert bits[0] == 1 and v2[0] == pytest.approx(B2 * VREF) and v1[0] == pytest.approx(A1 * VREF)
    bits, v1, v2 = simulate(Loop.ideal(), np.full(4, 0.5), states=True)
    assert v1[0] == pytest.approx(A1 * (0.5 + VREF))


def test_bits_are_signed_bytes():
    bits = simulate(Loop.ideal(), np.zeros(100))
    assert bits.dtype == np.int8 and len(bits) == 100 and set(bits.tolist()) <= {-1, 1}


def test_bad_input_fails():
    with pytest.raises(ValueError):
        simulate(Loop.ideal(), np.array([0.0, math.nan]))


# DC densities

@pytest.mark.parametrize("vin", [-0.6, -0.3, 0.05, 0.3, 0.4, 0.6])
@pytest.mark.parametrize("cycles", [400, 5000])
def test_ideal_density(vin, cycles):
    value = density(simulate(Loop.ideal(), np.full(cycles, vin)))
    assert abs(value - (1 + vin / VREF) / 2) <= 2 / cycles


def test_density_sign():
    low = density(simulate(Loop.ideal(), np.full(400, -0.2)))
    high = density(simulate(Loop.ideal(), np.full(400, 0.2)))
    assert low < 0.5 < high


def test_density_of_known_bits():
    assert density(np.array([1, 1, 1, -1])) == 0.75
    with pytest.raises(ValueError):
        density(np.array([]))


def test_int1_offset_shifts_density_by_its_share_of_vref():
    cycles = 100000
    loop = Loop.from_parameters(nominal(int1_offset_mv=2.0, comp_offset_mv=0))
    value = density(simulate(loop, np.zeros(cycles), noise=False))
    assert value - 0.5 == pytest.approx(0.5 * 2e-3 / VREF, abs=2 / cycles)


# spectrum

def test_coherent_tone_bins():
    assert coherent_tone(2 ** 18, 1e3) == (127, 127 * FS / 2 ** 18)
    assert coherent_tone(2 ** 16, 4e3) == (127, 3968.75)
    samples = 15 * 2 ** 10
    assert coherent_tone(samples, 15 * FS / samples)[0] == 13


def synthetic(samples, tone_bin, amplitude, sigma, seed=7):
    generator = np.random.default_rng(seed)
    time = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * tone_bin * time / samples + 0.3) + sigma * generator.standard_normal(samples)


def analytic(samples, osr, amplitude, sigma):
    counted = samples // (2 * osr) - 2 - 5
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * counted / (samples / 2)))


@pytest.mark.parametrize("samples, osr, tone_bin", [(2 ** 16, 64, 127), (2 ** 18, 256, 127), (2 ** 16, 16, 301)])
def test_sndr_of_sine_in_white_noise(samples, osr, tone_bin):
    amplitude, sigma = 0.5, 1e-3
    value = sndr(synthetic(samples, tone_bin, amplitude, sigma), osr, tone_bin)
    assert value == pytest.approx(analytic(samples, osr, amplitude, sigma), abs=0.5)


def test_sndr_follows_amplitude():
    samples, osr, tone_bin = 2 ** 16, 64, 127
    small = sndr(synthetic(samples, tone_bin, 0.25, 1e-3), osr, tone_bin)
    large = sndr(synthetic(samples, tone_bin, 0.5, 1e-3), osr, tone_bin)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.5)
    assert small == pytest.approx(analytic(samples, osr, 0.25, 1e-3), abs=0.5)


def test_sndr_counts_harmonics():
    samples, osr, tone_bin = 2 ** 16, 64, 127
    time = np.arange(samples)
    signal = np.sin(2 * np.pi * tone_bin * time / samples) + 1e-3 * np.sin(2 * np.pi * 3 * tone_bin * time / samples)
    assert sndr(signal, osr, tone_bin) == pytest.approx(60, abs=0.1)


def test_sndr_refuses_bad_records():
    signal = synthetic(2 ** 12, 7, 0.5, 1e-3)
    with pytest.raises(ValueError):
        sndr(signal, 64, 40)
    with pytest.raises(ValueError):
        sndr(signal, 64, 3)
    signal[5] = math.nan
    with pytest.raises(ValueError):
        sndr(signal, 64, 7)


# ideal loop figures

def test_ideal_sndr(ideal_figures):
    at256, at64 = ideal_figures
    assert 95 < at256 < 105
    assert 67 < at64 < 74
    assert at256 - at64 == pytest.approx(50 * math.log10(4), abs=3)


# nonidealities

def test_low_ota_gain_lowers_sndr(ideal_figures):
    assert sndr_osr256_db(Loop.ideal().replace(int2_ota_gain_db=30)) < ideal_figures[0] - 5
    assert sndr_osr256_db(Loop.ideal().replace(int2_ota_gain_db=40)) < ideal_figures[0] - 1


def test_hmt_int1_is_less_sensitive_to_gain_than_int2(ideal_figures):
    first = sndr_osr256_db(Loop.ideal().replace(int1_ota_gain_db=30))
    second = sndr_osr256_db(Loop.ideal().replace(int2_ota_gain_db=30))
    assert ideal_figures[0] - first < 2 and first - second > 5


def test_input_noise_lowers_sndr_by_its_share(ideal_figures):
    samples, osr, amplitude = 2 ** 18, 256, 0.4
    sigma = math.sqrt((amplitude ** 2 / 2) / ((samples // (2 * osr) - 7) / (samples / 2)) / 1e6)
    value = sndr_osr256_db(Loop.ideal().replace(int1_noise_uv=sigma * 1e6))
    expected = -10 * math.log10(1e-6 + 10 ** (-ideal_figures[0] / 10))
    assert value == pytest.approx(expected, abs=1)


def test_int2_noise_is_shaped():
    same = 4500.0
    first = sndr_osr256_db(Loop.ideal().replace(int1_noise_uv=same))
    second = sndr_osr256_db(Loop.ideal().replace(int2_noise_uv=same))
    assert second - first > 20


def test_noise_is_seeded():
    loop = Loop.from_parameters(nominal())
    x = np.zeros(4000)
    assert np.array_equal(simulate(loop, x, seed=3), simulate(loop, x, seed=3))
    assert not np.array_equal(simulate(loop, x, seed=3), simulate(loop, x, seed=4))


def test_comparator_offset_and_hysteresis_barely_move_sndr(ideal_figures):
    assert abs(sndr_osr256_db(Loop.ideal().replace(comp_offset_mv=10)) - ideal_figures[0]) < 2
    assert abs(sndr_osr256_db(Loop.ideal().replace(comp_hysteresis_mv=20)) - ideal_figures[0]) < 2


def test_hysteresis_keeps_the_previous_decision():
    loop = Loop.ideal().replace(comp_hysteresis_mv=100.0)
    x = np.zeros(6)
    bits, _, v2 = simulate(loop, x, states=True)
    previous = np.concatenate(([-1], bits[:-1]))
    trip = -0.05 * previous
    assert np.array_equal(bits, np.where(v2 >= trip, 1, -1))
    assert not np.array_equal(bits, np.where(v2 >= 0, 1, -1))


def test_slew_limit_lowers_sndr(ideal_figures):
    assert sndr_osr256_db(Loop.ideal().replace(int1_tau_ns=20, int1_slew_v_per_us=2)) < ideal_figures[0] - 5
    assert abs(sndr_osr256_db(Loop.ideal().replace(int1_tau_ns=20, int1_slew_v_per_us=50)) - ideal_figures[0]) < 2


def test_linear_settling_scales_the_first_step():
    loop = Loop.ideal().replace(int1_tau_ns=100, int1_slew_v_per_us=1e6)
    _, v1, _ = simulate(loop, np.full(2, 0.2), states=True)
    assert v1[0] == pytest.approx(A1 * (0.2 + VREF) * (1 - math.exp(-235 / 100)), rel=1e-12)


def test_every_error_at_once(ideal_figures):
    loop = Loop.from_parameters(nominal())
    assert 84 < sndr_osr256_db(loop) < ideal_figures[0]
    assert 66 < sndr_osr64_db(loop) < ideal_figures[1] + 1


# settling

def test_residual_linear_and_odd():
    assert settling_residual(0.1, 235, 20, 40e-3) == pytest.approx(0.1 * math.exp(-235 / 20))
    assert settling_residual(-0.1, 235, 20, 40e-3) == pytest.approx(-0.1 * math.exp(-235 / 20))


def test_residual_after_slew():
    # 0.3 V at 2 V/us with 20 ns: 130 ns of slew, then 0.04 V decays over 105 ns
    assert settling_residual(0.3, 235, 20, 2e-3) == pytest.approx(0.04 * math.exp(-105 / 20))
    assert settling_residual(-0.3, 235, 20, 2e-3) == pytest.approx(-0.04 * math.exp(-105 / 20))


def test_residual_slew_limited_and_continuous():
    assert settling_residual(0.6, 235, 20, 2e-3) == pytest.approx(0.6 - 0.47)
    knee = 20 * 2e-3
    below = settling_residual(knee * (1 - 1e-9), 235, 20, 2e-3)
    above = settling_residual(knee * (1 + 1e-9), 235, 20, 2e-3)
    assert below == pytest.approx(above, rel=1e-6)
    edge = knee + 2e-3 * 235
    assert settling_residual(edge * (1 - 1e-9), 235, 20, 2e-3) == pytest.approx(knee, rel=1e-6)
    assert settling_residual(0.3, 235, 0, math.inf) == 0.0


# leaks

def hmt_recursion(gain, k, c):
    """Charge recursion of the HMT integrator with C3 and C4, state (u[n], v1 hold[n-1], v1[n-1])."""
    matrix = np.zeros((3, 3))
    for column in range(3):
        u, hold_before, output_before = np.eye(3)[column]
        hold = (output_before + c / gain * hold_before) / (1 + (1 + c) / gain)
        following = (u + k * hold / (gain + 1)) / (1 + k / (gain + 1))
        output = (gain * following + hold) / (gain + 1)
        matrix[:, column] = following, hold, output
    return max(np.linalg.eigvals(matrix), key=abs).real


@pytest.mark.parametrize("gain_db", [30, 40, 60])
@pytest.mark.parametrize("c", [0.5, 1.0, 2.0])
def test_hmt_pole_against_charge_recursion(gain_db, c):
    loop = Loop.ideal().replace(int1_ota_gain_db=gain_db)
    exact = hmt_recursion(10 ** (gain_db / 20), 0.25, c)
    assert 1 - loop.int1_pole == pytest.approx(1 - exact, rel=0.01)


def test_int2_leak_and_gain_error():
    pole, factor = Loop.ideal().replace(int2_ota_gain_db=60).int2_error
    assert 1 - pole == pytest.approx(0.75e-3, rel=0.01)
    assert 1 - factor == pytest.approx(1.75e-3, rel=0.01)
    assert Loop.ideal().replace(int1_ota_gain_db=60).int1_pole == pytest.approx(1 - 0.25e-6, abs=1e-9)


# parameters

def test_parameters_build_a_loop():
    loop = Loop.from_parameters(nominal(int1_gain="0.2475"))
    assert loop.int1_gain == 0.2475 and set(loop.parameters()) == set(PARAMETERS)


@pytest.mark.parametrize("name", ["int1_tau_ns", "comp_offset_mv"])
def test_missing_parameter_fails(name):
    values = nominal()
    del values[name]
    with pytest.raises(ParameterError) as caught:
        Loop.from_parameters(values)
    assert caught.value.name == name


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError) as caught:
        Loop.from_parameters(nominal(int3_gain=0.5))
    assert caught.value.name == "int3_gain"


@pytest.mark.parametrize("name, value", [
    ("int1_gain", "1.2.3"),
    ("int1_gain", math.nan),
    ("int2_noise_uv", "nan"),
    ("vref_v", math.inf),
    ("phase_ns", None),
    ("comp_offset_mv", True),
    ("int1_gain", 0),
    ("int2_dac_gain", -0.25),
    ("int1_tau_ns", -1),
    ("int1_slew_v_per_us", 0),
    ("phase_ns", 0),
    ("int1_noise_uv", -1),
    ("comp_hysteresis_mv", -0.1),
])
def test_garbled_or_unphysical_value_fails(name, value):
    with pytest.raises(ParameterError) as caught:
        Loop.from_parameters(nominal(**{name: value}))
    assert caught.value.name == name


def test_zero_tau_noise_and_hysteresis_are_allowed():
    Loop.from_parameters(nominal(int1_tau_ns=0, int1_noise_uv=0, comp_hysteresis_mv=0))


# command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("text", [
    json.dumps({name: value for name, value in nominal().items() if name != "int2_gain"}),
    json.dumps(nominal(int3_gain=1)),
    json.dumps(nominal(int1_gain="1.2.3")),
    json.dumps(nominal(int1_gain=math.nan)),
    "{\"vref_v\": 0.8,",
    "[0.8, 235]",
])
def test_command_fails_on_bad_parameters(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    for arguments in ([str(path)], ["density", str(path), "--vin", "0.4", "--cycles", "400"]):
        result = command(*arguments)
        assert result.returncode == 1 and result.stderr.startswith("model: ")
        assert "sndr" not in result.stdout and "density" not in result.stdout


def test_command_fails_on_missing_file(tmp_path):
    result = command(str(tmp_path / "none.json"))
    assert result.returncode == 1 and result.stderr.startswith("model: ")


def test_command_density(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(nominal()))
    result = command("density", str(path), "--vin", "0.4", "--cycles", "400")
    assert result.returncode == 0
    lines = result.stdout.split()
    assert lines[:2] == ["density", "="] and abs(float(lines[2]) - 0.75) <= 2 / 400


def test_command_figures(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(nominal()))
    result = command(str(path))
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == [*PARAMETERS, "sndr_osr256_db", "sndr_osr64_db"]
    assert float(printed["int1_ota_gain_db"]) == 70
    assert float(printed["sndr_osr256_db"]) > 84 and float(printed["sndr_osr64_db"]) > 66


def test_tone_sndr_at_low_level_is_lower(ideal_figures):
    assert tone_sndr(Loop.ideal(), 0.08, 1e3, 2 ** 18, 256) < ideal_figures[0] - 10
