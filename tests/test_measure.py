import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import measure  # noqa: E402

VDD = 1.2
RAMP = 2e-9
TAP_FREQUENCY = 2e6
US = 1e-6


# waveform builders

def pulse(rise, fall, high=VDD, low=0.0):
    return [(rise - RAMP / 2, low), (rise + RAMP / 2, high), (fall - RAMP / 2, high), (fall + RAMP / 2, low)]


def train(first, period, widths):
    points = []
    for k, width in enumerate(widths):
        points += pulse(first + k * period, first + k * period + width)
    return points


def grid(stop, *signals, step=1e-9):
    # jittered steps as a simulator writes them, plus every corner of the
    # piecewise-linear signals so that their crossings are exact
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5 * step, 1.5 * step, int(1.2 * stop / step) + 10))
    corners = [time for points in signals for time, _ in points]
    return np.unique(np.concatenate(([0.0], t[t < stop], corners, [stop])))


def sample(t, points):
    times, values = zip(*([(0.0, 0.0)] + sorted(points)))
    return np.interp(t, times, values)


def taps(t, runs, rest=0.0):
    q1 = np.full_like(t, 0.6 + rest)
    for start, stop in runs:
        running = (t > start) & (t < stop)
        q1[running] += 0.1 * np.sin(2 * np.pi * TAP_FREQUENCY * (t[running] - start))
    return q1, np.full_like(t, 0.6)


def write(path, **columns):
    names = list(columns)
    rows = len(columns["time"]) if "time" in columns else len(next(iter(columns.values())))
    data = np.column_stack([np.broadcast_to(np.asarray(columns[name], float), (rows,)) for name in names])
    np.savetxt(path, data, fmt="%.10e", delimiter="  ", header=" " + "  ".join(names), comments="")
    return str(path)


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# osc

PERIOD = 1.0027e-6
TRAIN = 2.5e-6
EN_RISE = 1e-6
ENABLE = EN_RISE + 5e-9
TAP_START = 1.2e-6


def osc_file(path, startup=(), duty=0.3, cycles=9, sign=1.0, drop=None, en_high=VDD, dips=(), ripple=0.004):
    clk = list(startup) + train(TRAIN, PERIOD, [duty * PERIOD] * cycles)
    en = [(EN_RISE, 0.0), (EN_RISE + 10e-9, en_high)]
    notches = [point for time, depth in dips for point in ((time - 0.5e-9, 0.0), (time, depth), (time + 0.5e-9, 0.0))]
    t = grid(TRAIN + cycles * PERIOD, clk, en, notches)
    q1, q2 = taps(t, [(TAP_START, np.inf)])
    idd = 5e-6 + 2e-6 * np.sin(2 * np.pi * t / PERIOD) + 1e-3 * ((t > 1.0e-6) & (t < 1.1e-6))
    clk = sample(t, clk) - (sample(t, notches) if notches else 0)
    # vreg sags after the enable, then ripples at three times the clk frequency
    vreg = 0.75 - 0.2 * (t < TRAIN) + ripple / 2 * np.sin(6 * np.pi * t / PERIOD)
    columns = dict(time=t, vsup=VDD, en=sample(t, en), clk=clk, q1=q1, q2=q2, idd=sign * idd, vreg=vreg)
    columns.pop(drop, None)
    return write(path, **columns)


