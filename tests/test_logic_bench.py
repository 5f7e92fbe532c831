import importlib.util
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

# w = 1 rad/s
UNIT_FREQ = 1 / (2 * math.pi)


def test_thevenin_of_the_coil_alone():
    voc, z_th = logic_bench.thevenin(amp=1.0, freq=UNIT_FREQ, r_src=1.0, c_ser=1.0, l_pri=1.0,
                                     l_coil=1.0, k=0.0, r_loss=1.0)
    assert voc == 0
    # j1 across 1 ohm
    assert z_th == pytest.approx(0.5 + 0.5j)


def test_thevenin_through_a_resonant_loop():
    # Loop resonant at w = 1: 2 ohm alone, M = 0.5 H reflects 0.125 ohm
    voc, z_th = logic_bench.thevenin(amp=4.0, freq=UNIT_FREQ, r_src=2.0, c_ser=1.0, l_pri=1.0,
                                     l_coil=1.0, k=0.5, r_loss=1e15)
    assert voc == pytest.approx(1j, abs=1e-12)
    assert z_th == pytest.approx(0.125 + 1j)


def test_best_capacitance_of_a_lossless_source():
    # 1 H at w = 1 resonates with 1 F
    assert logic_bench.best_capacitance(1j, 0.0, UNIT_FREQ) == pytest.approx(1.0)


def peak(params, code, c_offset):
    """The tank model's steady peak with a constant front end."""
    y = params[f"g_bank_{code}"] + params["g_load_low"] + 2j * math.pi * 13.56e6 * (
        params[f"c_bank_{code}"] + params["c_load_low"] + c_offset)
    z_th = complex(params["zth_re"], params["zth_im"])
    return abs(complex(params["voc_re"], params["voc_im"])) / abs(1 + z_th * y)


def test_nominal_bank_peaks_at_33_with_5_pf():
    params = logic_bench.nominal_params()
    assert max(range(64), key=lambda code: peak(params, code, 5e-12)) == 33
    assert max(range(64), key=lambda code: peak(params, code, 0.0)) == 46
    # About the 4 V tuned peak that benches/field.spice is set for
    assert 3.9 < peak(params, 33, 5e-12) < 4.3


def test_nominal_params_name_every_parameter_once(tmp_path):
    names = ["voc_re", "voc_im", "zth_re", "zth_im", "v_low", "v_high", "held_low", "held_high",
             "cmp_offset", "ready_delay_ns"]
    names += [f"{kind}_{state}_{level}" for kind in "cg" for state in ("load", "hold") for level in ("low", "high")]
    names += [f"{kind}_bank_{code}" for kind in "cg" for code in range(64)]
    path = tmp_path / "nominal.params"
    logic_bench.write_params(logic_bench.nominal_params(), path)
    lines = path.read_text().splitlines()
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(names)
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines)


def test_count_is_read_with_its_failures():
    text = "\n".join(["late bit 0: moved 31 and 29", "FAIL sweep, 1.000 us: CODE 3",
                      "FAIL sweep, 3.000 us: CODE 4", "failures = 2", ""])
    count, lines = logic_bench.read_count(text, "failures")
    assert count == 2
    assert lines == ["late bit 0: moved 31 and 29", "FAIL sweep, 1.000 us: CODE 3", "FAIL sweep, 3.000 us: CODE 4"]


@pytest.mark.parametrize("text, message", [
    ("FAIL a\nfailures = 1x", "garbled"),
    ("failures = -1", "garbled"),
    ("FAIL a\nfailures = 0", "0, but 1 FAIL"),
    ("failures = 0\nfailures = 0", "2 failures counts"),
    ("failures = 0\nFAIL late", "not the last line"),
    ("FAIL a\nFAIL b", "no failures count"),
    ("", "no failures count"),
])
def test_garbled_or_missing_count_fails(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_count(text, "failures")


def bench_of(tmp_path, body):
    source = tmp_path / "stand_in_tb.sv"
    source.write_text(f"module stand_in_tb; initial begin {body} end endmodule\n")
    return logic_bench.simulate(tmp_path, "stand_in_tb", [str(source)])


def test_simulation_output_comes_back_without_vvp_notes(tmp_path):
    text = bench_of(tmp_path, '$display("failures = 0"); $finish;')
    assert logic_bench.read_count(text, "failures") == (0, [])


def test_crashed_simulation_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="vvp exit 1"):
        bench_of(tmp_path, '$display("failures = 0"); $fatal(1);')


def test_simulation_that_does_not_finish_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="did not finish"):
        bench_of(tmp_path, '$display("failures = 0");')


def test_simulation_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        bench_of(tmp_path, "no_such_task;")
