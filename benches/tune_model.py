"""Model part of the tune bench: block simulations at the bench's corner, then
the real-number model with the search logic in Icarus."""
import math

from bench_run import ROOT, BenchError, deck_text, require, run_ngspice, simulate, write_params

MODEL_TANK = ROOT / "benches" / "model_tank.sp"
MODEL_FRONT = ROOT / "benches" / "model_front.sp"
MODEL_COMPARATOR = ROOT / "benches" / "model_comparator.sp"
SOURCES = ["model/model_params.sv", "model/bank.sv", "model/tank.sv", "model/tank_probe.sv", "model/detector.sv",
           "model/comparator.sv", "model/tuner_model.sv", "model/tune_model_tb.sv",
           "rtl/tuner_search.sv", "rtl/tuner_phase.sv", "rtl/tuner_logic.sv"]
CODES = 64
OMEGA = 2 * math.pi * 13.56e6
CARRIER = 1 / 13.56e6

# Tank peaks of the large-signal runs: the design's tuned peak and one below
PEAKS = {"high": 4.0, "low": 3.6}
# Offset rows' limits: at the detector input and referred to the tank
OFFSET_DETECTOR = 15e-3
OFFSET_TANK = 60e-3


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    """A SPICE capacitance such as 5p or 0."""
    number = text.rstrip("fpnum")
    if not number or len(text) - len(number) > 1:
        raise BenchError(f"capacitance {text!r}")
    try:
        return float(number) * SCALES[text[len(number):]]
    except ValueError:
        raise BenchError(f"capacitance {text!r}") from None


def front_control(states, slow_nodes):
    """One A cycle at each peak: admittance by the drive current's fundamental
    with the rectifier feeding (0.3 us to nine carrier periods later) and held
    (1.2 us to ten periods later), then the held value once S_A opens."""
    spans = {"load": (0.3e-6, 9), "hold": (1.2e-6, 10)}
    lines = [".control", "set num_threads=1", "save la lb vdrive#branch xdut.ca xdut.xdet.mid",
             f"let w = {OMEGA:.9g}"]
    for name, peak in PEAKS.items():
        lines += [f"alterparam vpk = {peak}", "reset", "tran 2n 2.02u 0 2n",
                  "let i_in = -vdrive#branch", "let i_sin = i_in*sin(w*time)", "let i_cos = i_in*cos(w*time)"]
        for state, (start, periods) in spans.items():
            stop = start + periods * CARRIER
            lines += [f"meas tran sin_{state} integ i_sin from={start:.6g} to={stop:.9g}",
                      f"meas tran cos_{state} integ i_cos from={start:.6g} to={stop:.9g}",
                      f"let g_{state}_{name} = 2*sin_{state}/{periods * CARRIER:.9g}/{peak}",
                      f"let c_{state}_{name} = 2*cos_{state}/{periods * CARRIER:.9g}/{peak}/w",
                      f"echo \"front_g_{state}_{name} = $&g_{state}_{name}\"",
                      f"echo \"front_c_{state}_{name} = $&c_{state}_{name}\""]
        # Divider gain as the detector deck takes it, crest over the clamped half-wave's peak
        lines += ["meas tran mid_crest max v(xdut.xdet.mid) from=1.5u to=2u",
                  f"meas tran mid_mean avg v(xdut.xdet.mid) from={2e-6 - 5 * CARRIER:.9g} to=2u",
                  f"let divider_{name} = (mid_crest - mid_mean)/{peak}",
                  "meas tran held find v(xdut.ca) at=2.005u",
                  f"echo \"divider_{name} = $&divider_{name}\"", f"echo \"held_{name} = $&held\""]
    lines += [".endc", ".end", ""]
    initial = [f".ic v({node if node == 'vrect' else 'xdut.' + node})={value:.6g}"
               for node, value in zip(slow_nodes, states)]
    return "\n".join(initial) + "\n" + "\n".join(lines)


def block_parameters(folder, header, netlist, code, states, slow_nodes):
    """The model's parameters from the blocks at this corner, with the figures
    that they were taken from."""
    tank = run_ngspice(deck_text(MODEL_TANK, header, netlist, {"vrect": states[0], "vpk": PEAKS["high"]}),
                       folder, "model_tank")
    front = run_ngspice(deck_text(MODEL_FRONT, header, netlist, {"code": code, "vpk": PEAKS["high"]},
                                  front_control(states, slow_nodes)), folder, "model_front")
    params = dict(zip(["voc_re", "voc_im", "zth_re", "zth_im"],
                      require(tank, ["voc_re", "voc_im", "zth_re", "zth_im"], "the tank deck")))
    for index in range(CODES):
        params[f"c_bank_{index}"], params[f"g_bank_{index}"] = require(
            tank, [f"c_bank_{index}", f"g_bank_{index}"], "the tank deck")
    params["v_low"], params["v_high"] = PEAKS["low"], PEAKS["high"]

    # The rest of the front end, by difference with the bank at the same code
    for name in PEAKS:
        for state in ["load", "hold"]:
            conductance, capacitance = require(front, [f"front_g_{state}_{name}", f"front_c_{state}_{name}"],
                                               "the front-end deck")
            params[f"g_{state}_{name}"] = conductance - params[f"g_bank_{code}"]
            params[f"c_{state}_{name}"] = capacitance - params[f"c_bank_{code}"]
        params[f"held_{name}"] = require(front, [f"held_{name}"], "the front-end deck")[0]
    dividers = require(front, ["divider_high", "divider_low"], "the front-end deck")

    comparator = run_ngspice(deck_text(MODEL_COMPARATOR, header, netlist, {"vcm": params["held_high"]}),
                             folder, "model_comparator")
    params["cmp_offset"], params["ready_delay_ns"] = require(comparator, ["cmp_offset", "ready_delay_ns"],
                                                             "the comparator deck")
    check_parameters(params, dividers)
    return params, sum(dividers) / 2


