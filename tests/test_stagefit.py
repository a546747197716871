import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import stagefit  # noqa: E402

STEP = 0.02

Stage = namedtuple("Stage", "r vr ib vc vs vd vdd")

TYPICAL = Stage(r=550e3, vr=1.19, ib=6e-6, vc=0.75, vs=0.2, vd=0.15, vdd=1.2)
LOW_SUPPLY = Stage(r=400e3, vr=1.05, ib=3e-6, vc=0.5, vs=0.08, vd=0.3, vdd=1.08)


# sweeps written from the law

def law(stage):
    return lambda vin, vout: stagefit.stage_current(vin, vout, stage.ib, stage.vc, stage.vs, stage.vd)


def sweep_file(path, stage, current=None, sign=1.0, swap=False, drop=None, keep=None):
    levels = np.linspace(0, stage.vdd, round(stage.vdd / STEP) + 1)
    vin, vout = (grid.ravel() for grid in np.meshgrid(levels, levels, indexing="ij"))
    isrc = (current or law(stage))(vin, vout) - (stage.vr - vout) / stage.r
    if swap:
        vin, vout = vout, vin
    columns = {"v-sweep": vout, "vin": vin, "vout": vout, "isrc": sign * isrc}
    columns.pop(drop, None)
    rows = np.ones(vin.size, bool) if keep is None else keep(vin, vout)
    data = np.column_stack([values[rows] for values in columns.values()])
    np.savetxt(path, data, fmt="% .10e", delimiter=" ", header=" ".join(columns), comments=" ")
    return str(path)


def run(capsys, *argv):
    code = stagefit.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# known answers

@pytest.mark.parametrize("stage", [TYPICAL, LOW_SUPPLY], ids=["typical", "low supply"])
def test_known_parameters(tmp_path, capsys, stage):
    code, out, err = run(capsys, sweep_file(tmp_path / "sweep.txt", stage))
    assert code == 0, err
    result = figures(out)
    assert list(result) == ["r", "vr", "ib", "vc", "vs", "vd", "rms_pct"]

    # the typical stage still draws about 7 nA at vin = 0, which moves r and vr by up to 0.4%
    for name in ("r", "vr", "ib", "vc", "vs", "vd"):
        assert result[name] == pytest.approx(getattr(stage, name), rel=0.01), name
    assert result["rms_pct"] < 0.1


def test_functions_return_fit(tmp_path):
    sweep = stagefit.read_sweep(sweep_file(tmp_path / "sweep.txt", LOW_SUPPLY))
    assert sweep.vin.size == sweep.vout.size == sweep.isrc.size == 55 * 55
    r, vr = stagefit.fit_load(sweep)
    assert r == pytest.approx(LOW_SUPPLY.r, rel=1e-4)
    assert vr == pytest.approx(LOW_SUPPLY.vr, rel=1e-4)
    stage = stagefit.fit_stage(sweep, r, vr)
    assert sorted(stage) == ["ib", "vc", "vd", "vs"]
    assert stage["vc"] == pytest.approx(LOW_SUPPLY.vc, rel=1e-4)


def test_stage_current_law():
    vin = np.array([0.75, 0.75, 0.95, 0.3])
    vout = np.array([0.15, 0.0, 1.2, 0.45])
    current = stagefit.stage_current(vin, vout, 6e-6, 0.75, 0.2, 0.15)
    expected = [6e-6 * np.tanh(1), 0.0, 6e-6 * (1 + np.tanh(1)) * np.tanh(8), 6e-6 * (1 + np.tanh(-2.25)) * np.tanh(3)]
    assert current == pytest.approx(expected, rel=1e-12)


def test_window_leaves_out_the_crest(tmp_path):
    # above 0.8 V the stage follows another law, which only the windowed fit ignores
    def crest(vin, vout):
        extra = 4e-6 * np.clip(vin - 0.8, 0, None) * np.clip(vout - 0.8, 0, None) / 0.16
        return law(TYPICAL)(vin, vout) + extra

    sweep = stagefit.read_sweep(sweep_file(tmp_path / "sweep.txt", TYPICAL, current=crest))
    r, vr = stagefit.fit_load(sweep)
    inside = stagefit.fit_stage(sweep, r, vr, window=(0.0, 0.8))
    whole = stagefit.fit_stage(sweep, r, vr)
    for name in ("ib", "vc", "vs", "vd"):
        assert inside[name] == pytest.approx(getattr(TYPICAL, name), rel=0.01), name
    assert whole["ib"] != pytest.approx(TYPICAL.ib, rel=0.05)


