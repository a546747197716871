import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import rail  # noqa: E402
from test_rail import figures, run  # noqa: E402

US = 1e-6
EDGE = 2e-9
LOW = 0.6

# sag from 6 to 7 us, flat to 12 us, back at 22 us
SAG_TIMES = np.array([0, 6, 7, 12, 22, 30]) * US
BEFORE = [(k * US, k * US + 0.4 * US) for k in range(1, 6)]
AFTER = [((k + 0.6) * US, (k + 1.0) * US) for k in range(20, 30)]


def write(path, **columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    np.savetxt(path, data, fmt="%.10e", delimiter="  ", header=" " + "  ".join(names), comments="")
    return str(path)


def supply(t, vdd):
    return np.interp(t, SAG_TIMES, [vdd, vdd, LOW, LOW, vdd, vdd])


def crossing(vdd, level):
    # time at which the return ramp passes level
    return SAG_TIMES[3] + (level - LOW) / (vdd - LOW) * (SAG_TIMES[4] - SAG_TIMES[3])


def pulses(t, edges, height=None):
    # clk high between each rise and fall, reaching the given share of the supply
    shape = np.zeros_like(t)
    for k, (rise, fall) in enumerate(edges):
        share = 1.0 if height is None else height[k]
        shape = np.maximum(shape, share * np.interp(t, [rise, rise + EDGE, fall, fall + EDGE], [0, 1, 1, 0]))
    return shape


def dips(t, depths):
    return sum(np.interp(t, [start, start + 10e-9, start + 50e-9], [0, depth, 0]) for start, depth in depths)


def brownout_file(path, vdd=1.2, edges=None, height=None, kick=((6.5 * US, -0.25),), stop=30 * US):
    t = np.arange(0, stop + 0.5e-9, 1e-9)
    vsup = supply(t, vdd)
    edges = BEFORE + AFTER if edges is None else edges
    clk = vsup * pulses(t, edges, height)
    return write(path, time=t, vsup=vsup, clk=clk, kick=dips(t, kick))


def measured(tmp_path, capsys, **options):
    code, out, err = run(capsys, "brownout", brownout_file(tmp_path / "brownout.txt", **options))
    assert code == 0, err
    return figures(out)


# known answers

def test_known_answers(tmp_path, capsys):
    # clk high for 0.4 of a 1 us period, so a swapped edge would read 60%
    result = measured(tmp_path, capsys)
    assert result["brownout_kick_min_v"] == pytest.approx(-0.25, abs=1e-6)
    assert result["brownout_period_ns"] == pytest.approx(1000, abs=0.01)
    assert result["brownout_shortest_high_ns"] == pytest.approx(400, abs=0.01)
    assert result["brownout_shortest_high_pct"] == pytest.approx(40, abs=0.01)
    back = crossing(1.2, 1.08)
    assert result["brownout_clk_back_us"] == pytest.approx((20.6 * US + EDGE / 2 - back) / US, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_shortest_pulse_either_order(tmp_path, capsys, first, second):
    edges = BEFORE + [(20.1 * US, (20.1 + first) * US), (22.1 * US, (22.1 + second) * US)] + AFTER[3:]
    result = measured(tmp_path, capsys, edges=edges)
    assert result["brownout_shortest_high_pct"] == pytest.approx(15, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.05, -0.3), (-0.3, -0.05)])
def test_lowest_kick_either_order(tmp_path, capsys, first, second):
    result = measured(tmp_path, capsys, kick=((6.5 * US, first), (15 * US, second)))
    assert result["brownout_kick_min_v"] == pytest.approx(-0.3, abs=1e-6)


def test_pulses_that_end_in_range_count(tmp_path, capsys):
    # a 50 ns pulse cut in the sag is left out, and one that ends just after vdd is
    # back at 1.08 V counts
    back = crossing(1.2, 1.08)
    edges = BEFORE + [(6.4 * US, 6.45 * US), (back - 0.2 * US, back + 0.1 * US)] + AFTER
    result = measured(tmp_path, capsys, edges=edges)
    assert result["brownout_shortest_high_ns"] == pytest.approx(300, abs=0.01)