def check_parameters(params, dividers):
    """Reject parameters that no working block gives."""
    for code in range(CODES):
        if not 0 < params[f"c_bank_{code}"] < 100e-12:
            raise BenchError(f"bank capacitance {params[f'c_bank_{code}']} F at code {code}")
    if params["held_high"] <= params["held_low"]:
        raise BenchError(f"held value {params['held_high']} V at {PEAKS['high']} V, "
                         f"{params['held_low']} V at {PEAKS['low']} V")
    for divider in dividers:
        if not 0 < divider < 1:
            raise BenchError(f"divider gain {divider}")
    if not 0 < params["ready_delay_ns"] < 1000:
        raise BenchError(f"READY {params['ready_delay_ns']} ns after the strobe")


def held_gain(params):
    """Held value per volt of tank peak."""
    return (params["held_high"] - params["held_low"]) / (params["v_high"] - params["v_low"])


def offset_bound(params, divider):
    """Largest comparator offset, at the hold capacitors, of a part that meets
    both offset rows: the held value moves held_gain per volt of tank peak and
    held_gain / divider per volt at the detector input."""
    return min(OFFSET_DETECTOR * held_gain(params) / divider, OFFSET_TANK * held_gain(params))


def loaded_q(params, code, coffset):
    """Tank Q at a code and offset with the rectifier feeding, at the higher peak."""
    zth = complex(params["zth_re"], params["zth_im"])
    conductance = (1 / zth).real + params[f"g_bank_{code}"] + params["g_load_high"]
    return OMEGA * (params[f"c_bank_{code}"] + params["c_load_high"] + coffset) / conductance


def run_model(folder, params, coffset, bound):
    """The model's burst at the bench's offset and its fine sweep, in Icarus."""
    path = folder / "model_params.txt"
    write_params(params, path)
    output = simulate(folder, "tune_model_tb", SOURCES, [f"+params={path}", f"+coffset={coffset:.6g}",
                                                         f"+bound={bound:.6g}"])
    if "model_sweep_code_error_lsb" not in output:
        raise BenchError(f"the model's run failed: {(output.splitlines() or ['no output'])[-1]}")
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("model_"):
            figures[name] = float(value)
    return figures


def model_figures(model, final_code, tuned_swing):
    """The model against the transistor burst at the same corner and offset."""
    code, swing, sweep = require(model, ["model_final_code", "model_tuned_swing_v", "model_sweep_code_error_lsb"],
                                 "the model")
    if tuned_swing <= 0:
        raise BenchError(f"tuned swing of {tuned_swing} V")
    return {"model_code_diff_lsb": abs(code - final_code),
            "model_swing_diff_pct": 100.0 * abs(swing - tuned_swing) / tuned_swing,
            "model_sweep_code_error_lsb": sweep}


def parameter_lines(params, code, coffset, divider, bound, corner):
    """The model's parameters as the datasheet shows them, each with its source."""
    lsb = (params["c_bank_63"] - params["c_bank_0"]) / 63
    voc = abs(complex(params["voc_re"], params["voc_im"]))
    zth = complex(params["zth_re"], params["zth_im"])
    source = f"({corner}"
    rows = [
        ("loop open-circuit peak", f"{voc:.4f} V", "bench loop and coil, AC"),
        ("loop impedance", f"{zth.real:.1f} + j{zth.imag:.1f} ohm", "bench loop and coil, AC"),
        ("bank at code 0 and 63", f"{1e12 * params['c_bank_0']:.3f} and {1e12 * params['c_bank_63']:.3f} pF",
         "extracted array with the driver's schematic, AC"),
        ("bank LSB", f"{1e15 * lsb:.1f} fF", "extracted array with the driver's schematic, AC"),
        ("rest of the front end, rectifier feeding", f"{1e12 * params['c_load_high']:.3f} pF, "
         f"{1e6 * params['g_load_high']:.1f} uS at {params['v_high']} V", "schematic, large signal"),
        ("rest of the front end, rectifier held", f"{1e12 * params['c_hold_high']:.3f} pF, "
         f"{1e6 * params['g_hold_high']:.1f} uS at {params['v_high']} V", "schematic, large signal"),
        (f"loaded Q at code {code} and the bench's offset", f"{loaded_q(params, code, coffset):.2f}",
         "from the rows above"),
        ("divider gain", f"{divider:.4f}", "schematic, large signal"),
        ("held value per volt of tank peak", f"{held_gain(params):.4f}", "schematic, large signal"),
        ("comparator decision offset", f"{1e3 * params['cmp_offset']:.3f} mV", "schematic"),
        ("comparator READY after the strobe", f"{params['ready_delay_ns']:.2f} ns", "schematic"),
        ("offset bound of the fine sweep", f"+-{1e3 * bound:.2f} mV at the hold capacitors", "offset rows' limits"),
    ]
    return [f"model parameter {name}: {value} {source}, {where})" for name, value, where in rows]
