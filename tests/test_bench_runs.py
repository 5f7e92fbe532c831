import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

def search_lines(final, dropped=None):
    """The burst's reading of a clean search that ends at final."""
    lines, decided = [], 0
    for bit in range(5, -1, -1):
        cycle = 2 * (5 - bit)
        for offset, code in enumerate([decided | 1 << bit, decided | (1 << bit) - 1]):
            if cycle + offset == dropped:
                code ^= 1
            lines += [f"cycle{cycle + offset}_c{pin} = {1.8 * (code >> pin & 1)}" for pin in range(6)]
        lines.append(f"result{5 - bit} = {1.8 * (final >> bit & 1)}")
        decided |= final & 1 << bit
    return lines


BURST = "\n".join([
    "t_search            =  4.600340e-05",
    "t_done              =  7.000333e-05",
    "vrect_search        =  1.61e+00",
    "tuned_swing         =  3.80e+00 at=  7.97e-05",
    "vsup_read = 3.102", "vsup_end = 3.1", "tap_read = 0.998", "tap_end = 1.0",
] + [f"level_c{bit}             =  {level}" for bit, level in enumerate([0, 0, 0, 1.8, 0, 1.8])]
  + [f"state_{index}             =  1.0" for index in range(17)]
  + search_lines(40)
  + [f"{name}{index} = {5e-5 + 4e-6 * index + delay}" for index in range(6)
     for name, delay in [("clk", 1e-9), ("strobe", 2.5e-9), ("ready", 8e-9), ("close", 9e-9)]]
  + [f"{side}{index} = {level}" for index in range(6) for side, level in [("ca", 0.35), ("cb", 0.34)]])

# Block decks of the model part: a straight bank of 380 fF a code, the bench's
# loop, and a front end whose figures are the same at both peaks
MODEL = {
    "model_tank": "\n".join(["voc_re = 0.1247", "voc_im = 0.7462", "zth_re = 89.35", "zth_im = 526.72"]
                            + [f"c_bank_{code} = {4e-12 + 0.38e-12 * code}" for code in range(64)]
                            + [f"g_bank_{code} = 0" for code in range(64)]),
    "model_front": "\n".join([f"front_{kind}_{state}_{peak} = {value}" for state in ["load", "hold"]
                              for peak in ["low", "high"] for kind, value in [("g", 30e-6), ("c", 2e-12)]]
                             + ["divider_low = 0.14", "divider_high = 0.14", "held_low = 0.30", "held_high = 0.35"]),
    "model_comparator": "cmp_offset = 0\nready_delay_ns = 7",
}


def run_bench(tmp_path, script, answers, args=(), vdd="1.8"):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").symlink_to(ROOT / "tests/cases/fake_ngspice.py")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    env = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", FAKE_NGSPICE=json.dumps(answers),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_COFFSET="5p", SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, ROOT / "benches" / script, *args],
                          capture_output=True, text=True, env=env)


def window_peaking_at(peak, codes):
    """Window swings for the stand-in ngspice, by code."""
    return {str(code): 3.85 - 0.01 * (code - peak) ** 2 for code in codes}


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_tune_bench_end_to_end(tmp_path):
    window = window_peaking_at(42, range(35, 46))
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": BURST, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["final_code"] == 40
    assert out["done_cycles"] == 12
    assert out["best_code"] == 42
    assert out["code_error_lsb"] == 2
    assert abs(out["swing_error_pct"] - 100 * (1 - 3.80 / 3.85)) < 1e-3
    assert abs(out["supply_drift_mv"] - 2) < 1e-6
    # The model's peak at 5 pF lies where w (C_bank + 2 pF + 5 pF) meets the loop
    assert out["model_code_diff_lsb"] == abs(out["model_final_code"] - 40)
    assert out["model_final_code"] == out["model_best_code"]
    assert abs(out["model_swing_diff_pct"] - 100 * abs(out["model_tuned_swing_v"] - 3.80) / 3.80) < 1e-3


def test_tune_bench_fails_without_a_model_parameter(tmp_path):
    window = window_peaking_at(42, range(35, 46))
    model = dict(MODEL, model_comparator="cmp_offset = 0")
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": BURST, "tune_window": window, "phase": "measures=1e-10", **model})
    assert result.returncode == 1
    assert "ready_delay_ns" in result.stderr


