#!/usr/bin/env python3
import argparse
import sys
from collections import namedtuple

import numpy as np

from measure import MeasureError, read_table, report

LOAD_POINTS = 3
GRID_VALUES = 3
RESIDUAL_SHARE = 0.1
RAIL_MARGIN = 0.1
HALF_SHARE = 0.5
KNEE_SHARE = np.tanh(1.0)
SPREAD_SHARES = (0.1, 0.25, 0.5)
ITERATIONS = 200
TOLERANCE = 1e-10
DAMPING_START = 1e-3
DAMPING_FLOOR = 1e-12
DAMPING_LIMIT = 1e12

Sweep = namedtuple("Sweep", "path vin vout isrc")


class FitError(Exception):
    pass


def read_sweep(path):
    try:
        table = read_table(path)
        vin, vout, isrc = (table.column(name) for name in ("vin", "vout", "isrc"))
    except MeasureError as error:
        raise FitError(str(error)) from None
    return Sweep(str(path), vin, vout, isrc)


def fit_load(sweep):
    low = sweep.vin == sweep.vin.min()
    vout, isrc = sweep.vout[low], sweep.isrc[low]
    if np.unique(vout).size < LOAD_POINTS:
        raise FitError(
            f"{sweep.path}: {np.unique(vout).size} vout values at the lowest vin "
            f"({sweep.vin.min():.4g} V), {LOAD_POINTS} are needed for the load line")

    slope, offset = np.polyfit(vout, isrc, 1)
    with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
        r = 1 / slope
        vr = -offset * r
    if not (np.isfinite(r) and r > 0):
        raise FitError(f"{sweep.path}: the load line at the lowest vin gives R = {r:.4g} ohm, it must be positive")

    # the rail is vdd less the header drop, so a rail far outside the vout sweep
    # means that the columns are swapped or that the input is not low there
    top = sweep.vout.max()
    if not (np.isfinite(vr) and 0 < vr <= (1 + RAIL_MARGIN) * top):
        raise FitError(
            f"{sweep.path}: the load line at the lowest vin gives Vr = {vr:.4g} V, "
            f"outside 0 to {(1 + RAIL_MARGIN) * top:.4g} V")
    return float(r), float(vr)


def stage_current(vin, vout, ib, vc, vs, vd):
    vin = np.asarray(vin, float)
    vout = np.asarray(vout, float)
    return ib * (1 + np.tanh((vin - vc) / vs)) * np.tanh(vout / vd)


# levenberg-marquardt on log ib, vc, log vs, log vd

def unpack(point):
    return np.exp(point[0]), point[1], np.exp(point[2]), np.exp(point[3])


def residual_and_jacobian(point, vin, vout, current):
    ib, vc, vs, vd = unpack(point)
    gate = np.tanh((vin - vc) / vs)
    drain = np.tanh(vout / vd)
    model = ib * (1 + gate) * drain
    slope = ib * (1 - gate ** 2) * drain
    jacobian = np.column_stack([
        model,
        -slope / vs,
        -slope * (vin - vc) / vs,
        -ib * (1 + gate) * (1 - drain ** 2) * vout / vd,
    ])
    return model - current, jacobian


def descend(point, vin, vout, current):
    residual, jacobian = residual_and_jacobian(point, vin, vout, current)
    cost = residual @ residual
    if not (np.isfinite(cost) and np.isfinite(jacobian).all()):
        return point, cost, False
    damping = DAMPING_START
    for _ in range(ITERATIONS):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        try:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        except np.linalg.LinAlgError:
            return point, cost, False
        trial = point + step
        trial_residual, trial_jacobian = residual_and_jacobian(trial, vin, vout, current)
        trial_cost = trial_residual @ trial_residual
        if np.isfinite(trial_cost) and np.isfinite(trial_jacobian).all() and trial_cost <= cost:
            settled = cost - trial_cost <= TOLERANCE * cost
            point, residual, jacobian, cost = trial, trial_residual, trial_jacobian, trial_cost
            if settled:
                return point, cost, True
            damping = max(damping / 3, DAMPING_FLOOR)
        else:
            damping *= 4

            # no downhill step is left, so the point is a minimum to within rounding
            if damping > DAMPING_LIMIT:
                return point, cost, True
    return point, cost, False


