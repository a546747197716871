import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import rules  # noqa: E402

# typed from the kit's layer table apart from the script, so that a wrong number there fails
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


# layouts from case files

def boxes(name, reverse=False):
    lines = [line.split() for line in (CASES / name).read_text().splitlines()]
    found = [(fields[0], [float(value) for value in fields[1:]]) for fields in lines
             if fields and not fields[0].startswith("#")]
    return found[::-1] if reverse else found


def draw(path, cells, placed=(), reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    made = {}
    for cell, names in cells.items():
        made[cell] = layout.create_cell(cell)
        for name in names:
            for layer, corners in boxes(name, reverse):
                index = layout.layer(*LAYERS[layer])
                made[cell].shapes(index).insert(db.DBox(*corners))
    for parent, child, dx, dy in placed:
        made[parent].insert(db.DCellInstArray(made[child].cell_index(), db.DTrans(dx, dy)))
    layout.write(str(path))
    return str(path)


def layout(tmp_path, *names, reverse=False):
    return draw(tmp_path / "core.gds", {"wadosc_core": names}, reverse=reverse)


def run(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def measure(capsys, path, *options):
    code, out, err = run(capsys, path, *options)
    assert code == 0, err
    return figures(out)


# LU.b

@pytest.mark.parametrize("case, distance", [("lu_pass.txt", 19.0), ("lu_fail.txt", 21.5)])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_tie_distance(tmp_path, capsys, case, distance, reverse):
    result = measure(capsys, layout(tmp_path, case, reverse=reverse))
    assert result["tie_distance_um"] == pytest.approx(distance, abs=0.02)


def test_tie_distance_through_hierarchy(tmp_path, capsys):
    path = draw(tmp_path / "core.gds", {"wadosc_core": [], "ring": ["lu_fail.txt"]},
                placed=[("wadosc_core", "ring", 100, 50)])
    assert measure(capsys, path)["tie_distance_um"] == pytest.approx(21.5, abs=0.02)


# wide-metal spacing

def test_wide_space_pass(tmp_path, capsys):
    result = measure(capsys, layout(tmp_path, "lu_pass.txt", "metal_pass.txt"))
    assert result == pytest.approx({
        "tie_distance_um": result["tie_distance_um"],
        "wide_lines": 4,
        "metal1_space_um": 0.25, "metal1_rule_um": 0.22,
        "metal3_space_um": 0.65, "metal3_rule_um": 0.6,
        "topmetal2_space_um": 5.5, "topmetal2_rule_um": 5.0,
        "wide_space_margin_um": 0.03,
    }, abs=1e-6)


@pytest.mark.parametrize("case, expected", [
    ("metal1_fail.txt", {"wide_lines": 1, "metal1_space_um": 0.2, "metal1_rule_um": 0.22,
                         "wide_space_margin_um": -0.02}),
    ("metal3_fail.txt", {"wide_lines": 2, "metal1_space_um": 0.25, "metal1_rule_um": 0.22,
                         "metal3_space_um": 0.5, "metal3_rule_um": 0.6, "wide_space_margin_um": -0.1}),
    ("topmetal2_fail.txt", {"wide_lines": 1, "topmetal2_space_um": 4.5, "topmetal2_rule_um": 5.0,
                            "wide_space_margin_um": -0.5}),
], ids=["metal1", "metal3 over 10 um", "topmetal2"])
@pytest.mark.parametrize("reverse", [False, True], ids=["in order", "reversed"])
def test_wide_space_fail(tmp_path, capsys, case, expected, reverse):
    result = measure(capsys, layout(tmp_path, "lu_pass.txt", case, reverse=reverse))
    del result["tie_distance_um"]
    assert result == pytest.approx(expected, abs=1e-6)


def test_wide_space_every_layer(tmp_path, capsys):
    result = measure(capsys, layout(tmp_path, "lu_pass.txt", "metal_layers.txt"))
    spaces = {name: value for name, value in result.items() if name.endswith("_space_um")}
    assert spaces == pytest.approx({
        "metal1_space_um": 0.31, "metal2_space_um": 0.32, "metal3_space_um": 0.33,
        "metal4_space_um": 0.34, "metal5_space_um": 0.35, "topmetal2_space_um": 5.36}, abs=1e-6)
    assert result["wide_lines"] == 7
    assert result["wide_space_margin_um"] == pytest.approx(0.08, abs=1e-6)


def test_no_wide_line_gives_no_margin(tmp_path, capsys):
    result = measure(capsys, layout(tmp_path, "lu_pass.txt", "no_wide.txt"))
    assert result == pytest.approx({"tie_distance_um": 19.0, "wide_lines": 0}, abs=0.02)


def test_lone_wide_line_counts_window(tmp_path, capsys):
    code, out, err = run(capsys, layout(tmp_path, "lu_pass.txt", "lone_wide.txt"))
    assert code == 0, err
    result = figures(out)
    assert result["metal2_space_um"] == 2.0
    assert result["wide_space_margin_um"] == pytest.approx(1.76, abs=1e-6)
    assert "no space below 2 um beside a line wider than 0.39 um on metal2" in err


# top cell

def two_tops(tmp_path):
    return draw(tmp_path / "core.gds", {"wadosc_core": ["lu_pass.txt"], "spare": ["lu_fail.txt"]})


@pytest.mark.parametrize("top, distance", [("wadosc_core", 19.0), ("spare", 21.5)])
def test_top_option(tmp_path, capsys, top, distance):
    result = measure(capsys, two_tops(tmp_path), "--top", top)
    assert result["tie_distance_um"] == pytest.approx(distance, abs=0.02)


# failures

def truncated(tmp_path):
    path = Path(layout(tmp_path, "lu_pass.txt", "metal_pass.txt"))
    path.write_bytes(path.read_bytes()[:300])
    return [path]


def empty_layout(tmp_path):
    return [draw(tmp_path / "core.gds", {})]


@pytest.mark.parametrize("argv, message", [
    (lambda tmp_path: [tmp_path / "none.gds"], "none.gds: no such file"),
    (lambda tmp_path: [CASES / "lu_pass.txt"], "lu_pass.txt: not a GDS file"),
    (truncated, "core.gds: garbled GDS"),
    (empty_layout, "core.gds: no top cell"),
    (lambda tmp_path: [two_tops(tmp_path)], "core.gds: 2 top cells (spare, wadosc_core), name one with --top"),
    (lambda tmp_path: [two_tops(tmp_path), "--top", "ring"], "core.gds: no cell named 'ring'"),
    (lambda tmp_path: [layout(tmp_path, "metal_pass.txt")], "core.gds: no N+ active outside NWell"),
    (lambda tmp_path: [layout(tmp_path, "no_tie.txt", "metal_pass.txt")], "core.gds: no substrate tie"),
], ids=["missing", "not gds", "garbled", "no top cell", "two top cells", "unknown top", "no n+", "no tie"])
def test_failures(tmp_path, capsys, argv, message):
    code, out, err = run(capsys, *argv(tmp_path))
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("cases, code, message", [
    (["lu_pass.txt", "metal_pass.txt"], 0, ""),
    (["lu_fail.txt", "metal_pass.txt"], 1, "tie_distance_um = 21.5"),
    (["lu_pass.txt", "metal1_fail.txt"], 1, "wide_space_margin_um = -0.02"),
    (["lu_pass.txt", "no_wide.txt"], 1, "wide_space_margin_um has no value"),
], ids=["pass", "tie", "margin", "no wide line"])
def test_check(tmp_path, capsys, cases, code, message):
    found, _, err = run(capsys, layout(tmp_path, *cases), "--check")
    assert found == code
    assert message in err


def test_command_line(tmp_path):
    good = subprocess.run([sys.executable, SCRIPTS / "rules.py", layout(tmp_path, "lu_fail.txt", "metal1_fail.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    name, value = good.stdout.splitlines()[0].split(" = ")
    assert name == "tie_distance_um"
    assert float(value) == pytest.approx(21.5, abs=0.02)
    bad = subprocess.run([sys.executable, SCRIPTS / "rules.py", tmp_path / "none.gds"], capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.strip().endswith("none.gds: no such file")
