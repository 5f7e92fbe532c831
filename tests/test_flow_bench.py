import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import bench_run  # noqa: E402
import flow_bench  # noqa: E402

SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
PHASE = {"u_phase.g_clk_delay[0].u_delay": "sky130_fd_sc_hd__clkdlybuf4s50_1",
         "u_phase.u_cmp": "sky130_fd_sc_hd__and3_1", "u_phase.u_gclk": "sky130_fd_sc_hd__and2_1"}


def test_timing_run_gives_its_slacks_in_ns():
    setup, hold, cells, clocks = flow_bench.parse_sta(SLOW, "slow")
    assert setup == pytest.approx(2.9206289324794534, abs=1e-12)
    assert hold == pytest.approx(0.375617658719431, abs=1e-12)
    assert cells == PHASE
    assert clocks == {"CLK": (pytest.approx(2.9206289), pytest.approx(0.3756177)),
                      "CAR": (pytest.approx(71.150613), pytest.approx(0.8372312)),
                      "READY": (pytest.approx(2.9206289), None)}


def test_negative_slack_keeps_its_sign():
    text = SLOW.replace("setup_slack_ns = 2.9206289324794534", "setup_slack_ns = -1.25")
    assert flow_bench.parse_sta(text, "slow")[0] == -1.25


@pytest.mark.parametrize("slow, fast", [(2.92, 4.43), (4.43, 2.92)])
def test_worst_is_the_smaller_slack_in_either_order(slow, fast):
    value, corner = flow_bench.worst({"slow": slow, "fast": fast})
    assert value == 2.92
    assert corner == ("slow" if slow < fast else "fast")


def test_worst_of_the_case_corners():
    runs = {"slow": flow_bench.parse_sta(SLOW, "slow"), "fast": flow_bench.parse_sta(FAST, "fast")}
    assert flow_bench.worst({corner: run[0] for corner, run in runs.items()}) == (pytest.approx(2.9206289), "slow")
    assert flow_bench.worst({corner: run[1] for corner, run in runs.items()}) == (pytest.approx(0.0594236), "fast")
    with pytest.raises(bench_run.BenchError):
        flow_bench.worst({})


@pytest.mark.parametrize("change", [
    ("hold_slack_ns = 0.375617658719431\n", ""),
    ("setup_slack_ns = 2.9206289324794534", "setup_slack_ns = INF"),
    ("setup_slack_ns = 2.9206289324794534", "setup_slack_ns = 1.0000000433293989e+39"),
    ("hold_slack_ns = 0.375617658719431", "hold_slack_ns = nan"),
    ("hold_slack_ns = 0.375617658719431", "hold_slack_ns = 0.37ns"),
    ("time_unit_s = 9.999999717180685e-10", "time_unit_s = 1e-12"),
    ("time_unit_s = 9.999999717180685e-10\n", ""),
    ("hold_slack_ns = 0.375617658719431", "hold_slack_ns = 0.375617658719431\nhold_slack_ns = 0.1"),
    ("unclocked_registers = 0\n", ""),
    ("unclocked_registers = 0", "unclocked_registers = 0.5"),
    ("unclocked_registers = 0", "unclocked_registers = nan"),
    ("unclocked_registers = 0", "unclocked_registers = 0\nunclocked_registers = 0"),
])
def test_missing_or_garbled_timing_fails(change):
    with pytest.raises(bench_run.BenchError):
        flow_bench.parse_sta(SLOW.replace(*change), "slow")


def test_a_register_without_a_clock_fails():
    text = SLOW.replace("unclocked_registers = 0", "unclocked u_phase.u_acq/CLK\nunclocked_registers = 1")
    with pytest.raises(bench_run.BenchError, match="1 registers have no clock"):
        flow_bench.parse_sta(text, "slow")


@pytest.mark.parametrize("change", [
    ("clock_slack_ns CAR 71.15061330795288", "clock_slack_ns CAR none"),
    ("clock_slack_ns CAR 71.15061330795288", "clock_slack_ns CAR INF"),
    ("clock_slack_ns CAR 71.15061330795288", "clock_slack_ns CAR 1.0000000433293989e+39"),
    ("clock_slack_ns CAR 71.15061330795288 0.8372311592102051", "clock_slack_ns CAR 71.15061330795288 0.84ns"),
    ("clock_slack_ns CAR 71.15061330795288 0.8372311592102051", "clock_slack_ns CAR 71.15061330795288"),
    ("clock_slack_ns CAR", "clock_slack_ns CLK"),
])
def test_missing_or_garbled_clock_slack_fails(change):
    with pytest.raises(bench_run.BenchError):
        flow_bench.parse_sta(SLOW.replace(*change), "slow")


