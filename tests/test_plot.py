import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
NAMES = ("freq_supply.png", "freq_temperature.png", "startup_tt.png", "rail_rejection.png")
SPEED = {"ss": 0.7, "tt": 1.0, "ff": 1.45}


# inputs

def values_file(path, drop=None, garble=None):
    lines = ["row,where,value,unit,netlist"]
    sweeps = {"supply": ("vdd", (1.08, 1.2, 1.32)), "temperature": ("temp", (-40, 27, 105))}
    for source in ("model", "macro"):
        for sweep, (key, points) in sweeps.items():
            for corner, speed in SPEED.items():
                for k, point in enumerate(points):
                    lines.append(f"{source}_{sweep},{corner} {key}={point},{speed * (1 + 0.05 * k):.4g},MHz,schematic")
    lines.append("model_error_supply,tt vdd=1.2,1.06,%,schematic")
    if drop:
        lines = [line for line in lines if not line.startswith(drop + ",")]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace("tt vdd=1.08", garble, 1)
    path.write_text(text)
    return path


def osc_file(path):
    t = np.linspace(0, 6e-6, 601)
    enabled = t > 1e-6
    phase = 2 * np.pi * 2e6 * (t - 1e-6)
    en = 1.2 * enabled
    q1 = 0.6 * enabled + 0.15 * enabled * np.sin(phase)
    q2 = 0.6 * enabled + 0.15 * enabled * np.sin(phase - 2 * np.pi / 3)
    clk = 1.2 * (enabled & (t > 1.7e-6) & (np.sin(phase / 2) > 0))
    data = np.column_stack([t, np.full_like(t, 1.2), en, clk, q1, q2, np.full_like(t, 6e-6)])
    np.savetxt(path, data, fmt="%.10e", header=" time vsup en clk q1 q2 idd", comments="")
    return path


def railloop_file(path, supply=True):
    frequency = np.logspace(1, 11, 201)
    s = 1j * frequency
    gain = 300 / ((1 + s / 3e3) * (1 + s / 2e6) * (1 + s / 20e6))
    columns = [frequency, gain.real, gain.imag]
    if supply:
        columns += [np.full_like(frequency, 3.5), np.zeros_like(frequency)]
    names = " frequency gain_re gain_im" + (" supply_re supply_im" if supply else "")
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=names, comments="")
    return path


def run(tmp_path, values, railloop=None, names=()):
    railloop = railloop or railloop_file(tmp_path / "railloop.txt")
    return subprocess.run([sys.executable, SCRIPTS / "plot.py", "--sweeps", values, "--osc", osc_file(tmp_path / "osc.txt"),
                           "--railloop", railloop, "--output", tmp_path / "doc", *names],
                          capture_output=True, text=True)


# runs

def test_plots_written(tmp_path):
    result = run(tmp_path, values_file(tmp_path / "values.csv"))
    assert result.returncode == 0, result.stderr
    for name in NAMES:
        assert (tmp_path / "doc" / name).stat().st_size > 0


@pytest.mark.parametrize("values", [
    dict(drop="macro_supply"),
    dict(garble="tt vdd:1.08"),
], ids=["no macro_supply", "garbled where"])
def test_bad_table_fails(tmp_path, values):
    path = values_file(tmp_path / "values.csv", **values)
    result = run(tmp_path, path)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert not (tmp_path / "doc").exists()


def test_one_plot_alone(tmp_path):
    result = run(tmp_path, tmp_path / "none.csv", names=["rail_rejection.png"])
    assert result.returncode == 0, result.stderr
    assert [path.name for path in (tmp_path / "doc").iterdir()] == ["rail_rejection.png"]


def test_railloop_without_supply_fails(tmp_path):
    path = railloop_file(tmp_path / "railloop.txt", supply=False)
    result = run(tmp_path, values_file(tmp_path / "values.csv"), railloop=path)
    assert result.returncode != 0
    assert f"{path}: no column 'supply_re'" in result.stderr
    assert not (tmp_path / "doc").exists()


def test_unknown_plot_fails(tmp_path):
    result = run(tmp_path, values_file(tmp_path / "values.csv"), names=["rail_rejection.png", "unknown.png"])
    assert result.returncode != 0
    assert "no plot named unknown.png" in result.stderr
    assert not (tmp_path / "doc").exists()
