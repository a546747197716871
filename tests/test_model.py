import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import model  # noqa: E402
from stagefit import Sweep  # noqa: E402

LEVELS = np.linspace(0, 1.2, 61)


def sweep(balance_at, slope=5e-6):
    vin, vout = (grid.ravel() for grid in np.meshgrid(LEVELS, LEVELS, indexing="ij"))
    return Sweep("sweep.txt", vin, vout, slope * (vout - balance_at) + 1e-6 * (vin - vout))


# dc point

@pytest.mark.parametrize("level", [0.4655, 0.5152])
def test_balance_known_answer(level):
    assert model.balance(sweep(level)) == pytest.approx(level, abs=1e-9)


def test_balance_needs_one_crossing():
    with pytest.raises(model.BenchError, match="changes sign 0 times"):
        model.balance(sweep(1.5))


# kick

def write_kick(path, conductance):
    vout = np.linspace(0, 0.1, 11)
    isrc = (vout - 1.19) / 550e3 + conductance * vout
    np.savetxt(path / "kick.txt", np.column_stack([vout, vout, isrc]), header=" v-sweep vout isrc", comments="")


@pytest.mark.parametrize("conductance", [100e-6, 250e-6])
def test_kick_conductance_per_volt(tmp_path, conductance):
    write_kick(tmp_path, conductance)
    table = Sweep("sweep.txt", np.zeros(61), LEVELS, (LEVELS - 1.19) / 550e3)
    assert model.kick_conductance(tmp_path, table, 1.2) == pytest.approx(conductance / 1.2, rel=1e-6)


def test_kick_that_sources_current_fails(tmp_path):
    write_kick(tmp_path, -50e-6)
    table = Sweep("sweep.txt", np.zeros(61), LEVELS, (LEVELS - 1.19) / 550e3)
    with pytest.raises(model.BenchError, match="a positive conductance is needed"):
        model.kick_conductance(tmp_path, table, 1.2)


# fit window

GRID = np.linspace(0, 1.2, 61)


def fake_run(windows):
    calls = []

    def run(window):
        calls.append(window)
        return windows[min(len(calls) - 1, len(windows) - 1)] if isinstance(windows, list) else windows(window)
    return run, calls


def test_window_fixed_point():
    run, calls = fake_run([(0.09, 0.77)])
    assert model.settle(GRID, (0.0, 0.93), run) == ((0.09, 0.77), 2, 1)
    assert calls == [(0.0, 0.93), (0.09, 0.77)]


def test_window_cycle_takes_the_union():
    # windows that alternate on the 20 mV grid, as at ff, 1.08 V, 105 C
    run, calls = fake_run(lambda window: (0.17, 0.71) if window[0] < 0.165 else (0.15, 0.73))
    window, rounds, cycle = model.settle(GRID, (0.0, 1.0), run)
    assert (window, rounds, cycle) == ((0.15, 0.73), 3, 2)
    assert calls[-1] == (0.15, 0.73)


def test_window_that_never_repeats_fails():
    run, _ = fake_run(lambda window: (window[0] + 0.05, window[1] + 0.05))
    with pytest.raises(model.BenchError, match="took 8 different places"):
        model.settle(GRID, (0.0, 0.5), run)


# decks

def test_top_level_is_the_schematic_wiring():
    text = model.top_level()
    assert text.startswith(".subckt wadosc vdd vss en clk")
    assert text.rstrip().endswith(".ends")
    assert ".include" not in text
    assert "xcore vreg vss en_b kick p1 p2 p3 q1 q2 q3 wadosc_core" in text


def test_failed_simulation_is_caught(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.BenchError, match="broken.sp failed"):
        model.simulate(tmp_path, "broken", deck, [])


def test_missing_output_is_caught(tmp_path):
    deck = "quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model.BenchError, match=r"quiet.sp failed \(no out.txt\)"):
        model.simulate(tmp_path, "quiet", deck, ["out.txt"])


def test_runs_only_under_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR is not set" in err


def test_tap_wiring_from_the_top_level():
    lines = model.tap_wiring().splitlines()
    assert [line.split()[1:3] for line in lines] == [["q1", "0"], ["q2", "0"], ["q3", "0"]]
    assert all("cparasitic c=" in line and ";" not in line for line in lines)
