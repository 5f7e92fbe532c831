#!/usr/bin/env python3
"""Power bench: the supply current over a tuning burst, PD release to DONE,
or with "sleep" in power-down with CLK running.

The kit's transistor cells of the logic with the front end take over 45
minutes a burst in ngspice, with the field on or off, so we run each case
twice, one run after the other: the whole macro with the logic as RTL in
d_cosim, for the front end's current, and the logic alone as transistor
cells, driven and loaded as in the macro, for the logic's. The row reads
their sum.

The carrier clocks seven of the logic's flops whenever EN is high, and the
transistor cells take about 70 time points a carrier period, which would make
the logic run 42 CPU minutes. It runs the carrier for one search pair alone,
and the extra charge of that pair over the pair before it, which ran without,
is spread over the whole burst.
"""
import math
import sys

from bench_run import ROOT, BenchError, cpu_seconds, deck_text, require, run_ngspice, signoff_environment
from phase_gates import PhaseGateError, prepare

BURST = ROOT / "benches" / "power_burst.sp"
LOGIC = ROOT / "benches" / "power_logic.sp"
# A 1 us supply ramp; POR_N rises by 12.4 us at every corner, 9.1 us at tt
RAMP = 1e-6
POR = 9.1e-6
RELEASE = 12e-6
# Only a run that never reaches DONE goes this far
STOP = 74e-6
# Power-down: two whole clock periods after the power-on reset at every corner
SLEEP_FROM = 13e-6
SLEEP_TO = 17e-6
# CLK of both decks
CLK_DELAY = 1e-6
CLK_PERIOD = 2e-6
# The search starts on the rising edge at 37 us (two synchroniser edges, the
# edge that leaves idle and ten warm-up cycles after the release at 12 us);
# its second pair runs with the carrier and its first without
CARRIER = 1 / 13.56e6
PAIR = 2 * CLK_PERIOD
CARRIER_ON = 37e-6 + PAIR
REFERENCE_ON = CARRIER_ON - PAIR


# The tank needs 2 ns steps; the logic alone steps as its edges allow. With
# trtol 1 its current at tt read 0.4829, 0.4834 and 0.4830 uA at a maximum
# step of 100, 50 and 10 ns. The flops' crowbar current on the 2 ns CLK edges
# is not resolved, though: in power-down at ff it read 0.370, 0.452, 0.439
# and 0.383 uA at 10, 1, 0.5 and 0.25 ns.
STEP = {"front": "2n {stop} 0 2n", "logic": "50n {stop}"}


def carrier_source(vdd, on=CARRIER_ON, span=PAIR, period=CARRIER, edge=2e-9):
    """The slicer's carrier for the logic run: whole periods inside the
    window, off before and after it."""
    points = ["0 0"]
    for index in range(int(span / period)):
        start = on + index * period
        points += [f"{start:.9g} 0", f"{start + edge:.9g} {vdd:.6g}", f"{start + period / 2:.9g} {vdd:.6g}",
                   f"{start + period / 2 + edge:.9g} 0"]
    return f"vcar car_s 0 PWL({' '.join(points)})"