def test_tune_bench_widens_the_window_to_the_peak(tmp_path):
    window = window_peaking_at(46, range(30, 55))
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": BURST, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert out["best_code"] == 46
    assert out["code_error_lsb"] == 6
    # 39 to 41, then two codes at a time while the peak is on the edge, to 47
    assert "window code 47 swing" in result.stdout
    assert "window code 48 swing" not in result.stdout
    assert "window code 38 swing" not in result.stdout


def test_tune_bench_fails_on_a_dropped_code(tmp_path):
    window = window_peaking_at(42, range(35, 46))
    burst = BURST.replace("\n".join(search_lines(40)), "\n".join(search_lines(40, dropped=7)))
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": burst, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 1
    assert "search cycle 7" in result.stderr


def test_tune_bench_prints_the_supply_drift(tmp_path):
    window = window_peaking_at(42, range(35, 46))
    burst = BURST.replace("tap_read = 0.998", "tap_read = 0.95")
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": burst, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["supply_drift_mv"] - 50) < 1e-6


def test_tune_bench_fails_without_a_supply_reading(tmp_path):
    window = window_peaking_at(42, range(35, 46))
    burst = BURST.replace("tap_read = 0.998", "tap_read = 0.9.8")
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": burst, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 1
    assert "tap_read" in result.stderr


def test_tune_bench_fails_on_a_missing_swing(tmp_path):
    window = window_peaking_at(42, [code for code in range(35, 46) if code != 40])
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": BURST, "tune_window": window, "phase": "measures=1e-10", **MODEL})
    assert result.returncode == 1
    assert "swing_40" in result.stderr


def test_tune_bench_fails_on_a_garbled_burst(tmp_path):
    garbled = BURST.replace("t_done              =  7.000333e-05", "t_done = nan")
    result = run_bench(tmp_path, "tune_bench.py", {"tune_burst": garbled, "tune_window": {}, "phase": "measures=1e-10"})
    assert result.returncode == 1


def test_tune_bench_fails_when_ngspice_fails(tmp_path):
    result = run_bench(tmp_path, "tune_bench.py", {})
    assert result.returncode == 1


def test_power_bench_sums_both_runs(tmp_path):
    # the carrier's pair draws 5 pC more than the pair before: 1.25 uA over
    # 4 us, and 1.15 uA over the 50 us burst
    reply = "t_done = 6.2e-05\ni_front = 3.1e-06\ni_logic = 0.4e-06\nq_carrier = 7e-12\nq_reference = 2e-12"
    result = run_bench(tmp_path, "power_bench.py", {"power_burst": reply, "power_logic": reply, "phase": "measures=1e-10"})
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    assert abs(out["logic_carrier_ua"] - 1.25) < 1e-6
    assert abs(out["active_current_ua"] - 4.65) < 1e-6
    assert abs(out["burst_us"] - 50) < 1e-6


def test_power_bench_sleep_reads_powerdown(tmp_path):
    reply = "i_front = 0.2e-06\ni_logic = 0.3e-06"
    result = run_bench(tmp_path, "power_bench.py", {"power_burst": reply, "power_logic": reply, "phase": "measures=1e-10"}, ["sleep"])
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["powerdown_current_ua"] - 0.5) < 1e-6


def test_power_bench_fails_without_a_current(tmp_path):
    partial = "t_done = 7.0e-05\ni_front = 3.1e-06"
    result = run_bench(tmp_path, "power_bench.py", {"power_burst": partial, "power_logic": partial, "phase": "measures=1e-10"})
    assert result.returncode == 1
    assert "i_logic" in result.stderr


def test_startup_bench_passes_the_deck_figures_on(tmp_path):
    deck = "bias_current_ua = 2.1\nheld_final_v = 0.41\nstartup: held value still moving at the end of the hold"
    result = run_bench(tmp_path, "startup_bench.py", {"startup": deck, "phase": "measures=1e-10"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bias_current_ua"] == 2.1
    assert "startup: held value still moving" in result.stdout
    assert "d_buffer(rise_delay=1e-10 fall_delay=1e-10)" in (tmp_path / "tuner_phase_gates.spice").read_text()


def test_startup_bench_fails_without_gate_delays(tmp_path):
    result = run_bench(tmp_path, "startup_bench.py", {"startup": "bias_current_ua = 2.1"})
    assert result.returncode == 1
    assert "phase_delays" in result.stderr
