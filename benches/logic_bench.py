#!/usr/bin/env python3
"""Logic bench: the search logic in Icarus around the real-number model, then
the reset test of the logic alone, each self-checking.

Run by signoff as a command bench in $SIGNOFF_DIR, or by hand in the folder
given as its argument (build/logic_bench without one); prints failures and
unknown_outputs as "name = value".
"""
import math
import os
import pathlib
import re
import sys

from bench_run import ROOT, BenchError, cpu_seconds, simulate, write_params

RTL = ["rtl/tuner_search.sv", "rtl/tuner_phase.sv", "rtl/tuner_logic.sv"]
MODEL = ["model/model_params.sv", "model/bank.sv", "model/tank.sv", "model/tank_probe.sv", "model/detector.sv",
         "model/comparator.sv", "model/tuner_model.sv"]

# Nominal model: the reader loop and coil of benches/field.spice, a bank of
# 380 fF a code whose best code at 5 pF of tank offset is 33, a front end of
# 0.3 pF and 30 uS whether the rectifier feeds or holds, a detector holding
# 0.12 V a volt of peak and a comparator without offset
FIELD = {"amp": 3.72, "freq": 13.56e6, "r_src": 50.0, "c_ser": 23.92e-12, "l_pri": 5.76e-6,
         "l_coil": 6.36e-6, "k": 0.02, "r_loss": 3.27e3}
CODES = 64
C_STEP = 380e-15
BEST_CODE = 33
BEST_OFFSET = 5e-12
C_FRONT = 0.3e-12
G_FRONT = 30e-6
V_LOW, V_HIGH = 2.0, 4.0
HELD_PER_VOLT = 0.12
READY_NS = 7.0


def thevenin(amp, freq, r_src, c_ser, l_pri, l_coil, k, r_loss):
    """Open-circuit voltage and impedance at the coil terminals, as phasors."""
    w = 2 * math.pi * freq
    z_pri = r_src + 1 / (1j * w * c_ser) + 1j * w * l_pri
    mutual = k * math.sqrt(l_pri * l_coil)
    v_coil = 1j * w * mutual * amp / z_pri
    z_coil = 1j * w * l_coil + (w * mutual) ** 2 / z_pri
    return v_coil * r_loss / (r_loss + z_coil), z_coil * r_loss / (r_loss + z_coil)


def best_capacitance(z_th, g, freq):
    """Tank capacitance that gives the largest peak |Voc| / |1 + Zth (G + jwC)|."""
    a = 1 + z_th * g
    b = 2j * math.pi * freq * z_th
    return -(a * b.conjugate()).real / abs(b) ** 2


def nominal_params(field=FIELD):
    """Nominal model parameters from the design's own values.

    They are nominal values, not block simulations: the bench tests the
    logic, not the analog figures.
    """
    voc, z_th = thevenin(**field)
    c_fixed = best_capacitance(z_th, G_FRONT, field["freq"]) - BEST_OFFSET - C_FRONT - BEST_CODE * C_STEP
    if c_fixed <= 0:
        raise BenchError(f"bank's fixed part of {c_fixed} F")
    params = {"voc_re": voc.real, "voc_im": voc.imag, "zth_re": z_th.real, "zth_im": z_th.imag}
    params.update({f"c_bank_{code}": c_fixed + code * C_STEP for code in range(CODES)})
    # Lossless bank
    params.update({f"g_bank_{code}": 0.0 for code in range(CODES)})
    params.update({"v_low": V_LOW, "v_high": V_HIGH})
    for state in ("load", "hold"):
        for level in ("low", "high"):
            params[f"c_{state}_{level}"] = C_FRONT
            params[f"g_{state}_{level}"] = G_FRONT
    params.update({"held_low": HELD_PER_VOLT * V_LOW, "held_high": HELD_PER_VOLT * V_HIGH,
                   "cmp_offset": 0.0, "ready_delay_ns": READY_NS})
    return params


def read_count(text, name):
    """The count that a self-checking bench ends with, and the lines above it.

    The count must stand once, on the last line, and match the FAIL lines
    printed above it.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = [line for line in lines if re.match(rf"{name}\b", line)]
    if not counts:
        raise BenchError(f"no {name} count")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} {name} counts")
    match = re.fullmatch(rf"{name} = (\d+)", counts[0])
    if not match:
        raise BenchError(f"garbled count: {counts[0]}")
    if lines[-1] != counts[0]:
        raise BenchError(f"{name} count is not the last line: {lines[-1]}")
    count = int(match.group(1))
    failed = sum(line.startswith("FAIL ") for line in lines)
    if count != failed:
        raise BenchError(f"{name} = {count}, but {failed} FAIL lines")
    return count, lines[:-1]


def main(argv):
    default = os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")
    folder = pathlib.Path(argv[1] if len(argv) > 1 else default)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        params = folder / "nominal.params"
        write_params(nominal_params(), params)
        bench = simulate(folder, "logic_tb", MODEL + RTL + ["benches/logic_tb.sv"], [f"+params={params}"])
        failures, bench_lines = read_count(bench, "failures")
        reset = simulate(folder, "logic_reset_tb", RTL + ["benches/logic_reset_tb.sv"])
        unknown, reset_lines = read_count(reset, "unknown_outputs")
    except (OSError, BenchError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for line in bench_lines + reset_lines:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
