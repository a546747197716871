#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (RAMP_SHARE, SAME_SUPPLY, MeasureError, SignalError, average, blame,  # noqa: E402
                     crossings, enable_time, read_table, report, us, window)

SETTLED_SHARE = 0.9
FINAL_WINDOW = 0.5e-6
RANGE_LOW = 1.08
SETTLED_PERIODS = 4
RUNNING_EDGES = 2
BAND = 0.02
HELD_SHARE = 0.5
REJECTION_LOW = 10e3
REJECTION_HIGH = 10e6
REJECTION_SPOT = 1e6
STEP_MIN = 0.05
STEP_SHARE = 0.1
STEP_PERIODS = 3


# loop gain

def phase_levels(phase):
    # -180 degrees and every further turn that the unwrapped phase reaches
    turns = int(np.floor((180 - phase.min()) / 360))
    return [-180 - 360 * k for k in range(turns)]


def loop_margins(frequency, gain):
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not (gain[0].real > 0 and magnitude[0] > 0):
        raise SignalError(
            f"the loop gain at {frequency[0]:.4g} Hz is {gain[0]:.4g}, a positive gain above 1 is needed, "
            "so the loop is open the wrong way round or does not regulate")

    position = np.log10(frequency)
    unity, _ = crossings(position, magnitude)
    if not unity.size:
        raise SignalError(f"the loop gain stays above 1 up to {frequency[-1]:.4g} Hz")
    margins = 180 + np.interp(unity, position, phase)
    worst = np.argmin(margins)

    gains = []
    for level in phase_levels(phase):
        where, _ = crossings(position, phase, level)
        gains.extend(-np.interp(where, position, magnitude))
    if not gains:
        raise SignalError(f"the phase never reaches -180 degrees up to {frequency[-1]:.4g} Hz")

    return {
        "dc_gain_db": magnitude[0],
        "ugf_mhz": 10 ** unity[worst] / 1e6,
        "pm_deg": margins[worst],
        "gm_db": min(gains),
    }


def closed_loop(gain, supply):
    # exact here, because the loop is opened at a gate, which draws no current from vreg
    return supply / (1 + gain)


def rejection_db(gain, supply):
    transfer = np.abs(closed_loop(gain, supply))
    if not np.all(transfer > 0):
        raise SignalError("vreg does not follow vdd at some frequency, so the supply was never driven")
    return -20 * np.log10(transfer)


def supply_rejection(frequency, gain, supply):
    if frequency[0] > REJECTION_LOW or frequency[-1] < REJECTION_HIGH:
        raise SignalError(f"the sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, and "
                          f"{REJECTION_LOW:.4g} to {REJECTION_HIGH:.4g} Hz is needed")
    rejection = rejection_db(gain, supply)
    position = np.log10(frequency)
    _, band = window(position, rejection, np.log10(REJECTION_LOW), np.log10(REJECTION_HIGH))
    return {
        "rejection_dc_db": rejection[0],
        "rejection_1mhz_db": np.interp(np.log10(REJECTION_SPOT), position, rejection),
        "rejection_worst_db": band.min(),
    }


def read_loop(path):
    table = read_table(path)
    frequency = table.axis("frequency", strict=True)
    gain = table.column("gain_re") + 1j * table.column("gain_im")
    supply = table.column("supply_re") + 1j * table.column("supply_im")
    if not frequency[0] > 0:
        raise MeasureError(f"{path}: frequency starts at {frequency[0]:.4g} Hz, a positive frequency is needed")
    return frequency, gain, supply


def measure_loop(path):
    frequency, gain, supply = read_loop(path)
    with blame(path):
        return {**loop_margins(frequency, gain), **supply_rejection(frequency, gain, supply)}


# start-up

def settle_time(t, signal, level, start, name):
    # the last rise through the level counts, and a signal that was already above
    # it at the start and stayed there settles at once
    if signal[-1] < level:
        raise SignalError(f"{name} ends at {signal[-1]:.4g}, below {level:.4g}, so it never settled")
    times, rising = crossings(t, signal, level)
    late = times[times > start]
    if not late.size:
        if np.interp(start, t, signal) < level:
            raise SignalError(f"{name} never rises through {level:.4g} after {us(start)}")
        return 0.0
    return late[-1] - start