def test_lower_of_the_two_levels(tmp_path, capsys):
    # at 1.32 V a pulse counts once vdd is back at 1.08 V, while the restart is timed
    # from 90% of 1.32 V
    in_range, back = crossing(1.32, 1.08), crossing(1.32, 0.9 * 1.32)
    edges = BEFORE + [(in_range - 0.1 * US, in_range + 0.1 * US)] + AFTER
    result = measured(tmp_path, capsys, vdd=1.32, edges=edges)
    assert result["brownout_shortest_high_pct"] == pytest.approx(20, abs=0.01)
    assert result["brownout_clk_back_us"] == pytest.approx((20.6 * US + EDGE / 2 - back) / US, abs=1e-3)


def test_low_supply_corner(tmp_path, capsys):
    # at 1.08 V both levels are 90% of the supply, 0.972 V
    back = crossing(1.08, 0.9 * 1.08)
    edges = BEFORE + [(back - 0.3 * US, back - 0.05 * US), (back + 0.2 * US, back + 0.45 * US)] + AFTER
    result = measured(tmp_path, capsys, vdd=1.08, edges=edges)
    assert result["brownout_shortest_high_ns"] == pytest.approx(250, abs=0.01)
    assert result["brownout_clk_back_us"] == pytest.approx(0.2 + EDGE / 2 / US, abs=1e-3)


def test_runt_is_no_restart(tmp_path, capsys):
    # a pulse that stops at 70% of vdd counts as a short pulse but not as the restart
    edges = BEFORE + [(20.2 * US, 20.3 * US)] + AFTER
    height = [1.0] * len(BEFORE) + [0.7] + [1.0] * len(AFTER)
    result = measured(tmp_path, capsys, edges=edges, height=height)
    width = 0.1 * US - EDGE * 0.5 / 0.7 + EDGE * 0.2 / 0.7
    assert result["brownout_shortest_high_pct"] == pytest.approx(width / US * 100, abs=0.01)
    assert result["brownout_clk_back_us"] == pytest.approx((20.6 * US + EDGE / 2 - crossing(1.2, 1.08)) / US, abs=1e-3)


# failures

def never_recovers(tmp_path):
    return brownout_file(tmp_path / "brownout.txt", edges=BEFORE)


def stuck_high(tmp_path):
    return brownout_file(tmp_path / "brownout.txt", edges=BEFORE + [(15 * US, 31 * US)])


def not_running(tmp_path):
    return brownout_file(tmp_path / "brownout.txt", edges=BEFORE[-1:] + AFTER)


def no_sag(tmp_path):
    t = np.arange(0, 30e-6, 1e-9)
    return write(tmp_path / "brownout.txt", time=t, vsup=np.full_like(t, 1.2), clk=1.2 * pulses(t, BEFORE + AFTER),
                 kick=np.zeros_like(t))


def not_back(tmp_path):
    return brownout_file(tmp_path / "brownout.txt", stop=21 * US, edges=BEFORE)


def too_short(tmp_path):
    return brownout_file(tmp_path / "brownout.txt", stop=24 * US, edges=BEFORE + AFTER[:4])


def no_kick(tmp_path):
    t = np.arange(0, 30e-6, 1e-9)
    return write(tmp_path / "brownout.txt", time=t, vsup=supply(t, 1.2), clk=np.zeros_like(t))


@pytest.mark.parametrize("path, message", [
    (lambda tmp_path: tmp_path / "none.txt", "none.txt: no such file"),
    (lambda tmp_path: CASES / "empty.txt", "empty.txt: empty"),
    (lambda tmp_path: CASES / "garbled.txt", "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (lambda tmp_path: CASES / "brownout_short_line.txt", "line 4: 3 values where the header names 4 columns"),
    (no_kick, "brownout.txt: no column 'kick'"),
    (never_recovers, "clk makes no full-swing rise after vsup is back at 1.08 V at 20 us, so the macro never recovers"),
    (stuck_high, "clk makes no full-swing rise after vsup is back at 1.08 V"),
    (not_running, "clk rises 1 times before vsup falls below 1.08 V"),
    (no_sag, "vsup never falls below 1.08 V, so there is no sag"),
    (not_back, "vsup ends at 1.14 V, not back at its starting 1.2 V"),
    (too_short, "clk rises 2 times after vsup is back at its value at 21.98 us, 5 are needed"),
], ids=["missing", "empty", "garbled", "short line", "no kick", "never recovers", "stuck high", "not running",
        "no sag", "not back", "too short"])
def test_failures(tmp_path, capsys, path, message):
    code, out, err = run(capsys, "brownout", path(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err
