"""Effective capacitance, Q and harmonic currents of a tuner branch."""

import glob
import math
import os

from .waveform import MeasureError, column, harmonic, read_wrdata

PERIODS = 8


def branch_point(data):
    time = column(data, "time")
    frequency = float(column(data, "freq_hz")[0])
    start = time[-1] - PERIODS / frequency
    volts = harmonic(time, column(data, "vbranch"), frequency, start, PERIODS)
    amps = [harmonic(time, column(data, "ibranch"), frequency, start, PERIODS, order) for order in (1, 2, 3)]
    admittance = amps[0] / volts
    if admittance.imag <= 0:
        raise MeasureError(f"branch is not capacitive (Y = {admittance:.4g} S)")
    omega = 2 * math.pi * frequency
    return {
        "ctl_v": float(column(data, "ctl_v")[0]),
        "scale": float(column(data, "swing_scale")[0]),
        "swing_v": abs(volts),
        "c_pf": admittance.imag / omega * 1e12,
        "q": admittance.imag / admittance.real if admittance.real > 0 else math.inf,
        "h2_dbc": 20 * math.log10(abs(amps[1]) / abs(amps[0])),
        "h3_dbc": 20 * math.log10(abs(amps[2]) / abs(amps[0])),
    }


def branch_tables(folder, branch):
    """Rows of one branch for each swing, smallest swing first, each ordered by control voltage."""
    paths = glob.glob(os.path.join(folder, f"branch{branch}_x*"))
    if not paths:
        raise MeasureError(f"no branch{branch}_x* in {folder}")
    swings = {}
    for path in paths:
        row = branch_point(read_wrdata(path))
        swings.setdefault(row["scale"], []).append(row)
    tables = [sorted(rows, key=lambda row: row["ctl_v"]) for _, rows in sorted(swings.items())]
    controls = [[row["ctl_v"] for row in rows] for rows in tables]
    if any(sweep != controls[0] for sweep in controls):
        raise MeasureError(f"branch {branch}: the swings do not share one control sweep")
    return tables


def summary(rows, branch, suffix=""):
    capacitances = [row["c_pf"] for row in rows]
    return {
        f"cmin{branch}{suffix}_pf": min(capacitances),
        f"cmax{branch}{suffix}_pf": max(capacitances),
        f"ratio{branch}{suffix}": max(capacitances) / min(capacitances),
        f"qmin{branch}{suffix}": min(row["q"] for row in rows),
        f"h2max{branch}{suffix}_dbc": max(row["h2_dbc"] for row in rows),
        f"h3max{branch}{suffix}_dbc": max(row["h3_dbc"] for row in rows),
    }