def final_value(t, signal, name):
    start = t[-1] - FINAL_WINDOW
    if start <= t[0]:
        raise SignalError(f"the run lasts {us(t[-1] - t[0])}, shorter than the final window of {us(FINAL_WINDOW)}")
    value = average(t, signal, start, t[-1])
    if not value > 0:
        raise SignalError(f"{name} averages {value:.4g} at the end of the run, a positive final value is needed")
    return value


def band_time(t, vreg, final, start):
    # vreg counts as settled from its last step into the band, and it must stay
    # inside from before the final window to the end
    outside = np.flatnonzero(np.abs(vreg - final) > BAND * final)
    if not outside.size:
        return 0.0
    k = outside[-1]
    if k + 1 == t.size or t[k + 1] > t[-1] - FINAL_WINDOW:
        raise SignalError(f"vreg is still outside {BAND:.0%} of its final {final:.4g} V at {us(t[k])}, "
                          f"inside the final window, so it never settled")
    edge = final * (1 + BAND if vreg[k] > final else 1 - BAND)
    share = (vreg[k] - edge) / (vreg[k] - vreg[k + 1])
    return max(t[k] + share * (t[k + 1] - t[k]) - start, 0.0)


def ripple(t, signal):
    # plain peak to peak, so what is left of the settling counts as ripple too
    _, values = window(t, signal, t[-1] - FINAL_WINDOW, t[-1])
    return values.max() - values.min()


def start_times(t, vdd, start, good, vreg, sense):
    final = final_value(t, vreg, "vreg")
    flag = settle_time(t, good, vdd / 2, start, "good")
    _, after = window(t, vreg, start, t[-1])
    return {
        "good": max(flag, band_time(t, vreg, final, start)),
        "overshoot": after.max() - final,
        "vreg": settle_time(t, vreg, SETTLED_SHARE * final, start, "vreg"),
        "ref": settle_time(t, sense, SETTLED_SHARE * final_value(t, sense, "sense"), start, "sense"),
    }


def figures_of(prefix, times):
    return {
        f"{prefix}_good_us": times["good"] * 1e6,
        f"{prefix}_overshoot_mv": times["overshoot"] * 1e3,
        f"{prefix}_vreg_us": times["vreg"] * 1e6,
        f"{prefix}_ref_us": times["ref"] * 1e6,
    }


def measure_enable(path):
    table = read_table(path)
    t = table.axis()
    vdd = table.supply()
    en, good, vreg, sense = (table.column(name) for name in ("en", "good", "vreg", "sense"))
    with blame(path):
        start = enable_time(t, en, vdd)
        times = start_times(t, vdd, start, good, vreg, sense)
    return {**figures_of("enable", times), "ripple_mv": ripple(t, vreg) * 1e3}


def measure_powerup(path):
    table = read_table(path)
    t = table.axis()
    vsup, good, vreg, sense = (table.column(name) for name in ("vsup", "good", "vreg", "sense"))
    vdd = vsup[-1]
    if not vdd > 0:
        raise MeasureError(f"{path}: vsup ends at {vdd:.4g} V, a positive supply is needed")
    with blame(path):
        if vsup[0] >= RAMP_SHARE * vdd:
            raise SignalError(f"vsup starts at {vsup[0]:.4g} V, already at {RAMP_SHARE:.0%} of its final {vdd:.4g} V")
        levels, rising = crossings(t, vsup, RAMP_SHARE * vdd)
        start = levels[rising][0]
        times = start_times(t, vdd, start, good, vreg, sense)
        if times["good"] == 0:
            raise SignalError(f"good and vreg had both settled before vsup reached {RAMP_SHARE:.0%} at {us(start)}, "
                              "so the ramp leaves nothing to measure")
    return figures_of("powerup", times)


