import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phase_gates  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = phase_gates.read_kit_pins((CASES / "gate_cells.spice").read_text())


def small_plan(design=None):
    design = design or json.loads((CASES / "phase_small.json").read_text())
    return phase_gates.plan(design, "gating", KIT)


def measured(plan, rise=100e-12, fall=200e-12):
    """Delay deck figures, every arc at the same rise and fall delay."""
    figures = {}
    for line in phase_gates.delay_deck(plan, KIT, 1.8).splitlines():
        if line.startswith(".measure"):
            name = line.split()[2]
            figures[name.lower()] = rise if name.endswith("rise_delay") else fall
    return figures


def test_known_netlist_gives_its_gates_and_delays():
    plan = small_plan()
    delays = phase_gates.gate_delays(plan, measured(plan))
    assert delays == {"u_delay": (100e-12, 200e-12), "u_gclk": (100e-12, 200e-12), "u_go": (100e-12, 200e-12)}
    lines = phase_gates.gate_netlist(plan, delays, KIT, "gates").splitlines()
    assert lines[0] == ".subckt gates clk en ready s VDD VSS"
    assert ".model g_u_go d_or(rise_delay=1e-10 fall_delay=2e-10)" in lines
    # Inverted pin, analog inputs through bridges, the output cell as transistors
    assert "au_go [d_ready ~en] go g_u_go" in lines
    assert "au_gclk [d_clk en] chain_0 g_u_gclk" in lines
    assert "au_delay chain_0 chain_1 g_u_delay" in lines
    assert "ain_clk [clk] [d_clk] phase_in" in lines
    assert "Xload_clk_0 clk VSS VSS VSS VDD VDD load_clk_0_X_open sky130_fd_sc_hd__and2_1" in lines
    assert "aout_chain_1 [chain_1] [a_chain_1] phase_out" in lines
    assert "Xu_s a_chain_1 a_go VSS VSS VDD VDD s sky130_fd_sc_hd__and2b_1" in lines


def test_delay_deck_loads_each_gate_with_its_readers():
    deck = phase_gates.delay_deck(small_plan(), KIT, 1.8)
    # u_go drives the output cell's B pin; its B_N arc inverts
    assert "Xa3_load0 VSS a3_out VSS VSS VDD VDD a3_load0_X_open sky130_fd_sc_hd__and2b_1" in deck
    assert ".measure tran u_go__b_n__fall_delay trig v(a4_in) val=0.9 rise=1 targ v(a4_out) val=0.9 fall=1" in deck
    # the A pin of an OR passes with B_N high
    assert "Xa3_dut a3_in VDD VSS VSS VDD VDD a3_out sky130_fd_sc_hd__or2b_1" in deck


def test_unknown_cell_fails():
    design = json.loads((CASES / "phase_small.json").read_text())
    design["modules"]["gating"]["cells"]["u_delay"]["type"] = "sky130_fd_sc_hd__dlxtp_1"
    design["modules"]["gating"]["cells"]["u_delay"]["connections"] = {"D": [3], "GATE": [6], "Q": [7]}
    with pytest.raises(phase_gates.PhaseGateError, match="no digital gate"):
        small_plan(design)


def test_cell_missing_from_the_kit_fails():
    design = json.loads((CASES / "phase_small.json").read_text())
    design["modules"]["gating"]["cells"]["u_go"]["type"] = "sky130_fd_sc_hd__or2b_4"
    with pytest.raises(phase_gates.PhaseGateError, match="lacks"):
        small_plan(design)


def test_missing_delay_fails():
    plan = small_plan()
    figures = measured(plan)
    del figures["u_go__b_n__rise_delay"]
    with pytest.raises(phase_gates.PhaseGateError, match="u_go__b_n__rise_delay"):
        phase_gates.gate_delays(plan, figures)
    delays = phase_gates.gate_delays(plan, measured(plan))
    del delays["u_gclk"]
    with pytest.raises(phase_gates.PhaseGateError, match="no delay for u_gclk"):
        phase_gates.gate_netlist(plan, delays, KIT, "gates")


def test_non_positive_delay_fails():
    plan = small_plan()
    with pytest.raises(phase_gates.PhaseGateError, match="delay of"):
        phase_gates.gate_delays(plan, measured(plan, rise=-1e-12))


def flop_plan(**options):
    design = json.loads((CASES / "phase_flop.json").read_text())
    return phase_gates.plan(design, "counting", KIT, **options)


