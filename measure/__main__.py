"""Figures of the rf and wakeup benches from the waveforms their decks write.

    python3 -m measure rf RUN_DIR       reads RUN_DIR/rf.dat
    python3 -m measure wakeup RUN_DIR   reads RUN_DIR/wakeup.dat
    python3 -m measure branch RUN_DIR   reads RUN_DIR/branch*_*.dat, writes RUN_DIR/branch.csv

RUN_DIR defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value'.
"""

import os
import sys

import numpy as np

from . import branch, rf, wake
from .waveform import MeasureError, column, read_wrdata

LOAD_OHM = 50.0


def single(data, name):
    values = column(data, name)
    if not np.allclose(values, values[0], rtol=1e-9, atol=0):
        raise MeasureError(f"'{name}' should be constant")
    return float(values[0])


def rf_figures(data):
    time = column(data, "time")
    frequency = single(data, "freq_hz")
    vout = column(data, "vout")
    window = rf.settled_window(time, vout, frequency, LOAD_OHM)

    pdc = rf.supply_power(time, [column(data, "psup")], window)
    drain = rf.delivered_power(time, column(data, "vdrain"), column(data, "idrain"), frequency, window)
    figures = {
        "pout_dbm": rf.dbm(window.pout_w),
        "pae_pct": rf.pae_pct(window.pout_w, pdc),
        "h2_dbc": rf.harmonic_dbc(time, vout, frequency, window, 2),
        "h3_dbc": rf.harmonic_dbc(time, vout, frequency, window, 3),
        "pdc_mw": pdc * 1e3,
        "settled_ns": window.stop * 1e9,
        "driver_in_dc_v": rf.mean_over(time, column(data, "vdin"), window.start, window.stop),
        "drain_fund_dbm": rf.dbm(drain),
        "gate_pp_v": rf.peak_to_peak(time, column(data, "vgate"), window),
        "network_loss_db": rf.dbm(drain) - rf.dbm(window.pout_w),
        "vds_max_v": max(
            rf.peak(time, column(data, "vdrain") - column(data, "vmid"), window),
            rf.peak(time, column(data, "vmid"), window)),
        "vox_max_v": max(
            rf.peak(time, column(data, "vgate"), window),
            rf.peak(time, column(data, "vdrain") - column(data, "vsupply"), window),
            rf.peak(time, column(data, "vg1") - column(data, "vx1"), window),
            rf.peak(time, column(data, "vsupply") - column(data, "vg1"), window),
            rf.peak(time, column(data, "vg2") - column(data, "vx2"), window),
            rf.peak(time, column(data, "vsupply") - column(data, "vg2"), window)),
        "vjunction_max_v": max(
            rf.peak(time, column(data, "vg1"), window),
            rf.peak(time, column(data, "vg2"), window)),
    }
    return figures


def wakeup_figures(data):
    time = column(data, "time")
    frequency = single(data, "freq_hz")
    threshold = single(data, "vccd") / 2.0
    t_wake, final = wake.wake_time(time, column(data, "vout"), column(data, "en"), frequency, threshold)
    return {
        "pout_dbm": rf.dbm(final / (2.0 * LOAD_OHM)),
        "t_wake_ns": t_wake * 1e9,
    }


def branch_figures(folder):
    figures = {}
    with open(os.path.join(folder, "branch.csv"), "w") as table:
        table.write("branch,ctl_v,c_pf,q,h2_dbc,h3_dbc\n")
        for number in (1, 2):
            rows = branch.branch_table(folder, number)
            for row in rows:
                table.write(f"{number},{row['ctl_v']:.3f},{row['c_pf']:.4f},{row['q']:.2f},"
                            f"{row['h2_dbc']:.2f},{row['h3_dbc']:.2f}\n")
            figures.update(branch.summary(rows, number))
    return figures


BENCHES = {"rf": rf_figures, "wakeup": wakeup_figures, "branch": branch_figures}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if bench == "branch":
            figures = branch_figures(folder)
        else:
            figures = BENCHES[bench](read_wrdata(os.path.join(folder, f"{bench}.dat")))
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
