#!/usr/bin/env python3
"""Tune bench: a tuning burst, then the same front end held at each code of a
window around the final code, each code a run of its own.

Run by signoff as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_COFFSET, and prints the figures as "name = value".
"""
import math
import os
import pathlib
import sys

from bench_run import ROOT, BenchError, deck_text, require, run_ngspice

BURST = ROOT / "benches" / "tune_burst.sp"
WINDOW = ROOT / "benches" / "tune_window.sp"
HALF_WIDTH = 5
LAST_CODE = 63
CLOCK_DELAY = 1e-6
CLOCK_PERIOD = 2e-6
SETTLE = 10e-6
HOLD = 12e-6

# Nodes that settle over tens of microseconds: the window starts from the
# burst's values so that it differs from the tuned macro in its code alone.
SLOW_NODES = ["vrect"] + [f"xbank.{node}" for node in
                          ["tap", "tap1", "vsup", "vcp"] + [f"{side}{bit}" for side in "xy" for bit in range(6)]]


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


def tune_figures(final_code, tuned_swing, swings):
    """Best code and errors from the swing at each code of the window.

    Returns None for the best code when the largest swing lies on an edge of
    the window that is not an end of the bank, where a larger one may lie
    beyond it.
    """
    if not swings:
        raise BenchError("no swing in the window")
    best_code = max(sorted(swings), key=lambda code: swings[code])
    low, high = min(swings), max(swings)
    bounded = (best_code != low or low == 0) and (best_code != high or high == LAST_CODE)
    if not bounded:
        return None
    best_swing = swings[best_code]
    if best_swing <= 0:
        raise BenchError(f"swing of {best_swing} V at code {best_code}")
    return {
        "best_code": best_code,
        "best_swing_v": best_swing,
        "code_error_lsb": abs(final_code - best_code),
        "swing_error_pct": 100.0 * (1.0 - tuned_swing / best_swing),
    }


def burst_control(vdd):
    half = vdd / 2
    pins = [f"c{bit}" for bit in range(6)]
    saved = ["la", "lb", "done", "xdut.rect_hold"] + pins + [dut_node(node) for node in SLOW_NODES]
    lines = [".control", "set num_threads=1", "save " + " ".join(saved),
             f"tran 2n {SETTLE + 72e-6:.6g} 0 2n",
             f"meas tran t_search when v(xdut.rect_hold)={half:.6g} rise=1",
             f"meas tran t_done when v(done)={half:.6g} rise=1",
             "meas tran vrect_search find v(vrect) at=$&t_search",
             "let t_code = t_done + 1u", f"let t_to = t_done + {SETTLE:.6g}", "let t_from = t_to - 0.3u"]
    lines += [f"meas tran level_{pin} find v({pin}) at=$&t_code" for pin in pins]
    lines += ["let vd = v(la) - v(lb)", "meas tran tuned_swing max vd from=$&t_from to=$&t_to"]
    lines += [f"meas tran state_{index} find v({dut_node(node)}) at=$&t_to" for index, node in enumerate(SLOW_NODES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dut_node(node):
    return node if node == "vrect" else f"xdut.xfront.{node}"


def window_control(codes, states):
    lines = [".control", "set num_threads=1", "save la lb"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", f"tran 2n {HOLD:.6g} 0 2n",
                  "let vd = v(la) - v(lb)",
                  f"meas tran swing_{code} max vd from={HOLD - 0.3e-6:.6g} to={HOLD - 0.02e-6:.6g}"]
    lines += [".endc", ".end", ""]
    initial = [f".ic v({node if node == 'vrect' else 'xref.' + node})={value:.6g}"
               for node, value in zip(SLOW_NODES, states)]
    return "\n".join(initial) + "\n" + "\n".join(lines)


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
              "vrect_start": os.environ.get("SIGNOFF_VRECT_START", "3")}
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        burst = run_ngspice(deck_text(BURST, header, netlist, params, burst_control(vdd)), folder, "burst")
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

        codes = window_codes(final)
        window = run_ngspice(deck_text(WINDOW, header, netlist, {"coffset": coffset},
                                       window_control(codes, states)), folder, "window")
        swings = dict(zip(codes, require(window, [f"swing_{code}" for code in codes], "the window")))
        for code in codes:
            print(f"window code {code} swing {swings[code]:.6g}")
        figures = tune_figures(final, tuned, swings)
    except (OSError, ValueError, KeyError, BenchError) as error:
        print(f"tune_bench: {error}", file=sys.stderr)
        return 1
    if figures is None:
        # Left unprinted, these figures fail their rows
        print("tune_bench: the largest swing lies on the window's edge", file=sys.stderr)
        return 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
