import math

import pytest

from papmod import loopbench


def settle_time(step, tau, slew, tolerance=1e-3):
    knee = step / slew - tau
    return knee + tau * math.log(slew * tau / (tolerance * step))


@pytest.mark.parametrize("slew", [2e-3, 3.6e-3, 8e-3])
def test_effective_slew_gives_back_the_settling_time(slew):
    # volts per ns in, volts per us out
    settle = settle_time(0.4, 12.0, slew)
    assert loopbench.effective_slew(-0.4, 12.0, settle) == pytest.approx(slew * 1e3, rel=1e-4)


def test_effective_slew_of_a_linear_step():
    assert loopbench.effective_slew(0.4, 12.0, 12.0 * math.log(1000)) == pytest.approx(0.4 / 12.0 * 1e3)


def test_slower_settling_reads_a_lower_slew():
    fast, slow = (loopbench.effective_slew(0.4, 12.0, settle) for settle in (150.0, 190.0))
    assert slow < fast


def test_capacitor_ratios_of_each_side():
    text = """.subckt int1 INP OUTP
X1 tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 TP BP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 xp OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 xp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X5 xp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 xp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 xn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X9 xn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt other
X1 tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""
    areas = loopbench.unit_areas(text, "int1")
    assert loopbench.ratio(areas, "t", "b", "out") == pytest.approx((2 / 4 + 1 / 2) / 2)


def test_missing_capacitors_fail():
    areas = loopbench.unit_areas(".subckt int1 A\nX1 tp bp sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n", "int1")
    with pytest.raises(loopbench.BenchError):
        loopbench.ratio(areas, "t", "b", "out")


def test_printed_figures_and_garbage():
    found = loopbench.figures("gain_db = 67.6\nphase_ns=235.7\nnoise = \nsomething else = 3 V\n")
    assert found == {"gain_db": 67.6, "phase_ns": 235.7}
