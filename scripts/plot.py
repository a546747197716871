#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from measure import MeasureError, blame, read_table
from rail import REJECTION_HIGH, REJECTION_LOW, read_loop, rejection_db
from tables import TableError, read_sweeps as read_points

CORNERS = {"ff": "tab:red", "tt": "black", "ss": "tab:blue"}
SWEEPS = {
    "supply": "supply (V) at 27 °C",
    "temperature": "temperature (°C) at 1.2 V",
}
SOURCES = ("model", "macro")
START = 0.5e-6
STOP = 5e-6
SIZE = (6, 4)
DPI = 100
PLOTS = ("freq_supply.png", "freq_temperature.png", "startup_tt.png", "rail_rejection.png")


class PlotError(Exception):
    pass


# sweeps table

def read_sweeps(path):
    try:
        points = read_points(path, [f"{source}_{sweep}" for source in SOURCES for sweep in SWEEPS])
    except TableError as error:
        raise PlotError(str(error)) from None

    curves = {}
    for sweep in SWEEPS:
        for source in SOURCES:
            name = f"{source}_{sweep}"
            for corner in CORNERS:
                values = points[name].get(corner, {})
                if not values:
                    raise PlotError(f"{path}: {name} has no {corner} points")
                if source == "model" and len(values) < 2:
                    raise PlotError(f"{path}: {name} has one {corner} point, and a line needs two")
                for x, (y, unit, line) in values.items():
                    if y <= 0:
                        raise PlotError(f"{path} line {line}: {name} at {x:g} has no positive frequency: '{y:g}'")
                    if unit.strip() != "MHz":
                        raise PlotError(f"{path} line {line}: {name} at {x:g} is in '{unit}', MHz is needed")
                x, y = zip(*sorted((x, y) for x, (y, _, _) in values.items()))
                curves.setdefault(sweep, {}).setdefault(source, {})[corner] = (np.array(x), np.array(y))
    return curves


# start-up waveform

def read_startup(path):
    try:
        table = read_table(path)
        time = table.axis()
        signals = {name: table.column(name) for name in ("en", "q1", "q2", "clk")}
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if time[0] > START or time[-1] < STOP:
        raise PlotError(
            f"{path}: the run covers {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
            f"and {START * 1e6:.4g} to {STOP * 1e6:.4g} us is needed")
    return time, signals


# rail rejection

def read_rejection(path):
    try:
        frequency, gain, supply = read_loop(path)
        with blame(path):
            return frequency, rejection_db(gain, supply)
    except MeasureError as error:
        raise PlotError(str(error)) from None


# figures

def draw_sweep(curves, label):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    axes = figure.add_subplot()
    for corner, colour in CORNERS.items():
        x, y = curves["model"][corner]
        axes.plot(x, y, color=colour, linewidth=1.5)
        axes.annotate(corner, (x[-1], y[-1]), xytext=(6, 0), textcoords="offset points",
                      va="center", color=colour, fontsize=11)
        x, y = curves["macro"][corner]
        axes.plot(x, y, "o", color=colour, markersize=7, markeredgecolor="white")

    axes.margins(x=0.1)
    axes.set_xlabel(label)
    axes.set_ylabel("clock frequency (MHz)")
    axes.grid(alpha=0.3)
    handles = [
        Line2D([], [], color="dimgray", linewidth=1.5),
        Line2D([], [], color="dimgray", marker="o", markersize=7, markeredgecolor="white", linestyle="none"),
    ]
    figure.legend(handles, ["Verilog-A model", "transistor macro, extracted core"],
                  loc="outside upper center", ncols=2, frameon=False)
    return figure


def draw_startup(time, signals):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    en, taps, clk = figure.subplots(3, 1, sharex=True, height_ratios=(1, 2, 1.3))
    t = time * 1e6

    en.plot(t, signals["en"], color="tab:gray")
    en.set_ylabel("en (V)")
    taps.plot(t, signals["q1"], color="tab:blue", label="q1")
    taps.plot(t, signals["q2"], color="tab:orange", label="q2")
    taps.set_ylabel("taps (V)")
    taps.legend(loc="lower right", ncols=2, fontsize=9, framealpha=0.9)
    clk.plot(t, signals["clk"], color="black")
    clk.set_ylabel("clk (V)")
    clk.set_xlabel("time (µs)")
    clk.set_xlim(START * 1e6, STOP * 1e6)

    for axes in (en, taps, clk):
        axes.grid(alpha=0.3)
    figure.align_ylabels()
    return figure


def draw_rejection(frequency, rejection):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    axes = figure.add_subplot()
    axes.axvspan(REJECTION_LOW, REJECTION_HIGH, color="tab:blue", alpha=0.08, linewidth=0)
    axes.semilogx(frequency, rejection, color="black", linewidth=1.5)
    axes.annotate("band of rail_rejection", (np.sqrt(REJECTION_LOW * REJECTION_HIGH), 1), xycoords=("data", "axes fraction"),
                  xytext=(0, -6), textcoords="offset points", ha="center", va="top", color="tab:blue", fontsize=9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection from vdd to vreg (dB)")
    axes.grid(alpha=0.3, which="both")
    return figure


def draw(names, args):
    figures = {}
    sweeps = [sweep for sweep in SWEEPS if f"freq_{sweep}.png" in names]
    if sweeps:
        curves = read_sweeps(args.sweeps)
        for sweep in sweeps:
            figures[f"freq_{sweep}.png"] = draw_sweep(curves[sweep], SWEEPS[sweep])
    if "startup_tt.png" in names:
        figures["startup_tt.png"] = draw_startup(*read_startup(args.osc))
    if "rail_rejection.png" in names:
        figures["rail_rejection.png"] = draw_rejection(*read_rejection(args.railloop))
    return figures


# command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="plot.py", description="Datasheet curves of wadosc as PNG files.")
    parser.add_argument("--sweeps", default="build/signoff/sweeps/spec/values.csv", help="values.csv of the sweeps")
    parser.add_argument("--osc", default="build/signoff/wadosc/spec/osc/tt/osc.txt", help="osc run at tt")
    parser.add_argument("--railloop", default="build/signoff/wadosc/spec/railloop/tt/railloop.txt",
                        help="railloop run at tt")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    parser.add_argument("names", nargs="*", metavar="NAME", help="PNG files to draw, by default " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {unknown[0]}, the plots are " + ", ".join(PLOTS))
    return args


def main(argv=None):
    args = parse(argv)
    try:
        figures = draw(args.names or PLOTS, args)
    except PlotError as error:
        print(error, file=sys.stderr)
        return 1

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(output / name, facecolor="white")
        print(output / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
