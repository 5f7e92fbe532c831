import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bench_run  # noqa: E402
import power_bench  # noqa: E402
from test_bench_runs import run_bench  # noqa: E402


def test_active_current_sums_both_levels_in_ua():
    assert power_bench.active_current(3.2e-6, 0.4e-6) == pytest.approx(3.6)
    assert power_bench.active_current(0.4e-6, 3.2e-6) == pytest.approx(3.6)


def test_a_level_drawing_nothing_or_backwards_fails():
    with pytest.raises(bench_run.BenchError):
        power_bench.active_current(3.2e-6, 0.0)
    with pytest.raises(bench_run.BenchError):
        power_bench.active_current(-3.2e-6, 0.4e-6)


def test_control_measures_from_release_to_done():
    text = power_bench.control(1.8)
    assert "when v(done)=0.9 rise=1" in text
    assert "from=1.2e-05 to=$&t_done" in text
    assert "vmeter_logic" not in text
    assert "vmeter_logic#branch" in power_bench.control(1.8, "logic")


@pytest.mark.parametrize("run", ["front", "logic"])
def test_burst_runs_stop_at_done(run):
    lines = power_bench.control(1.8, run).splitlines()
    stop = lines.index("stop when v(done)>0.9")
    assert stop < next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert "stop when" not in power_bench.control(1.8, run, sleep=True)


def test_carrier_share_spreads_the_pair_over_the_burst():
    extra, share = power_bench.carrier_share(9e-12, 2e-12, 50e-6, pair=4e-6)
    assert extra == pytest.approx(1.75e-6)
    assert share == pytest.approx(1.75e-6 * 46 / 50)
    with pytest.raises(bench_run.BenchError, match="drew"):
        power_bench.carrier_share(2e-12, 9e-12, 50e-6, pair=4e-6)
    with pytest.raises(bench_run.BenchError, match="no longer"):
        power_bench.carrier_share(9e-12, 2e-12, 3e-6, pair=4e-6)


def test_carrier_runs_whole_periods_inside_its_pair_alone():
    line = power_bench.carrier_source(1.8, on=10e-6, span=1e-6, period=100e-9, edge=2e-9)
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels.count(1.8) == 20
    assert min(time for time, level in zip(times, levels) if level > 0) == pytest.approx(10.002e-6)
    assert max(times) == pytest.approx(10.952e-6)
    assert "vcar car_s 0 0" in power_bench.control(1.8, "logic", sleep=True)
    assert "q_carrier" in power_bench.control(1.8, "logic") and "vcar" not in power_bench.control(1.8)


def test_clk_edges_count_both_ways_from_the_first_rise():
    assert power_bench.clk_edge(0.5e-6) == 0
    assert power_bench.clk_edge(1.0015e-6) == 1
    assert power_bench.clk_edge(2.0015e-6) == 2
    assert power_bench.clk_edge(50.0001e-6) == 50
    assert power_bench.clk_edge(70.0035e-6) == 70


def test_done_on_one_edge_passes():
    assert power_bench.same_done_edge(70.0035e-6, 70.0015e-6) == 70


def test_done_on_different_edges_fails():
    # R4-2: the logic run reached DONE ten cycles early
    with pytest.raises(bench_run.BenchError, match="logic run reached DONE on CLK edge 50 .*front-end run on edge 70"):
        power_bench.same_done_edge(70.0035e-6, 50.0015e-6)
    with pytest.raises(bench_run.BenchError):
        power_bench.same_done_edge(70.0035e-6, 71.0015e-6)


def test_both_decks_take_the_bench_clock():
    for deck in ["power_burst.sp", "power_logic.sp"]:
        clocks = [line for line in (ROOT / "benches" / deck).read_text().splitlines() if line.startswith("vclk ")]
        assert clocks == ["vclk clk_s 0 PULSE(0 {vdd} {clk_delay} 2n 2n {clk_period/2-2n} {clk_period})"]


def run_power_bench(tmp_path, answers, args=()):
    return run_bench(tmp_path, "power_bench.py", answers, args)


def test_power_bench_fails_when_the_runs_end_on_different_edges(tmp_path):
    answers = {"power_burst": "t_done = 7.00035e-05\ni_front = 3.1e-06",
               "power_logic": "t_done = 5.00015e-05\ni_logic = 0.4e-06\nq_carrier = 9e-12\nq_reference = 2e-12",
               "phase": "measures=1e-10"}
    result = run_power_bench(tmp_path, answers)
    assert result.returncode == 1
    assert "CLK edge 50" in result.stderr
    assert "active_current_ua" not in result.stdout


def test_power_bench_passes_the_clock_to_both_decks(tmp_path):
    reply = "t_done = 7.00035e-05\ni_front = 3.1e-06\ni_logic = 0.4e-06\nq_carrier = 9e-12\nq_reference = 2e-12"
    result = run_power_bench(tmp_path, {"power_burst": reply, "power_logic": reply, "phase": "measures=1e-10"})
    assert result.returncode == 0, result.stderr
    # 1.75 uA more over the carrier's pair, spread over the burst
    assert "logic_carrier_ua = 1.75" in result.stdout
    burst = 70.0035 - 12
    assert f"active_current_ua = {3.1 + 0.4 + 1.75 * (burst - 4) / burst:.6g}" in result.stdout
    for deck in ["front.sp", "logic.sp"]:
        lines = (tmp_path / deck).read_text().splitlines()
        assert ".param clk_delay=1e-06" in lines
        assert ".param clk_period=2e-06" in lines


def test_deck_takes_the_corner_files_first(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("r1 a $ROOT/x 1k\n")
    text = bench_run.deck_text(body, "/h.spice", "/n.spice", {"k": 2}, ".control\n.endc\n.end\n",
                               ["build/logic/a.spice"])
    lines = text.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param k=2" in lines
    assert f".include {ROOT / 'build/logic/a.spice'}" in lines
    assert f"r1 a {ROOT}/x 1k" in lines
    assert lines[-1] == ".end"
