#!/usr/bin/env python3
"""Datasheet plots from the tune runs of one `signoff run` of gistank_tuner.

Usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is
build/signoff/gistank_tuner after the run. Writes swing.png, burst.png,
bank.png and fine_sweep.png.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OFFSETS = ["0", "5p", "10p"]
LABELS = {"0": "0 pF", "5p": "5 pF", "10p": "10 pF"}
SIZE = (6.0, 3.6)


class PlotError(Exception):
    pass


def tune_folder(run, corner, offset):
    folder = pathlib.Path(run) / "spec" / "tune" / f"{corner}_coffset_{offset}"
    if not (folder / "command.log").is_file():
        raise PlotError(f"no tune run in {folder}")
    return folder


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise PlotError(f"no {name} in the tune log")
    return float(match.group(1))


def window_swings(text):
    swings = {int(code): float(swing) for code, swing in re.findall(r"^window code (\d+) swing (\S+)", text, re.MULTILINE)}
    if not swings:
        raise PlotError("no window swings in the tune log")
    return swings


def model_curve(model_log):
    curve = {int(code): float(peak) for code, peak in re.findall(r"^curve (\d+) (\S+)$", model_log, re.MULTILINE)}
    if len(curve) != 64:
        raise PlotError(f"{len(curve)} codes in the model's curve, not 64")
    return curve


def sweep_rows(model_log):
    rows = [(float(offset), float(bound), int(final), int(best)) for offset, bound, final, best in re.findall(
        r"^sweep (\S+) pF offset (\S+) mV final (\d+) best (\d+)$", model_log, re.MULTILINE)]
    if len(rows) != 242:
        raise PlotError(f"{len(rows)} rows in the model's fine sweep, not 242")
    return rows


def bank_table(params_text):
    caps = {int(code): float(value) for code, value in re.findall(r"^c_bank_(\d+) = (\S+)$", params_text, re.MULTILINE)}
    if len(caps) != 64:
        raise PlotError(f"{len(caps)} bank capacitances, not 64")
    return [caps[code] for code in range(64)]


def plot_swing(run, corner, out):
    fig, axis = plt.subplots(figsize=SIZE)
    for offset, colour in zip(OFFSETS, ["C0", "C1", "C2"]):
        folder = tune_folder(run, corner, offset)
        text = (folder / "command.log").read_text()
        curve = model_curve((folder / "tune_model_tb.log").read_text())
        axis.plot(list(curve), list(curve.values()), color=colour, linewidth=1, label=f"model, {LABELS[offset]}")
        swings = window_swings(text)
        axis.plot(list(swings), list(swings.values()), "o", color=colour, markersize=4,
                  label=f"transistors, {LABELS[offset]}")
        axis.plot([figure(text, "final_code")], [figure(text, "tuned_swing_v")], "x", color=colour, markersize=7)
    axis.set_xlabel("code")
    axis.set_ylabel("tank peak (V)")
    axis.set_ylim(2.5, 4.3)
    axis.set_title(f"Tank peak against code at {corner}; x is the tuned macro")
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "swing.png", dpi=100)
    plt.close(fig)


def plot_burst(run, corner, offset, out):
    text = (tune_folder(run, corner, offset) / "command.log").read_text()
    match = re.search(r"^search codes ((?:\d+ ){11}\d+)$", text, re.MULTILINE)
    if not match:
        raise PlotError("no search codes in the tune log")
    codes = [int(code) for code in match.group(1).split()]
    held = re.findall(r"^decision (\d) .* ca (\S+) mV cb (\S+) mV$", text, re.MULTILINE)
    if len(held) != 6:
        raise PlotError(f"{len(held)} decisions with held values, not 6")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    top.step(range(1, 13), codes, where="mid")
    top.set_ylabel("code")
    top.set_title(f"One burst at {corner}, {LABELS[offset]}: code and held values by search cycle")
    cycles = [2 * int(index) + 2 for index, _, _ in held]
    bottom.plot(cycles, [float(a) for _, a, _ in held], "o-", label="C_A (trial code)")
    bottom.plot(cycles, [float(b) for _, _, b in held], "s-", label="C_B (trial code - 1)")
    bottom.set_xlabel("search cycle")
    bottom.set_ylabel("held value (mV)")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "burst.png", dpi=100)
    plt.close(fig)


def plot_bank(run, corners, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for corner in corners:
        caps = bank_table((tune_folder(run, corner, "5p") / "model_params.txt").read_text())
        lsb = (caps[63] - caps[0]) / 63
        steps = [(caps[code] - caps[code - 1]) / lsb - 1 for code in range(1, 64)]
        top.plot(range(64), [1e12 * cap for cap in caps], label=corner)
        bottom.plot(range(1, 64), steps, label=corner)
    top.set_ylabel("capacitance (pF)")
    top.set_title("Extracted array with its driver, 13.56 MHz")
    top.legend(fontsize=7)
    bottom.set_xlabel("code")
    bottom.set_ylabel("DNL (LSB)")
    fig.tight_layout()
    fig.savefig(out / "bank.png", dpi=100)
    plt.close(fig)


def plot_sweep(run, corner, out):
    rows = sweep_rows((tune_folder(run, corner, "5p") / "tune_model_tb.log").read_text())
    fig, axis = plt.subplots(figsize=SIZE)
    offsets = sorted({row[0] for row in rows})
    best = {row[0]: row[3] for row in rows}
    axis.plot(offsets, [best[offset] for offset in offsets], "k-", linewidth=1, label="best code")
    for sign, marker in [(-1, "v"), (1, "^")]:
        picked = [row for row in rows if row[1] * sign > 0]
        axis.plot([row[0] for row in picked], [row[2] for row in picked], marker, markersize=3,
                  label=f"final code, offset {picked[0][1]:+.1f} mV")
    axis.set_xlabel("tank offset (pF)")
    axis.set_ylabel("code")
    axis.set_title(f"Model fine sweep at {corner}")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "fine_sweep.png", dpi=100)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = sys.argv[1], pathlib.Path(sys.argv[2])
    try:
        plot_swing(run, "tt", out)
        plot_burst(run, "tt", "5p", out)
        plot_bank(run, ["tt", "ss", "ff"], out)
        plot_sweep(run, "tt", out)
    except (OSError, ValueError, PlotError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
