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
SUPPLY_GAIN = 3.5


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


def loop_file(path, gain, frequency=FREQUENCY, supply=None):
    supply = np.full(frequency.shape, SUPPLY_GAIN, complex) if supply is None else supply
    return write(path, frequency=frequency, gain_re=gain.real, gain_im=gain.imag,
                 supply_re=supply.real, supply_im=supply.imag)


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


# supply rejection

FINE = np.logspace(1, 11, 2001)


def rejection(frequency, gain=DC_GAIN):
    return -20 * np.log10(SUPPLY_GAIN / np.abs(1 + three_poles(frequency, gain)))


def test_rejection_known_answer(tmp_path, capsys):
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", three_poles(FINE), FINE))
    assert code == 0, err
    result = figures(out)
    band = np.logspace(4, 7, 30001)
    assert result["rejection_dc_db"] == pytest.approx(rejection(FINE[0]), abs=1e-4)
    assert result["rejection_1mhz_db"] == pytest.approx(rejection(1e6), abs=0.01)
    assert result["rejection_worst_db"] == pytest.approx(rejection(band).min(), abs=0.01)


def test_rejection_sign_of_the_loop(tmp_path, capsys):
    # near the unity-gain frequency 1 + T and 1 - T differ by several dB
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", three_poles(FINE), FINE))
    assert code == 0, err
    wrong = -20 * np.log10(SUPPLY_GAIN / np.abs(1 - three_poles(np.logspace(4, 7, 30001))))
    assert figures(out)["rejection_worst_db"] < wrong.min() - 2


@pytest.mark.parametrize("first, second", [(12, 18), (18, 12)])
def test_rejection_worst_in_band(tmp_path, capsys, first, second):
    # closed-loop dips to -first dB at 100 kHz and -second dB at 3.16 MHz, with deeper
    # ones at 1 kHz and 50 MHz outside the band
    closed = shaped([(1, -40), (2.8, -40), (3, -5), (3.2, -40), (4.8, -40), (5, -first), (5.2, -40), (6.3, -40),
                     (6.5, -second), (6.7, -40), (7.5, -40), (7.7, -3), (7.9, -40), (11, -40)],
                    [(1, 0), (11, 0)])
    gain = three_poles(FREQUENCY)
    code, out, err = run(capsys, "loop", loop_file(tmp_path / "loop.txt", gain, supply=closed * (1 + gain)))
    assert code == 0, err
    result = figures(out)
    assert result["rejection_worst_db"] == pytest.approx(min(first, second), abs=1e-6)
    assert result["rejection_dc_db"] == pytest.approx(40, abs=1e-6)


def test_rejection_twice_the_supply_gain(tmp_path, capsys):
    gain = three_poles(FREQUENCY)
    _, out, _ = run(capsys, "loop", loop_file(tmp_path / "one.txt", gain))
    one = figures(out)
    supply = np.full(FREQUENCY.shape, 2 * SUPPLY_GAIN, complex)
    _, out, _ = run(capsys, "loop", loop_file(tmp_path / "two.txt", gain, supply=supply))
    two = figures(out)
    for name in ("rejection_dc_db", "rejection_1mhz_db", "rejection_worst_db"):
        assert two[name] == pytest.approx(one[name] - 20 * np.log10(2), abs=1e-6)


# start-up

EN_RISE = 0.1 * US
ENABLE = EN_RISE + 1e-9
VREG_LEVEL = 0.8
PEAK = 0.1
TAU = 0.2 * US
PEAK_TIME = 0.5 * US
SETTLED = PEAK_TIME + TAU * np.log(PEAK / 0.02)
RAMP_STOP = 1 * US


def ramp(t, start, stop, low, high):
    return np.interp(t, [start, stop], [low, high])


def step(t, time, low=0.0, high=VDD):
    return ramp(t, time, time + 2e-9, low, high)


def overshoot(t, start, peak_time=PEAK_TIME, peak=PEAK, tau=TAU):
    # a ramp to the peak, then an exponential return to the level
    rise = ramp(t, start, peak_time, 0, VREG_LEVEL * (1 + peak))
    decay = VREG_LEVEL * (1 + peak * np.exp(-(t - peak_time) / tau))
    return np.where(t < peak_time, rise, decay)


def enable_file(path, good_rise=1.2 * US, en=None, vreg=None, ripple=0.004):
    t = np.linspace(0, 3.4 * US, 6801)
    en = step(t, EN_RISE) if en is None else en(t)
    vreg = overshoot(t, 0.3 * US) if vreg is None else vreg(t)
    vreg = vreg + ripple / 2 * np.sin(2 * np.pi * 6e6 * t) * (t > 2 * US)
    sense = ramp(t, 0.15 * US, 0.35 * US, 0, 0.09)
    return write(path, time=t, vsup=np.full_like(t, VDD), en=en, good=step(t, good_rise), vreg=vreg, sense=sense)


