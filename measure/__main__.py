"""Figures of the rf and wakeup benches from the waveforms their decks write.

    python3 -m measure rf RUN_DIR       reads RUN_DIR/awake.dat
    python3 -m measure stress RUN_DIR   reads RUN_DIR/awake.dat
    python3 -m measure wakeup RUN_DIR   reads RUN_DIR/wakeup.dat
    python3 -m measure rewake RUN_DIR   reads RUN_DIR/wakeup.dat, timing the wake after the last rise of en
    python3 -m measure branch RUN_DIR   reads RUN_DIR/branch*_x*, writes RUN_DIR/branch.csv and branch_large.csv

RUN_DIR defaults to $SIGNOFF_DIR. Each figure is printed as 'name = value'.
"""

import math
import os
import sys

import numpy as np

from . import branch, rf, stress, wake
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
        "drain_h2_dbc": rf.harmonic_dbc(time, column(data, "vdrain"), frequency, window, 2),
        "drain_h3_dbc": rf.harmonic_dbc(time, column(data, "vdrain"), frequency, window, 3),
        "pdc_mw": pdc * 1e3,
        "settled_ns": window.stop * 1e9,
        "driver_in_dc_v": rf.mean_over(time, column(data, "vdin"), window.start, window.stop),
        "drain_fund_dbm": rf.dbm(drain),
        "gate_pp_v": rf.peak_to_peak(time, column(data, "vgate"), window),
        "network_loss_db": rf.dbm(drain) - rf.dbm(window.pout_w),
    }
    figures.update(device_peaks(time, data, window))
    return figures


def device_peaks(time, data, window):
    names = {"gate": "vgate", "mid": "vmid", "drain": "vdrain", "supply": "vsupply",
             "x1": "vx1", "g1": "vg1", "x2": "vx2", "g2": "vg2"}
    return stress.device_peaks(time, {node: column(data, name) for node, name in names.items()}, window)


def stress_figures(data):
    time = column(data, "time")
    frequency = single(data, "freq_hz")
    vout = column(data, "vout")
    window = rf.settled_window(time, vout, frequency, LOAD_OHM)
    # the sense source carries the current out of rfout into the load
    pload = rf.delivered_power(time, vout, -column(data, "iload"), frequency, window)
    if pload <= 0:
        raise MeasureError(f"no power delivered into the load ({pload:.3g} W)")
    figures = {"pload_dbm": rf.dbm(pload), "settled_ns": window.stop * 1e9}
    figures.update(device_peaks(time, data, window))
    return figures


def wake_from(data, last_edge=False):
    """Wake time (s) and final squared output amplitude (V^2) of a wake-up run."""
    threshold = single(data, "vccd") / 2.0
    return wake.wake_time(column(data, "time"), column(data, "vout"), column(data, "en"),
                          single(data, "freq_hz"), threshold, last_edge)


def wakeup_figures(data):
    t_wake, final = wake_from(data)
    return {
        "pout_dbm": rf.dbm(final / (2.0 * LOAD_OHM)),
        "t_wake_ns": t_wake * 1e9,
    }


def rewake_figures(data):
    """Second wake after a sleep, timed from the last rise of en, and how long bias_en was low before it."""
    time = column(data, "time")
    threshold = single(data, "vccd") / 2.0
    bias_en = column(data, "bias_en")
    t_rise = wake.crossing(time, bias_en, threshold, rising=True, last=True)
    t_fall = wake.crossing(time, bias_en, threshold, rising=False, last=True, before=t_rise)
    t_wake, final = wake_from(data, last_edge=True)
    return {
        "pout_dbm": rf.dbm(final / (2.0 * LOAD_OHM)),
        "t_wake_ns": t_wake * 1e9,
        "sleep_ns": (t_rise - t_fall) * 1e9,
    }


def wakeup_codes_figures(data):
    """Wake time into an antenna other than 50 ohm, where |V|^2/100 ohm is no output power."""
    t_wake, final = wake_from(data)
    return {"vout_peak_v": math.sqrt(final), "t_wake_ns": t_wake * 1e9}


def branch_figures(folder):
    """branch.csv holds the 50 ohm swing, which the tuner estimate reads, and branch_large.csv the large swing."""
    tables = {number: branch.branch_tables(folder, number) for number in (1, 2)}
    if any(len(swings) != 2 for swings in tables.values()):
        raise MeasureError("expected the 50 ohm swing and one large swing for each branch")
    figures = {}
    for index, (name, suffix) in enumerate((("branch.csv", ""), ("branch_large.csv", "_large"))):
        with open(os.path.join(folder, name), "w") as table:
            table.write("branch,ctl_v,c_pf,q,h2_dbc,h3_dbc\n")
            for number in (1, 2):
                rows = tables[number][index]
                for row in rows:
                    table.write(f"{number},{row['ctl_v']:.3f},{row['c_pf']:.4f},{row['q']:.2f},"
                                f"{row['h2_dbc']:.2f},{row['h3_dbc']:.2f}\n")
                figures.update(branch.summary(rows, number, suffix))

    # harmonics against control at both swings, as text beside the figures
    for number in (1, 2):
        nominal, large = tables[number]
        print(f"branch {number}: swing {nominal[0]['swing_v']:.2f} and {large[0]['swing_v']:.2f} V peak")
        print(f"{'ctl (V)':>8} {'C (pF)':>7} {'Q':>6} {'H2':>7} {'H3':>7} {'C (pF)':>7} {'Q':>6} {'H2':>7} {'H3':>7}")
        for small, big in zip(nominal, large):
            print(f"{small['ctl_v']:8.2f} {small['c_pf']:7.3f} {small['q']:6.1f} {small['h2_dbc']:7.1f} {small['h3_dbc']:7.1f} "
                  f"{big['c_pf']:7.3f} {big['q']:6.1f} {big['h2_dbc']:7.1f} {big['h3_dbc']:7.1f}")
    return figures


BENCHES = {"rf": rf_figures, "stress": stress_figures, "wakeup": wakeup_figures, "wakeup_codes": wakeup_codes_figures,
           "rewake": rewake_figures, "branch": branch_figures}
WAVEFORMS = {"rf": "awake.dat", "stress": "awake.dat", "wakeup": "wakeup.dat", "wakeup_codes": "wakeup.dat",
             "rewake": "wakeup.dat"}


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
            figures = BENCHES[bench](read_wrdata(os.path.join(folder, WAVEFORMS[bench])))
    except MeasureError as error:
        print(f"measure {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
