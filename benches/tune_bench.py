#!/usr/bin/env python3
"""Tune bench: a tuning burst, then the same front end held at each code of a
window around the final code, widened while the largest swing lies on its edge.

Run by signoff as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_COFFSET, and prints the figures as "name = value".
"""
import math
import os
import pathlib
import sys

from bench_run import ROOT, BenchError, cpu_seconds, deck_text, require, run_ngspice
from phase_gates import PhaseGateError, prepare
from tune_model import (block_parameters, farads, model_figures, offset_bound, parameter_lines,
                        run_model)


BURST = ROOT / "benches" / "tune_burst.sp"
WINDOW = ROOT / "benches" / "tune_window.sp"
# Three codes around the final code, two more beyond an edge that holds the
# largest swing: the swing is concave in the code near its peak (0.3 to 1.6 %
# a code at 5 pF), and the search lands within a code of it
HALF_WIDTH = 1
WIDEN = 2
LAST_CODE = 63
CLOCK_PERIOD = 2e-6
CARRIER = 1 / 13.56e6
# PD is released once POR_N is up at the slowest corner (12.4 us at ss after
# a 1 us supply ramp), 95 carrier periods earlier than the 20 us of earlier
# runs, and the clock moves with it, so every clock edge after the release
# meets the carrier at the phase that it met before.
RAMP = 1e-6
RELEASE = 20e-6 - 95 * CARRIER
CLOCK_DELAY = 1e-6 - 95 * CARRIER + 4 * CLOCK_PERIOD
SETTLE = 30e-6
# The reference holds each code until its swing is steady, and no longer than
# the 12 us it was always read at
HOLD = 12e-6
HOLD_MIN = 6e-6
CHECK = 2e-6
STEADY = 1e-3
STEADY_SPAN = 4e-6
SEARCH_CYCLES = 12
# VSUP and TAP are read over DRIFT_SPAN after the tuned swing, each averaged
# over four carrier periods
DRIFT_SPAN = 4e-6
AVERAGE = 4 / 13.56e6

# Nodes that settle over tens of microseconds: the window starts from the
# burst's values so that it differs from the tuned macro in its code alone.
SLOW_NODES = (["vrect", "xbank.tap"] + [f"xbank.xdriver.{node}" for node in ["tap1", "vsup", "vcp"]]
              + [f"xbank.xarray.{side}{bit}" for side in "xy" for bit in range(6)])


def final_code(levels, vdd):
    """Code from the six pin voltages, C0 first."""
    if len(levels) != 6:
        raise BenchError(f"{len(levels)} code pins, not 6")
    for level in levels:
        if not -0.2 * vdd < level < 1.2 * vdd:
            raise BenchError(f"code pin at {level} V")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def done_cycles(t_search, t_done, delay=CLOCK_DELAY, period=CLOCK_PERIOD):
    """Rising CLK edges after the one that starts the search, up to DONE."""
    if not delay < t_search < t_done:
        raise BenchError(f"search at {t_search} s and DONE at {t_done} s")
    return math.floor((t_done - delay) / period) - math.floor((t_search - delay) / period)


def window_codes(final_code):
    low = max(final_code - HALF_WIDTH, 0)
    high = min(final_code + HALF_WIDTH, LAST_CODE)
    return list(range(low, high + 1))


def widening(swings):
    """Codes to add beyond the edge that holds the largest swing, or none."""
    best_code = max(sorted(swings), key=lambda code: swings[code])
    low, high = min(swings), max(swings)
    if best_code == low and low > 0:
        return list(range(max(low - WIDEN, 0), low))
    if best_code == high and high < LAST_CODE:
        return list(range(high + 1, min(high + WIDEN, LAST_CODE) + 1))
    return []