def powerup_file(path, good_rise=1.1 * US, ramp_stop=RAMP_STOP, stop=5 * US, settle=1.2 * US, vstart=0.0):
    t = np.linspace(0, stop, int(stop / 0.5e-9) + 1)
    vsup = ramp(t, 0, ramp_stop, vstart, VDD)
    good = np.minimum(vsup, step(t, good_rise))
    vreg = overshoot(t, settle - 0.3 * US, peak_time=settle)
    sense = ramp(t, settle - 0.5 * US, settle - 0.3 * US, 0, 0.09)
    return write(path, time=t, vsup=vsup, en=vsup, good=good, vreg=vreg, sense=sense)


def zero_file(path, good_rise=1.5 * US, release=None, sense_start=0.4 * US, drop=None):
    t = np.linspace(0, 4 * US, 8001)
    release = ramp(t, 0.1 * US, 0.11 * US, VDD, 0) if release is None else release(t)
    sense = ramp(t, sense_start, sense_start + 0.2 * US, 0, 0.09)
    vreg = overshoot(t, 0.6 * US, peak_time=1.0 * US, peak=0.05)
    columns = dict(time=t, vsup=np.full_like(t, VDD), en=np.full_like(t, VDD), release=release,
                   good=step(t, good_rise), vreg=vreg, sense=sense)
    columns.pop(drop, None)
    return write(path, **columns)


def start_run(capsys, tmp_path, enable=None, powerup=None, zero=None):
    return run(capsys, "start", enable or enable_file(tmp_path / "enable.txt"),
               powerup or powerup_file(tmp_path / "powerup.txt"), zero or zero_file(tmp_path / "zero.txt"))


def test_start_known_answers(tmp_path, capsys):
    code, out, err = start_run(capsys, tmp_path)
    assert code == 0, err
    result = figures(out)
    # good rises at 1.2 us, after vreg has come back into the band
    assert result["enable_good_us"] == pytest.approx((1.2 * US + 1e-9 - ENABLE) / US, abs=1e-3)
    assert result["enable_overshoot_mv"] == pytest.approx(PEAK * VREG_LEVEL * 1e3, abs=0.1)
    assert result["enable_vreg_us"] == pytest.approx((0.3 * US + 0.2 * US * 0.9 / 1.1 - ENABLE) / US, abs=1e-3)
    assert result["enable_ref_us"] == pytest.approx((0.33 * US - ENABLE) / US, abs=1e-3)
    assert result["ripple_mv"] == pytest.approx(4.0, abs=0.05)
    # vdd reaches 90% at 0.9 us, good rises at 1.1 us and vreg is back in the band later
    powerup_settled = 1.2 * US + TAU * np.log(PEAK / 0.02)
    assert result["powerup_good_us"] == pytest.approx((powerup_settled - 0.9 * US) / US, abs=1e-3)
    assert result["powerup_overshoot_mv"] == pytest.approx(PEAK * VREG_LEVEL * 1e3, abs=0.1)
    assert result["zero_good_us"] == pytest.approx((1.5 * US + 1e-9 - 0.105 * US) / US, abs=1e-3)
    assert result["zero_overshoot_mv"] == pytest.approx(0.05 * VREG_LEVEL * 1e3, abs=0.1)


@pytest.mark.parametrize("good_rise, later", [(0.6 * US, SETTLED), (1.2 * US, 1.2 * US + 1e-9)],
                         ids=["good first", "vreg first"])
def test_start_later_of_good_and_vreg(tmp_path, capsys, good_rise, later):
    code, out, err = start_run(capsys, tmp_path, enable=enable_file(tmp_path / "enable.txt", good_rise=good_rise))
    assert code == 0, err
    assert figures(out)["enable_good_us"] == pytest.approx((later - ENABLE) / US, abs=1e-3)


def test_start_settles_from_below(tmp_path, capsys):
    # vreg comes up without overshoot and enters the band on its way up
    vreg = lambda t: VREG_LEVEL * (1 - np.exp(-np.maximum(t - 0.3 * US, 0) / TAU))  # noqa: E731
    code, out, err = start_run(capsys, tmp_path,
                               enable=enable_file(tmp_path / "enable.txt", good_rise=0.5 * US, vreg=vreg, ripple=0))
    assert code == 0, err
    result = figures(out)
    assert result["enable_good_us"] == pytest.approx((0.3 * US + TAU * np.log(50) - ENABLE) / US, abs=1e-3)
    assert result["enable_overshoot_mv"] == pytest.approx(0, abs=0.01)


