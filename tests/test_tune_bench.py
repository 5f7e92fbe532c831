import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bench_run  # noqa: E402

spec = importlib.util.spec_from_file_location("tune_bench", ROOT / "benches" / "tune_bench.py")
tune_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tune_bench)


def test_parse_reads_meas_and_echo_lines():
    text = "\n".join([
        "tuned_swing         =  3.998521e+00 at=  5.597620e-05",
        "final_code = 46",
        "Note: No compatibility mode selected!",
        "vrect_tuned = -1.5e-3",
        "garbled = 3..1",
    ])
    figures = bench_run.parse_figures(text)
    assert figures == {"tuned_swing": 3.998521, "final_code": 46.0, "vrect_tuned": -0.0015}


def test_missing_figure_fails():
    with pytest.raises(tune_bench.BenchError, match="done_cycles"):
        bench_run.require({"final_code": 3.0}, ["final_code", "done_cycles"], "the burst")


def test_nan_figure_fails():
    with pytest.raises(tune_bench.BenchError):
        bench_run.require({"swing_4": float("nan")}, ["swing_4"], "the window")


def test_window_is_clipped_at_the_bank_ends():
    assert tune_bench.window_codes(33) == [32, 33, 34]
    assert tune_bench.window_codes(0) == [0, 1]
    assert tune_bench.window_codes(63) == [62, 63]


def test_window_widens_past_the_edge_that_holds_the_peak():
    assert tune_bench.widening(swings_peaking_at(40, range(32, 35))) == [35, 36]
    assert tune_bench.widening(swings_peaking_at(20, range(32, 35))) == [30, 31]
    assert tune_bench.widening(swings_peaking_at(33, range(32, 35))) == []


def test_window_stops_widening_at_the_bank_ends():
    assert tune_bench.widening(swings_peaking_at(70, range(57, 64))) == []
    assert tune_bench.widening(swings_peaking_at(-3, range(0, 4))) == []
    assert tune_bench.widening(swings_peaking_at(70, range(56, 62))) == [62, 63]


def search_of(final):
    """Codes and results of a clean search that ends at final."""
    codes, results, decided = [], [], 0
    for bit in range(5, -1, -1):
        codes += [decided | 1 << bit, decided | (1 << bit) - 1]
        results.append(bool(final >> bit & 1))
        decided |= final & 1 << bit
    return codes, results


def test_applied_codes_of_a_clean_search():
    for final in (0, 1, 32, 45, 46, 63):
        assert tune_bench.applied_codes(*search_of(final)) == final


def test_a_dropped_code_event_fails():
    codes, results = search_of(45)
    codes[4] = 39
    with pytest.raises(tune_bench.BenchError, match="cycle 4"):
        tune_bench.applied_codes(codes, results)
    codes, results = search_of(45)
    results[1] = not results[1]
    with pytest.raises(tune_bench.BenchError, match="cycle 4"):
        tune_bench.applied_codes(codes, results)


def test_a_short_search_log_fails():
    codes, results = search_of(45)
    with pytest.raises(tune_bench.BenchError):
        tune_bench.applied_codes(codes[:11], results)
    with pytest.raises(tune_bench.BenchError):
        tune_bench.applied_codes(codes, results[:5])


def burst_sequence(codes, results, vdd=1.8):
    figures = {}
    for cycle, code in enumerate(codes):
        figures.update({f"cycle{cycle}_c{bit}": vdd * (code >> bit & 1) for bit in range(6)})
    figures.update({f"result{index}": vdd * result for index, result in enumerate(results)})
    return figures


def test_search_sequence_reads_the_pins():
    codes, results = search_of(45)
    assert tune_bench.search_sequence(burst_sequence(codes, results), 1.8) == (codes, results)


def test_a_result_between_levels_fails():
    figures = burst_sequence(*search_of(45))
    figures["result2"] = 0.85
    with pytest.raises(tune_bench.BenchError, match="RESULT"):
        tune_bench.search_sequence(figures, 1.8)
    del figures["result2"]
    with pytest.raises(tune_bench.BenchError, match="result2"):
        tune_bench.search_sequence(figures, 1.8)