def measure_zero(path):
    table = read_table(path)
    t = table.axis()
    vdd = table.supply()
    release, good, vreg, sense = (table.column(name) for name in ("release", "good", "vreg", "sense"))
    with blame(path):
        held = release[0]
        if not held > vdd / 2:
            raise SignalError(f"release starts at {held:.4g} V, so the reference was never held")
        times, rising = crossings(t, release, held / 2)
        if not times.size or rising[0]:
            raise SignalError("release never falls, so the reference is never let go")
        start = times[0]
        alive = np.interp(start, t, sense) / final_value(t, sense, "sense")
        if alive > HELD_SHARE:
            raise SignalError(f"sense is at {alive:.0%} of its final value when the reference is let go at "
                              f"{us(start)}, so it was not held at zero current")
        times = start_times(t, vdd, start, good, vreg, sense)
    return {"zero_good_us": times["good"] * 1e6, "zero_overshoot_mv": times["overshoot"] * 1e3}


def measure_start(enable_path, powerup_path, zero_path):
    return {**measure_enable(enable_path), **measure_powerup(powerup_path), **measure_zero(zero_path)}


# brown-out

def clk_edges(t, clk, vsup):
    # clk is judged against the supply of the moment, which is still ramping when it restarts
    return crossings(t, clk - vsup / 2)


def full_swing_rise(t, clk, vsup, after):
    times, rising = clk_edges(t, clk, vsup)
    low = clk - 0.1 * vsup
    high = clk - 0.9 * vsup
    for k in np.flatnonzero(rising & (times > after)):
        since = times[k - 1] if k > 0 else t[0]
        until = times[k + 1] if k + 1 < times.size else t[-1]
        _, before = window(t, low, since, times[k])
        _, during = window(t, high, times[k], until)
        if before.min() < 0 and during.max() >= 0:
            return times[k]
    return None


def measure_brownout(path):
    table = read_table(path)
    t = table.axis()
    vsup, clk, kick = (table.column(name) for name in ("vsup", "clk", "kick"))
    vdd = vsup[0]
    if not vdd > 0:
        raise MeasureError(f"{path}: vsup starts at {vdd:.4g} V, a positive supply is needed")

    with blame(path):
        if abs(vsup[-1] - vdd) > SAME_SUPPLY:
            raise SignalError(f"vsup ends at {vsup[-1]:.4g} V, not back at its starting {vdd:.4g} V")
        back_level = RAMP_SHARE * vdd
        range_level = min(RANGE_LOW, back_level)
        if vsup.min() >= range_level:
            raise SignalError(f"vsup never falls below {range_level:.4g} V, so there is no sag")

        levels, rising = crossings(t, vsup, back_level)
        sag, back = levels[~rising][0], levels[rising][-1]
        levels, rising = crossings(t, vsup, range_level)
        in_range = levels[rising][-1]
        returned = t[np.flatnonzero(vsup < vdd - SAME_SUPPLY)[-1] + 1]

        times, rising = clk_edges(t, clk, vsup)
        running = np.count_nonzero(rising & (times < sag))
        if running < RUNNING_EDGES:
            raise SignalError(f"clk rises {running} times before vsup falls below {back_level:.4g} V "
                              f"at {us(sag)}, so the macro was not running when the sag began")

        edge = full_swing_rise(t, clk, vsup, back)
        if edge is None:
            raise SignalError(f"clk makes no full-swing rise after vsup is back at {back_level:.4g} V "
                              f"at {us(back)}, so the macro never recovers")

        rises = times[rising & (times > returned)]
        if rises.size < SETTLED_PERIODS + 1:
            raise SignalError(f"clk rises {rises.size} times after vsup is back at its value at {us(returned)}, "
                              f"{SETTLED_PERIODS + 1} are needed")
        period = float(np.median(np.diff(rises[-SETTLED_PERIODS - 1:])))

        ends = [k for k in np.flatnonzero(rising[:-1]) if times[k + 1] > in_range]
        if not ends:
            raise SignalError(f"clk has no whole high pulse that ends after vsup is back at {range_level:.4g} V")
        shortest = min(times[k + 1] - times[k] for k in ends)

    return {
        "brownout_kick_min_v": kick.min(),
        "brownout_period_ns": period * 1e9,
        "brownout_shortest_high_ns": shortest * 1e9,
        "brownout_shortest_high_pct": shortest / period * 100,
        "brownout_clk_back_us": (edge - back) * 1e6,
    }