def test_start_last_rise_of_good(tmp_path, capsys):
    # good rises, drops and rises again, and only the last rise counts
    times = [0, 0.5 * US, 0.5 * US + 1e-9, 1.1 * US, 1.1 * US + 1e-9, 1.3 * US, 1.3 * US + 1e-9, 3.4 * US]
    levels = [0, 0, VDD, VDD, 0, 0, VDD, VDD]
    path = enable_file(tmp_path / "enable.txt", en=lambda t: step(t, EN_RISE))
    table = np.loadtxt(path, skiprows=1)
    table[:, 3] = np.interp(table[:, 0], times, levels)
    np.savetxt(path, table, fmt="%.10e", delimiter="  ", header=" time  vsup  en  good  vreg  sense", comments="")
    code, out, err = start_run(capsys, tmp_path, enable=path)
    assert code == 0, err
    assert figures(out)["enable_good_us"] == pytest.approx((1.3 * US + 0.5e-9 - ENABLE) / US, abs=1e-3)


def vreg_never_settles(tmp_path):
    # still rising by 5% of its level in the last 0.5 us
    vreg = lambda t: VREG_LEVEL * (0.5 + 0.1 * t / US)  # noqa: E731
    return ["start", enable_file(tmp_path / "enable.txt", vreg=vreg), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt")]


def good_never_rises(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt", good_rise=5 * US), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt")]


def en_falls(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt", en=lambda t: ramp(t, EN_RISE, EN_RISE + 10e-9, VDD, 0)),
            powerup_file(tmp_path / "powerup.txt"), zero_file(tmp_path / "zero.txt")]


def powerup_good_never_rises(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt", good_rise=6 * US),
            zero_file(tmp_path / "zero.txt")]


def powerup_no_ramp(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt", vstart=VDD),
            zero_file(tmp_path / "zero.txt")]


def powerup_settled_before(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"),
            powerup_file(tmp_path / "powerup.txt", ramp_stop=10 * US, stop=12 * US, good_rise=5 * US, settle=3 * US),
            zero_file(tmp_path / "zero.txt")]


