#!/usr/bin/env python3
"""Power bench: the supply current over a tuning burst, PD release to DONE,
or with "sleep" in power-down with CLK running.

The kit's transistor cells of the logic with the front end take over 45
minutes a burst in ngspice, with the field on or off, so we run each case
twice at once: the whole macro with the logic as RTL in d_cosim, for the
front end's current, and the logic alone as transistor cells, driven and
loaded as in the macro, for the logic's. The row reads their sum.
"""
import os
import pathlib
import sys
import threading

from bench_run import ROOT, BenchError, deck_text, require, run_ngspice

BURST = ROOT / "benches" / "power_burst.sp"
LOGIC = ROOT / "benches" / "power_logic.sp"
RELEASE = 20e-6
STOP = 82e-6
# Power-down: two whole clock periods after the power-on reset at every corner
SLEEP_FROM = 16e-6
SLEEP_TO = 20e-6


# The tank needs 2 ns steps; the logic alone steps as its edges allow.
STEP = {"front": "2n {stop} 0 2n", "logic": "10n {stop}"}


def control(vdd, run="front", sleep=False):
    if sleep:
        stop, start, end = SLEEP_TO, f"{SLEEP_FROM:.6g}", f"{SLEEP_TO:.6g}"
    else:
        stop, start, end = STOP, f"{RELEASE:.6g}", "$&t_done"
    lines = [".control", "set num_threads=1", f"save done vmeter_{run}#branch",
             "tran " + STEP[run].format(stop=f"{stop:.6g}")]
    if not sleep:
        lines.append(f"meas tran t_done when v(done)={vdd / 2:.6g} rise=1")
    lines += [f"meas tran i_{run} avg vmeter_{run}#branch from={start} to={end}", ".endc", ".end", ""]
    return "\n".join(lines)


def active_current(front, logic):
    """Sum of the two levels' mean currents, in uA, from source branch currents."""
    total = front + logic
    if front <= 0 or logic <= 0:
        raise BenchError(f"a level draws no current: front {front} A, logic {logic} A")
    return 1e6 * total


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"power_bench: {error} in the environment", file=sys.stderr)
        return 2
    sleep = sys.argv[1:] == ["sleep"]
    # In power-down PD is never released
    release = 1 if sleep else RELEASE
    ending = {run: control(vdd, run, sleep) for run in STEP}
    decks = {
        "front": deck_text(BURST, header, netlist, {"release": release}, ending["front"],
                           ["benches/tuner_logic_cosim.spice", "build/logic/tuner_phase.spice"]),
        "logic": deck_text(LOGIC, header, netlist, {"release": release}, ending["logic"]),
    }
    results, errors = {}, []

    def run(name):
        try:
            results[name] = run_ngspice(decks[name], folder, name)
        except (OSError, BenchError) as error:
            errors.append(str(error))

    threads = [threading.Thread(target=run, args=(name,)) for name in decks]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    try:
        if errors:
            raise BenchError("; ".join(errors))
        # In power-down there is no DONE; the window is fixed
        wanted = [] if sleep else ["t_done"]
        front, *t_front = require(results["front"], ["i_front"] + wanted, "the front-end run")
        logic, *t_logic = require(results["logic"], ["i_logic"] + wanted, "the logic run")
        total = active_current(front, logic)
    except BenchError as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1
    print(f"front_current_ua = {1e6 * front:.6g}")
    print(f"logic_current_ua = {1e6 * logic:.6g}")
    if sleep:
        print(f"powerdown_current_ua = {total:.6g}")
    else:
        # Each run is averaged over its own burst, which need not be equal
        print(f"burst_us = {1e6 * (t_front[0] - RELEASE):.6g}")
        print(f"logic_burst_us = {1e6 * (t_logic[0] - RELEASE):.6g}")
        print(f"active_current_ua = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