def flop_figures(plan, clock_rise=300e-12, clock_fall=250e-12, reset_fall=150e-12):
    figures = measured(plan)
    for line in phase_gates.delay_deck(plan, KIT, 1.8).splitlines():
        if line.startswith(".measure") and ("__clk__" in line or "__reset_b__" in line):
            name = line.split()[2].lower()
            if name.endswith("clk__rise_delay"):
                figures[name] = clock_rise
            elif name.endswith("clk__fall_delay"):
                figures[name] = clock_fall
            else:
                figures[name] = reset_fall
    return figures


def test_flop_becomes_a_d_dff_with_its_measured_delays():
    plan = flop_plan()
    delays = phase_gates.gate_delays(plan, flop_figures(plan))
    assert delays["u_acq"] == (300e-12, 250e-12, 150e-12)
    lines = phase_gates.gate_netlist(plan, delays, KIT, "gates").splitlines()
    # The reset fall is the shorter, so it sets the shared fall delay and the
    # clock adds the rest; rise and fall from the clock keep their own sums.
    model = next(line for line in lines if line.startswith(".model g_u_acq"))
    values = dict(item.split("=") for item in model[model.index("(") + 1:-1].split())
    clock, rise, fall, reset = (float(values[key]) for key in ("clk_delay", "rise_delay", "fall_delay", "reset_delay"))
    assert clock + rise == pytest.approx(300e-12)
    assert clock + fall == pytest.approx(250e-12)
    assert reset + fall == pytest.approx(150e-12)
    # active-low reset inverted into d_dff's active-high one; the carrier enters through a bridge
    assert "au_acq en car_buf NULL ~count_n acq NULL g_u_acq" in lines
    assert "ain_car [car] [d_car] phase_in" in lines
    assert "au_car d_car car_buf g_u_car" in lines


def test_flop_delay_deck_clocks_resets_and_measures():
    deck = phase_gates.delay_deck(flop_plan(), KIT, 1.8)
    assert ".measure tran u_acq__clk__rise_delay trig v(f_u_acq_clk) val=0.9 rise=1 targ v(f_u_acq_out) val=0.9 rise=1" in deck
    assert ".measure tran u_acq__clk__fall_delay trig v(f_u_acq_clk) val=0.9 rise=2 targ v(f_u_acq_out) val=0.9 fall=1" in deck
    assert ".measure tran u_acq__reset_b__fall_delay trig v(f_u_acq_rb) val=0.9 fall=1 targ v(f_u_acq_out) val=0.9 fall=2" in deck
    # its readers as its load
    assert "Xf_u_acq_load0 f_u_acq_out VSS VSS VSS VDD VDD f_u_acq_load0_X_open sky130_fd_sc_hd__and2_1" in deck


def test_missing_flop_delay_fails():
    plan = flop_plan()
    figures = flop_figures(plan)
    del figures["u_acq__reset_b__fall_delay"]
    with pytest.raises(phase_gates.PhaseGateError, match="u_acq__reset_b__fall_delay"):
        phase_gates.gate_delays(plan, figures)


def test_only_the_named_outputs_stay_transistors():
    plan = flop_plan(analog_outputs=("s",))
    cells = {cell["name"]: cell["digital"] for cell in plan["cells"]}
    assert cells["u_s"] is False and cells["u_t"] is True
    with pytest.raises(phase_gates.PhaseGateError, match="not output ports"):
        flop_plan(analog_outputs=("car",))


def test_one_delay_a_gate_and_one_for_the_flops_of_a_clock():
    plan = small_plan()
    single = phase_gates.single_delays(plan, phase_gates.gate_delays(plan, measured(plan)))
    assert single["u_go"] == pytest.approx((150e-12, 150e-12))
    plan = flop_plan()
    delays = phase_gates.gate_delays(plan, flop_figures(plan))
    delays["u_extra"] = (500e-12, 300e-12, 250e-12)
    plan["cells"].append(dict(next(cell for cell in plan["cells"] if cell["name"] == "u_acq"), name="u_extra"))
    single = phase_gates.single_delays(plan, delays)
    # the mean of both flops' rises and falls, and of their resets
    assert single["u_acq"] == single["u_extra"] == pytest.approx((337.5e-12, 337.5e-12, 200e-12))
    model = next(line for line in phase_gates.gate_netlist(plan, single, KIT, "gates").splitlines()
                 if line.startswith(".model g_u_acq"))
    values = dict(item.split("=") for item in model[model.index("(") + 1:-1].split())
    assert float(values["clk_delay"]) + float(values["rise_delay"]) == pytest.approx(337.5e-12)
    assert float(values["clk_delay"]) + float(values["fall_delay"]) == pytest.approx(337.5e-12)