def test_osc_known_answers(tmp_path, capsys):
    path = osc_file(tmp_path / "osc.txt", startup=pulse(1.3e-6, 1.4e-6))
    code, out, err = run(capsys, "osc", path)
    assert code == 0, err
    result = figures(out)
    assert result["freq_mhz"] == pytest.approx(1 / 1.0027, rel=1e-5)
    assert result["duty_pct"] == pytest.approx(30.0, abs=0.01)
    assert result["first_edge_us"] == pytest.approx((TRAIN - ENABLE) / US, abs=1e-4)
    assert result["first_period_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["idd_run_ua"] == pytest.approx(5.0, rel=1e-4)
    assert result["amplitude_mv"] == pytest.approx(200.0, abs=0.05)
    assert result["clk_dip_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["vreg_mv"] == pytest.approx(750.0, abs=0.05)
    assert result["vreg_ripple_mv"] == pytest.approx(4.0, abs=0.01)


def test_osc_without_vreg_fails(tmp_path, capsys):
    code, out, err = run(capsys, "osc", osc_file(tmp_path / "osc.txt", drop="vreg"))
    assert code != 0 and out == ""
    assert "osc.txt: no column 'vreg'" in err


def test_osc_ripple_scales(tmp_path, capsys):
    code, out, err = run(capsys, "osc", osc_file(tmp_path / "osc.txt", ripple=0.009))
    assert code == 0, err
    assert figures(out)["vreg_ripple_mv"] == pytest.approx(9.0, abs=0.02)


@pytest.mark.parametrize("startup, edge", [
    (pulse(1.3e-6, 1.4e-6), TRAIN),
    (pulse(1.5e-6, 1.6e-6), 1.5e-6),
    (pulse(1.6e-6, 1.7e-6, high=0.72) + pulse(1.9e-6, 2.0e-6), 1.9e-6),
    (pulse(1.6e-6, 1.7e-6) + pulse(1.9e-6, 2.0e-6, high=0.72), 1.6e-6),
    (pulse(1.6e-6, 1.7e-6, high=0.72)[:3] + [(1.701e-6, 0.36), (1.899e-6, 0.36)] + pulse(1.9e-6, 2.0e-6)[1:], TRAIN),
], ids=["rise before taps cross", "rise after taps cross", "runt then full", "full then runt", "rise from 30%"])
def test_osc_first_edge(tmp_path, capsys, startup, edge):
    code, out, err = run(capsys, "osc", osc_file(tmp_path / "osc.txt", startup=startup))
    assert code == 0, err
    assert figures(out)["first_edge_us"] == pytest.approx((edge - ENABLE) / US, abs=1e-4)


@pytest.mark.parametrize("share", [0.97, 1.025], ids=["short", "long"])
def test_osc_first_period(tmp_path, capsys, share):
    # one full pulse ahead of the train makes the first period that share of the others
    early = TRAIN - share * PERIOD
    code, out, err = run(capsys, "osc", osc_file(tmp_path / "osc.txt", startup=pulse(early, early + 0.3 * PERIOD)))
    assert code == 0, err
    result = figures(out)
    assert result["first_edge_us"] == pytest.approx((early - ENABLE) / US, abs=1e-4)
    assert result["first_period_pct"] == pytest.approx((share - 1) * 100, abs=0.01)


def test_osc_duty_not_swapped(tmp_path, capsys):
    code, out, _ = run(capsys, "osc", osc_file(tmp_path / "osc.txt", duty=0.7))
    assert code == 0
    assert figures(out)["duty_pct"] == pytest.approx(70.0, abs=0.01)


def rise(cycle):
    return TRAIN + cycle * PERIOD


# the frequency is measured on cycles 3 to 7 of the nine, and the high phase lasts 0.3 periods
OUTSIDE = [(rise(2) + 0.15e-6, 0.09), (rise(8) + 0.15e-6, 0.09), (rise(4) + 2e-9, 0.09),
           (rise(5) + 0.3 * PERIOD - 4e-9, 0.09), (rise(6) + 0.5 * PERIOD, 0.09)]


@pytest.mark.parametrize("depths", [(0.04, 0.025), (0.025, 0.04)], ids=["deepest first", "deepest last"])
def test_osc_clk_dip(tmp_path, capsys, depths):
    # dips before the measured cycles, after the last of them, within 5 ns of an edge
    # and in a low phase are left out
    dips = [(rise(4) + 0.15e-6, depths[0]), (rise(6) + 0.1e-6, depths[1])] + OUTSIDE
    code, out, err = run(capsys, "osc", osc_file(tmp_path / "osc.txt", dips=dips))
    assert code == 0, err
    assert figures(out)["clk_dip_mv"] == pytest.approx(40.0, abs=0.01)


# push

def push_file(path, vdd, frequency):
    period = 1 / frequency
    clk = train(0.5e-6, period, [period / 2] * 8)
    t = grid(0.5e-6 + 8 * period, clk)
    return write(path, time=t, vsup=vdd, clk=sample(t, clk) * vdd / VDD)


@pytest.mark.parametrize("low, high, pushing", [(0.95e6, 1.06e6, 45.6053), (1.06e6, 0.95e6, -45.6053)])
def test_push_known_answer_and_sign(tmp_path, capsys, low, high, pushing):
    files = [push_file(tmp_path / "high.txt", 1.32, high),
             push_file(tmp_path / "low.txt", 1.08, low)]
    code, out, err = run(capsys, "push", *files)
    assert code == 0, err
    result = figures(out)
    assert result["freq_low_mhz"] == pytest.approx(low / 1e6, rel=1e-5)
    assert result["freq_high_mhz"] == pytest.approx(high / 1e6, rel=1e-5)
    assert result["pushing_pct_per_v"] == pytest.approx(pushing, rel=1e-4)


def test_push_needs_two_files(tmp_path, capsys):
    files = [push_file(tmp_path / name, vdd, 1e6) for name, vdd in (("a.txt", 1.08), ("b.txt", 1.2), ("c.txt", 1.32))]
    code, out, err = run(capsys, "push", *files)
    assert code != 0 and out == ""
    assert "push needs two files, one at each end of the supply range, and got 3" in err


# drift

def drift_file(path, celsius, frequency):
    path = push_file(path, VDD, frequency)
    table = np.loadtxt(path, skiprows=1)
    return write(path, time=table[:, 0], vsup=VDD, celsius=celsius, clk=table[:, 2])


@pytest.mark.parametrize("cold, hot, worst", [(0.95e6, 1.03e6, -5.0), (1.03e6, 0.95e6, -5.0), (0.98e6, 1.06e6, 6.0)])
def test_drift_known_answer_in_any_order(tmp_path, capsys, cold, hot, worst):
    files = [drift_file(tmp_path / "hot.txt", 105, hot),
             drift_file(tmp_path / "room.txt", 27, 1.0e6),
             drift_file(tmp_path / "cold.txt", -40, cold)]
    code, out, err = run(capsys, "drift", *files)
    assert code == 0, err
    result = figures(out)
    assert result["freq_cold_mhz"] == pytest.approx(cold / 1e6, rel=1e-5)
    assert result["freq_room_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert result["freq_hot_mhz"] == pytest.approx(hot / 1e6, rel=1e-5)
    assert result["drift_cold_pct"] == pytest.approx(100 * (cold / 1e6 - 1), abs=1e-3)
    assert result["drift_hot_pct"] == pytest.approx(100 * (hot / 1e6 - 1), abs=1e-3)
    assert result["drift_pct"] == pytest.approx(worst, abs=1e-3)


def test_drift_needs_room_temperature(tmp_path, capsys):
    files = [drift_file(tmp_path / "a.txt", -40, 1e6), drift_file(tmp_path / "b.txt", 25, 1e6),
             drift_file(tmp_path / "c.txt", 105, 1e6)]
    code, out, err = run(capsys, "drift", *files)
    assert code != 0 and out == ""
    assert "drift needs a run at 27 C and one on each side of it, and got -40 C, 25 C, 105 C" in err


def test_drift_same_temperature_fails(tmp_path, capsys):
    files = [drift_file(tmp_path / "a.txt", 27, 1e6), drift_file(tmp_path / "b.txt", 27, 1e6),
             drift_file(tmp_path / "c.txt", 105, 1e6)]
    code, out, err = run(capsys, "drift", *files)
    assert code != 0 and out == ""
    assert "ran at the same temperature (27 C)" in err


def test_drift_without_temperature_fails(tmp_path, capsys):
    files = [push_file(tmp_path / "a.txt", VDD, 1e6), drift_file(tmp_path / "b.txt", 27, 1e6),
             drift_file(tmp_path / "c.txt", 105, 1e6)]
    code, out, err = run(capsys, "drift", *files)
    assert code != 0 and out == ""
    assert "a.txt: no column 'celsius'" in err


# tail

def tail_file(path, dip=None, cycles=5):
    stop = cycles / TAP_FREQUENCY + 0.1e-6
    notch = [] if dip is None else [(dip - 5e-9, 0.0), (dip, 0.04), (dip + 5e-9, 0.0)]
    t = grid(stop, notch)
    phase = 2 * np.pi * TAP_FREQUENCY * t
    tail = 0.3 - 0.1 * np.sin(phase) ** 2 - (sample(t, notch) if notch else 0)
    return write(path, time=t, vsup=1.08, q1=0.65 + 0.1 * np.sin(phase), q2=0.65 - 0.1 * np.sin(phase), tail=tail)


def knee_file(path, notch=False, scale=1.0):
    vd = np.linspace(0, 1.08, 1081)
    drain_current = 1e-6 * np.minimum(vd / 0.1, 1) + 1e-7 * vd
    if notch:
        drain_current -= 0.3e-6 * np.clip(1 - np.abs(vd - 0.25) / 0.05, 0, 1)
    return write(path, **{"v-sweep": vd, "vd": vd, "id": scale * drain_current})


REFERENCE = 1e-6 + 1e-7 * 0.54
KNEE = 0.9 * REFERENCE / 1.01e-5


@pytest.mark.parametrize("dip, tail_min", [(None, 300.0), (1.25e-6, 260.0), (2.5e-6, 260.0), (1.0e-6, 300.0)],
                         ids=["troughs ignored", "first of six", "last of six", "seventh from last ignored"])
def test_tail_lowest_crossing(tmp_path, capsys, dip, tail_min):
    code, out, err = run(capsys, "tail", tail_file(tmp_path / "tail.txt", dip), knee_file(tmp_path / "knee.txt"))
    assert code == 0, err
    result = figures(out)
    assert result["tail_min_mv"] == pytest.approx(tail_min, abs=0.01)
    assert result["knee_mv"] == pytest.approx(KNEE * 1e3, abs=0.01)
    assert result["margin_mv"] == pytest.approx(tail_min - KNEE * 1e3, abs=0.02)


def test_knee_takes_highest_crossing(tmp_path, capsys):
    code, out, err = run(capsys, "tail", tail_file(tmp_path / "tail.txt"), knee_file(tmp_path / "knee.txt", notch=True))
    assert code == 0, err
    # on the rising side of the notch, id = 1e-6 + 1e-7 vd - 6e-6 (0.3 - vd)
    knee = (0.9 * REFERENCE - 1e-6 + 1.8e-6) / (1e-7 + 6e-6)
    assert figures(out)["knee_mv"] == pytest.approx(knee * 1e3, abs=0.01)


# toggle

DISABLE = 5.0e-6
REENABLE = 5.3e-6


def toggle_file(path, widths, disable, enable=None, en_b_drop=None, acts=True):
    en = [(EN_RISE, 0.0), (EN_RISE + 10e-9, VDD), (disable - 0.3e-6, VDD), (disable - 0.29e-6, 0.0)]
    on = [(EN_RISE + 10e-9, 0.0), (EN_RISE + 12e-9, VDD)]
    if acts:
        on += [(disable + 5e-9, VDD), (disable + 7e-9, 0.0)]
    clk = pulse(0.5e-6, 0.505e-6) + train(1.5e-6, 1e-6, widths)
    runs = [(TAP_START, disable)]
    if enable is not None:
        en += [(enable, 0.0), (enable + 10e-9, VDD)]
        if acts:
            on += [(enable + 10e-9, 0.0), (enable + 12e-9, VDD)]
        clk += pulse(enable + 0.1e-6, enable + 0.25e-6) + train(enable + 0.5e-6, 0.7e-6, [0.35e-6] * 6)
        runs.append((enable + 50e-9, np.inf))
    if en_b_drop is not None:
        on += [(en_b_drop, 0.0), (en_b_drop + 2e-9, VDD), (en_b_drop + 20e-9, VDD), (en_b_drop + 22e-9, 0.0)]
    stop = enable + 4.9e-6 if enable is not None else disable + 1e-6
    t = grid(stop, en, on, clk)
    q1, q2 = taps(t, runs, rest=0.01)
    return write(path, time=t, vsup=VDD, en=sample(t, en), en_b=VDD - sample(t, on), clk=sample(t, clk), q1=q1, q2=q2)


Blip = namedtuple("Blip", "gap en_b kick_dip kick_peak restart high", defaults=(3e-9, -0.14, 0.9, 0.5e-6, 0.35e-6))


def blip_file(path, blip, pulse_happens=True, kick=True):
    enable = DISABLE + blip.gap
    en = [(EN_RISE, 0.0), (EN_RISE + 10e-9, VDD), (DISABLE - 25e-9, VDD), (DISABLE - 15e-9, 0.0),
          (enable - 5e-9, 0.0), (enable + 5e-9, VDD)]
    on = [(EN_RISE + 10e-9, 0.0), (EN_RISE + 12e-9, VDD)]
    if pulse_happens and blip.en_b > 0:
        on += [(DISABLE + 1e-9, VDD), (DISABLE + 2e-9, 0.0),
               (DISABLE + 1e-9 + blip.en_b, 0.0), (DISABLE + 2e-9 + blip.en_b, VDD)]
    clk = (pulse(0.5e-6, 0.505e-6) + train(1.5e-6, 1e-6, [0.5e-6] * 4)
           + train(enable + blip.restart, 0.7e-6, [0.35e-6, blip.high] + [0.35e-6] * 4))
    node = [(DISABLE, 0.0), (DISABLE + 3e-9, blip.kick_dip), (DISABLE + 10e-9, 0.0), (enable + 10e-9, 0.0),
            (enable + 20e-9, blip.kick_peak), (enable + 0.3e-6, 0.0)]
    t = grid(enable + 4.9e-6, en, on, clk, node)
    q1, q2 = taps(t, [(TAP_START, DISABLE), (enable + 50e-9, np.inf)], rest=0.01)
    columns = dict(time=t, vsup=VDD, en=sample(t, en), en_b=VDD - sample(t, on), clk=sample(t, clk), q1=q1, q2=q2)
    if kick:
        columns["kick"] = sample(t, node)
    return write(path, **columns)


def toggle_dir(directory, late_widths=(0.5e-6, 0.5e-6, 0.02e-6), en_b_drop=None, acts=True, blips=(), short=True,
               **blip_options):
    plan = f"late {1.5e-6 + 2e-6 + late_widths[-1]:.6e} end\n"
    toggle_file(directory / "toggle_late.txt", list(late_widths), 1.5e-6 + 2e-6 + late_widths[-1])
    if short:
        plan = f"short {DISABLE:.6e} {REENABLE:.6e}\n" + plan
        toggle_file(directory / "toggle_short.txt", [0.5e-6] * 4, DISABLE, REENABLE, en_b_drop, acts)
    for blip in blips:
        name = f"blip{round(blip.gap * 1e9)}"
        plan += f"{name} {DISABLE:.6e} {DISABLE + blip.gap:.6e}\n"
        blip_file(directory / f"toggle_{name}.txt", blip, **blip_options)
    (directory / "toggle_plan.txt").write_text(plan)
    return directory


@pytest.mark.parametrize("late_widths", [(0.5e-6, 0.3e-6, 0.02e-6), (0.5e-6, 0.02e-6, 0.3e-6)],
                         ids=["narrow last", "narrow first"])
def test_toggle_known_answers(tmp_path, capsys, late_widths):
    code, out, err = run(capsys, "toggle", toggle_dir(tmp_path, late_widths))
    assert code == 0, err
    result = figures(out)
    assert result["period_ns"] == pytest.approx(1000.0, abs=0.01)
    assert result["shortest_high_ns"] == pytest.approx(20.0, abs=0.01)
    assert result["shortest_high_pct"] == pytest.approx(2.0, abs=0.001)
    assert result["first_edge_us"] == pytest.approx(0.495, abs=1e-4)


BLIPS = [Blip(2e-9, en_b=3e-9, kick_dip=-0.14, kick_peak=0.9, restart=0.5e-6, high=0.35e-6),
         Blip(5e-9, en_b=4e-9, kick_dip=-0.3, kick_peak=0.6, restart=0.8e-6, high=0.3e-6)]


def swapped(blips):
    first, second = blips
    return [second._replace(gap=first.gap), first._replace(gap=second.gap)]


@pytest.mark.parametrize("blips", [BLIPS, swapped(BLIPS)], ids=["worst last", "worst first"])
def test_toggle_blip_known_answers(tmp_path, capsys, blips):
    code, out, err = run(capsys, "toggle", toggle_dir(tmp_path, late_widths=(0.5e-6, 0.5e-6, 0.4e-6), blips=blips))
    assert code == 0, err
    result = figures(out)
    assert result["period_ns"] == pytest.approx(1000.0, abs=0.01)
    assert result["first_edge_us"] == pytest.approx(0.495, abs=1e-4)
    assert result["blip_cases"] == 2
    assert result["blip_pulses"] == 2
    assert result["blip_en_b_ns"] == pytest.approx(3.0, abs=0.01)
    assert result["blip_kick_dip_mv"] == pytest.approx(-300.0, abs=0.1)
    assert result["blip_kick_peak_mv"] == pytest.approx(600.0, abs=0.1)
    assert result["blip_first_edge_us"] == pytest.approx(0.8, abs=1e-4)
    assert result["blip_shortest_high_pct"] == pytest.approx(30.0, abs=0.001)
    assert result["shortest_high_pct"] == pytest.approx(15.0, abs=0.001)


@pytest.mark.parametrize("late_widths", [(0.5e-6, 0.28e-6, 0.4e-6), (0.5e-6, 0.4e-6, 0.28e-6)],
                         ids=["narrow first", "narrow last"])
def test_toggle_without_short(tmp_path, capsys, late_widths):
    # a bench of late and blip cases alone has no re-enable figure
    code, out, err = run(capsys, "toggle", toggle_dir(tmp_path, late_widths, blips=BLIPS, short=False))
    assert code == 0, err
    result = figures(out)
    assert "first_edge_us" not in result
    assert result["period_ns"] == pytest.approx(1000.0, abs=0.01)
    assert result["shortest_high_ns"] == pytest.approx(280.0, abs=0.01)
    assert result["shortest_high_pct"] == pytest.approx(28.0, abs=0.001)
    assert result["blip_cases"] == 2
    assert result["blip_first_edge_us"] == pytest.approx(0.8, abs=1e-4)
    assert result["blip_shortest_high_pct"] == pytest.approx(30.0, abs=0.001)


@pytest.mark.parametrize("order", [1, -1], ids=["filtered first", "filtered last"])
def test_toggle_blip_without_en_b_pulse(tmp_path, capsys, order):
    blips = [Blip(2e-9, en_b=0.0, kick_dip=-0.5, kick_peak=0.2, restart=0.5e-6, high=0.32e-6),
             Blip(5e-9, en_b=4e-9, kick_dip=-0.3, kick_peak=0.6, restart=0.8e-6, high=0.35e-6)]
    blips = [blip._replace(gap=gap) for blip, gap in zip(blips[::order], (2e-9, 5e-9))]
    code, out, err = run(capsys, "toggle", toggle_dir(tmp_path, late_widths=(0.5e-6, 0.5e-6, 0.4e-6), blips=blips))
    assert code == 0, err
    result = figures(out)
    assert result["blip_cases"] == 2
    assert result["blip_pulses"] == 1
    assert result["blip_en_b_ns"] == pytest.approx(4.0, abs=0.01)
    assert result["blip_kick_dip_mv"] == pytest.approx(-300.0, abs=0.1)
    assert result["blip_kick_peak_mv"] == pytest.approx(600.0, abs=0.1)
    assert result["blip_shortest_high_pct"] == pytest.approx(32.0, abs=0.001)


# powerup

RAMP_STOP = 10e-6
SUPPLY_READY = 9e-6
FIRST_RISE = 10.2e-6


def powerup_file(path, widths, runts=(), vsup_start=0.0, high=VDD):
    supply = [(0.0, vsup_start), (RAMP_STOP, VDD)]
    clk = list(runts) + train(FIRST_RISE, 1e-6, widths)
    kick = [(2e-6, 0.0), (3e-6, 0.25), (4e-6, 0.02), (RAMP_STOP, 0.02), (RAMP_STOP + 1e-6, 0.0)]
    t = grid(FIRST_RISE + len(widths) * 1e-6, supply, clk, kick, step=2e-9)
    q1, q2 = taps(t, [(2e-6, np.inf)])
    vsup = np.interp(t, *zip(*supply))
    return write(path, time=t, vsup=vsup, en=vsup, clk=sample(t, clk) * high / VDD, q1=q1, q2=q2,
                 kick=sample(t, kick))


@pytest.mark.parametrize("widths", [[0.45e-6] + [0.5e-6] * 6, [0.5e-6] * 6 + [0.45e-6]],
                         ids=["narrow first", "narrow last"])
def test_powerup_known_answers(tmp_path, capsys, widths):
    # a full pulse before the supply is ready and a runt after it come before the first edge
    runts = pulse(5e-6, 5.02e-6) + pulse(9.5e-6, 9.52e-6, high=0.72)
    code, out, err = run(capsys, "powerup", powerup_file(tmp_path / "powerup.txt", widths, runts))
    assert code == 0, err
    result = figures(out)
    assert result["supply_ready_us"] == pytest.approx(SUPPLY_READY / US, abs=1e-4)
    assert result["first_edge_us"] == pytest.approx((FIRST_RISE - SUPPLY_READY) / US, abs=1e-4)
    assert result["period_ns"] == pytest.approx(1000.0, abs=0.01)
    assert result["shortest_high_ns"] == pytest.approx(450.0, abs=0.01)
    assert result["shortest_high_pct"] == pytest.approx(45.0, abs=0.001)
    assert result["kick_peak_mv"] == pytest.approx(250.0, abs=0.01)


# ring model

def ring_file(path, frequency=TAP_FREQUENCY, early=None, stop=20 * US, mean=0.6, amplitude=0.5):
    t = np.linspace(0, stop, 20001)
    rate = np.where(t < stop / 2, early or frequency, frequency)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(rate[1:] * np.diff(t))))
    return write(path, time=t, p1=mean + amplitude * np.sin(phase + 0.3))


@pytest.mark.parametrize("frequency", [1.7e6, 2.3e6])
def test_ring_known_answers(tmp_path, capsys, frequency):
    code, out, _ = run(capsys, "ring", ring_file(tmp_path / "ring.txt", frequency))
    assert code == 0
    found = figures(out)
    assert found["tap_freq_mhz"] == pytest.approx(frequency / 1e6, rel=1e-3)
    assert found["freq_mhz"] == pytest.approx(frequency / 2e6, rel=1e-3)
    assert found["amplitude_mv"] == pytest.approx(1000, rel=1e-3)
    assert found["tap_low_v"] == pytest.approx(0.1, abs=1e-3)
    assert found["tap_high_v"] == pytest.approx(1.1, abs=1e-3)


def test_ring_start_left_out(tmp_path, capsys):
    # the first half of the run, where the ring grows from the kick, is not measured
    code, out, _ = run(capsys, "ring", ring_file(tmp_path / "ring.txt", early=3e6))
    assert code == 0
    assert figures(out)["freq_mhz"] == pytest.approx(TAP_FREQUENCY / 2e6, rel=1e-3)

# failures

def missing_column(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", drop="q2")]


def first_edge_measured(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", cycles=6)]


def few_edges(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", cycles=3)]


def no_enable(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", en_high=0.0)]


def returned_current(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", sign=-1.0)]


def short_high(tmp_path):
    return ["osc", osc_file(tmp_path / "osc.txt", duty=0.008)]


def knee_never_falls(tmp_path):
    flat = write(tmp_path / "knee.txt", vd=np.linspace(0, 1.08, 109), id=np.full(109, 1e-6))
    return ["tail", tail_file(tmp_path / "tail.txt"), flat]


def knee_negative(tmp_path):
    return ["tail", tail_file(tmp_path / "tail.txt"), knee_file(tmp_path / "knee.txt", scale=-1.0)]


def tail_few_crossings(tmp_path):
    return ["tail", tail_file(tmp_path / "tail.txt", cycles=2), knee_file(tmp_path / "knee.txt")]


def en_b_drops(tmp_path):
    return ["toggle", toggle_dir(tmp_path, en_b_drop=5.2e-6)]


def disable_missed(tmp_path):
    return ["toggle", toggle_dir(tmp_path, acts=False)]


def blip_missed(tmp_path):
    return ["toggle", toggle_dir(tmp_path, blips=BLIPS, pulse_happens=False)]


def blip_off_the_fall(tmp_path):
    directory = toggle_dir(tmp_path, blips=BLIPS)
    plan = directory / "toggle_plan.txt"
    plan.write_text(plan.read_text().replace(f"blip2 {DISABLE:.6e}", f"blip2 {DISABLE - 30e-9:.6e}"))
    return ["toggle", directory]


def blip_without_kick(tmp_path):
    return ["toggle", toggle_dir(tmp_path, blips=BLIPS, kick=False)]


def blip_too_long(tmp_path):
    directory = toggle_dir(tmp_path, blips=BLIPS)
    with open(directory / "toggle_plan.txt", "a") as plan:
        plan.write(f"blip60 {DISABLE:.6e} {DISABLE + 60e-9:.6e}\n")
    return ["toggle", directory]


def plan_garbled(tmp_path):
    directory = toggle_dir(tmp_path)
    plan = directory / "toggle_plan.txt"
    plan.write_text(plan.read_text().replace("late 3.52", "late 3.5O2"))
    return ["toggle", directory]


def plan_missing(tmp_path):
    directory = toggle_dir(tmp_path)
    (directory / "toggle_plan.txt").unlink()
    return ["toggle", directory]


def powerup_no_ramp(tmp_path):
    return ["powerup", powerup_file(tmp_path / "powerup.txt", [0.5e-6] * 7, vsup_start=VDD)]


def powerup_no_full_swing(tmp_path):
    return ["powerup", powerup_file(tmp_path / "powerup.txt", [0.5e-6] * 7, high=0.72)]


def powerup_few_edges(tmp_path):
    return ["powerup", powerup_file(tmp_path / "powerup.txt", [0.5e-6] * 3)]


def equal_supplies(tmp_path):
    return ["push", push_file(tmp_path / "a.txt", 1.2, 1e6), push_file(tmp_path / "b.txt", 1.2, 1.1e6)]


@pytest.mark.parametrize("argv, message", [
    (lambda tmp_path: ["osc", tmp_path / "none.txt"], "none.txt: no such file"),
    (lambda tmp_path: ["osc", CASES / "empty.txt"], "empty.txt: empty"),
    (lambda tmp_path: ["osc", CASES / "header_only.txt"], "header_only.txt: header only, no data"),
    (lambda tmp_path: ["osc", CASES / "garbled.txt"], "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (lambda tmp_path: ["osc", CASES / "truncated.txt"], "truncated.txt line 5: 4 values where the header names 7"),
    (missing_column, "osc.txt: no column 'q2'"),
    (few_edges, "osc.txt: clk has 3 rising edges after enable, 6 are needed"),
    (first_edge_measured, "osc.txt: the first full-swing clk edge at 2.5 us is among the cycles measured from 2.5 us"),
    (no_enable, "osc.txt: en never rises through vdd/2"),
    (returned_current, "osc.txt: idd averages -5 uA while running"),
    (lambda tmp_path: ["osc", osc_file(tmp_path / "osc.txt", drop="vsup")], "osc.txt: no column 'vsup'"),
    (short_high, "osc.txt: clk is high for only 8.022 ns from 5.508 us, too short to judge its level"),
    (knee_never_falls, "knee.txt: id never falls below 0.9"),
    (knee_negative, "knee.txt: id at vdd/2 is -1.054e-06 A"),
    (tail_few_crossings, "tail.txt: q1 and q2 cross 4 times, 6 are needed"),
    (en_b_drops, "toggle_short.txt: en_b fell below vdd/2 at 5.201 us, inside the disable meant from 5 us to 5.3 us"),
    (disable_missed, "toggle_short.txt: en_b was still below vdd/2 at 5.05 us, 50 ns after the clk fall at 5 us"),
    (blip_missed, "en_b rose above vdd/2 in no blip case, so the kick reset was never tested"),
    (blip_off_the_fall, "toggle_blip2.txt: en is not below vdd/2 at the clk fall at 4.97 us, so the blip missed it"),
    (blip_without_kick, "toggle_blip2.txt: no column 'kick'"),
    (blip_too_long, "a blip needs T_ENABLE after T_DISABLE and less than 50 ns after it"),
    (plan_garbled, "toggle_plan.txt line 2: not a number: '3.5O20000e-06'"),
    (plan_missing, "toggle_plan.txt: no such file"),
    (lambda tmp_path: ["toggle", tmp_path / "none"], "none: no such directory"),
    (powerup_no_ramp, "powerup.txt: vsup starts at 1.2 V, already at 90% of its final 1.2 V"),
    (powerup_no_full_swing, "powerup.txt: clk makes no full-swing rise after q1 and q2 cross"),
    (powerup_few_edges, "powerup.txt: clk has 3 rising edges from its first full-swing edge on, 6 are needed"),
    (lambda tmp_path: ["powerup", tmp_path / "none.txt"], "none.txt: no such file"),
    (lambda tmp_path: ["powerup", CASES / "garbled.txt"], "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (equal_supplies, "have the same supply (1.2 V)"),
    (lambda tmp_path: ["ring", ring_file(tmp_path / "ring.txt", amplitude=0.02)],
     "ring.txt: p1 swings 40 mV in the second half of the run, so the ring has stopped"),
    (lambda tmp_path: ["ring", ring_file(tmp_path / "ring.txt", frequency=0.4e6)],
     "ring.txt: p1 has 4 rising crossings in the second half of the run, 6 are needed"),
    (lambda tmp_path: ["ring", write(tmp_path / "ring.txt", time=[0, 1e-6], p2=[0, 1])], "ring.txt: no column 'p1'"),
], ids=["missing", "empty", "header only", "garbled", "truncated", "no column", "few edges", "first edge measured", "no enable",
        "returned current", "no supply", "short high", "knee never falls", "knee sign", "few tap crossings", "en_b drops", "disable missed",
        "blip missed", "blip off the fall", "blip without kick", "blip too long", "plan garbled",
        "plan missing", "no directory", "powerup no ramp", "powerup no full swing",
        "powerup few edges", "powerup missing", "powerup garbled", "equal supplies", "ring stopped",
        "ring few crossings", "ring no column"])
def test_failures(tmp_path, capsys, argv, message):
    code, out, err = run(capsys, *argv(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err


def test_command_line_prints_figures(tmp_path):
    good = subprocess.run([sys.executable, SCRIPTS / "measure.py", "osc", osc_file(tmp_path / "osc.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines()[0] == "freq_mhz = 0.997307"


def test_command_line_fails():
    bad = subprocess.run([sys.executable, SCRIPTS / "measure.py", "osc", CASES / "empty.txt"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.strip().endswith("empty.txt: empty")