def crossing(x, y, level):
    above = np.flatnonzero(y >= level)
    if not above.size:
        return x[-1]
    k = above[0]
    if k == 0:
        return x[0]
    share = (level - y[k - 1]) / (y[k] - y[k - 1])
    return x[k - 1] + share * (x[k] - x[k - 1])


def starting_points(vin, vout, current):
    top = current.max()
    ib = top / 2

    # current along vin at the highest vout
    edge = vout == vout.max()
    order = np.argsort(vin[edge])
    vc = crossing(vin[edge][order], current[edge][order], HALF_SHARE * top)

    # current along vout at the highest vin, where tanh(vout/vd) reaches tanh(1) at vout = vd
    edge = vin == vin.max()
    order = np.argsort(vout[edge])
    along = current[edge][order]
    vd = crossing(vout[edge][order], along, KNEE_SHARE * along[-1])

    # keep the starts inside the sweep
    span = vin.max() - vin.min()
    vc = min(max(vc, vin.min() + 0.05 * span), vin.max())
    vd = max(vd, 0.01 * (vout.max() - vout.min()))
    return [np.array([np.log(ib), vc, np.log(share * vc), np.log(vd)]) for share in SPREAD_SHARES]


def inside(sweep, window):
    low, high = window
    keep = (sweep.vin >= low) & (sweep.vin <= high) & (sweep.vout >= low) & (sweep.vout <= high)
    return Sweep(sweep.path, sweep.vin[keep], sweep.vout[keep], sweep.isrc[keep])


def fit_stage(sweep, r, vr, window=None):
    if window is not None:
        sweep = inside(sweep, window)
    vin, vout = sweep.vin, sweep.vout
    for name, values in (("vin", vin), ("vout", vout)):
        if np.unique(values).size < GRID_VALUES:
            raise FitError(
                f"{sweep.path}: {np.unique(values).size} {name} values, {GRID_VALUES} are needed for the fit")

    current = sweep.isrc + (vr - vout) / r
    top = current.max()
    if not top > 0:
        raise FitError(f"{sweep.path}: the stage current never rises above {top:.4g} A, it must be positive")

    # fit in units of the largest current to keep the normal equations well scaled
    scaled = current / top
    best = None
    for start in starting_points(vin, vout, scaled):
        # a start far from the data can drive vs or vd to zero on the way
        with np.errstate(all="ignore"):
            point, cost, settled = descend(start, vin, vout, scaled)
        if settled and (best is None or cost < best[1]):
            best = point, cost
    if best is None:
        raise FitError(f"{sweep.path}: the fit of the stage current does not converge from any starting point")

    ib, vc, vs, vd = (float(value) for value in unpack(best[0]))
    ib *= top
    for name, value in (("Ib", ib), ("Vs", vs), ("Vd", vd)):
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{sweep.path}: the fit gives {name} = {value:.4g}, it must be positive")

    stage = {"ib": ib, "vc": vc, "vs": vs, "vd": vd}
    share = residual_share(sweep, r, vr, stage)
    if share > RESIDUAL_SHARE:
        raise FitError(
            f"{sweep.path}: the fit leaves an rms residual of {share:.1%} of the largest "
            f"stage current ({top:.4g} A), at most {RESIDUAL_SHARE:.0%} is trusted")
    return stage


def residual_share(sweep, r, vr, stage):
    current = sweep.isrc + (vr - sweep.vout) / r
    error = stage_current(sweep.vin, sweep.vout, **stage) - current
    return float(np.sqrt(np.mean(error ** 2)) / current.max())


def fit(path):
    sweep = read_sweep(path)
    r, vr = fit_load(sweep)
    stage = fit_stage(sweep, r, vr)
    return {"r": r, "vr": vr, **stage, "rms_pct": 100 * residual_share(sweep, r, vr, stage)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stagefit.py", description="Fit of one ring stage to its DC sweep.")
    parser.add_argument("sweep")
    args = parser.parse_args(argv)
    try:
        figures = fit(args.sweep)
    except FitError as error:
        print(error, file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
