#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import namedtuple
from contextlib import contextmanager
from pathlib import Path

import numpy as np

EDGES = 6
SETTLE = 50e-9
KNEE_SHARE = 0.9
SAME_SUPPLY = 1e-3
RAMP_SHARE = 0.9
KICK_WINDOW = 1e-6
RING_SWING = 0.1
DIP_GUARD = 5e-9


class MeasureError(Exception):
    pass


class SignalError(MeasureError):
    pass


@contextmanager
def blame(path):
    try:
        yield
    except SignalError as error:
        raise MeasureError(f"{path}: {error}") from None


def us(seconds):
    return f"{seconds * 1e6:.4g} us"


# wrdata files

class Table:
    def __init__(self, path, names, values, lines):
        self.path = path
        self.names = names
        self.values = values
        self.lines = lines

    def column(self, name):
        found = [k for k, column in enumerate(self.names) if column == name]
        if not found:
            raise MeasureError(f"{self.path}: no column '{name}'")
        values = self.values[:, found[0]]
        if any(not np.array_equal(values, self.values[:, k]) for k in found[1:]):
            raise MeasureError(f"{self.path}: two different columns are named '{name}'")
        return values

    def axis(self, name="time", strict=False):
        values = self.column(name)
        step = np.diff(values)
        wrong = np.flatnonzero(step <= 0 if strict else step < 0)
        if wrong.size:
            row = wrong[0] + 1
            raise MeasureError(
                f"{self.path} line {self.lines[row]}: {name} goes from "
                f"{values[row - 1]:.6g} to {values[row]:.6g}, it must rise")
        return values

    def supply(self):
        vdd = float(np.median(self.column("vsup")))
        if not vdd > 0:
            raise MeasureError(f"{self.path}: vsup has a median of {vdd:.4g} V, a positive supply is needed")
        return vdd


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def unreadable(fields):
    return next(field for field in fields if number(field) is None)


