"""Phase gating as ngspice digital gates, with delays from the kit's cells.

The phase cells as the kit's transistor cells cost most of a burst, so the
whole-burst benches run them as XSPICE gates. The gate netlist comes from the
same Yosys JSON as the transistor netlist. Each gate's rise and fall delay is
measured at the bench's corner on its kit cell, driving copies of the cells
that its net drives, by a short deck at the start of the bench run. Cells that
drive an output port stay transistors, so every signal that enters an analog
block leaves a kit cell; analog inputs enter through adc_bridges and keep
their load as transistor copies of the pins that read them.
"""
import json
import os
import pathlib
import re
import sys

from bench_run import ROOT, BenchError, require, run_ngspice

sys.path.insert(0, str(ROOT / "scripts"))
from netlist_spice import CONSTANT, POWER, NetlistError, bit_names, clean, net_of, read_kit_pins  # noqa: E402

PHASE_JSON = ROOT / "build" / "logic" / "tuner_phase.json"
KIT_CELLS = "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
ANALOG_INPUTS = ("clk", "ready", "car")

# Kit cell (name less prefix and drive) -> XSPICE gate, inverting, inverted pins
FUNCTIONS = {
    "and2": ("d_and", False, ()),
    "and3": ("d_and", False, ()),
    "and3b": ("d_and", False, ("A_N",)),
    "and4b": ("d_and", False, ("A_N",)),
    "and2b": ("d_and", False, ("A_N",)),
    "or2": ("d_or", False, ()),
    "or3": ("d_or", False, ()),
    "xor2": ("d_xor", False, ()),
    "or2b": ("d_or", False, ("B_N",)),
    "nand2": ("d_nand", True, ()),
    "nor2": ("d_nor", True, ()),
    "inv": ("d_inverter", True, ()),
    "buf": ("d_buffer", False, ()),
    "clkbuf": ("d_buffer", False, ()),
    "clkdlybuf4s50": ("d_buffer", False, ()),
    "dfrtp": ("d_dff", False, ()),
}
OUTPUTS = ("X", "Y", "Q")

# Delay deck: input edges through a kit buffer, output read at half supply
EDGE_UP = 1e-9
EDGE_DOWN = 6e-9
# A flop is clocked at 1, 4 and 7 ns with D high, low and high, then reset
FLOP_CLOCK = (1e-9, 4e-9, 7e-9)
FLOP_RESET = 9.5e-9
DECK_STOP = 11e-9
# XSPICE's d_dff adds its clock, set or reset delay to the rise or fall
# delay, and takes none of them as zero
CLOCK_PART = 1e-12


class PhaseGateError(Exception):
    pass


def cell_function(kind):
    match = re.fullmatch(PREFIX + r"([a-z0-9]+?)_(\d+)", kind)
    if not match or match.group(1) not in FUNCTIONS:
        raise PhaseGateError(f"no digital gate for cell {kind}")
    return FUNCTIONS[match.group(1)]


