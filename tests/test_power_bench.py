import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bench_run  # noqa: E402
import power_bench  # noqa: E402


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
    assert "from=2e-05 to=$&t_done" in text
    assert "vmeter_logic" not in text
    assert "vmeter_logic#branch" in power_bench.control(1.8, "logic")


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