def test_window_with_too_few_points(tmp_path):
    sweep = stagefit.read_sweep(sweep_file(tmp_path / "sweep.txt", TYPICAL))
    with pytest.raises(stagefit.FitError, match="1 vin values, 3 are needed"):
        stagefit.fit_stage(sweep, TYPICAL.r, TYPICAL.vr, window=(0.5, 0.51))


# wiring faults

def test_wrong_sign_fails(tmp_path):
    with pytest.raises(stagefit.FitError, match="gives R = -5.4"):
        stagefit.fit_load(stagefit.read_sweep(sweep_file(tmp_path / "sweep.txt", TYPICAL, sign=-1.0)))


def test_swapped_columns_fail(tmp_path):
    # the load line at vin = 0 then sees I(vin, 0) = 0 plus a constant, so it is flat
    with pytest.raises(stagefit.FitError, match="the load line at the lowest vin gives"):
        stagefit.fit_load(stagefit.read_sweep(sweep_file(tmp_path / "sweep.txt", TYPICAL, swap=True)))


# failures

def no_isrc(tmp_path):
    return sweep_file(tmp_path / "sweep.txt", TYPICAL, drop="isrc")


def few_low_points(tmp_path):
    return sweep_file(tmp_path / "sweep.txt", TYPICAL, keep=lambda vin, vout: (vin > 0) | (vout < 0.03))


def few_vin_values(tmp_path):
    return sweep_file(tmp_path / "sweep.txt", TYPICAL, keep=lambda vin, vout: (vin < 0.01) | (vin > 1.19))


# both keep the current off at vin = 0, so the load line is still exact

def current_falls(tmp_path):
    def falling(vin, vout):
        return law(TYPICAL)(TYPICAL.vdd - vin, vout) * (vin > 0)
    return sweep_file(tmp_path / "sweep.txt", TYPICAL, falling)


def current_peaks(tmp_path):
    def bump(vin, vout):
        return 6e-6 * np.exp(-((vin - 0.6) / 0.1) ** 2) * np.tanh(vout / 0.15) * (vin > 0)
    return sweep_file(tmp_path / "sweep.txt", TYPICAL, bump)


@pytest.mark.parametrize("path, message", [
    (lambda tmp_path: tmp_path / "none.txt", "none.txt: no such file"),
    (lambda tmp_path: CASES / "sweep_header_only.txt", "sweep_header_only.txt: header only, no data"),
    (lambda tmp_path: CASES / "sweep_garbled.txt", "sweep_garbled.txt line 6: not a number: '1.114910778Be-06'"),
    (no_isrc, "sweep.txt: no column 'isrc'"),
    (few_low_points, "sweep.txt: 2 vout values at the lowest vin (0 V), 3 are needed"),
    (few_vin_values, "sweep.txt: 2 vin values, 3 are needed"),
    (current_falls, "sweep.txt: the fit of the stage current does not converge"),
    (current_peaks, "sweep.txt: the fit leaves an rms residual of 24.6% of the largest stage current"),
], ids=["missing", "header only", "garbled", "no isrc", "few low points", "few vin values", "current falls",
        "current peaks"])
def test_failures(tmp_path, capsys, path, message):
    code, out, err = run(capsys, path(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err


def test_command_line_prints_fit(tmp_path):
    good = subprocess.run([sys.executable, SCRIPTS / "stagefit.py", sweep_file(tmp_path / "sweep.txt", TYPICAL)],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert figures(good.stdout)["vd"] == pytest.approx(TYPICAL.vd, rel=0.01)


def test_command_line_fails():
    bad = subprocess.run([sys.executable, SCRIPTS / "stagefit.py", CASES / "sweep_header_only.txt"],
                         capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert bad.stderr.strip().endswith("sweep_header_only.txt: header only, no data")