def read_table(path):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    numbered = [(line, entry.split()) for line, entry in enumerate(text.splitlines(), 1) if entry.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty")
    header_line, names = numbered[0]
    if number(names[0]) is not None:
        raise MeasureError(f"{path} line {header_line}: no column names, the file must start with a header")
    if len(numbered) == 1:
        raise MeasureError(f"{path}: header only, no data")

    rows = []
    for line, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {line}: {len(fields)} values where the header names {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {line}: not a number: '{unreadable(fields)}'") from None

    values = np.array(rows)
    infinite = np.flatnonzero(~np.isfinite(values).all(axis=1))
    if infinite.size:
        line, fields = numbered[1 + infinite[0]]
        raise MeasureError(f"{path} line {line}: not a number: '{unreadable(fields)}'")
    return Table(str(path), names, values, [line for line, _ in numbered[1:]])


# crossings and windows

def crossings(x, y, level=0.0):
    # samples that sit exactly on the level are skipped, so taps that are still
    # exactly equal before the kick do not cross until they change sign
    offset = y - level
    signed = np.flatnonzero(offset != 0)
    sign = np.sign(offset[signed])
    change = np.flatnonzero(sign[1:] != sign[:-1])
    before = signed[change]
    after = signed[change + 1]
    share = offset[before] / (offset[before] - offset[after])
    return x[before] + share * (x[after] - x[before]), sign[change + 1] > 0


def window(t, y, start, stop):
    inside = slice(np.searchsorted(t, start, "right"), np.searchsorted(t, stop, "left"))
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def average(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (stop - start)


def first_outside(t, y, start, stop, level, above):
    if start >= stop:
        return None
    times, values = window(t, y, start, stop)
    hits = np.flatnonzero(values <= level if above else values >= level)
    if not hits.size:
        return None
    k = hits[0]
    if k == 0:
        return start
    share = (values[k - 1] - level) / (values[k - 1] - values[k])
    return times[k - 1] + share * (times[k] - times[k - 1])


# figures

def enable_time(t, en, vdd, after=-math.inf):
    times, rising = crossings(t, en, vdd / 2)
    rises = times[rising & (times > after)]
    if not rises.size:
        where = "" if after == -math.inf else f" after {us(after)}"
        raise SignalError(f"en never rises through vdd/2{where}")
    return rises[0]


def cycles(t, clk, vdd, after=-math.inf, where="", edges=EDGES):
    times, rising = crossings(t, clk, vdd / 2)
    rises = times[rising & (times > after)]
    falls = times[~rising]
    if rises.size < edges:
        raise SignalError(f"clk has {rises.size} rising edges{where}, {edges} are needed")
    rises = rises[-edges:]
    start, stop = rises[0], rises[-1]
    high = sum(falls[np.searchsorted(falls, rise, "right")] - rise for rise in rises[:-1])
    return start, stop, (edges - 1) / (stop - start), high / (stop - start)


def high_pulses(times, rising, after):
    return [times[k + 1] - times[k] for k in np.flatnonzero(rising[:-1] & (times[:-1] > after))]


def first_edge(t, clk, q1, q2, vdd, after):
    taps, _ = crossings(t, q1 - q2)
    taps = taps[taps > after]
    if not taps.size:
        raise SignalError(f"q1 and q2 never cross after the enable at {us(after)}")
    times, rising = crossings(t, clk, vdd / 2)

    # a rise counts when clk was below 10% of vdd since the last fall and reaches
    # 90% before it next falls, so a runt or a rise from a mid level is skipped
    low_since = taps[0]
    for k in np.flatnonzero(times > taps[0]):
        if not rising[k]:
            low_since = times[k]
            continue
        next_fall = times[k + 1] if k + 1 < times.size else math.inf
        before = clk[np.searchsorted(t, low_since, "right"):np.searchsorted(t, times[k], "left")]
        during = clk[np.searchsorted(t, times[k], "right"):np.searchsorted(t, next_fall, "left")]
        if before.size and before.min() < 0.1 * vdd and during.size and during.max() >= 0.9 * vdd:
            return times[k]
    raise SignalError(f"clk makes no full-swing rise after q1 and q2 cross at {us(taps[0])}")


def first_period(t, clk, vdd, edge):
    times, rising = crossings(t, clk, vdd / 2)
    later = times[rising & (times > edge)]
    if not later.size:
        raise SignalError(f"clk never rises again after its first full-swing edge at {us(edge)}")
    return later[0] - edge


def high_dip(t, clk, vsup, vdd, start, stop):
    # the edges themselves are left out, so only the level that clk holds counts
    times, rising = crossings(t, clk, vdd / 2)
    dips = []
    for k in np.flatnonzero(rising & (times >= start) & (times < stop)):
        if k + 1 == times.size:
            raise SignalError(f"clk rises at {us(times[k])} and never falls")
        rise, fall = times[k], times[k + 1]
        if fall - rise <= 2 * DIP_GUARD:
            raise SignalError(f"clk is high for only {(fall - rise) * 1e9:.4g} ns from {us(rise)}, too short to judge its level")
        _, drop = window(t, vsup - clk, rise + DIP_GUARD, fall - DIP_GUARD)
        dips.append(drop.max())
    if not dips:
        raise SignalError(f"clk has no high phase from {us(start)} to {us(stop)}")
    return max(dips)


def knee_voltage(vd, drain_current, vdd):
    half = vdd / 2
    if vd[-1] < half:
        raise SignalError(f"vd stops at {vd[-1]:.4g} V, below vdd/2 = {half:.4g} V")
    reference = np.interp(half, vd, drain_current)
    if not reference > 0:
        raise SignalError(f"id at vdd/2 is {reference:.4g} A, a positive drain current is needed")
    where, _ = crossings(vd, drain_current, KNEE_SHARE * reference)
    where = where[where < half]
    if not where.size:
        raise SignalError(f"id never falls below {KNEE_SHARE} of its {reference:.4g} A at vdd/2")
    return where[-1]


# subcommands

def measure_osc(path):
    table = read_table(path)
    t = table.axis()
    vdd = table.supply()
    vsup, en, clk, q1, q2, idd, vreg = (table.column(name) for name in ("vsup", "en", "clk", "q1", "q2", "idd", "vreg"))

    with blame(path):
        enable = enable_time(t, en, vdd)
        start, stop, frequency, duty = cycles(t, clk, vdd, enable, " after enable")
        edge = first_edge(t, clk, q1, q2, vdd, enable)
        if edge >= start:
            raise SignalError(f"the first full-swing clk edge at {us(edge)} is among the cycles measured from "
                              f"{us(start)}, so there is no settled period to compare it with")
        period = first_period(t, clk, vdd, edge)
        current = average(t, idd, start, stop)
        if not current > 0:
            raise SignalError(
                f"idd averages {current * 1e6:.4g} uA while running, but the supply must deliver current")
        _, swing = window(t, q1, start, stop)
        dip = high_dip(t, clk, vsup, vdd, start, stop)
        _, rail = window(t, vreg, start, stop)

    return {
        "freq_mhz": frequency / 1e6,
        "duty_pct": 100 * duty,
        "first_edge_us": (edge - enable) * 1e6,
        "first_period_pct": (period * frequency - 1) * 100,
        "idd_run_ua": current * 1e6,
        "amplitude_mv": (swing.max() - swing.min()) * 1e3,
        "clk_dip_mv": dip * 1e3,
        "vreg_mv": np.mean(rail) * 1e3,
        "vreg_ripple_mv": (rail.max() - rail.min()) * 1e3,
    }


def measure_push(paths):
    if len(paths) != 2:
        raise MeasureError(f"push needs two files, one at each end of the supply range, and got {len(paths)}")
    runs = []
    for path in paths:
        table = read_table(path)
        t = table.axis()
        vdd = table.supply()
        clk = table.column("clk")
        with blame(path):
            _, _, frequency, _ = cycles(t, clk, vdd)
        runs.append((vdd, frequency, path))

    runs.sort(key=lambda run: run[0])
    (low_vdd, low, low_path), (high_vdd, high, high_path) = runs
    if high_vdd - low_vdd < SAME_SUPPLY:
        raise MeasureError(
            f"{low_path} and {high_path} have the same supply ({low_vdd:.4g} V), two different supplies are needed")

    # the slope is taken as a share of the mean of the two ends, which the middle of
    # a range this narrow matches within a small part of the pushing itself
    return {
        "freq_low_mhz": low / 1e6,
        "freq_high_mhz": high / 1e6,
        "pushing_pct_per_v": (high - low) / (high_vdd - low_vdd) / ((high + low) / 2) * 100,
    }


ROOM = 27.0
DRIFT_EDGES = 4


def measure_drift(paths):
    runs = []
    for path in paths:
        table = read_table(path)
        t = table.axis()
        vdd = table.supply()
        celsius = table.column("celsius")
        if np.ptp(celsius) > 0:
            raise MeasureError(f"{path}: the temperature changes within the run")
        clk = table.column("clk")
        with blame(path):
            _, _, frequency, _ = cycles(t, clk, vdd, edges=DRIFT_EDGES)
        runs.append((float(celsius[0]), frequency, path))

    runs.sort(key=lambda run: run[0])
    for lower, upper in zip(runs, runs[1:]):
        if upper[0] == lower[0]:
            raise MeasureError(f"{lower[2]} and {upper[2]} ran at the same temperature ({lower[0]:g} C)")
    room = [frequency for celsius, frequency, _ in runs if celsius == ROOM]
    if len(runs) < 3 or not room or runs[0][0] >= ROOM or runs[-1][0] <= ROOM:
        raise MeasureError(f"drift needs a run at {ROOM:g} C and one on each side of it, and got "
                           + ", ".join(f"{celsius:g} C" for celsius, _, _ in runs))
    deviations = [100 * (frequency / room[0] - 1) for _, frequency, _ in runs]
    worst = max(deviations, key=abs)

    return {
        "freq_cold_mhz": runs[0][1] / 1e6,
        "freq_room_mhz": room[0] / 1e6,
        "freq_hot_mhz": runs[-1][1] / 1e6,
        "drift_cold_pct": deviations[0],
        "drift_hot_pct": deviations[-1],
        "drift_pct": worst,
    }


def measure_tail(tail_path, knee_path):
    table = read_table(tail_path)
    t = table.axis()
    vdd = table.supply()
    q1, q2, tail = (table.column(name) for name in ("q1", "q2", "tail"))
    with blame(tail_path):
        taps, _ = crossings(t, q1 - q2)
        if taps.size < EDGES:
            raise SignalError(f"q1 and q2 cross {taps.size} times, {EDGES} are needed")
        tail_min = np.interp(taps[-EDGES:], t, tail).min()

    sweep = read_table(knee_path)
    vd = sweep.axis("vd", strict=True)
    drain_current = sweep.column("id")
    with blame(knee_path):
        knee = knee_voltage(vd, drain_current, vdd)

    return {
        "tail_min_mv": tail_min * 1e3,
        "knee_mv": knee * 1e3,
        "margin_mv": (tail_min - knee) * 1e3,
    }


Case = namedtuple("Case", "name disable enable")


def is_blip(case):
    return case.name.startswith("blip")


def read_plan(directory):
    path = Path(directory) / "toggle_plan.txt"
    if not Path(directory).is_dir():
        raise MeasureError(f"{directory}: no such directory")
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    cases = {}
    for line, entry in enumerate(text.splitlines(), 1):
        fields = entry.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path} line {line}: expected CASE T_DISABLE T_ENABLE, found '{entry.strip()}'")
        name, disable, enable = fields
        if not re.fullmatch(r"[\w.-]+", name):
            raise MeasureError(f"{path} line {line}: '{name}' cannot name a data file")
        if name in cases:
            raise MeasureError(f"{path} line {line}: case '{name}' is named twice")
        for field in (disable, enable):
            if field != "end" and number(field) is None:
                raise MeasureError(f"{path} line {line}: not a number: '{field}'")
        if disable == "end":
            raise MeasureError(f"{path} line {line}: T_DISABLE must be a time")
        case = Case(name, float(disable), None if enable == "end" else float(enable))
        if is_blip(case):
            if case.enable is None or not case.disable < case.enable < case.disable + SETTLE:
                raise MeasureError(
                    f"{path} line {line}: a blip needs T_ENABLE after T_DISABLE and less than 50 ns after it")
        elif case.enable is not None and case.enable < case.disable + SETTLE:
            raise MeasureError(f"{path} line {line}: T_ENABLE must come at least 50 ns after T_DISABLE")
        cases[name] = case

    if not cases:
        raise MeasureError(f"{path}: empty")
    if "short" in cases and cases["short"].enable is None:
        raise MeasureError(f"{path}: case 'short' must enable again, not run to the end")
    return list(cases.values())


def stays_low_until_disable(t, en_b, vdd, enable, case):
    if case.disable <= enable:
        raise SignalError(f"the disable at {us(case.disable)} comes before the first enable at {us(enable)}")

    # en_b is given 50 ns to follow each edge before it is held to its level
    rose = first_outside(t, en_b, enable + SETTLE, case.disable, vdd / 2, above=False)
    if rose is not None:
        raise SignalError(f"en_b rose above vdd/2 at {us(rose)}, before the clk fall at {us(case.disable)}")


def check_disable(t, en_b, vdd, enable, case):
    half = vdd / 2
    stop = t[-1] if case.enable is None else case.enable
    meant = f"from {us(case.disable)} to " + ("the end" if case.enable is None else us(case.enable))
    stays_low_until_disable(t, en_b, vdd, enable, case)
    if t[-1] < max(stop, case.disable + SETTLE):
        raise SignalError(f"the file ends at {us(t[-1])}, inside the disable meant {meant}")

    start = case.disable + SETTLE
    fell = first_outside(t, en_b, start, stop, half, above=True)
    if fell is not None and fell <= start:
        raise SignalError(f"en_b was still below vdd/2 at {us(start)}, 50 ns after the clk fall at {us(case.disable)}")
    if fell is not None:
        raise SignalError(f"en_b fell below vdd/2 at {us(fell)}, inside the disable meant {meant}")


def check_blip(t, en, en_b, vdd, enable, case):
    # en_b may stay low through a blip this short, but it must be low before the clk
    # fall and again from 50 ns after the re-enable, and a pulse must end by then
    half = vdd / 2
    stays_low_until_disable(t, en_b, vdd, enable, case)
    if np.interp(case.disable, t, en) >= half:
        raise SignalError(f"en is not below vdd/2 at the clk fall at {us(case.disable)}, so the blip missed it")
    settled = case.enable + SETTLE
    if t[-1] < settled:
        raise SignalError(f"the file ends at {us(t[-1])}, before {us(settled)}, 50 ns after the re-enable")

    again = first_outside(t, en_b, settled, t[-1], half, above=False)
    if again is not None:
        raise SignalError(f"en_b rose above vdd/2 again at {us(again)}, after the re-enable")

    times, rising = crossings(t, en_b, half)
    inside = (times > case.disable) & (times < settled)
    rises = times[inside & rising]
    if not rises.size:
        return None
    falls = times[inside & ~rising & (times > rises[0])]
    if not falls.size:
        raise SignalError(f"en_b rose at {us(rises[0])} and was still high at {us(settled)}")
    return falls[-1] - rises[0]


def measure_toggle(directory):
    periods = []
    highs = []
    blip_highs = []
    blip_restarts = []
    pulses = []
    short_restart = None
    for case in read_plan(directory):
        path = Path(directory) / f"toggle_{case.name}.txt"
        table = read_table(path)
        t = table.axis()
        vdd = table.supply()
        en, en_b, clk, q1, q2 = (table.column(name) for name in ("en", "en_b", "clk", "q1", "q2"))
        kick = table.column("kick") if is_blip(case) else None

        with blame(path):
            enable = enable_time(t, en, vdd)
            if is_blip(case):
                width = check_blip(t, en, en_b, vdd, enable, case)
            else:
                check_disable(t, en_b, vdd, enable, case)
            times, rising = crossings(t, clk, vdd / 2)
            rises = times[rising & (times > enable) & (times <= case.disable)]
            periods.extend(np.diff(rises))
            case_highs = high_pulses(times, rising, enable)
            highs.extend(case_highs)
            if case.name == "short" or is_blip(case):
                again = enable_time(t, en, vdd, after=case.disable)
                restart = first_edge(t, clk, q1, q2, vdd, again) - again
            if case.name == "short":
                short_restart = restart
            if is_blip(case):
                if not case_highs:
                    raise SignalError("clk has no whole high pulse after enable")
                blip_highs.append(min(case_highs))
                blip_restarts.append(restart)
                if width is not None:
                    _, swing = window(t, kick, case.disable, again + KICK_WINDOW)
                    pulses.append((width, swing.min(), swing.max()))

    if not periods:
        raise MeasureError(f"{directory}: no case has two clk rises between its enable and its disable")
    if not highs:
        raise MeasureError(f"{directory}: no case has a whole clk high pulse after enable")
    period = float(np.median(periods))
    shortest = min(highs)

    figures = {
        "period_ns": period * 1e9,
        "shortest_high_ns": shortest * 1e9,
        "shortest_high_pct": shortest / period * 100,
    }
    if short_restart is not None:
        figures["first_edge_us"] = short_restart * 1e6
    if blip_highs:
        # a blip that en_b never follows leaves the kick alone, so only one that makes
        # an en_b pulse tests the kick reset, and at least one case must
        if not pulses:
            raise MeasureError(f"{directory}: en_b rose above vdd/2 in no blip case, so the kick reset was never tested")
        widths, dips, peaks = zip(*pulses)
        figures.update({
            "blip_cases": len(blip_highs),
            "blip_pulses": len(pulses),
            "blip_en_b_ns": min(widths) * 1e9,
            "blip_kick_dip_mv": min(dips) * 1e3,
            "blip_kick_peak_mv": min(peaks) * 1e3,
            "blip_first_edge_us": max(blip_restarts) * 1e6,
            "blip_shortest_high_pct": min(blip_highs) / period * 100,
        })
    return figures


# power-up

def measure_powerup(path):
    table = read_table(path)
    t = table.axis()
    vsup, clk, q1, q2, kick = (table.column(name) for name in ("vsup", "clk", "q1", "q2", "kick"))
    vdd = vsup[-1]
    if not vdd > 0:
        raise MeasureError(f"{path}: vsup ends at {vdd:.4g} V, a positive supply is needed")

    with blame(path):
        if vsup[0] >= RAMP_SHARE * vdd:
            raise SignalError(f"vsup starts at {vsup[0]:.4g} V, already at {RAMP_SHARE:.0%} of its final {vdd:.4g} V")
        levels, rising = crossings(t, vsup, RAMP_SHARE * vdd)
        ready = levels[rising][0]
        edge = first_edge(t, clk, q1, q2, vdd, ready)

        times, rising = crossings(t, clk, vdd / 2)
        rises = times[rising & (times >= edge)]
        if rises.size < EDGES:
            raise SignalError(f"clk has {rises.size} rising edges from its first full-swing edge on, {EDGES} are needed")
        period = float(np.median(np.diff(rises)))
        shortest = min(times[k + 1] - times[k] for k in np.flatnonzero(rising[:-1] & (times[:-1] >= edge)))

    return {
        "supply_ready_us": ready * 1e6,
        "first_edge_us": (edge - ready) * 1e6,
        "period_ns": period * 1e9,
        "shortest_high_ns": shortest * 1e9,
        "shortest_high_pct": shortest / period * 100,
        "kick_peak_mv": kick.max() * 1e3,
    }


# ring model

def measure_ring(path):
    table = read_table(path)
    t = table.axis()
    tap = table.column("p1")

    # the second half of the run only, so that the growth after the kick is left out
    with blame(path):
        start = t[-1] / 2
        _, late = window(t, tap, start, t[-1])
        swing = late.max() - late.min()
        if swing < RING_SWING:
            raise SignalError(f"p1 swings {swing * 1e3:.4g} mV in the second half of the run, so the ring has stopped")
        times, rising = crossings(t, tap, (late.max() + late.min()) / 2)
        rises = times[rising & (times > start)]
        if rises.size < EDGES:
            raise SignalError(f"p1 has {rises.size} rising crossings in the second half of the run, {EDGES} are needed")
        tap_frequency = (rises.size - 1) / (rises[-1] - rises[0])

    # the divide-by-two sits in the buffer, so clk runs at half the tap frequency
    return {
        "tap_freq_mhz": tap_frequency / 1e6,
        "freq_mhz": tap_frequency / 2e6,
        "amplitude_mv": swing * 1e3,
        "tap_low_v": late.min(),
        "tap_high_v": late.max(),
    }


# command line

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parse(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Figures from the wadosc bench data.")
    commands = parser.add_subparsers(dest="command", required=True)
    osc = commands.add_parser("osc", help="frequency, duty, first edge and period, running current, tap amplitude, clk high-level dip")
    osc.add_argument("file")
    push = commands.add_parser("push", help="frequency pushing from three runs at different supplies")
    push.add_argument("files", nargs="+")
    drift = commands.add_parser("drift", help="frequency against temperature from runs at three or more temperatures")
    drift.add_argument("files", nargs="+")
    tail = commands.add_parser("tail", help="tail headroom above the knee")
    tail.add_argument("tail_file")
    tail.add_argument("knee_file")
    toggle = commands.add_parser("toggle", help="period, shortest high pulse and restart of the toggle cases")
    toggle.add_argument("directory")
    powerup = commands.add_parser("powerup", help="first edge and shortest high pulse after a supply ramp")
    powerup.add_argument("file")
    ring = commands.add_parser("ring", help="clock frequency of the ring model, half its tap frequency")
    ring.add_argument("file")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        if args.command == "osc":
            figures = measure_osc(args.file)
        elif args.command == "push":
            figures = measure_push(args.files)
        elif args.command == "drift":
            figures = measure_drift(args.files)
        elif args.command == "tail":
            figures = measure_tail(args.tail_file, args.knee_file)
        elif args.command == "toggle":
            figures = measure_toggle(args.directory)
        elif args.command == "powerup":
            figures = measure_powerup(args.file)
        else:
            figures = measure_ring(args.file)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