# supply steps

def supply_steps(t, vsup):
    low, high = vsup[0], vsup.max()
    if high - low < STEP_MIN:
        raise SignalError(f"vsup rises {(high - low) * 1e3:.4g} mV above its start at most, "
                          f"so there is no step of {STEP_MIN * 1e3:.4g} mV or more")
    middle, rising = crossings(t, vsup, (low + high) / 2)
    if list(rising) != [True, False]:
        raise SignalError("vsup must step up once and back down once, and crosses its middle level "
                          + ", ".join(f"{'up' if up else 'down'} at {us(time)}" for time, up in zip(middle, rising)))

    # each step is timed from where it has left its old level by a tenth
    height = high - low
    if vsup[-1] > low + STEP_SHARE * height:
        raise SignalError(f"vsup ends at {vsup[-1]:.4g} V, not back near its start at {low:.4g} V")
    starts, _ = crossings(t, vsup, low + STEP_SHARE * height)
    ends, _ = crossings(t, vsup, high - STEP_SHARE * height)
    return starts[starts < middle[0]][-1], ends[ends < middle[1]][-1], starts[-1]


def settled_rises(rises, start, where):
    before = rises[rises < start]
    if before.size < STEP_PERIODS + 1:
        raise SignalError(f"clk rises {before.size} times before {where} at {us(start)}, "
                          f"{STEP_PERIODS + 1} are needed for a settled period")
    return before[-STEP_PERIODS - 1:]


def vreg_excursion(t, vreg, rises, start, stop, where):
    # the level before the step is taken over whole clk periods, so the ripple averages out
    settled = settled_rises(rises, start, where)
    level = average(t, vreg, settled[0], settled[-1])
    _, after = window(t, vreg, start, stop)
    offset = after - level
    return offset[np.argmax(np.abs(offset))]


def measure_step(path):
    table = read_table(path)
    t = table.axis()
    vsup, clk, vreg = (table.column(name) for name in ("vsup", "clk", "vreg"))

    with blame(path):
        up, down, back = supply_steps(t, vsup)
        times, rising = clk_edges(t, clk, vsup)
        rises = times[rising]
        settled = settled_rises(rises, up, "vsup steps up")
        period = np.mean(np.diff(settled))

        after = rises[rises > back]
        if after.size < STEP_PERIODS + 1:
            raise SignalError(f"clk rises {after.size} times after vsup is back at {us(back)}, "
                              f"{STEP_PERIODS + 1} are needed")

        # every period that ends after the first step starts is held to the one settled
        # period before it, so the static shift with supply counts as well as the
        # transient, as the clock's user sees both
        periods = np.diff(rises)[rises[1:] > up]
        deviation = np.abs(periods - period).max() / period

        rise = vreg_excursion(t, vreg, rises, up, down, "vsup steps up")
        fall = vreg_excursion(t, vreg, rises, down, t[-1], "vsup steps down")

    return {
        "step_period_ns": period * 1e9,
        "step_period_dev_pct": deviation * 100,
        "step_up_vreg_mv": rise * 1e3,
        "step_down_vreg_mv": fall * 1e3,
    }


# command line

def parse(argv):
    parser = argparse.ArgumentParser(prog="rail.py", description="Figures of the ring rail benches.")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="phase and gain margin of the rail loop, and its supply rejection")
    loop.add_argument("file")
    start = commands.add_parser("start", help="time until good is up and vreg has settled, and the overshoot")
    start.add_argument("enable_file")
    start.add_argument("powerup_file")
    start.add_argument("zero_file")
    brownout = commands.add_parser("brownout", help="kick node, clk pulses and restart around a supply sag")
    brownout.add_argument("file")
    step = commands.add_parser("step", help="clk period and vreg around supply steps between 1.08 and 1.32 V")
    step.add_argument("file")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        if args.command == "loop":
            figures = measure_loop(args.file)
        elif args.command == "brownout":
            figures = measure_brownout(args.file)
        elif args.command == "step":
            figures = measure_step(args.file)
        else:
            figures = measure_start(args.enable_file, args.powerup_file, args.zero_file)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
