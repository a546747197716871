#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GDS_START = b"\x00\x06\x00\x02"
DEFAULT_GDS = "build/gds/wadosc_core.gds"

# sg13g2 drawing layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# wide-line cases as (wider than, run above, space) in um
METAL1_CASES = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METAL_CASES = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
# each layer with its search window (um) and cases
WIDE_RULES = {
    "metal1": (METAL1, 2.0, METAL1_CASES),
    "metal2": (METAL2, 2.0, METAL_CASES),
    "metal3": (METAL3, 2.0, METAL_CASES),
    "metal4": (METAL4, 2.0, METAL_CASES),
    "metal5": (METAL5, 2.0, METAL_CASES),
    "topmetal2": (TOPMETAL2, 10.0, [(5.0, 50.0, 5.0)]),
}

# limits that --check holds the figures to
TIE_LIMIT = 20.0
MARGIN_LIMIT = 0.0

# the disc is a 256-gon inside the circle, so distances read at most 0.01% high
DISC_POINTS = 256
TOLERANCE = 0.002


class RuleError(Exception):
    pass


class Chip:
    def __init__(self, path, top=None):
        path = Path(path)
        try:
            with path.open("rb") as stream:
                start = stream.read(4)
        except FileNotFoundError:
            raise RuleError(f"{path}: no such file") from None
        except OSError as error:
            raise RuleError(f"{path}: cannot be read ({error.strerror})") from None
        if start != GDS_START:
            raise RuleError(f"{path}: not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0].split(", in file:")[0]
            raise RuleError(f"{path}: garbled GDS ({reason})") from None

        if top is not None:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise RuleError(f"{path}: no cell named '{top}'")
        else:
            tops = self.layout.top_cells()
            if not tops:
                raise RuleError(f"{path}: no top cell")
            if len(tops) > 1:
                names = ", ".join(sorted(cell.name for cell in tops))
                raise RuleError(f"{path}: {len(tops)} top cells ({names}), name one with --top")
            self.cell = tops[0]
        self.path = path
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def units(self, um):
        return round(um / self.dbu)


def disc(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)])


def tie_distance(chip):
    nwell = chip.region(NWELL)
    active = chip.region(ACTIV) - nwell
    p_plus = chip.region(PSD)
    n_plus = active - p_plus - chip.region(NSD_BLOCK)
    ties = (active & p_plus).overlapping(chip.region(CONT))
    if n_plus.is_empty():
        raise RuleError(f"{chip.path}: no N+ active outside NWell")
    if ties.is_empty():
        raise RuleError(f"{chip.path}: no substrate tie (p+ active outside NWell with a contact)")

    # bisect on the radius that grows the ties over every N+ point
    box = (n_plus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height())
    while high - low > chip.units(TOLERANCE):
        middle = (low + high) / 2
        if (n_plus - ties.minkowski_sum(disc(middle))).is_empty():
            high = middle
        else:
            low = middle
    return round(high * chip.dbu, 3)


def wide_spaces(chip):
    figures = {"wide_lines": 0}
    margins = []
    for name, (layer, window, cases) in WIDE_RULES.items():
        metal = chip.region(layer)
        worst = None
        for case, (width, run, rule) in enumerate(cases):
            half = chip.units(width / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            if case == 0:
                figures["wide_lines"] += wide.count()

            # only a run longer than the limit counts, as in the kit's deck
            pairs = metal.separation_check(wide, chip.units(window), False, db.Metrics.Projection,
                                           None, chip.units(run) + 1, None)
            distances = [pair.distance() for pair in pairs.each()]
            if distances:
                space = min(distances) * chip.dbu
            else:
                # a wide line with no neighbour inside the window reads as the window, a lower bound of its space
                space = window
                print(f"{chip.path}: no space below {window:g} um beside a line wider than {width:g} um "
                      f"on {name}, counted as {window:g} um", file=sys.stderr)
            if worst is None or space - rule < worst[0] - worst[1]:
                worst = (space, rule)

        if worst is not None:
            figures[f"{name}_space_um"], figures[f"{name}_rule_um"] = worst
            margins.append(worst[0] - worst[1])

    if margins:
        figures["wide_space_margin_um"] = min(margins)
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="rules.py", description="Latch-up tie distance (LU.b) and wide-metal spacing of a wadosc GDS.")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--top", help="top cell, needed when the GDS has more than one")
    parser.add_argument("--check", action="store_true",
                        help=f"exit 1 unless the tie distance is at most {TIE_LIMIT:g} um "
                             f"and the wide-space margin at least {MARGIN_LIMIT:g} um")
    return parser.parse_args(argv)


def misses(figures):
    found = []
    if figures["tie_distance_um"] > TIE_LIMIT:
        found.append(f"tie_distance_um = {figures['tie_distance_um']:.6g}, above {TIE_LIMIT:g} um")
    margin = figures.get("wide_space_margin_um")
    if margin is None:
        found.append("wide_space_margin_um has no value, because no wide line was found")
    elif margin < MARGIN_LIMIT:
        found.append(f"wide_space_margin_um = {margin:.6g}, below {MARGIN_LIMIT:g} um")
    return found


def main(argv=None):
    args = parse(argv)
    try:
        chip = Chip(args.gds, args.top)
        figures = {"tie_distance_um": tie_distance(chip)}
        figures.update(wide_spaces(chip))
    except RuleError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.check:
        for miss in misses(figures):
            print(f"{args.gds}: {miss}", file=sys.stderr)
        return 1 if misses(figures) else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
