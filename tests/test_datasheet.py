import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


def sweep_log(errors):
    """242 sweep lines whose final codes miss the best by the given errors, in turn."""
    lines = []
    for step in range(121):
        for side, sign in enumerate([-1, 1]):
            error = errors[(2 * step + side) % len(errors)]
            lines.append(f"sweep {step / 10:.1f} pF offset {sign * 7.3:+.2f} mV final {30 + error} best 30")
    return "\n".join(lines) + "\n"


def run_folder(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "tune" / f"{corner}_coffset_5p"
        folder.mkdir(parents=True)
        (folder / "tune_model_tb.log").write_text(text)
    return tmp_path


def fine_sweep(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "fine_sweep.py"), str(folder)],
                          capture_output=True, text=True)


def test_fine_sweep_counts_and_lists_misses(tmp_path):
    folder = run_folder(tmp_path, {"tt": sweep_log([0]), "ss": sweep_log([1, -3]), "ff": sweep_log([3, 0])})
    result = fine_sweep(folder)
    assert result.returncode == 0, result.stderr
    assert "| tt | 242 of 242 | 0 | +-7.30 |" in result.stdout
    assert "| ss | 121 of 242 | 3 | +-7.30 |" in result.stdout
    assert "| ff | 121 of 242 | 3 | +-7.30 |" in result.stdout
    assert "miss: ss, 0.0 pF, offset +7.30 mV: final 27, best 30" in result.stdout
    assert "miss: ff, 0.0 pF, offset -7.30 mV: final 33, best 30" in result.stdout
    assert result.stdout.count("miss:") == 242


def test_fine_sweep_fails_on_a_short_or_missing_log(tmp_path):
    short = sweep_log([0]).splitlines()[:-1]
    folder = run_folder(tmp_path, {"tt": sweep_log([0]), "ss": "\n".join(short) + "\n"})
    result = fine_sweep(folder)
    assert result.returncode == 1
    assert "241 searches" in result.stderr


def test_plot_readers(tmp_path):
    import datasheet_plots
    text = "window code 27 swing 3.905\nwindow code 28 swing 3.933\nfinal_code = 28\n"
    assert datasheet_plots.window_swings(text) == {27: 3.905, 28: 3.933}
    assert datasheet_plots.figure(text, "final_code") == 28
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figure(text, "tuned_swing_v")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_curve("curve 0 3.1\n")
    assert len(datasheet_plots.sweep_rows(sweep_log([0, 2]))) == 242


def test_results_table_from_a_run(tmp_path):
    import results_table
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "code_error,ss coffset=10p,0.0,LSB,schematic\ncode_error,ss coffset=0,2.0,LSB,schematic\n"
        "code_error,ss coffset=5p,1.0,LSB,schematic\ncode_error,tt coffset=0,1.0,LSB,schematic\n"
        "decision_error,ff,-1.5,mV,schematic\ndecision_error,tt,0.5,mV,schematic\n"
        "powerdown_current,ff,0.402,uA,schematic\n")
    table = "\n".join(["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
                      + [f"| {spec['about']} | x | 1 | | tt | 0 | 1 | met on the schematic |" for spec in results_table.specs()])
    (spec / "table.md").write_text(table + "\n")
    rows = {row[0]: row for row in results_table.rows(tmp_path)}
    # offsets in order 0, 5 and 10 pF whatever the file's order; margin to the worst
    assert rows["code_error"][2:7] == ["1", "2, 1, 0", "", "0", "schematic, extracted array"]
    # a two-sided row: the margin is to the nearer limit
    assert rows["decision_error"][1] == "-2 to 2 mV"
    assert rows["decision_error"][2:6] == ["0.5", "", "-1.5", "0.5"]
    assert rows["model_code"][6] == "model"
    assert rows["code_error"][7] == "met"
    # a figure that does not converge with the step gives its highest reading
    bound = results_table.UNCONVERGED["sleep.powerdown_current_ua"]
    assert rows["powerdown_current"][4] == f"up to {bound:.4g} (does not converge with the step)"
    assert rows["powerdown_current"][5] == f"{1 - bound:.4g}"


def test_results_table_needs_every_row_state(tmp_path):
    import results_table
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    (spec / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    with pytest.raises(results_table.TableError):
        results_table.rows(tmp_path)
