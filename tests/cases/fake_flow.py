#!/usr/bin/env python3
# Stand-in for make and openroad in the flow bench's tests: make prints the
# flow's folders or copies the reports of tests/cases into them; openroad
# prints the timing run of the corner whose Liberty it is given. FAKE_FLOW
# names a report to leave out, "crash" (openroad aborts after its figures)
# or "make" (the flow stops).
import os
import pathlib
import shutil
import sys

CASES = pathlib.Path(__file__).resolve().parent
fault = os.environ.get("FAKE_FLOW", "")

if pathlib.Path(sys.argv[0]).name == "openroad":
    corner = "slow" if "ss_" in os.environ["FLOW_LIB"] else "fast"
    if fault != f"sta_{corner}":
        print((CASES / f"flow_sta_{corner}.log").read_text(), end="")
    sys.exit(134 if fault == "crash" else 0)

args = dict(arg.split("=", 1) for arg in sys.argv[1:] if "=" in arg)
folders = {name: pathlib.Path(args["WORK_HOME"]) / name.split("_")[0].lower() / "base"
           for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")}
libs = {"SLOW_LIB_FILES": "/lib/ss_100C_1v60.lib", "FAST_LIB_FILES": "/lib/ff_n40C_1v95.lib"}
# Targets: the words that are no option, assignment or folder after -C
words = sys.argv[1:]
targets = [arg for index, arg in enumerate(words)
           if "=" not in arg and not arg.startswith("-") and (index == 0 or words[index - 1] != "-C")]
if any(target.startswith("print-") for target in targets):
    for target in targets:
        name = target[len("print-"):]
        print(f"{name}: {folders.get(name, libs.get(name, ''))}")
    sys.exit(0)
if fault == "make":
    print("[ERROR GRT-0118] Routing congestion too high.")
    sys.exit(2)
for name, case in [("RESULTS_DIR/1_2_yosys.v", "flow_yosys.v"), ("LOG_DIR/5_2_route.json", "flow_route.json"),
                   ("REPORTS_DIR/6_drc.lyrdb", "flow_drc.lyrdb")]:
    folder, file = name.split("/")
    folders[folder].mkdir(parents=True, exist_ok=True)
    if fault != file:
        shutil.copy(CASES / case, folders[folder] / file)
