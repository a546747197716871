import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import rail  # noqa: E402

VDD = 1.2
US = 1e-6


def write(path, **columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    np.savetxt(path, data, fmt="%.10e", delimiter="  ", header=" " + "  ".join(names), comments="")
    return str(path)


def run(capsys, *argv):
    code = rail.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# loop gain

FREQUENCY = np.logspace(1, 11, 201)
POLES = (3e3, 2e6, 20e6)
DC_GAIN = 300.0


def three_poles(frequency, gain=DC_GAIN):
    s = 1j * frequency
    return gain / np.prod([1 + s / pole for pole in POLES], axis=0)


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def three_pole_margins():
    # found on the analytic response itself, away from the script's grid and interpolation
    unity = bisect(lambda f: abs(three_poles(f)) - 1, 1e3, 1e9)
    phase = lambda f: np.degrees(-sum(np.arctan(f / pole) for pole in POLES))  # noqa: E731
    turn = bisect(lambda f: phase(f) + 180, 1e3, 1e10)
    return unity, 180 + phase(unity), -20 * np.log10(abs(three_poles(turn)))


def loop_file(path, gain, frequency=FREQUENCY):
    return write(path, frequency=frequency, gain_re=gain.real, gain_im=gain.imag)


def shaped(points_db, points_deg, frequency=FREQUENCY):
    # a response drawn as straight lines in magnitude and phase over log frequency
    position = np.log10(frequency)
    magnitude = np.interp(position, *zip(*points_db))
    phase = np.interp(position, *zip(*points_deg))
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


def test_loop_known_answer(tmp_path, capsys):
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", three_poles(FREQUENCY)))
    assert code == 0, err
    result = figures(out)
    unity, margin, gain_margin = three_pole_margins()
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(DC_GAIN), abs=0.01)
    assert result["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["gm_db"] == pytest.approx(gain_margin, abs=0.2)


def test_loop_twice_the_gain(tmp_path, capsys):
    # doubling the gain costs 6 dB of gain margin and moves the unity-gain frequency up
    _, out, _ = run(capsys, "loop", loop_file(tmp_path / "one.txt", three_poles(FREQUENCY)))
    one = figures(out)
    _, out, _ = run(capsys, "loop", loop_file(tmp_path / "two.txt", three_poles(FREQUENCY, 2 * DC_GAIN)))
    two = figures(out)
    assert two["gm_db"] == pytest.approx(one["gm_db"] - 20 * np.log10(2), abs=0.05)
    assert two["ugf_mhz"] > 1.3 * one["ugf_mhz"]
    assert two["pm_deg"] < one["pm_deg"] - 5


@pytest.mark.parametrize("first, second", [(70, 35), (35, 70)])
def test_loop_worst_unity_crossing(tmp_path, capsys, first, second):
    # the gain falls through 1 at 1 kHz, rises through it at 10 kHz and falls again at 1 MHz
    gain = shaped([(1, 40), (3, 0), (3.5, -10), (4, 0), (4.5, 10), (6, 0), (11, -100)],
                  [(1, 0), (3, first - 180), (4, -90), (6, second - 180), (9, -270), (11, -300)])
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", gain))
    assert code == 0, err
    result = figures(out)
    assert result["pm_deg"] == pytest.approx(min(first, second), abs=0.01)
    assert result["ugf_mhz"] == pytest.approx(1e-3 if first < second else 1.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(-20, -8), (-8, -20)])
def test_loop_worst_phase_crossing(tmp_path, capsys, first, second):
    # the phase passes -180 degrees at 30 MHz, 300 MHz and 3 GHz, with the gain flat about the first and last
    gain = shaped([(1, 40), (6, 0), (7, first), (8, first), (8.5, -40), (9, second), (10, second), (11, -60)],
                  [(1, 0), (6, -120), (7, -170), (8, -190), (9, -170), (10, -190), (11, -200)])
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", gain))
    assert code == 0, err
    assert figures(out)["gm_db"] == pytest.approx(-max(first, second), abs=0.01)


# start-up

EN_RISE = 0.1 * US
GOOD_RISE = 0.9 * US
VREG_LEVEL = 0.8
RAMP_STOP = 10 * US


def ramp(t, start, stop, low, high):
    return np.interp(t, [start, stop], [low, high])


def enable_file(path, good=None, en=None, ripple=0.004):
    t = np.linspace(0, 3.4 * US, 6801)
    en = ramp(t, EN_RISE, EN_RISE + 10e-9, 0, VDD) if en is None else en(t)
    good = ramp(t, GOOD_RISE, GOOD_RISE + 2e-9, 0, VDD) if good is None else good(t)
    vreg = ramp(t, 0.3 * US, 0.7 * US, 0, VREG_LEVEL) + ripple / 2 * np.sin(2 * np.pi * 6e6 * t) * (t > 2 * US)
    sense = ramp(t, 0.15 * US, 0.35 * US, 0, 0.09)
    return write(path, time=t, vsup=np.full_like(t, VDD), en=en, good=good, vreg=vreg, sense=sense)


def powerup_file(path, good_rise=10.5 * US, start=0.0):
    t = np.linspace(0, 12.3 * US, 12301)
    vsup = ramp(t, 0, RAMP_STOP, start, VDD)
    good = np.minimum(vsup, ramp(t, good_rise, good_rise + 2e-9, 0, VDD))
    vreg = np.minimum(vsup, ramp(t, 7 * US, 8 * US, 0, VREG_LEVEL))
    sense = ramp(t, 6 * US, 7 * US, 0, 0.09)
    return write(path, time=t, vsup=vsup, en=vsup, good=good, vreg=vreg, sense=sense)