def test_timing_run_without_clocks_fails():
    text = "\n".join(line for line in SLOW.splitlines() if not line.startswith("clock_slack_ns"))
    with pytest.raises(bench_run.BenchError, match="no clock"):
        flow_bench.parse_sta(text, "slow")


def test_empty_timing_run_fails():
    with pytest.raises(bench_run.BenchError):
        flow_bench.parse_sta("", "fast")


def test_phase_cells_of_the_netlist():
    assert flow_bench.netlist_phase_cells((CASES / "flow_yosys.v").read_text()) == PHASE


def test_a_resized_removed_or_added_phase_cell_fails():
    flow_bench.check_phase_cells(PHASE, dict(PHASE))
    for routed in (dict(PHASE, **{"u_phase.u_gclk": "sky130_fd_sc_hd__and2_2"}),
                   {name: cell for name, cell in PHASE.items() if name != "u_phase.u_cmp"},
                   dict(PHASE, **{"u_phase.u_gclk_clone": "sky130_fd_sc_hd__and2_1"})):
        with pytest.raises(bench_run.BenchError):
            flow_bench.check_phase_cells(PHASE, routed)
    with pytest.raises(bench_run.BenchError):
        flow_bench.check_phase_cells({}, {})


def test_route_metrics_give_routing_and_antenna_counts():
    assert flow_bench.route_errors((CASES / "flow_route.json").read_text()) == (3, 1)


@pytest.mark.parametrize("text", [
    "{}",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps([0, 0]),
    '{"detailedroute__route__drc_errors": 0,',
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(bench_run.BenchError):
        flow_bench.route_errors(text)


def test_drc_report_items():
    text = (CASES / "flow_drc.lyrdb").read_text()
    assert flow_bench.drc_items(text) == 2
    start, end = text.index(" <items>"), text.index("</items>")
    assert flow_bench.drc_items(text[:start] + " <items>\n " + text[end:]) == 0


@pytest.mark.parametrize("cut", ["items", "categories", "end"])
def test_missing_or_garbled_drc_report_fails(cut):
    text = (CASES / "flow_drc.lyrdb").read_text()
    if cut == "end":
        text = text[:len(text) // 2]
    else:
        text = text[:text.index(f" <{cut}>")] + text[text.index(f"</{cut}>") + len(f"</{cut}>"):]
    with pytest.raises(bench_run.BenchError):
        flow_bench.drc_items(text)


def test_flow_variables():
    text = "RESULTS_DIR: /w/results\nSLOW_LIB_FILES: /lib/ss.lib\nmake: Nothing to be done.\n"
    assert flow_bench.parse_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/w/results", "SLOW_LIB_FILES": "/lib/ss.lib"}
    with pytest.raises(bench_run.BenchError):
        flow_bench.parse_variables("RESULTS_DIR: /w/results\nLOG_DIR: \n", ["RESULTS_DIR", "LOG_DIR"])


def run_bench(tmp_path, fault=""):
    binary = tmp_path / "bin"
    binary.mkdir()
    for name in ("make", "openroad"):
        (binary / name).symlink_to(CASES / "fake_flow.py")
    env = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path), FAKE_FLOW=fault)
    return subprocess.run([sys.executable, ROOT / "benches" / "flow_bench.py"], capture_output=True, text=True, env=env)


def test_flow_bench_end_to_end(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 2.9206", "hold_slack_ns = 0.0594", "route_violations = 6"]
    assert "slow, setup and hold slack of each clock: CLK 2.921 and 0.376 ns, CAR 71.151 and 0.837 ns, " \
           "READY 2.921 and none ns" in result.stderr


@pytest.mark.parametrize("fault", ["make", "crash", "sta_fast", "1_2_yosys.v", "5_2_route.json", "6_drc.lyrdb"])
def test_flow_bench_prints_nothing_when_a_step_fails(tmp_path, fault):
    result = run_bench(tmp_path, fault)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("flow_bench: ")