def zero_never_released(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt", release=lambda t: np.full_like(t, VDD))]


def zero_never_held(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt", release=np.zeros_like)]


def zero_not_held(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt", sense_start=-1 * US)]


def zero_no_release(tmp_path):
    return ["start", enable_file(tmp_path / "enable.txt"), powerup_file(tmp_path / "powerup.txt"),
            zero_file(tmp_path / "zero.txt", drop="release")]


def no_sense(tmp_path):
    t = np.linspace(0, 3.4 * US, 101)
    return ["start", write(tmp_path / "enable.txt", time=t, vsup=np.full_like(t, VDD), en=t, good=t, vreg=t),
            powerup_file(tmp_path / "powerup.txt"), zero_file(tmp_path / "zero.txt")]


def positive_feedback(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", -three_poles(FREQUENCY))]


def never_below_one(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", three_poles(FREQUENCY[:60]), FREQUENCY[:60])]


def phase_stops(tmp_path):
    gain = shaped([(1, 40), (6, 0), (11, -100)], [(1, 0), (6, -100), (11, -170)])
    return ["loop", loop_file(tmp_path / "loop.txt", gain)]


def no_imaginary_part(tmp_path):
    return ["loop", write(tmp_path / "loop.txt", frequency=FREQUENCY, gain_re=np.ones_like(FREQUENCY))]


def no_supply(tmp_path):
    gain = three_poles(FREQUENCY)
    return ["loop", write(tmp_path / "loop.txt", frequency=FREQUENCY, gain_re=gain.real, gain_im=gain.imag)]


def supply_not_driven(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", three_poles(FREQUENCY), supply=np.zeros(FREQUENCY.shape, complex))]


def band_not_covered(tmp_path):
    return ["loop", loop_file(tmp_path / "loop.txt", three_poles(FREQUENCY[61:]), FREQUENCY[61:])]


@pytest.mark.parametrize("argv, message", [
    (lambda tmp_path: ["loop", tmp_path / "none.txt"], "none.txt: no such file"),
    (lambda tmp_path: ["loop", CASES / "garbled.txt"], "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (no_imaginary_part, "loop.txt: no column 'gain_im'"),
    (positive_feedback, "a positive gain above 1 is needed"),
    (never_below_one, "the loop gain stays above 1 up to"),
    (phase_stops, "the phase never reaches -180 degrees up to 1e+11 Hz"),
    (no_supply, "loop.txt: no column 'supply_re'"),
    (supply_not_driven, "loop.txt: vreg does not follow vdd at some frequency"),
    (band_not_covered, "loop.txt: the sweep covers 1.122e+04 to 1e+11 Hz, and 1e+04 to 1e+07 Hz is needed"),
    (lambda tmp_path: ["start", tmp_path / "none.txt", tmp_path / "none.txt", tmp_path / "none.txt"],
     "none.txt: no such file"),
    (lambda tmp_path: ["start", CASES / "garbled.txt", CASES / "garbled.txt", CASES / "garbled.txt"],
     "garbled.txt line 4: not a number"),
    (no_sense, "enable.txt: no column 'sense'"),
    (vreg_never_settles, "enable.txt: vreg is still outside 2% of its final"),
    (good_never_rises, "enable.txt: good ends at 0, below 0.6, so it never settled"),
    (en_falls, "enable.txt: en never rises through vdd/2"),
    (powerup_good_never_rises, "powerup.txt: good ends at 0, below 0.6, so it never settled"),
    (powerup_no_ramp, "powerup.txt: vsup starts at 1.2 V, already at 90% of its final 1.2 V"),
    (powerup_settled_before, "powerup.txt: good and vreg had both settled before vsup reached 90%"),
    (zero_never_released, "zero.txt: release never falls"),
    (zero_never_held, "zero.txt: release starts at 0 V, so the reference was never held"),
    (zero_not_held, "zero.txt: sense is at 100% of its final value when the reference is let go"),
    (zero_no_release, "zero.txt: no column 'release'"),
], ids=["missing", "garbled", "no column", "positive feedback", "never below one", "phase stops", "no supply",
        "supply not driven", "band not covered", "start missing",
        "start garbled", "no sense", "vreg never settles", "good never rises", "en falls", "powerup good never rises",
        "powerup no ramp", "powerup settled before", "zero never released", "zero never held", "zero not held",
        "zero no release"])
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


# supply steps

STEP_UP = 9 * US
STEP_DOWN = 16 * US
STEP_STOP = 24 * US
STEP_EDGE = 0.1 * US
LOW, HIGH = 1.08, 1.32
VREG = 0.75
SHIFT = 0.002
HIGH_SHARE = 0.4


def stepped_supply(t, up=STEP_UP, down=STEP_DOWN):
    return np.interp(t, [0, up, up + STEP_EDGE, down, down + STEP_EDGE, STEP_STOP],
                     [LOW, LOW, HIGH, HIGH, LOW, LOW])


def stepped_clk(t, vsup, periods, late_fall=None):
    # rises from 0.7 us on, high for 0.4 us, and one fall moved by late_fall (index, seconds)
    rises = 0.7 * US + np.concatenate(([0], np.cumsum(periods)))
    falls = rises + HIGH_SHARE * US
    if late_fall is not None:
        falls[late_fall[0]] += late_fall[1]
    shape = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        shape = np.maximum(shape, np.interp(t, [rise, rise + 2e-9, fall, fall + 2e-9], [0, 1, 1, 0]))
    return vsup * shape


def settled_periods(changes=None):
    # 1.2 us for the first period, then 1 us, with the changes given by index
    periods = np.full(int(STEP_STOP / US), 1.0 * US)
    periods[0] = 1.2 * US
    for index, length in (changes or {}).items():
        periods[index] = length * US
    return periods


def bump(t, start, peak, tau=0.3 * US):
    # a 0.1 us ramp to the peak, then an exponential return
    rise = np.interp(t, [start, start + 0.1 * US], [0, peak])
    decay = peak * np.exp(-np.maximum(t - start - 0.1 * US, 0) / tau)
    return np.where(t < start + 0.1 * US, rise, decay) * (t >= start)


def stepped_vreg(t, up_peak=0.168, down_peak=-0.148):
    # 2 MHz ripple of 2 mV with zeros at both peaks, and 2 mV higher at 1.32 V, so
    # vreg peaks 170 mV above its level before the rise and 150 mV below it before the fall
    ripple = 0.002 * np.sin(2 * np.pi * 2e6 * (t - 0.1 * US))
    level = VREG + SHIFT * ((t >= STEP_UP) & (t < STEP_DOWN))
    return level + ripple + bump(t, STEP_UP, up_peak) + bump(t, STEP_DOWN, down_peak)


def step_file(path, periods=None, late_fall=None, vsup=None, drop=None):
    t = np.arange(0, STEP_STOP + 0.5e-9, 1e-9)
    vsup = stepped_supply(t) if vsup is None else vsup(t)
    periods = settled_periods() if periods is None else periods
    columns = dict(time=t, vsup=vsup, clk=stepped_clk(t, vsup, periods, late_fall), vreg=stepped_vreg(t))
    columns.pop(drop, None)
    return write(path, **columns)


def stepped(tmp_path, capsys, **options):
    code, out, err = run(capsys, "step", step_file(tmp_path / "step.txt", **options))
    assert code == 0, err
    return figures(out)


def test_step_known_answers(tmp_path, capsys):
    # period 8 holds the rising step and is 3% long, period 1 comes before the
    # settled periods, and a late fall must not count as a longer period
    periods = settled_periods({1: 0.9, 8: 1.03, 15: 0.99})
    result = stepped(tmp_path, capsys, periods=periods, late_fall=(12, 0.1 * US))
    assert result["step_period_ns"] == pytest.approx(1000, abs=0.01)
    assert result["step_period_dev_pct"] == pytest.approx(3, abs=0.01)
    assert result["step_up_vreg_mv"] == pytest.approx(170, abs=0.1)
    assert result["step_down_vreg_mv"] == pytest.approx(-150, abs=0.1)


@pytest.mark.parametrize("first, second, worst", [(1.03, 0.98, 3), (0.98, 1.03, 3), (0.96, 1.03, 4), (1.03, 0.96, 4)])
def test_step_worst_either_order(tmp_path, capsys, first, second, worst):
    result = stepped(tmp_path, capsys, periods=settled_periods({8: first, 15: second}))
    assert result["step_period_dev_pct"] == pytest.approx(worst, abs=0.01)


def test_step_last_period(tmp_path, capsys):
    # the last whole period of the run counts too
    periods = settled_periods({21: 1.05})[:22]
    result = stepped(tmp_path, capsys, periods=periods)
    assert result["step_period_dev_pct"] == pytest.approx(5, abs=0.01)


def step_stops(tmp_path):
    return step_file(tmp_path / "step.txt", periods=settled_periods()[:16])


def step_too_early(tmp_path):
    return step_file(tmp_path / "step.txt", vsup=lambda t: stepped_supply(t, up=3 * US))


def step_never_back(tmp_path):
    vsup = lambda t: np.interp(t, [0, STEP_UP, STEP_UP + STEP_EDGE], [LOW, LOW, HIGH])  # noqa: E731
    return step_file(tmp_path / "step.txt", vsup=vsup)


def step_twice(tmp_path):
    vsup = lambda t: stepped_supply(t) + (HIGH - LOW) * ((t > 20 * US) & (t < 21 * US))  # noqa: E731
    return step_file(tmp_path / "step.txt", vsup=vsup)


def step_not_back(tmp_path):
    vsup = lambda t: np.interp(t, [0, STEP_UP, STEP_UP + STEP_EDGE, STEP_DOWN, STEP_DOWN + STEP_EDGE],  # noqa: E731
                               [LOW, LOW, HIGH, HIGH, 1.15])
    return step_file(tmp_path / "step.txt", vsup=vsup)


def step_flat(tmp_path):
    return step_file(tmp_path / "step.txt", vsup=lambda t: np.full_like(t, LOW))


@pytest.mark.parametrize("path, message", [
    (lambda tmp_path: tmp_path / "none.txt", "none.txt: no such file"),
    (lambda tmp_path: CASES / "empty.txt", "empty.txt: empty"),
    (lambda tmp_path: CASES / "garbled.txt", "garbled.txt line 4: not a number: '5.0000000O0e-08'"),
    (lambda tmp_path: step_file(tmp_path / "step.txt", drop="vreg"), "step.txt: no column 'vreg'"),
    (step_flat, "step.txt: vsup rises 0 mV above its start at most, so there is no step of 50 mV or more"),
    (step_never_back, "step.txt: vsup must step up once and back down once, and crosses its middle level up at 9.05 us"),
    (step_twice, "step.txt: vsup must step up once and back down once"),
    (step_not_back, "step.txt: vsup ends at 1.15 V, not back near its start at 1.08 V"),
    (step_too_early, "step.txt: clk rises 3 times before vsup steps up at 3.01 us, 4 are needed"),
    (step_stops, "step.txt: clk rises 1 times after vsup is back at 16.09 us, 4 are needed"),
], ids=["missing", "empty", "garbled", "no vreg", "flat", "never back", "twice", "not back", "too early",
        "stops"])
def test_step_failures(tmp_path, capsys, path, message):
    code, out, err = run(capsys, "step", path(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err
