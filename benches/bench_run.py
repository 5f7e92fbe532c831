"""Shared pieces of our command benches: composing a deck on the corner's
header and cells, running ngspice, and reading its "name = value" lines."""
import math
import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# An Icarus bench takes seconds; only a hung simulation goes this far
TIMEOUT_S = 60
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class BenchError(Exception):
    pass


def signoff_environment():
    """Corner header, cell netlist, run folder and supply of a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"{error} in the environment") from None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, what):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{what} gave no {', '.join(missing)}")
    return [figures[name] for name in names]


def deck_text(body, header, netlist, params, control="", includes=()):
    lines = [f"* {body.stem} at {os.environ.get('SIGNOFF_CORNER', 'no corner')}",
             f".include {header}", f".include {netlist}",
             ".options method=trap"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [f".include {ROOT / include}" for include in includes]
    text = body.read_text().replace("$ROOT", str(ROOT))
    if control:
        text = text.rstrip() + "\n" + control
    return "\n".join(lines) + "\n" + text


def run_ngspice(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|Fatal)", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return parse_figures(output)


def cpu_seconds():
    """CPU time of the simulators this bench has run, for the README's table."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_params(params, path):
    """Parameters of the real-number model as "name = value" lines."""
    path.write_text("".join(f"{name} = {value:.12g}\n" for name, value in params.items()))


def simulate(folder, top, sources, plusargs=()):
    """Compile and run one Icarus bench with the kit's functional cell models;
    its output without vvp's own notes."""
    binary = folder / f"{top}.vvp"
    files = [str(ROOT / source) for source in sources]
    files += [str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top,
                                  "-o", str(binary), *files], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{top}: iverilog failed: {(compile_run.stderr or compile_run.stdout).strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top}: no end after {TIMEOUT_S} s") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exit {run.returncode}: {(run.stdout + run.stderr).strip()[-300:]}")
    if not re.search(r"\$finish called", run.stdout + run.stderr):
        raise BenchError(f"{top}: the simulation did not finish")
    return "\n".join(line for line in run.stdout.splitlines()
                     if not re.search(r"\$finish called|^VCD info", line))