def plan(design, top, kit_pins, analog_inputs=ANALOG_INPUTS, analog_outputs=None):
    """Instances, nets and ports of TOP, split into gates and transistor cells.
    The cells that drive analog_outputs (every output port by default) stay
    transistors; the other outputs are then digital nodes."""
    module = design.get("modules", {}).get(top)
    if module is None:
        raise PhaseGateError(f"module {top} not in the netlist")

    def net(bit):
        try:
            return net_of(bit, names)
        except NetlistError as error:
            raise PhaseGateError(str(error)) from None

    try:
        names = bit_names(module)
    except NetlistError as error:
        raise PhaseGateError(str(error)) from None
    ports = []
    for name, port in module["ports"].items():
        # Buses MSB first, as the decks list them
        for bit in reversed(port["bits"]):
            if net(bit) in CONSTANT.values():
                raise PhaseGateError(f"port {name} is tied to a constant")
            ports.append((net(bit), port["direction"]))
    for name, direction in ports:
        if name in analog_inputs and direction != "input":
            raise PhaseGateError(f"analog input {name} is not an input port")

    outputs = {name for name, direction in ports if direction == "output"}
    if analog_outputs is not None:
        if not set(analog_outputs) <= outputs:
            raise PhaseGateError(f"analog outputs {sorted(set(analog_outputs) - outputs)} are not output ports")
        outputs = set(analog_outputs)
    cells = []
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_pins:
            raise PhaseGateError(f"cell {cell_name} is {kind}, which the kit's SPICE library lacks")
        gate, inverting, inverted = cell_function(kind)
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise PhaseGateError(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
            pins[pin] = net(bits[0])
        out = [pin for pin in OUTPUTS if pin in pins]
        if len(out) != 1:
            raise PhaseGateError(f"cell {cell_name} has no single output")
        inputs = [pin for pin in kit_pins[kind] if pin not in POWER and pin not in OUTPUTS]
        missing = [pin for pin in inputs if pin not in pins]
        if missing:
            raise PhaseGateError(f"input {missing[0]} of {cell_name} is not connected")
        cells.append({"name": clean(cell_name), "kind": kind, "gate": gate, "inverting": inverting,
                      "inverted": inverted, "inputs": inputs, "output": out[0], "pins": pins,
                      "digital": pins[out[0]] not in outputs})
    return {"top": top, "ports": ports, "cells": cells, "analog_inputs": tuple(analog_inputs)}


def fanout(design_plan, net):
    """(cell, pin) pairs that read NET."""
    return [(cell, pin) for cell in design_plan["cells"] for pin in cell["inputs"] if cell["pins"][pin] == net]


def arcs(design_plan):
    """Each input pin of each gate, with the level on the other pins that lets it through."""
    result = []
    for cell in design_plan["cells"]:
        if not cell["digital"] or cell["gate"] == "d_dff":
            continue
        # AND-like gates pass an input while the others are 1, OR-like while 0
        passing = 1 if cell["gate"] in ("d_and", "d_nand") else 0
        for pin in cell["inputs"]:
            levels = {}
            for other in cell["inputs"]:
                if other != pin:
                    levels[other] = passing ^ (other in cell["inverted"])
            inverting = cell["inverting"] ^ (pin in cell["inverted"])
            result.append({"cell": cell, "pin": pin, "levels": levels, "inverting": inverting})
    return result


def cell_line(name, kind, nodes, kit_pins):
    """A kit cell; pins not given are tied low, or left open if outputs."""
    def node(pin):
        if pin in POWER:
            return POWER[pin]
        return nodes.get(pin, f"{name}_{pin}_open" if pin in OUTPUTS else "VSS")
    ordered = [node(pin) for pin in kit_pins[kind]]
    return f"X{name} {' '.join(ordered)} {kind}"


def delay_deck(design_plan, kit_pins, vdd):
    """Deck that measures every arc of every gate at the header's corner."""
    lines = [f"vdd VDD 0 {vdd:.6g}", "vss VSS 0 0"]
    lines += flop_lines(design_plan, kit_pins, vdd)
    for index, arc in enumerate(arcs(design_plan)):
        cell, tag = arc["cell"], f"a{index}"
        out_net = cell["pins"][cell["output"]]
        lines.append(f"v{tag} {tag}_src 0 PWL(0 0 {EDGE_UP:.3g} 0 {EDGE_UP + 50e-12:.4g} {vdd:.6g} "
                     f"{EDGE_DOWN:.3g} {vdd:.6g} {EDGE_DOWN + 50e-12:.4g} 0)")
        lines.append(cell_line(f"{tag}_drv", PREFIX + "buf_1", {"A": f"{tag}_src", "X": f"{tag}_in"}, kit_pins))
        nodes = {pin: ("VDD" if level else "VSS") for pin, level in arc["levels"].items()}
        nodes.update({arc["pin"]: f"{tag}_in", cell["output"]: f"{tag}_out"})
        lines.append(cell_line(f"{tag}_dut", cell["kind"], nodes, kit_pins))
        # Its own load: a copy of every pin on its net
        for number, (reader, pin) in enumerate(fanout(design_plan, out_net)):
            lines.append(cell_line(f"{tag}_load{number}", reader["kind"], {pin: f"{tag}_out"}, kit_pins))
        half = vdd / 2
        up, down = ("fall", "rise") if arc["inverting"] else ("rise", "fall")
        # ngspice prints measure names in lower case
        name = f"{cell['name']}__{arc['pin']}".lower()
        # The input rises first: the output rises then for a non-inverting arc
        edge_up = "rise_delay" if up == "rise" else "fall_delay"
        edge_down = "fall_delay" if up == "rise" else "rise_delay"
        lines.append(f".measure tran {name}__{edge_up} trig v({tag}_in) val={half:.6g} rise=1 "
                     f"targ v({tag}_out) val={half:.6g} {up}=1")
        lines.append(f".measure tran {name}__{edge_down} trig v({tag}_in) val={half:.6g} fall=1 "
                     f"targ v({tag}_out) val={half:.6g} {down}=1")
    lines += [".control", "set num_threads=1", f"tran 10p {DECK_STOP:.3g}", ".endc", ".end", ""]
    return "* phase gate delays\n" + "\n".join(lines)


def flop_lines(design_plan, kit_pins, vdd):
    """Clock-to-Q rise and fall and reset-to-Q of each flop, with its own load."""
    lines = []
    half = vdd / 2
    for cell in design_plan["cells"]:
        if not (cell["digital"] and cell["gate"] == "d_dff"):
            continue
        tag = f"f_{cell['name']}"
        clock = " ".join(f"{t:.4g} 0 {t + 50e-12:.4g} {vdd:.6g} {t + 1.2e-9:.4g} {vdd:.6g} {t + 1.25e-9:.4g} 0"
                         for t in FLOP_CLOCK)
        lines.append(f"v{tag}_clk {tag}_clk_src 0 PWL(0 0 {clock})")
        lines.append(f"v{tag}_d {tag}_d_src 0 PWL(0 {vdd:.6g} 2.5n {vdd:.6g} 2.55n 0 5.5n 0 5.55n {vdd:.6g})")
        lines.append(f"v{tag}_rb {tag}_rb_src 0 PWL(0 0 0.5n 0 0.55n {vdd:.6g} {FLOP_RESET:.4g} {vdd:.6g} "
                     f"{FLOP_RESET + 50e-12:.4g} 0)")
        nodes = {}
        for pin, source in [("CLK", "clk"), ("D", "d"), ("RESET_B", "rb")]:
            lines.append(cell_line(f"{tag}_{source}_drv", PREFIX + "buf_1",
                                   {"A": f"{tag}_{source}_src", "X": f"{tag}_{source}"}, kit_pins))
            nodes[pin] = f"{tag}_{source}"
        nodes["Q"] = f"{tag}_out"
        lines.append(cell_line(f"{tag}_dut", cell["kind"], nodes, kit_pins))
        for number, (reader, pin) in enumerate(fanout(design_plan, cell["pins"]["Q"])):
            lines.append(cell_line(f"{tag}_load{number}", reader["kind"], {pin: f"{tag}_out"}, kit_pins))
        name = cell["name"].lower()
        lines.append(f".measure tran {name}__clk__rise_delay trig v({tag}_clk) val={half:.6g} rise=1 "
                     f"targ v({tag}_out) val={half:.6g} rise=1")
        lines.append(f".measure tran {name}__clk__fall_delay trig v({tag}_clk) val={half:.6g} rise=2 "
                     f"targ v({tag}_out) val={half:.6g} fall=1")
        lines.append(f".measure tran {name}__reset_b__fall_delay trig v({tag}_rb) val={half:.6g} fall=1 "
                     f"targ v({tag}_out) val={half:.6g} fall=2")
    return lines


def gate_delays(design_plan, figures):
    """Rise and fall delay of each gate, the mean over its input pins; for a
    flop its clock-to-Q rise and fall and its reset-to-Q fall."""
    delays = {}
    for cell in design_plan["cells"]:
        if not cell["digital"]:
            continue
        if cell["gate"] == "d_dff":
            names = [f"{cell['name']}__{arc}".lower()
                     for arc in ("clk__rise_delay", "clk__fall_delay", "reset_b__fall_delay")]
            try:
                values = require(figures, names, "the delay deck")
            except BenchError as error:
                raise PhaseGateError(str(error)) from None
            if min(values) <= CLOCK_PART:
                raise PhaseGateError(f"{cell['name']} has a delay of {min(values)} s")
            delays[cell["name"]] = tuple(values)
            continue
        names = [f"{cell['name']}__{pin}__{edge}".lower() for pin in cell["inputs"] for edge in ("rise_delay", "fall_delay")]
        try:
            values = require(figures, names, "the delay deck")
        except BenchError as error:
            raise PhaseGateError(str(error)) from None
        if min(values) <= 0:
            raise PhaseGateError(f"{cell['name']} has a delay of {min(values)} s")
        rises, falls = values[0::2], values[1::2]
        delays[cell["name"]] = (sum(rises) / len(rises), sum(falls) / len(falls))
    return delays


def single_delays(design_plan, delays):
    """One delay a gate, the mean of its rise and fall, and one clock-to-Q
    and one reset delay for all flops on a clock, the means over them.

    With distinct delays a flop's bits change a fraction of a picosecond
    apart and the gates that they feed post glitches; XSPICE then left a
    carry gate high after its inputs fell, and the carrier count skipped.
    The means move no edge by more than about 20 ps."""
    single = {}
    clocks = {}
    for cell in design_plan["cells"]:
        if not cell["digital"]:
            continue
        if cell["gate"] == "d_dff":
            clocks.setdefault(cell["pins"]["CLK"], []).append(cell["name"])
        else:
            rise, fall = delays[cell["name"]]
            single[cell["name"]] = ((rise + fall) / 2,) * 2
    for names in clocks.values():
        clock_q = sum(delays[name][0] + delays[name][1] for name in names) / (2 * len(names))
        reset = sum(delays[name][2] for name in names) / len(names)
        for name in names:
            single[name] = (clock_q, clock_q, reset)
    return single


def gate_netlist(design_plan, delays, kit_pins, name):
    """Subcircuit NAME with the ports of the plan's top: RTL-side inputs are
    digital nodes, analog inputs and every output analog."""
    cells = design_plan["cells"]
    analog_in = design_plan["analog_inputs"]
    ports = [port for port, _ in design_plan["ports"]]
    digital_nets = {cell["pins"][cell["output"]] for cell in cells if cell["digital"]}
    digital_nets |= {port for port, direction in design_plan["ports"]
                     if direction == "input" and port not in analog_in}

    def digital(net):
        if net in analog_in:
            return f"d_{net}"
        if net in digital_nets:
            return net
        raise PhaseGateError(f"gate input {net} is neither a gate output nor an input port")

    def analog(net):
        return f"a_{net}" if net in digital_nets else net

    lines = [f".subckt {name} {' '.join(ports)} VDD VSS"]
    for cell in cells:
        if not cell["digital"]:
            continue
        if cell["name"] not in delays:
            raise PhaseGateError(f"no delay for {cell['name']}")
        if cell["gate"] == "d_dff":
            lines += flop_netlist(cell, delays[cell["name"]], digital)
            continue
        rise, fall = delays[cell["name"]]
        inputs = [("~" if pin in cell["inverted"] else "") + digital(cell["pins"][pin]) for pin in cell["inputs"]]
        connection = f"[{' '.join(inputs)}]" if cell["gate"] not in ("d_buffer", "d_inverter") else inputs[0]
        lines.append(f".model g_{cell['name']} {cell['gate']}(rise_delay={rise:.4g} fall_delay={fall:.4g})")
        lines.append(f"a{cell['name']} {connection} {cell['pins'][cell['output']]} g_{cell['name']}")

    # Analog inputs into the gates, loaded as the kit cells would load them
    for net in analog_in:
        readers = [(cell, pin) for cell, pin in fanout(design_plan, net) if cell["digital"]]
        if readers:
            lines.append(f"ain_{net} [{net}] [d_{net}] phase_in")
            for number, (reader, pin) in enumerate(readers):
                lines.append(cell_line(f"load_{net}_{number}", reader["kind"], {pin: net}, kit_pins))

    # Digital nets into the transistor cells
    bridged = sorted({cell["pins"][pin] for cell in cells if not cell["digital"] for pin in cell["inputs"]}
                     & digital_nets)
    for net in bridged:
        lines.append(f"aout_{net} [{net}] [a_{net}] phase_out")
    for cell in cells:
        if not cell["digital"]:
            nodes = {pin: analog(cell["pins"][pin]) for pin in cell["inputs"]}
            nodes[cell["output"]] = cell["pins"][cell["output"]]
            lines.append(cell_line(cell["name"], cell["kind"], nodes, kit_pins))
    lines.append(f".ends {name}")
    # One threshold, as the d_cosim bridges; the bridges add no delay of their own
    lines.append(".model phase_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)")
    lines.append(".model phase_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)")
    return "\n".join(lines) + "\n"


def flop_netlist(cell, delays, digital):
    """A kit flop with active-low reset as XSPICE's d_dff, whose reset is active high."""
    rise, fall, reset = delays
    pins = cell["pins"]
    # The fall delay is shared by the clocked fall and the reset; each path
    # adds its own part to it.
    shared = min(fall, reset) - CLOCK_PART
    clock_part = fall - shared
    return [f".model g_{cell['name']} d_dff(clk_delay={clock_part:.4g} set_delay={CLOCK_PART:.4g} "
            f"reset_delay={reset - shared:.4g} rise_delay={max(rise - clock_part, CLOCK_PART):.4g} "
            f"fall_delay={shared:.4g})",
            f"a{cell['name']} {digital(pins['D'])} {digital(pins['CLK'])} NULL ~{digital(pins['RESET_B'])} "
            f"{pins['Q']} NULL g_{cell['name']}"]


def prepare(folder, header, netlist, vdd, name="tuner_phase_gates", analog_outputs=None):
    """Measure the gates' delays at this corner and write their netlist.

    Returns the netlist's path and the delays, for the bench to print.
    """
    with open(PHASE_JSON) as handle:
        design = json.load(handle)
    with open(os.environ.get("PDK_ROOT", "/opt/pdk") + KIT_CELLS) as handle:
        try:
            kit_pins = read_kit_pins(handle.read())
        except NetlistError as error:
            raise PhaseGateError(str(error)) from None
    design_plan = plan(design, "tuner_phase", kit_pins, analog_outputs=analog_outputs)
    deck = f"* phase gate delays\n.include {header}\n.include {netlist}\n" + delay_deck(design_plan, kit_pins, vdd)
    figures = run_ngspice(deck, folder, "phase_delays")
    delays = single_delays(design_plan, gate_delays(design_plan, figures))
    path = folder / f"{name}.spice"
    path.write_text(f"* Generated by benches/phase_gates.py from {PHASE_JSON.relative_to(ROOT)} "
                    f"with delays measured at this corner; do not edit.\n"
                    + gate_netlist(design_plan, delays, kit_pins, name))
    return path, delays


# The outputs that the offset deck connects to the detector and comparator
OFFSET_OUTPUTS = ("s_a", "s_b", "cmp_clk", "rst", "rect_hold")


def main():
    """Gate netlist at the typical corner (1.8 V, 27 C), for the offset deck,
    which runs only there: python3 benches/phase_gates.py BUILD_FOLDER."""
    if len(sys.argv) != 2:
        print(main.__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(sys.argv[1])
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = folder / "typical_header.spice"
    header.write_text(f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                      f".include {kit}{KIT_CELLS}\n.temp 27\n.options method=trap\n")
    empty = folder / "no_cells.spice"
    empty.write_text("* no cells of our own\n")
    try:
        path, _ = prepare(folder, header.name, empty.name, 1.8, name="tuner_phase_gates",
                          analog_outputs=OFFSET_OUTPUTS)
    except (OSError, BenchError, PhaseGateError) as error:
        print(f"phase_gates: {error}", file=sys.stderr)
        return 1
    path.rename(folder / "tuner_phase_gates_tt.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
