#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, measure_osc, measure_ring, read_table, report  # noqa: E402
from stagefit import FitError, fit_load, fit_stage, read_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "wadosc.spice"
OSC_BENCH = ROOT / "benches" / "osc.sp"

SWEEP_STEP = 0.02
KICK_SPAN = 0.1
AC_FREQUENCY = 1e6
RING_STEP = 2e-9
RING_STOP = 30e-6
KICK_WIDTH = 0.3e-6
FIT_ROUNDS = 8
WINDOW_MARGIN = 0.1
C_LEVELS = 7
RAIL_LOW = 0.4
RAIL_START = ROOT / "benches" / "rail_running.inc"

# ngspice's notes on stderr can land on the same line of the log as an echo
NUMBER = r"^{name} = ([-+0-9.eE]+)"


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so the bench must run under signoff")
    return value


def simulate(directory, name, deck, outputs):
    path = Path(directory) / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (Path(directory) / output).unlink(missing_ok=True)
    with open(Path(directory) / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    text = (Path(directory) / f"{name}.log").read_text(errors="replace")

    # ngspice -b exits 0 after many failed analyses, so its log and outputs are read too
    failed = [line for line in text.splitlines() if re.match(r"\s*(Error|doAnalyses:|.*aborted)", line)]
    missing = [output for output in outputs if not (Path(directory) / output).is_file()]
    if done.returncode or failed or missing:
        reason = failed[0].strip() if failed else f"exit status {done.returncode}" if done.returncode else \
            f"no {missing[0]}"
        raise BenchError(f"{name}.sp failed ({reason}), see {name}.log")
    return text


# core decks

def tap_wiring():
    lines = re.findall(r"^x\w+ q[123] vss cparasitic .*$", top_level(), re.M)
    if len(lines) != 3:
        raise BenchError(f"{TOP} gives {len(lines)} wire loads on q1 to q3, 3 are expected")
    return "\n".join(line.split(";")[0].replace(" vss ", " 0 ").strip() for line in lines)


def core_deck(title, header, netlist, sources, control):
    # the core runs from the transistor rail and the buffer and the top level's wire loads
    # sit on the mid-taps as in the macro, with en_d low so that the divide-by-two is held
    # in reset and the DC point is unique
    return f"""{title}

.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
ven en_b 0 0
vend en_d 0 0
{sources}
.include {RAIL_START}
xrail vdd 0 en_b vreg vreg good wadosc_rail
xcore vreg 0 en_b kick p1 p2 p3 q1 q2 q3 wadosc_core
xbuf vdd 0 en_b en_d kick q1 q2 q3 clk wadosc_buffer
cload clk 0 20f
{tap_wiring()}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def characterise(directory, header, netlist, vdd):
    # stage 1 through the ports: p3 is its input and p1 its output, both forced. The rail
    # sources current and cannot sink it, so both stop at the vreg of the balanced ring.
    sweep = core_deck(
        "wadosc stage 1 current over input and output", header, netlist,
        "vkick kick 0 0\nvin p3 0 0\nvout p1 0 0",
        f"""op
let rail = v(vreg)
echo "vreg = $&rail"
let top = {SWEEP_STEP} * floor(v(vreg) / {SWEEP_STEP})
dc vout 0 $&top {SWEEP_STEP} vin 0 $&top {SWEEP_STEP}
let vin = v(p3)
let vout = v(p1)
let isrc = -i(vout)
wrdata sweep.txt vin vout isrc

alter vkick dc = {vdd:.4f}
dc vout 0 {KICK_SPAN} 0.01
let vout = v(p1)
let isrc = -i(vout)
wrdata kick.txt vout isrc""")
    log = simulate(directory, "sweep", sweep, ["sweep.txt", "kick.txt"])
    found = re.findall(NUMBER.format(name="vreg"), log, re.M)
    if len(found) != 1:
        raise BenchError(f"sweep.log gives {len(found)} values of vreg, 1 is needed")
    rail = float(found[0])
    if not RAIL_LOW * vdd < rail < vdd:
        raise BenchError(f"the rail gives vreg = {rail:.4g} V at vdd = {vdd:.4g} V, so it did not regulate")
    return read_sweep(Path(directory) / "sweep.txt"), rail


def kick_conductance(directory, table, vdd):
    kick = read_table(Path(directory) / "kick.txt")
    vout, isrc = kick.column("vout"), kick.column("isrc")
    if vout.size < 3:
        raise BenchError(f"kick.txt has {vout.size} rows, 3 are needed")
    low = table.vin == table.vin.min()
    without = np.interp(vout, table.vout[low], table.isrc[low])
    added = isrc - without
    slope = np.sum(added * vout) / np.sum(vout * vout)
    if not slope > 0:
        raise BenchError(f"the kick adds {slope * 1e6:.4g} uS at p1, a positive conductance is needed")
    return slope / vdd


def balance(table):
    # the ring's DC point, where the stage with equal input and output needs no current from the source
    diagonal = np.isclose(table.vin, table.vout, atol=1e-6)
    v, i = table.vout[diagonal], table.isrc[diagonal]
    order = np.argsort(v)
    v, i = v[order], i[order]
    change = np.flatnonzero(np.sign(i[1:]) != np.sign(i[:-1]))
    if change.size != 1:
        raise BenchError(f"the stage current with equal input and output changes sign {change.size} times, once is needed")
    k = change[0]
    return v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k])


def node_capacitance(directory, header, netlist, window):
    # p3 moves against p1, as a stage's input does while its output slews, so the
    # gate-drain capacitance of stage 1 counts twice, and the charge is averaged over the window
    low, high = window
    levels = np.linspace(low, high, C_LEVELS)
    runs = []
    for level in levels:
        runs += [
            f"alter vout dc = {level:.6f}",
            f"alter vin dc = {low + high - level:.6f}",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let cnode = imag(-i(vout)) / (2 * pi * {AC_FREQUENCY:g})",
            'echo "cnode = $&cnode"',
        ]
    deck = core_deck(
        "wadosc p1 admittance across the tap swing", header, netlist,
        "vkick kick 0 0\nvin p3 0 dc 0 ac 1 180\nvout p1 0 dc 0 ac 1", "\n".join(runs))
    log = simulate(directory, "admittance", deck, [])
    found = [float(value) for value in re.findall(NUMBER.format(name="cnode"), log, re.M)]
    if len(found) != C_LEVELS:
        raise BenchError(f"admittance.log gives {len(found)} values of cnode, {C_LEVELS} are needed")
    if not min(found) > 0:
        raise BenchError(f"p1 shows {min(found) * 1e15:.4g} fF, a positive capacitance is needed")
    return float(np.mean(found))


# model and macro

def ring_run(directory, parameters, vdd):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    deck = f"""wadosc ring model

.model ring wadosc_ring {values}
nring p1 p2 p3 kick 0 ring
vkick kick 0 pwl(0 0 0.1u 0 0.11u {vdd:.4f} {0.1e-6 + KICK_WIDTH:.4g} {vdd:.4f} {0.11e-6 + KICK_WIDTH:.4g} 0)

.control
set wr_singlescale
set wr_vecnames
tran {RING_STEP:g} {RING_STOP:g}
let p1 = v(p1)
wrdata ring.txt p1
.endc
.end
"""
    simulate(directory, "ring", deck, ["ring.txt"])
    return measure_ring(Path(directory) / "ring.txt")


def settle(levels, start, run, rounds=FIT_ROUNDS):
    # a window whose grid points come back after others is a cycle on the sweep
    # grid, so the last fit is made over the union of the cycle's windows
    def key(window):
        inside = levels[(levels >= window[0]) & (levels <= window[1])]
        return (inside.min(), inside.max()) if inside.size else None

    window, seen = start, []
    for _ in range(rounds):
        if key(window) in [key(old) for old in seen]:
            break
        seen.append(window)
        window = run(window)
    else:
        raise BenchError(f"the fit window took {rounds} different places and did not repeat")

    cycle = seen[[key(old) for old in seen].index(key(window)):]
    if len(cycle) > 1:
        union = (min(low for low, _ in cycle), max(high for _, high in cycle))
        run(union)
        return union, len(seen), len(cycle)
    return cycle[0], len(seen), 1


def top_level():
    text = TOP.read_text()
    found = re.search(r"^\.subckt wadosc .*?^\.ends\s*$", text, re.M | re.S)
    if not found:
        raise BenchError(f"{TOP} has no .subckt wadosc")
    return found.group(0)


def macro_run(directory, header, netlist):
    # the osc bench itself, with every block from the netlist and the top level from its schematic
    lines = []
    for line in OSC_BENCH.read_text().splitlines():
        if re.match(r"\.include\s+\S*wadosc\.spice", line):
            lines += [f".include {header}", f".include {netlist}", top_level()]
        elif re.match(r"\.include\s+(\S+)", line):
            lines.append(f".include {OSC_BENCH.parent / line.split()[1]}")
        elif re.match(r"\.param\s+vdd\s*=", line):
            continue
        else:
            lines.append(line)
    simulate(directory, "macro", "\n".join(lines) + "\n", ["osc.txt"])
    return measure_osc(Path(directory) / "osc.txt")


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="model.py", description="Fits the ring model to stage 1 of the core and compares it with the macro.")
    parser.add_argument("--model-only", action="store_true", help="leave out the transistor macro")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        directory = setting("SIGNOFF_DIR")
        header = setting("SIGNOFF_HEADER")
        netlist = setting("SIGNOFF_NETLIST")
        vdd = float(setting("SIGNOFF_VDD"))

        table, rail = characterise(directory, header, netlist, vdd)
        r, vr = fit_load(table)
        level = balance(table)
        gk = kick_conductance(directory, table, vdd)

        # the law cannot follow the stage both at the crest of a full-swing input and
        # in the range that the ring visits, so it is fitted over a box about the DC
        # point first and then over the box that the model's taps sweep
        result = {}

        def run(window):
            stage = fit_stage(table, r, vr, window=window)
            c = node_capacitance(directory, header, netlist, window)
            model = ring_run(directory, {"r": r, "c": c, "vr": vr, **stage, "gk": gk}, vdd)
            result.update(stage=stage, c=c, model=model)
            margin = WINDOW_MARGIN * (model["tap_high_v"] - model["tap_low_v"])
            return model["tap_low_v"] - margin, model["tap_high_v"] + margin

        fitted, rounds, cycle = settle(np.unique(table.vin), (0.0, 2 * level), run)
        stage, c, model = result["stage"], result["c"], result["model"]
        macro = None if args.model_only else macro_run(directory, header, netlist)
    except (BenchError, FitError, MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    figures = {
        "r_kohm": r / 1e3,
        "c_ff": c * 1e15,
        "vreg_v": rail,
        "vr_v": vr,
        "ib_ua": stage["ib"] * 1e6,
        "vc_v": stage["vc"],
        "vs_mv": stage["vs"] * 1e3,
        "vd_mv": stage["vd"] * 1e3,
        "gk_us_per_v": gk * 1e6,
        "balance_v": level,
        "window_low_v": fitted[0],
        "window_high_v": fitted[1],
        "fit_rounds": rounds,
        "fit_cycle": cycle,
        "model_freq_mhz": model["freq_mhz"],
    }
    if macro:
        figures["macro_freq_mhz"] = macro["freq_mhz"]
        figures["freq_error_pct"] = 100 * (model["freq_mhz"] / macro["freq_mhz"] - 1)
    undefined = [name for name, value in figures.items() if not math.isfinite(value)]
    if undefined:
        print(f"{undefined[0]} is {figures[undefined[0]]}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
