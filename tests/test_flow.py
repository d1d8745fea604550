# ------------------------------------------------------------------------------
# test_flow.py : stage encoder flow report reading
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

RULE = "=" * 74
DASH = "-" * 74


def ruled(title, body):
    return f"\n{RULE}\n{title}\n{DASH}\n{body}\n"


def hold_path(group, corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: decision[3]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: code[2]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: min
Corner: {corner}

                                  0.10   data required time
                                 -0.32   data arrival time
-----------------------------------------------------------------------------
{slack:35.2f}   slack ({state})

"""


def finish_report(setup="47.96", paths=(("asynchronous", "fast", 0.28), ("clk", "slow", 0.22))):
    return (ruled("finish report_tns", "tns max 0.00")
            + ruled("finish report_worst_slack", f"worst slack max {setup}")
            + ruled("finish report_clock_min_period", "clk period_min = 21.13 fmax = 47.32")
            + ruled("finish report_checks -path_delay min", "".join(hold_path(*path) for path in paths))
            + ruled("finish report_checks -path_delay max", "Startpoint: rst_n\nPath Type: max\n"))


def drc_report(count):
    return "".join(f"  violation type: Short\n    srcs: net{index} net{index + 1}\n"
                   f"    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer Metal2\n" for index in range(count))


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


REPORT_LOG = """read_liberty -corner slow /flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast /flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db 6_1_fill.odb
"""

FINAL_SDC = """create_clock -name clk -period 100.0000 -waveform {0.0000 50.0000} [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


# ---------------------------------------------------------------- slack

def test_setup_slack_known_answer():
    assert run_flow.setup_slack(finish_report()) == pytest.approx(47.96)
    assert run_flow.setup_slack(finish_report(setup="-0.35")) == pytest.approx(-0.35)


def test_hold_slack_takes_the_worst_path_in_either_order():
    first = (("asynchronous", "fast", 0.28), ("clk", "slow", 0.22))
    assert run_flow.hold_slack(finish_report(paths=first)) == (pytest.approx(0.22), "slow")
    assert run_flow.hold_slack(finish_report(paths=first[::-1])) == (pytest.approx(0.22), "slow")


def test_hold_violation_is_negative():
    paths = (("clk", "fast", -0.12), ("asynchronous", "slow", 0.40))
    assert run_flow.hold_slack(finish_report(paths=paths)) == (pytest.approx(-0.12), "fast")


@pytest.mark.parametrize("setup", ["INF", "4x.5", "47.96 ns", ""])
def test_garbled_setup_slack_fails(setup):
    with pytest.raises(run_flow.FlowError):
        run_flow.setup_slack(finish_report(setup=setup))


def test_missing_sections_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.setup_slack(ruled("finish report_tns", "tns max 0.00"))
    with pytest.raises(run_flow.FlowError):
        run_flow.hold_slack(ruled("finish report_worst_slack", "worst slack max 1.00"))


def test_hold_path_without_corner_or_slack_fails():
    report = finish_report()
    with pytest.raises(run_flow.FlowError):
        run_flow.hold_slack(report.replace("Corner: slow\n", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.hold_slack(report.replace("slack (MET)", "slack", 1))
    with pytest.raises(run_flow.FlowError):
        run_flow.hold_slack(finish_report(paths=()))


def test_repeated_section_fails():
    report = finish_report() + ruled("finish report_worst_slack", "worst slack max 1.00")
    with pytest.raises(run_flow.FlowError):
        run_flow.setup_slack(report)


# ---------------------------------------------------------------- routing

def test_route_violations_known_answer():
    assert run_flow.route_violations(drc_report(3), route_log(47, 7, 3)) == 3
    assert run_flow.route_violations(drc_report(0), route_log(47, 1, 0)) == 0


def test_route_report_and_log_disagreeing_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(drc_report(0), route_log(0, 2))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(drc_report(2), route_log(2, 0))


def test_route_log_without_count_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(drc_report(0), "[INFO DRT-0194] Start detail routing.\n")


# ---------------------------------------------------------------- corners and derates

def test_corners_and_derates_known_answer():
    assert run_flow.corners_loaded(REPORT_LOG) == {"slow", "fast"}
    assert run_flow.derates(FINAL_SDC) == (pytest.approx(0.95), pytest.approx(1.05))


def test_missing_derate_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.derates(FINAL_SDC.replace("set_timing_derate -late 1.0500\n", ""))


# ---------------------------------------------------------------- a run's folder

def run_folder(tmp_path, report=None, drc=None, log=None, report_log=REPORT_LOG, sdc=FINAL_SDC):
    base = ("ihp-sg13g2", "stage_encoder", "base")
    files = {
        ("reports", "6_finish.rpt"): finish_report() if report is None else report,
        ("reports", "5_route_drc.rpt"): drc_report(0) if drc is None else drc,
        ("logs", "5_2_route.log"): route_log(5, 0) if log is None else log,
        ("logs", "6_report.log"): report_log,
        ("results", "6_final.sdc"): sdc,
    }
    for (stage, name), text in files.items():
        path = tmp_path.joinpath(stage, *base, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_figures_of_a_run(tmp_path):
    found = run_flow.figures(run_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(47.96)
    assert found["hold_slack_ns"] == pytest.approx(0.22)
    assert found["hold_corner"] == "slow"
    assert found["route_violations"] == 0


@pytest.mark.parametrize("gone", ["report", "drc", "log", "report_log", "sdc"])
def test_missing_report_fails(tmp_path, gone):
    folder = run_folder(tmp_path)
    names = {"report": "reports/ihp-sg13g2/stage_encoder/base/6_finish.rpt",
             "drc": "reports/ihp-sg13g2/stage_encoder/base/5_route_drc.rpt",
             "log": "logs/ihp-sg13g2/stage_encoder/base/5_2_route.log",
             "report_log": "logs/ihp-sg13g2/stage_encoder/base/6_report.log",
             "sdc": "results/ihp-sg13g2/stage_encoder/base/6_final.sdc"}
    (folder / names[gone]).unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(folder)


def test_one_corner_fails(tmp_path):
    one = REPORT_LOG.splitlines()[0] + "\n"
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(run_folder(tmp_path, report_log=one))


def test_narrow_derate_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(run_folder(tmp_path, sdc=FINAL_SDC.replace("1.0500", "1.0300")))


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(run_flow.FlowError):
        run_flow.run_flow(tmp_path / "work")
