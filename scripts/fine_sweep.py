#!/usr/bin/env python3
"""The model's fine sweep at every corner, from the tune runs of one `signoff run`.

Usage: fine_sweep.py RUN_FOLDER (build/signoff/gistank_tuner after the run).
Prints, for each corner, how many of the 242 searches (0 to 12 pF in 0.1 pF
steps, comparator offset at minus and plus its bound) end within 2 LSB of the
model's best code, and lists every one that does not.
"""
import pathlib
import re
import sys

CORNERS = ["tt", "ss", "ff"]
LIMIT = 2
ROW = re.compile(r"^sweep (\S+) pF offset (\S+) mV final (\d+) best (\d+)$", re.MULTILINE)


def sweep(run, corner):
    path = pathlib.Path(run) / "spec" / "tune" / f"{corner}_coffset_5p" / "tune_model_tb.log"
    rows = [(float(offset), float(bound), int(final), int(best)) for offset, bound, final, best in ROW.findall(path.read_text())]
    if len(rows) != 242:
        raise ValueError(f"{path}: {len(rows)} searches, not 242")
    return rows


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        tables = {corner: sweep(sys.argv[1], corner) for corner in CORNERS}
    except (OSError, ValueError) as error:
        print(f"fine_sweep: {error}", file=sys.stderr)
        return 1
    print("| corner | within 2 LSB | worst (LSB) | bound (mV) |")
    print("|---|---|---|---|")
    misses = []
    for corner, rows in tables.items():
        errors = [abs(final - best) for _, _, final, best in rows]
        within = sum(error <= LIMIT for error in errors)
        print(f"| {corner} | {within} of {len(rows)} | {max(errors)} | +-{max(abs(row[1]) for row in rows):.2f} |")
        misses += [(corner,) + row for row, error in zip(rows, errors) if error > LIMIT]
    for corner, offset, bound, final, best in misses:
        print(f"miss: {corner}, {offset:.1f} pF, offset {bound:+.2f} mV: final {final}, best {best}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
