#!/usr/bin/env python3
"""Startup bench: the startup deck with the phase gating as digital gates,
whose delays are measured at the corner first (benches/phase_gates.py)."""
import sys

from bench_run import FIGURE, ROOT, BenchError, cpu_seconds, deck_text, run_ngspice, signoff_environment
from phase_gates import PhaseGateError, prepare

DECK = ROOT / "benches" / "startup.sp"


def main():
    try:
        header, netlist, folder, vdd = signoff_environment()
    except BenchError as error:
        print(f"startup_bench: {error}", file=sys.stderr)
        return 2
    try:
        gates, _ = prepare(folder, header, netlist, vdd)
        run_ngspice(deck_text(DECK, header, netlist, {}, includes=[str(gates)]), folder, "startup")
    except (OSError, BenchError, PhaseGateError) as error:
        print(f"startup_bench: {error}", file=sys.stderr)
        return 1
    # The deck's own lines: its figures, and why it gave none
    for line in (folder / "startup.log").read_text().splitlines():
        if FIGURE.match(line) or line.startswith("startup:"):
            print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
