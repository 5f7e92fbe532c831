import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_search_lands_on_the_nearest_code(tmp_path):
    binary = tmp_path / "search_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", binary,
         ROOT / "tests/cases/search_tb.sv", ROOT / "rtl/tuner_search.sv"],
        check=True,
    )
    output = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True).stdout
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, output
    assert int(match.group(1)) > 60, output
    assert match.group(2) == "0", output
