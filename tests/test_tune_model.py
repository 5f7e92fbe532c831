import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tune_model  # noqa: E402
from bench_run import BenchError  # noqa: E402

OMEGA = 2 * math.pi * 13.56e6
VOC = complex(0.1247, 0.7462)
ZTH = complex(89.35, 526.72)


def straight_bank(front_g=30e-6):
    """A lossless bank of 380 fF a code and a fixed front end, the same at both peaks."""
    params = {"voc_re": VOC.real, "voc_im": VOC.imag, "zth_re": ZTH.real, "zth_im": ZTH.imag}
    for code in range(64):
        params[f"c_bank_{code}"] = 4e-12 + 0.38e-12 * code
        params[f"g_bank_{code}"] = 0.0
    params.update(v_low=3.6, v_high=4.0, held_low=0.30, held_high=0.35, cmp_offset=0.0, ready_delay_ns=7.0)
    for state in ["load", "hold"]:
        for peak in ["low", "high"]:
            params[f"c_{state}_{peak}"] = 0.3e-12
            params[f"g_{state}_{peak}"] = front_g
    return params


def peak(params, code, offset):
    admittance = complex(params[f"g_bank_{code}"] + params["g_load_high"],
                         OMEGA * (params[f"c_bank_{code}"] + params["c_load_high"] + offset))
    return abs(VOC / (1 + ZTH * admittance))


def test_farads_reads_spice_values():
    assert tune_model.farads("5p") == pytest.approx(5e-12)
    assert tune_model.farads("10p") == pytest.approx(10e-12)
    assert tune_model.farads("0") == 0.0
    assert tune_model.farads("2.5n") == pytest.approx(2.5e-9)


@pytest.mark.parametrize("text", ["", "p", "5x", "5pp", "five"])
def test_farads_rejects_garbled_values(text):
    with pytest.raises(BenchError):
        tune_model.farads(text)


def test_offset_bound_takes_the_tighter_row():
    params = {"held_low": 0.30, "held_high": 0.348, "v_low": 3.6, "v_high": 4.0}
    # 0.12 V a volt of peak: 7.2 mV from the tank row, 12.9 mV from the detector row
    assert tune_model.offset_bound(params, 0.14) == pytest.approx(7.2e-3)
    # A divider of 0.5 makes the detector row the tighter, 3.6 mV
    assert tune_model.offset_bound(params, 0.5) == pytest.approx(3.6e-3)


def test_model_figures_against_the_burst():
    model = {"model_final_code": 28.0, "model_tuned_swing_v": 3.9, "model_sweep_code_error_lsb": 3.0}
    assert tune_model.model_figures(model, 30, 3.8) == pytest.approx(
        {"model_code_diff_lsb": 2, "model_swing_diff_pct": 100 * 0.1 / 3.8, "model_sweep_code_error_lsb": 3})
    low = dict(model, model_final_code=31.0, model_tuned_swing_v=3.7)
    assert tune_model.model_figures(low, 30, 3.8)["model_code_diff_lsb"] == 1
    assert tune_model.model_figures(low, 30, 3.8)["model_swing_diff_pct"] == pytest.approx(100 * 0.1 / 3.8)


def test_model_figures_need_every_figure():
    with pytest.raises(BenchError, match="model_sweep_code_error_lsb"):
        tune_model.model_figures({"model_final_code": 28.0, "model_tuned_swing_v": 3.9}, 28, 3.8)


def test_parameters_that_no_block_gives_fail():
    params = straight_bank()
    params["c_bank_40"] = -1e-12
    with pytest.raises(BenchError, match="code 40"):
        tune_model.check_parameters(params, [0.14, 0.14])
    params = straight_bank()
    params["held_high"] = 0.2
    with pytest.raises(BenchError, match="held value"):
        tune_model.check_parameters(params, [0.14, 0.14])


def test_model_lands_on_the_peak_of_its_equation(tmp_path):
    params = straight_bank()
    offset = 5e-12
    best = max(range(64), key=lambda code: peak(params, code, offset))
    model = tune_model.run_model(tmp_path, params, offset, 2e-3)
    assert model["model_best_code"] == best
    assert model["model_final_code"] == best
    assert model["model_tuned_swing_v"] == pytest.approx(peak(params, best, offset), rel=1e-5)
    # Twice the front end's loss
    lossy_params = straight_bank(front_g=60e-6)
    lossy = tune_model.run_model(tmp_path, lossy_params, offset, 2e-3)
    assert lossy["model_tuned_swing_v"] == pytest.approx(peak(lossy_params, best, offset), rel=1e-5)
    assert lossy["model_tuned_swing_v"] < 0.95 * model["model_tuned_swing_v"]


def test_model_without_a_parameter_fails(tmp_path):
    params = straight_bank()
    del params["zth_im"]
    with pytest.raises(BenchError):
        tune_model.run_model(tmp_path, params, 5e-12, 2e-3)


def test_loaded_q_counts_the_offset_and_every_loss():
    params = {"zth_re": 1e9, "zth_im": 0.0, "c_bank_5": 20e-12, "g_bank_5": 60e-6, "c_load_high": 1e-12,
              "g_load_high": 40e-6}
    # w (20 + 1 + 1) pF over 100 uS and the loop's 1 nS
    assert tune_model.loaded_q(params, 5, 1e-12) == pytest.approx(OMEGA * 22e-12 / (100e-6 + 1e-9))
    assert tune_model.loaded_q(params, 5, 0.0) == pytest.approx(OMEGA * 21e-12 / (100e-6 + 1e-9))
