import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STAGE = Path("sky130hd") / "sinc3" / "base"

MARKER = """violation type: Metal Spacing
\tsrcs: net:_0498_ net:diff1\\[16\\]
\tbbox = (124.9600, 85.7800) - (125.0800, 85.9950) on Layer met1
"""

VIOLATING_NET = """Net: _0149_
  Pin:   _2249_/A1 (sky130_fd_sc_hd__mux2_2)
    Layer: met1
      Partial area ratio:   412.50
      Required ratio:  400.00 (Gate area) (VIOLATED)

"""

PASSING_NET = """Net: _0150_
  Pin:   _2250_/A (sky130_fd_sc_hd__nand2_1)
    Layer: met1
      Partial area ratio:    0.48
      Required ratio:  400.00 (Gate area)

"""


def route_log(drc, antenna):
    return (
        "[INFO DRT-0199]   Number of violations = 81.\n"
        f"[INFO DRT-0199]   Number of violations = {drc}.\n"
        "[INFO ANT-0002] Found 5 net violations.\n"
        f"[INFO ANT-0002] Found {antenna} net violations.\n"
        f"[INFO ANT-0001] Found {antenna} pin violations.\n"
    )


def slack_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


def reset_report(slow_setup, slow_hold, fast_setup, fast_hold):
    return "".join(f"{corner} {check} reset_q$_DFF_N_/D fall {value}\n" for corner, check, value in [
        ("slow", "setup", slow_setup), ("slow", "hold", slow_hold),
        ("fast", "setup", fast_setup), ("fast", "hold", fast_hold)])


def write_run(work, drc="", antenna="", log=None, slack=None, reset=None):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "drt_antennas.log").write_text(antenna)
    (logs / "5_2_route.log").write_text(log if log is not None else route_log(0, 0))
    (reports / "6_corner_slack.rpt").write_text(
        slack if slack is not None else slack_report(193.4, 0.82, 193.9, 0.26))
    (reports / "6_reset_slack.rpt").write_text(
        reset if reset is not None else reset_report(3.9, 5.6, 4.6, 5.1))
    return reports, logs


# routing and antenna violations

def test_clean_run(tmp_path):
    result = flow.figures(*write_run(tmp_path))
    assert result["violations"] == 0


def test_violations_add_markers_and_nets(tmp_path):
    runs = write_run(tmp_path, drc=MARKER * 3, antenna=VIOLATING_NET * 2 + PASSING_NET,
                     log=route_log(3, 2))
    result = flow.figures(*runs)
    assert (result["route_drc_violations"], result["antenna_violations"]) == (3, 2)
    assert result["violations"] == 5


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, drc=MARKER, log=route_log(0, 0)))


def test_empty_drc_report_without_count_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, log="[INFO ANT-0002] Found 0 net violations.\n"))


def test_garbled_antenna_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, antenna="Found some violations\n" + VIOLATING_NET,
                                log=route_log(0, 1)))


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "6_corner_slack.rpt", "6_reset_slack.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = write_run(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(reports, logs)


def test_missing_route_log_fails(tmp_path):
    reports, logs = write_run(tmp_path)
    (logs / "5_2_route.log").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(reports, logs)


# slacks

def test_worst_slack_at_either_corner(tmp_path):
    slow_worse = flow.figures(*write_run(tmp_path / "a", slack=slack_report(2.5, 0.31, 4.0, 0.12)))
    fast_worse = flow.figures(*write_run(tmp_path / "b", slack=slack_report(4.0, 0.12, 2.5, 0.31)))
    for result in (slow_worse, fast_worse):
        assert result["setup_slack_ns"] == pytest.approx(2.5)
        assert result["hold_slack_ns"] == pytest.approx(0.12)
    assert slow_worse["setup_slack_slow_ns"] == pytest.approx(2.5)
    assert slow_worse["hold_slack_fast_ns"] == pytest.approx(0.12)
    assert fast_worse["setup_slack_fast_ns"] == pytest.approx(2.5)


def test_negative_slack_is_kept(tmp_path):
    result = flow.figures(*write_run(tmp_path, slack=slack_report(-1.25, 0.3, 3.0, -0.05)))
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("report", [
    "slow setup 193.4\nslow hold 0.82\nfast setup 193.9\n",
    "slow setup 193.4\nslow hold n/a\nfast setup 193.9\nfast hold 0.26\n",
    "slow setup 193.4\nslow hold 0.82\nfast setup 193.9\nfast hold 1e39\n",
    "slow setup 193.4\nslow hold 0.82\nfast setup 193.9\nfast hold 0.26\nworst slack 0.26\n",
    "",
])
def test_incomplete_slack_report_fails(tmp_path, report):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, slack=report))


# RST, sampled at CLK fall

def test_worst_reset_slack_over_registers_and_corners(tmp_path):
    report = reset_report(3.9, 5.6, 4.6, 5.1) + "slow setup _2001_/D fall 3.2\nfast hold _2001_/D fall 4.8\n"
    result = flow.figures(*write_run(tmp_path, reset=report))
    assert result["reset_setup_slack_ns"] == pytest.approx(3.2)
    assert result["reset_hold_slack_ns"] == pytest.approx(4.8)


def test_reset_taken_at_rising_edge_fails(tmp_path):
    report = reset_report(3.9, 5.6, 4.6, 5.1) + "slow setup _2002_/D rise 200.0\n"
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, reset=report))


@pytest.mark.parametrize("report", [
    "",
    reset_report(3.9, 5.6, 4.6, 5.1).replace("fast hold", "fast setup"),
    reset_report(3.9, 5.6, 4.6, "1e30"),
    reset_report(3.9, 5.6, 4.6, 5.1).replace(" fall ", " "),
])
def test_incomplete_reset_report_fails(tmp_path, report):
    with pytest.raises(flow.FlowError):
        flow.figures(*write_run(tmp_path, reset=report))
