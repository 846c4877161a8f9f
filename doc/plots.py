"""Generates the datasheet's PNG plots in doc/ from the run folders of one signoff run.

Usage: python doc/plots.py [SPEC_FOLDER]   (default build/signoff/succor/spec)
"""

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


# load steps, both edges and both ranges, every corner

def plot_steps(spec):
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], 5.2), sharey="col")
    benches = [("step_hi", "high range"), ("step_lo", "low range")]
    edges = [(15e-6, "step up"), (80e-6, "release")]
    for column, (bench, range_name) in enumerate(benches):
        for corner in CORNERS:
            table = read_columns(os.path.join(spec, bench, corner, "vout.txt"), 2)
            for row, (edge, _) in enumerate(edges):
                keep = (table[:, 0] > edge - 0.2e-6) & (table[:, 0] < edge + 3e-6)
                axes[row, column].plot((table[keep, 0] - edge) * 1e6, table[keep, 1], label=corner, linewidth=1)
        for row, (_, edge_name) in enumerate(edges):
            axes[row, column].set_title(f"{range_name}, {edge_name}", fontsize=9)
            axes[row, column].grid(alpha=0.3)
        axes[1, column].set_xlabel("time after the edge starts (us)")
    for row in range(2):
        axes[row, 0].set_ylabel("VOUT (V)")
    axes[0, 1].legend(fontsize=8)
    save(figure, "step_response.png")


# sleep range: the step 50 us after a release, and its own release, every corner

def plot_sleep_step(spec):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    edges = [(75e-6, "0.01 to 0.5 mA"), (125e-6, "0.5 to 0.01 mA")]
    for corner in CORNERS:
        table = read_columns(os.path.join(spec, "step_sl", corner, "vout_sl.txt"), 2)
        for axis, (edge, _) in zip(axes, edges):
            keep = (table[:, 0] > edge - 1e-6) & (table[:, 0] < edge + 40e-6)
            axis.plot((table[keep, 0] - edge) * 1e6, table[keep, 1], label=corner, linewidth=1)
    for axis, (_, title) in zip(axes, edges):
        axis.set_title(f"sleep range, {title}", fontsize=9)
        axis.set_xlabel("time after the edge starts (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=8)
    save(figure, "step_sleep.png")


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


# supply: transistors (psrr and line benches) beside the model, typical corner

CASES = [("hi", "0"), ("hi", "20"), ("lo", "0"), ("lo", "5")]


def case_label(range_name, load):
    return f"{'high' if range_name == 'hi' else 'low'}, {load} mA"


def plot_supply(spec):
    model = os.path.join(spec, "model", "tt")

    figure, axis = plt.subplots(figsize=SIZE)
    for range_name, load in CASES:
        table = read_columns(os.path.join(spec, "psrr", "tt", f"psrr_{range_name}_{load}ma.txt"), 2)
        line, = axis.semilogx(table[:, 0], table[:, 1], linewidth=1,
                              label=f"{case_label(range_name, load)}, transistors")
        table = read_columns(os.path.join(model, f"psrr_1p8v_{range_name}_{load}ma.csv"), 2)
        axis.semilogx(table[:, 0], table[:, 1], "--", linewidth=1, color=line.get_color(),
                      label=f"{case_label(range_name, load)}, model")
    axis.set_title("supply rejection, VIN 1.8 V, tt", fontsize=9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, "psrr.png")

    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    sources = [(os.path.join(spec, "line", "tt", "line_{0}_{1}ma.txt"), "transistors (line bench)"),
               (os.path.join(model, "line_1p5_1p95v_{0}_{1}ma.txt"), "model")]
    for axis, (pattern, title) in zip(axes, sources):
        for range_name, load in CASES:
            table = read_columns(pattern.format(range_name, load), 2)
            axis.plot(table[:, 0] * 1e6, table[:, 1], linewidth=1, label=case_label(range_name, load))
        axis.set_title(f"{title}, tt", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=7)
    figure.suptitle("VIN steps between 1.5 and 1.95 V with 1 us edges", fontsize=9)
    save(figure, "line_transient.png")


def main(spec):
    if not os.path.isdir(spec):
        raise PlotError(f"no run folder {spec}")
    plot_steps(spec)
    plot_sleep_step(spec)
    plot_loops(spec)
    plot_supply(spec)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/succor/spec")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