def start_run(capsys, tmp_path, **options):
    return run(capsys, "start", enable_file(tmp_path / "enable.txt", **options),
               powerup_file(tmp_path / "powerup.txt"))


def test_start_known_answers(tmp_path, capsys):
    code, out, err = start_run(capsys, tmp_path)
    assert code == 0, err
    result = figures(out)
    enable = EN_RISE + 5e-9
    assert result["enable_good_us"] == pytest.approx((GOOD_RISE + 1e-9 - enable) / US, abs=1e-3)
    assert result["enable_vreg_us"] == pytest.approx((0.66 * US - enable) / US, abs=1e-3)
    assert result["enable_ref_us"] == pytest.approx((0.33 * US - enable) / US, abs=1e-3)
    assert result["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    # vdd reaches 90% at 9 us, vreg and the reference were up by then
    assert result["powerup_good_us"] == pytest.approx(1.5 + 1e-3, abs=1e-3)
    assert result["powerup_vreg_us"] == 0
    assert result["powerup_ref_us"] == 0


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_start_last_rise_of_good(tmp_path, capsys, order):
    # good rises, drops and rises again, and only the last rise counts
    edges = [0.5 * US, 0.6 * US, 1.2 * US] if order == "short first" else [0.5 * US, 1.1 * US, 1.2 * US]
    times = [0, edges[0], edges[0] + 1e-9, edges[1], edges[1] + 1e-9, edges[2], edges[2] + 1e-9, 3.4 * US]
    levels = [0, 0, VDD, VDD, 0, 0, VDD, VDD]
    code, out, err = start_run(capsys, tmp_path, good=lambda t: np.interp(t, times, levels))
    assert code == 0, err
    assert figures(out)["enable_good_us"] == pytest.approx((1.2 * US + 0.5e-9 - EN_RISE - 5e-9) / US, abs=1e-3)


def good_never_rises(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt", good=np.zeros_like),
            powerup_file(tmp_path / "powerup.txt")]


def good_falls_again(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt", good=lambda t: VDD * ((t > GOOD_RISE) & (t < 2 * US))),
            powerup_file(tmp_path / "powerup.txt")]


def en_falls(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt", en=lambda t: ramp(t, EN_RISE, EN_RISE + 10e-9, VDD, 0)),
            powerup_file(tmp_path / "powerup.txt")]


def powerup_good_never_rises(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt", good_rise=20 * US)]


def powerup_no_ramp(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt", start=VDD)]


def no_sense(tmp_path):
    t = np.linspace(0, 3.4 * US, 101)
    return ["start", write(tmp_path / "enable.txt", time=t, vsup=np.full_like(t, VDD), en=t, good=t, vreg=t),
            powerup_file(tmp_path / "powerup.txt")]


def positive_feedback(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", -three_poles(FREQUENCY))]


def never_below_one(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", three_poles(FREQUENCY[:60]), FREQUENCY[:60])]


def phase_stops(tmp_path):
    gain = shaped([(1, 40), (6, 0), (11, -100)], [(1, 0), (6, -100), (11, -170)])
    return ["loop", loop_file(tmp_path / "loop.txt", gain)]


def no_imaginary_part(tmp_path):
    return ["loop", write(tmp_path / "loop.txt", frequency=FREQUENCY, gain_re=np.ones_like(FREQUENCY))]


@pytest.mark.parametrize("argv, message", [
    (lambda tmp_path: ["loop", tmp_path / "none.txt"], "none.txt: no such file"),
    (lambda tmp_path: ["loop", CASES / "garbled.txt"], "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (no_imaginary_part, "loop.txt: no column 'gain_im'"),
    (positive_feedback, "a positive gain above 1 is needed"),
    (never_below_one, "the loop gain stays above 1 up to"),
    (phase_stops, "the phase never reaches -180 degrees up to 1e+11 Hz"),
    (lambda tmp_path: ["start", tmp_path / "none.txt", tmp_path / "none.txt"], "none.txt: no such file"),
    (lambda tmp_path: ["start", CASES / "garbled.txt", CASES / "garbled.txt"], "garbled.txt line 4: not a number"),
    (no_sense, "enable.txt: no column 'sense'"),
    (good_never_rises, "enable.txt: good ends at 0, below 0.6, so it never settled"),
    (good_falls_again, "enable.txt: good ends at 0, below 0.6, so it never settled"),
    (en_falls, "enable.txt: en never rises through vdd/2"),
    (powerup_good_never_rises, "powerup.txt: good ends at 0, below 0.6, so it never settled"),
    (powerup_no_ramp, "powerup.txt: vsup starts at 1.2 V, already at 90% of its final 1.2 V"),
], ids=["missing", "garbled", "no column", "positive feedback", "never below one", "phase stops", "start missing",
        "start garbled", "no sense", "good never rises", "good falls again", "en falls", "powerup good never rises",
        "powerup no ramp"])
def test_failures(tmp_path, capsys, argv, message):
    code, out, err = run(capsys, *argv(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err


def test_command_line_fails():
    bad = subprocess.run([sys.executable, SCRIPTS / "rail.py", "loop", CASES / "empty.txt"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.strip().endswith("empty.txt: empty")