def control(vdd, run="front", sleep=False):
    if sleep:
        stop, start, end = SLEEP_TO, f"{SLEEP_FROM:.6g}", f"{SLEEP_TO:.6g}"
    else:
        stop, start, end = STOP, f"{RELEASE:.6g}", "$&t_done"
    lines = []
    if run == "logic":
        # In power-down EN is low and the slicer off
        lines.append("vcar car_s 0 0" if sleep else carrier_source(vdd))
    lines += [".control", "set num_threads=1", f"save done vmeter_{run}#branch"]
    if not sleep:
        # Nothing after DONE is measured
        lines.append(f"stop when v(done)>{vdd / 2:.6g}")
    lines.append("tran " + STEP[run].format(stop=f"{stop:.6g}"))
    if not sleep:
        lines.append(f"meas tran t_done when v(done)={vdd / 2:.6g} rise=1")
    lines.append(f"meas tran i_{run} avg vmeter_{run}#branch from={start} to={end}")
    if run == "logic" and not sleep:
        for name, on in [("q_reference", REFERENCE_ON), ("q_carrier", CARRIER_ON)]:
            lines.append(f"meas tran {name} integ vmeter_{run}#branch from={on:.6g} to={on + PAIR:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def carrier_share(q_carrier, q_reference, burst, pair=PAIR):
    """The logic's extra current while the carrier runs, in A, and its share
    of the burst's mean: the carrier runs whenever EN is high, from PD release
    to DONE, and the logic run counts it for one pair already."""
    if burst <= pair:
        raise BenchError(f"a burst of {burst} s is no longer than the carrier's pair")
    extra = (q_carrier - q_reference) / pair
    if extra <= 0:
        raise BenchError(f"the carrier's pair drew {q_carrier} C against {q_reference} C without it")
    return extra, extra * (burst - pair) / burst


def clk_edge(time):
    """CLK edges, rising and falling, up to time; the first rising edge is 1."""
    if time < CLK_DELAY:
        return 0
    return math.floor((time - CLK_DELAY) / (CLK_PERIOD / 2)) + 1


def same_done_edge(t_front, t_logic):
    """Both runs must reach DONE on one CLK edge, or their bursts differ."""
    front, logic = clk_edge(t_front), clk_edge(t_logic)
    if front != logic:
        raise BenchError(f"the logic run reached DONE on CLK edge {logic} ({1e6 * t_logic:.4g} us), "
                         f"the front-end run on edge {front} ({1e6 * t_front:.4g} us)")
    return front


def active_current(front, logic):
    """Sum of the two levels' mean currents, in uA, from source branch currents."""
    total = front + logic
    if front <= 0 or logic <= 0:
        raise BenchError(f"a level draws no current: front {front} A, logic {logic} A")
    return 1e6 * total


def main():
    try:
        header, netlist, folder, vdd = signoff_environment()
    except BenchError as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 2
    sleep = sys.argv[1:] == ["sleep"]
    # In power-down PD is never released
    params = {"release": 1 if sleep else RELEASE, "clk_delay": CLK_DELAY, "clk_period": CLK_PERIOD,
              "ramp": RAMP, "por": POR}
    ending = {run: control(vdd, run, sleep) for run in STEP}
    try:
        gates, _ = prepare(folder, header, netlist, vdd)
    except (OSError, BenchError, PhaseGateError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1
    decks = {
        "front": deck_text(BURST, header, netlist, params, ending["front"],
                           ["benches/tuner_logic_gates.spice", str(gates)]),
        "logic": deck_text(LOGIC, header, netlist, params, ending["logic"]),
    }
    # In power-down there is no DONE; the window is fixed
    wanted = [] if sleep else ["t_done"]
    try:
        # One run at a time
        front, *t_front = require(run_ngspice(decks["front"], folder, "front"),
                                  ["i_front"] + wanted, "the front-end run")
        logic_run = run_ngspice(decks["logic"], folder, "logic")
        logic, *t_logic = require(logic_run, ["i_logic"] + wanted, "the logic run")
        if not sleep:
            same_done_edge(t_front[0], t_logic[0])
            carrier, share = carrier_share(*require(logic_run, ["q_carrier", "q_reference"], "the logic run"),
                                           t_logic[0] - RELEASE)
            logic += share
        total = active_current(front, logic)
    except (OSError, BenchError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1
    print(f"front_current_ua = {1e6 * front:.6g}")
    if not sleep:
        print(f"logic_carrier_ua = {1e6 * carrier:.6g}")
    print(f"logic_current_ua = {1e6 * logic:.6g}")
    if sleep:
        print(f"powerdown_current_ua = {total:.6g}")
    else:
        print(f"burst_us = {1e6 * (t_front[0] - RELEASE):.6g}")
        print(f"logic_burst_us = {1e6 * (t_logic[0] - RELEASE):.6g}")
        print(f"active_current_ua = {total:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