def test_supply_drift_is_the_larger_move_to_the_end():
    burst = {"vsup_read": 3.004, "vsup_end": 3.0, "tap_read": 1.0, "tap_end": 1.01}
    assert tune_bench.settled_supplies(burst) == pytest.approx(0.010)
    burst.update(vsup_read=2.97)
    assert tune_bench.settled_supplies(burst) == pytest.approx(0.030)
    burst.update(vsup_read=3.0, tap_read=1.05)
    assert tune_bench.settled_supplies(burst) == pytest.approx(0.040)
    del burst["tap_end"]
    with pytest.raises(tune_bench.BenchError):
        tune_bench.settled_supplies(burst)


def swings_peaking_at(peak, codes):
    return {code: 4.0 - 0.02 * (code - peak) ** 2 for code in codes}


def test_known_best_code_and_errors():
    swings = swings_peaking_at(35, range(30, 37))
    figures = tune_bench.tune_figures(33, 3.92, swings)
    assert figures["best_code"] == 35
    assert figures["code_error_lsb"] == 2
    assert figures["swing_error_pct"] == pytest.approx(2.0)


def test_error_has_the_same_size_either_side():
    above = tune_bench.tune_figures(31, 3.9, swings_peaking_at(33, range(28, 35)))
    below = tune_bench.tune_figures(35, 3.9, swings_peaking_at(33, range(32, 39)))
    assert above["code_error_lsb"] == below["code_error_lsb"] == 2


def test_unequal_swings_in_both_orders():
    first = tune_bench.tune_figures(10, 3.0, {9: 3.1, 10: 3.3, 11: 3.2})
    second = tune_bench.tune_figures(10, 3.0, {11: 3.2, 10: 3.3, 9: 3.1})
    assert first["best_code"] == second["best_code"] == 10
    swapped = tune_bench.tune_figures(10, 3.0, {9: 3.1, 10: 3.2, 11: 3.3, 12: 3.25})
    assert swapped["best_code"] == 11


def test_peak_on_the_window_edge_gives_no_best_code():
    assert tune_bench.tune_figures(20, 3.0, swings_peaking_at(30, range(17, 24))) is None
    assert tune_bench.tune_figures(20, 3.0, swings_peaking_at(10, range(17, 24))) is None


def test_peak_at_the_bank_end_is_bounded():
    figures = tune_bench.tune_figures(1, 3.0, swings_peaking_at(-5, range(0, 5)))
    assert figures["best_code"] == 0


def test_larger_tuned_swing_gives_a_negative_error():
    figures = tune_bench.tune_figures(5, 4.4, swings_peaking_at(5, range(2, 9)))
    assert figures["swing_error_pct"] == pytest.approx(-10.0)


def test_empty_or_dead_window_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.tune_figures(5, 3.0, {})
    with pytest.raises(tune_bench.BenchError):
        tune_bench.tune_figures(5, 3.0, {4: -1.0, 5: -0.5, 6: -2.0})


def test_final_code_from_pin_levels():
    assert tune_bench.final_code([1.8, 0.0, 1.8, 1.8, 0.0, 1.8], 1.8) == 45
    assert tune_bench.final_code([0.0, 0.0, 0.0, 0.0, 0.0, 1.62], 1.62) == 32


def test_final_code_rejects_odd_pins():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.final_code([1.8] * 5, 1.8)
    with pytest.raises(tune_bench.BenchError):
        tune_bench.final_code([1.8, 0.0, 5.0, 0.0, 0.0, 0.0], 1.8)


def test_done_cycles_counts_edges_after_the_search_start():
    # search starts at the edge of 45 us, its first hold rises at 46 us;
    # DONE rises half a cycle after the twelfth edge, at 69 us
    assert tune_bench.done_cycles(46e-6, 70e-6) == 12
    assert tune_bench.done_cycles(46e-6, 72e-6) == 13


def test_done_before_the_search_fails():
    with pytest.raises(tune_bench.BenchError):
        tune_bench.done_cycles(70e-6, 46e-6)


def test_window_deck_starts_from_the_burst_state():
    control = tune_bench.window_control([5, 6], [2.7] + [1.0] * (len(tune_bench.SLOW_NODES) - 1))
    assert ".ic v(vrect)=2.7" in control
    assert ".ic v(xref.xbank.tap)=1" in control
    assert control.count("alterparam code=") == 2