def applied_codes(codes, results):
    """Check the code of each search cycle against the decisions before it.

    codes holds the code applied in each of the twelve cycles, results the
    comparator's result after each of the six decisions. Returns the final
    code that the decisions call for.
    """
    if len(codes) != SEARCH_CYCLES or len(results) != SEARCH_CYCLES // 2:
        raise BenchError(f"{len(codes)} cycles and {len(results)} decisions read")
    decided = 0
    for cycle, code in enumerate(codes):
        weight = 1 << (5 - cycle // 2)
        expected = decided | weight if cycle % 2 == 0 else decided | (weight - 1)
        if code != expected:
            raise BenchError(f"search cycle {cycle} applied code {code}, the decisions call for {expected}")
        if cycle % 2 == 1 and results[cycle // 2]:
            decided |= weight
    return decided


def tune_figures(final_code, tuned_swing, swings):
    """Best code and errors from the swing at each code of the window.

    Returns None for the best code when the largest swing lies on an edge of
    the window that is not an end of the bank, where a larger one may lie
    beyond it.
    """
    if not swings:
        raise BenchError("no swing in the window")
    if widening(swings):
        return None
    best_code = max(sorted(swings), key=lambda code: swings[code])
    best_swing = swings[best_code]
    if best_swing <= 0:
        raise BenchError(f"swing of {best_swing} V at code {best_code}")
    return {
        "best_code": best_code,
        "best_swing_v": best_swing,
        "code_error_lsb": abs(final_code - best_code),
        "swing_error_pct": 100.0 * (1.0 - tuned_swing / best_swing),
    }


def logic_includes(folder, header, netlist, vdd):
    """The search logic's decks: RTL with the phase gating as digital gates,
    or with TUNE_PHASE=cells as the kit's transistor cells (equivalence runs)."""
    phase = os.environ.get("TUNE_PHASE", "gates")
    if phase == "cells":
        print("phase_gates = 0")
        return ["benches/tuner_logic_cosim.spice", "build/logic/tuner_phase.spice"]
    if phase != "gates":
        raise BenchError(f"TUNE_PHASE is {phase}, not gates or cells")
    path, delays = prepare(folder, header, netlist, vdd)
    print("phase_gates = 1")
    for name, (rise, fall, *reset) in delays.items():
        print(f"gate {name} rise {1e12 * rise:.1f} ps fall {1e12 * fall:.1f} ps"
              + "".join(f" reset {1e12 * value:.1f} ps" for value in reset))
    return ["benches/tuner_logic_gates.spice", str(path)]


def burst_control(vdd):
    half = vdd / 2
    pins = [f"c{bit}" for bit in range(6)]
    supplies = [dut_node("xbank.xdriver.vsup"), dut_node("xbank.tap")]
    saved = (["la", "lb", "done", "clk", "xdut.rect_hold", "xdut.result", "xdut.cmp_clk", "xdut.ready", "xdut.rst",
              "xdut.xfront.ca", "xdut.xfront.cb"]
             + pins + [dut_node(node) for node in SLOW_NODES])
    lines = [".control", "set num_threads=1", "save " + " ".join(saved),
             f"tran 2n {RELEASE + 56e-6 + SETTLE:.6g} 0 2n",
             f"meas tran t_search when v(xdut.rect_hold)={half:.6g} rise=1",
             f"meas tran t_done when v(done)={half:.6g} rise=1",
             "meas tran vrect_search find v(vrect) at=$&t_search",
             "let t_code = t_done + 1u", f"let t_to = t_done + {SETTLE:.6g}", "let t_from = t_to - 0.3u"]
    lines += [f"meas tran level_{pin} find v({pin}) at=$&t_code" for pin in pins]
    lines += ["let vd = v(la) - v(lb)", "meas tran tuned_swing max vd from=$&t_from to=$&t_to"]
    # Slow nodes as means over whole carrier periods: the switch nodes swing by
    # volts within each one, and the window's tank starts at rest.
    lines.append(f"let t_read = t_to - {AVERAGE:.6g}")
    lines += [f"meas tran state_{index} avg v({dut_node(node)}) from=$&t_read to=$&t_to"
              for index, node in enumerate(SLOW_NODES)]

    # Supply drift while the swing is read. TAP ripples by most of a volt at
    # the carrier, so each level is a mean over whole carrier periods.
    lines += [f"let t_end = t_to + {DRIFT_SPAN:.6g}", f"let t_last = t_end - {AVERAGE:.6g}"]
    for name, node in zip(["vsup", "tap"], supplies):
        lines += [f"meas tran {name}_read avg v({node}) from=$&t_read to=$&t_to",
                  f"meas tran {name}_end avg v({node}) from=$&t_last to=$&t_end"]

    # Code in the middle of each search cycle's low half, RESULT after each decision
    lines.append(f"let t_start = {CLOCK_DELAY:.6g} + {CLOCK_PERIOD:.6g} * floor((t_search - {CLOCK_DELAY:.6g}) / {CLOCK_PERIOD:.6g})")
    for cycle in range(SEARCH_CYCLES):
        lines.append(f"let t_cycle = t_start + {cycle * CLOCK_PERIOD + 0.75 * CLOCK_PERIOD:.6g}")
        lines += [f"meas tran cycle{cycle}_{pin} find v({pin}) at=$&t_cycle" for pin in pins]
        if cycle % 2 == 1:
            lines.append(f"let t_result = t_start + {(cycle + 1) * CLOCK_PERIOD + 0.25 * CLOCK_PERIOD:.6g}")
            lines.append(f"meas tran result{cycle // 2} find v(xdut.result) at=$&t_result")
            # Hand-over on the decision edge: strobe, READY, then P's reset
            lines.append(f"let t_edge = t_start + {(cycle + 1) * CLOCK_PERIOD:.6g}")
            for name, node in [("clk", "clk"), ("strobe", "xdut.cmp_clk"), ("ready", "xdut.ready"), ("close", "xdut.rst")]:
                lines.append(f"meas tran {name}{cycle // 2} when v({node})={half:.6g} rise=1 td=$&t_edge")
            # Held values as the comparator sees them at the decision edge
            lines += [f"meas tran {side}{cycle // 2} find v(xdut.xfront.{side}) at=$&t_edge" for side in ["ca", "cb"]]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_supplies(burst):
    """Larger move of VSUP and TAP from the swing's read to the end of the run."""
    drift = 0.0
    for name in ["vsup", "tap"]:
        read, end = require(burst, [f"{name}_read", f"{name}_end"], "the burst")
        drift = max(drift, abs(read - end))
    return drift


def dut_node(node):
    return node if node == "vrect" else f"xdut.xfront.{node}"


def search_sequence(burst, vdd):
    """Codes of the twelve search cycles and the six results, from the burst."""
    codes = [final_code(require(burst, [f"cycle{cycle}_c{bit}" for bit in range(6)], "the burst"), vdd)
             for cycle in range(SEARCH_CYCLES)]
    results = []
    for level in require(burst, [f"result{index}" for index in range(SEARCH_CYCLES // 2)], "the burst"):
        if not -0.2 * vdd < level < 1.2 * vdd or abs(level - vdd / 2) < 0.2 * vdd:
            raise BenchError(f"RESULT at {level} V after a decision")
        results.append(level > vdd / 2)
    return codes, results


def window_control(codes, states):
    """Each code held until its swing moves by under STEADY over the last
    STEADY_SPAN, checked every CHECK from HOLD_MIN, and for HOLD at most."""
    lines = [".control", "set num_threads=1", "save la lb"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", "delete all", f"let t_hold = {HOLD_MIN:.6g}",
                  "stop when time > $&t_hold", f"tran 2n {HOLD:.6g} 0 2n"]
        lines += _swing_check()
        lines += [f"while steady eq 0 and t_hold lt {HOLD - CHECK / 2:.6g}",
                  f"let t_hold = t_hold + {CHECK:.6g}", "delete all", "stop when time > $&t_hold", "resume"]
        lines += _swing_check()
        lines += ["end", f"echo \"swing_{code} = $&swing_now\"", f"echo \"hold_{code} = $&t_hold\""]
    lines += [".endc", ".end", ""]
    initial = [f".ic v({node if node == 'vrect' else 'xref.' + node})={value:.6g}"
               for node, value in zip(SLOW_NODES, states)]
    return "\n".join(initial) + "\n" + "\n".join(lines)


def _swing_check():
    """Swing over the last 0.3 us against the same STEADY_SPAN earlier."""
    return ["let t_to = t_hold - 0.02u", "let t_from = t_hold - 0.3u",
            f"let t_to0 = t_to - {STEADY_SPAN:.6g}", f"let t_from0 = t_from - {STEADY_SPAN:.6g}",
            "let vd = v(la) - v(lb)",
            "meas tran swing_now max vd from=$&t_from to=$&t_to",
            "meas tran swing_then max vd from=$&t_from0 to=$&t_to0",
            f"let steady = abs(swing_now - swing_then) lt {STEADY:.6g} * swing_now"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        coffset = os.environ["SIGNOFF_COFFSET"]
    except KeyError as missing:
        print(f"tune_bench: {missing} is not set", file=sys.stderr)
        return 2
    params = {"coffset": coffset, "clock_delay": CLOCK_DELAY, "clock_period": CLOCK_PERIOD,
              "ramp": RAMP, "release": RELEASE,
              "vrect_start": os.environ.get("SIGNOFF_VRECT_START", "3")}
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        logic = logic_includes(folder, header, netlist, vdd)
        burst = run_ngspice(deck_text(BURST, header, netlist, params, burst_control(vdd), logic), folder, "burst")
        t_search, t_done, tuned, vrect_search = require(
            burst, ["t_search", "t_done", "tuned_swing", "vrect_search"], "the burst")
        levels = require(burst, [f"level_c{bit}" for bit in range(6)], "the burst")
        states = require(burst, [f"state_{index}" for index in range(len(SLOW_NODES))], "the burst")
        final = final_code(levels, vdd)
        print(f"final_code = {final}")
        print(f"done_cycles = {done_cycles(t_search, t_done)}")
        print(f"tuned_swing_v = {tuned:.6g}")
        print(f"vrect_search_v = {vrect_search:.6g}")
        print(f"vrect_tuned_v = {states[0]:.6g}")

        # d_cosim has been seen to drop output events, so every applied code is checked
        codes, results = search_sequence(burst, vdd)
        print("search codes " + " ".join(str(code) for code in codes))
        decided = applied_codes(codes, results)
        if decided != final:
            raise BenchError(f"final code {final}, the decisions call for {decided}")
        for index in range(SEARCH_CYCLES // 2):
            edge, strobe, ready, close, held_a, held_b = require(
                burst, [f"{name}{index}" for name in ("clk", "strobe", "ready", "close", "ca", "cb")], "the burst")
            print(f"decision {index} strobe {1e9 * (strobe - edge):.3f} ns ready {1e9 * (ready - edge):.3f} ns"
                  f" close {1e9 * (close - edge):.3f} ns ca {1e3 * held_a:.2f} mV cb {1e3 * held_b:.2f} mV")
        # A row of our own holds this within 10 mV, so that the swings are read settled
        print(f"supply_drift_mv = {1e3 * settled_supplies(burst):.6g}")

        swings, holds = {}, {}
        codes = window_codes(final)
        while codes:
            window = run_ngspice(deck_text(WINDOW, header, netlist, {"coffset": coffset},
                                           window_control(codes, states)), folder, f"window{min(codes)}")
            swings.update(zip(codes, require(window, [f"swing_{code}" for code in codes], "the window")))
            holds.update(zip(codes, require(window, [f"hold_{code}" for code in codes], "the window")))
            codes = widening(swings)
        for code in sorted(swings):
            print(f"window code {code} swing {swings[code]:.6g} held {1e6 * holds[code]:.3g} us")
        figures = tune_figures(final, tuned, swings)

        # The model at this corner, against this burst
        corner = os.environ.get("SIGNOFF_CORNER", "no corner")
        offset = farads(coffset)
        params, divider = block_parameters(folder, header, netlist, final, states, SLOW_NODES)
        bound = offset_bound(params, divider)
        for line in parameter_lines(params, final, offset, divider, bound, corner):
            print(line)
        model = run_model(folder, params, offset, bound)
        for name in ["model_final_code", "model_best_code", "model_tuned_swing_v"]:
            print(f"{name} = {model[name]:.6g}")
        model_rows = model_figures(model, final, tuned)
    except (OSError, ValueError, KeyError, BenchError, PhaseGateError) as error:
        print(f"tune_bench: {error}", file=sys.stderr)
        return 1
    for name, value in model_rows.items():
        print(f"{name} = {value:.6g}")
    if figures is None:
        # Left unprinted, these figures fail their rows
        print("tune_bench: the largest swing lies on the window's edge", file=sys.stderr)
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
