"""Generates the datasheet's PNG plots in doc/ from the run folders of one signoff run.

Usage: python doc/plots.py [SPEC_FOLDER]   (default build/signoff/succor/spec)
"""

import glob
import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches.loopgain import read_case  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
OUT = os.path.dirname(os.path.abspath(__file__))
SIZE = (6.4, 3.6)
DPI = 90


class PlotError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing run output {path}")
    return path


def read_columns(path, count):
    """A wrdata or CSV table with at least `count` numeric columns; a header line is skipped."""
    rows = []
    with open(need(path)) as handle:
        for line in handle:
            fields = line.replace(",", " ").split()
            if not fields:
                continue
            try:
                rows.append([float(x) for x in fields[:count]])
            except ValueError:
                if rows:
                    raise PlotError(f"{path}: unparsed line {line.strip()!r}")
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < count:
        raise PlotError(f"{path}: no table of {count} columns")
    return table


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# load steps, both ranges, every corner

def plot_steps(spec):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, bench, title in zip(axes, ["step_hi", "step_lo"],
                                  ["0.1 to 20 mA, high range", "0.05 to 5 mA, low range"]):
        for corner in CORNERS:
            table = read_columns(os.path.join(spec, bench, corner, "vout.txt"), 2)
            keep = (table[:, 0] > 14.8e-6) & (table[:, 0] < 17e-6)
            axis.plot((table[keep, 0] - 15e-6) * 1e6, table[keep, 1], label=corner, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after the step (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=8)
    save(figure, "step_response.png")


# loop gain of both loops at no load and full load, typical corner

def plot_loops(spec):
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    cases = [("hi_0ua", "high, 0 mA"), ("hi_20000ua", "high, 20 mA"),
             ("lo_0ua", "low, 0 mA"), ("lo_5000ua", "low, 5 mA")]
    for bench, style in [("loop_cg", "-"), ("loop_lv", "--")]:
        for case, label in cases:
            frequency, loop = read_case(os.path.join(spec, bench, "tt"), case)
            line, = axes[0].semilogx(frequency, 20 * np.log10(np.abs(loop)), style, linewidth=1,
                                     label=f"{bench}, {label}")
            axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), style, linewidth=1,
                             color=line.get_color())
    axes[0].set_ylabel("|T| (dB)")
    axes[0].axhline(0, color="k", linewidth=0.5)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, "loop_gain.png")


# model records: PSRR and line transients

def plot_model(spec):
    folder = os.path.join(spec, "model", "tt")
    psrr_files = sorted(glob.glob(os.path.join(folder, "psrr_*.csv")))
    line_files = sorted(glob.glob(os.path.join(folder, "line_*ma.txt")))
    if not psrr_files or not line_files:
        raise PlotError(f"{folder}: no psrr_*.csv or line_*ma.txt from the model bench")

    plot_cases(psrr_files, "psrr_", ".csv", 1, True, "model, VIN 1.8 V, tt",
               "frequency (Hz)", "PSRR (dB)", "psrr.png")
    plot_cases(line_files, "line_", ".txt", 1e6, False,
               "model, tt: VIN steps between 1.5 and 1.95 V with 1 us edges",
               "time (us)", "VOUT (V)", "line_transient.png")


def plot_cases(paths, prefix, suffix, x_scale, logarithmic, title, x_label, y_label, name):
    figure, axis = plt.subplots(figsize=SIZE)
    draw = axis.semilogx if logarithmic else axis.plot
    for path in paths:
        table = read_columns(path, 2)
        draw(table[:, 0] * x_scale, table[:, 1], linewidth=1, label=case_name(path, prefix, suffix))
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(x_label)
    axis.set_ylabel(y_label)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, name)


def case_name(path, prefix, suffix):
    """psrr_1p8v_hi_20ma.csv reads as "high, 20 mA"."""
    parts = os.path.basename(path)[len(prefix):-len(suffix)].split("_")
    if len(parts) < 2 or parts[-2] not in ("hi", "lo") or not parts[-1].endswith("ma"):
        raise PlotError(f"{path}: not a model case name")
    return f"{'high' if parts[-2] == 'hi' else 'low'}, {parts[-1][:-2]} mA"


def main(spec):
    if not os.path.isdir(spec):
        raise PlotError(f"no run folder {spec}")
    plot_steps(spec)
    plot_loops(spec)
    plot_model(spec)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/succor/spec")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
