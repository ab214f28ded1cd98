"""The model at one corner, and its two comparisons with the whole macro on transistors.

    python3 -m model bench      model rows: tuned_dev_db, the 50 ohm figure, gain and compression
    python3 -m model agree      the model without the channel term against the rf deck at 50 ohm
    python3 -m model load150    the model's best code for 150 ohm, then the rf deck into 150 ohm

Each runs as a sign-off command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER and SIGNOFF_VDD, simulates in its own folders under SIGNOFF_DIR and prints
'name = value'.
"""

import json
import math
import os
import re
import resource
import sys

import numpy as np

from measure import rf
from measure.waveform import MeasureError, column, read_wrdata
from model import blocks, drain, network, tuner

ROOT = blocks.ROOT
RF_DECK = os.path.join(ROOT, "benches", "rf.sp")
BENCHES = os.path.join(ROOT, "benches")

# fit points at n1 (ohm), spanning the impedances the codes present at |G| up to 0.5
FIT_POINTS = ((6, -10), (10, -40), (20, -25), (27, 25), (45, -55), (60, 0), (90, -25))
NOMINAL_DRIVE_V = 1.125
DRIVE_DBM = (-10.0, -4.0, 1.0, 5.0)
SOURCE_OHM = 50.0
F0 = tuner.F0
LOAD150_OHM = 150.0


class ModelError(Exception):
    pass


def drive_volts(power_dbm):
    """Open-circuit amplitude of a 50 ohm source of this available power."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(setup, channel=True):
    """Every block simulation of the model at the setup's corner, and the macro made of them."""
    l0 = blocks.series_inductance()
    filter_abcd, coil_z = blocks.passives(setup, l0)
    grids = blocks.branches(setup)
    branch1 = network.GridBranch(grids[1], "branch 1")
    branch2 = network.GridBranch(grids[2], "branch 2")
    channel_notes = network.add_channel_term({1: branch1, 2: branch2}, setup.vdd) if channel else {}
    dacs = blocks.dacs(setup, 0.85 * setup.vdd, 0.9 * setup.vdd)

    points = blocks.chain_points(setup, [(r, x, NOMINAL_DRIVE_V) for r, x in FIT_POINTS], "loadpull")
    fitted, fit_rms, supply_rms = drain.fit(filter_abcd, setup.vdd, points)
    macro = network.Macro(fitted, branch1, branch2, coil_z, dacs["ctl_v"][1], dacs["ctl_v"][2])
    return {
        "macro": macro, "l0": l0, "filter": filter_abcd, "coil_z": coil_z, "grids": grids, "dacs": dacs,
        "points": points, "fit_rms_db": fit_rms, "supply_rms_mw": supply_rms * 1e3, "channel": channel_notes,
    }


def dac_extra_w(dacs, code1, code2):
    """Supply power of the dacs and buffers at these codes, less the bias that the chain already counts."""
    supply = dacs["supply_w"]
    return 0.5 * (supply[code1] + supply[code2]) - dacs["idle_w"]


def sweep(model, code50):
    """Delivered power and PAE at every load and code, the best code at each load, and the 50 ohm figure."""
    macro, dacs = model["macro"], model["dacs"]
    codes = np.arange(blocks.CODES)
    code1, code2 = np.meshgrid(codes, codes, indexing="ij")
    drive_w = 1e-3 * 10 ** (5.0 / 10)
    rows = []
    for gamma, angle, load in network.loads():
        solved = macro.solve(load, code1, code2)
        supply = solved["supply_w"] + dac_extra_w(dacs, code1, code2)
        pae = 100.0 * (solved["pout_w"] - drive_w) / supply
        best = network.best_code(solved["pout_w"])
        rows.append({"gamma": gamma, "angle_deg": angle, "load": load, "solved": solved, "pae_pct": pae, "best": best})
    centre = rows[0]
    pout50 = float(centre["solved"]["pout_w"][code50])
    return rows, pout50, float(centre["pae_pct"][code50]), centre["solved"]


def drive_sweep(setup, model, z_n1_50, efficiency50):
    load = (round(z_n1_50.real, 3), round(z_n1_50.imag, 3))
    rows = blocks.chain_points(setup, [load + (drive_volts(level),) for level in DRIVE_DBM], "drive")
    for row in rows:
        row["gain_db"] = row["pout_dbm"] + 10 * math.log10(efficiency50) - row["pin_dbm"]
    rows.sort(key=lambda row: row["pin_dbm"])
    check = model["macro"].drain.power_n1(complex(*load))
    return rows, float(drain.dbm(check)) - rows[-1]["pout_dbm"]


def write_tables(setup, model, rows, code50):
    codes = np.arange(blocks.CODES)
    code1, code2 = np.meshgrid(codes, codes, indexing="ij")
    with open(os.path.join(setup.work, "model_surface.csv"), "w") as table:
        table.write("gamma,angle_deg,code1,code2,pout_dbm,pae_pct,z_n1_re,z_n1_im,amplitude1_v,amplitude2_v\n")
        for row in rows:
            solved = row["solved"]
            power = drain.dbm(solved["pout_w"])
            for index in zip(code1.ravel(), code2.ravel()):
                z = solved["z_n1"][index]
                table.write(f"{row['gamma']:g},{row['angle_deg']},{index[0]},{index[1]},{power[index]:.4f},"
                            f"{row['pae_pct'][index]:.3f},{z.real:.3f},{z.imag:.3f},"
                            f"{solved['amplitude1_v'][index]:.4f},{solved['amplitude2_v'][index]:.4f}\n")
    with open(os.path.join(setup.work, "model_best.csv"), "w") as table:
        table.write("gamma,angle_deg,load_re,load_im,code1,code2,pout_dbm,pae_pct,code50_pout_dbm\n")
        for row in rows:
            best = row["best"]
            power = drain.dbm(row["solved"]["pout_w"])
            table.write(f"{row['gamma']:g},{row['angle_deg']},{row['load'].real:.3f},{row['load'].imag:.3f},"
                        f"{best[0]},{best[1]},{power[best]:.4f},{row['pae_pct'][best]:.3f},{power[code50]:.4f}\n")


def summary(setup, model, extra):
    fitted = model["macro"].drain
    record = {
        "corner": setup.corner,
        "vdd": setup.vdd,
        "l0_h": model["l0"],
        "drain": dict(zip(drain.NAMES, fitted.parameters())),
        "filter_abcd": [[[value.real, value.imag] for value in row] for row in model["filter"]],
        "coil_z": [model["coil_z"].real, model["coil_z"].imag],
        "supply": fitted.supply,
        "fit_points": model["points"],
        "dac_ctl_v": {number: model["dacs"]["ctl_v"][number].tolist() for number in (1, 2)},
        "dac_rf_shift_v": {number: model["dacs"]["shift_v"][number] for number in (1, 2)},
        "branch_c_pf": {number: {"ctl_v": grid["ctl_v"].tolist(), "amplitude_v": grid["amplitude_v"].tolist(),
                                 "c_pf": (grid["y"].imag / tuner.OMEGA * 1e12).tolist()}
                        for number, grid in model["grids"].items()},
        "channel": model["channel"],
    }
    record.update(extra)
    with open(os.path.join(setup.work, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1, default=lambda value: repr(value))


def run_model(setup, channel=True):
    code50 = tuner.rf_bench_code()
    model = build(setup, channel)
    rows, pout50_w, pae50, centre = sweep(model, code50)
    z_n1_50 = complex(centre["z_n1"][code50])
    efficiency50 = pout50_w / float(model["macro"].drain.power_n1(z_n1_50))
    return model, rows, code50, pout50_w, pae50, z_n1_50, efficiency50


def model_figures(setup):
    model, rows, code50, pout50_w, pae50, z_n1_50, efficiency50 = run_model(setup, channel=True)
    # gain and compression belong to the nominal model; a mismatch sample is judged on its tuned loads
    drives, check_db = drive_sweep(setup, model, z_n1_50, efficiency50) if not setup.sample else ([], None)

    pout50 = float(drain.dbm(pout50_w))
    edge = [row for row in rows if row["gamma"] == 0.5]
    best = [float(drain.dbm(row["solved"]["pout_w"][row["best"]])) for row in edge]
    deviation, worst = network.tuned_deviation(best, pout50)
    write_tables(setup, model, rows, code50)
    summary(setup, model, {
        "code50": code50, "pout50_dbm": pout50, "pae50_pct": pae50, "z_n1_50": [z_n1_50.real, z_n1_50.imag],
        "drive": drives, "edge": [{"angle_deg": row["angle_deg"], "code": row["best"], "pout_dbm": power,
                                   "pae_pct": float(row["pae_pct"][row["best"]]),
                                   "code50_pout_dbm": float(drain.dbm(row["solved"]["pout_w"][code50]))}
                                  for row, power in zip(edge, best)],
    })

    for row, power in zip(edge, best):
        print(f"load |G| 0.5 at {row['angle_deg']:3d} deg: code {row['best'][0]:2d},{row['best'][1]:2d}  "
              f"{power:6.2f} dBm  pae {row['pae_pct'][row['best']]:5.1f} %  (50 ohm code: "
              f"{float(drain.dbm(row['solved']['pout_w'][code50])):6.2f} dBm)")
    figures = {
        "tuned_dev_db": deviation,
        "worst_angle_deg": edge[worst]["angle_deg"],
        "pout50_dbm": pout50,
        "pae50_pct": pae50,
        "fit_rms_db": model["fit_rms_db"],
        "fit_supply_rms_mw": model["supply_rms_mw"],
    }
    if drives:
        figures.update({"gain_db": drives[0]["gain_db"], "compression_db": drives[0]["gain_db"] - drives[-1]["gain_db"],
                        "check50_db": check_db})
    return figures


# whole macro on transistors

def rf_deck(setup, code, load_ohm, title):
    """The rf bench's deck at 2.44 GHz with this code and load, its includes written out."""
    try:
        with open(RF_DECK) as handle:
            deck = handle.read()
        with open(blocks.PA_TOP) as handle:
            top = blocks.INCLUDE_LINE.sub("", re.sub(r"^\.include (?!\.\./)\S+\n", "", handle.read(), flags=re.MULTILINE))
    except OSError as error:
        raise ModelError(f"cannot read the rf deck: {error.strerror}") from None
    body = deck.split("\n", 1)[1]
    replacements = (
        (r"^\.include \.\./spice/pa_top\.spice$", top),
        (r"^\.include tune_code\.inc$", f".include {os.path.join(BENCHES, 'tune_code.inc')}"),
        (r"^\.include awake\.inc$", f".include {os.path.join(BENCHES, 'awake.inc')}"),
        (r"^\.param code1=\d+ code2=\d+$", f".param code1={code[0]} code2={code[1]}\n.param freq={F0:.6g}"),
        (r"^rload load 0 50$", f"rload load 0 {load_ohm:g}"),
    )
    for pattern, text in replacements:
        body, count = re.subn(pattern, lambda _: text, body, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"{RF_DECK}: expected one line matching '{pattern}', found {count}")
    return f"{title}\n{setup.header}\n.include {setup.cells}\n{body}"


def transistor_run(setup, name, code, load_ohm):
    folder, _ = blocks.simulate(setup, name, rf_deck(setup, code, load_ohm,
                                f"whole macro at {F0 / 1e9:g} GHz, code {code[0]},{code[1]}, {load_ohm:g} ohm"))
    try:
        data = read_wrdata(os.path.join(folder, "awake.dat"))
        time = column(data, "time")
        vout = column(data, "vout")
        window = rf.settled_window(time, vout, F0, load_ohm)
        pload = rf.delivered_power(time, vout, -column(data, "iload"), F0, window)
        pdc = rf.supply_power(time, [column(data, "psup")], window)
        return {"pout_dbm": rf.dbm(pload), "pae_pct": rf.pae_pct(pload, pdc), "pdc_mw": pdc * 1e3}
    except MeasureError as error:
        raise ModelError(f"{folder}: {error}") from None


def agree_figures(setup):
    model, rows, code50, pout50_w, *_ = run_model(setup, channel=False)
    modelled = float(drain.dbm(pout50_w))
    measured = transistor_run(setup, "rf_50", code50, 50.0)
    return {
        "delta_db": abs(modelled - measured["pout_dbm"]),
        "model_dbm": modelled,
        "transistor_dbm": measured["pout_dbm"],
        "code1": code50[0],
        "code2": code50[1],
    }


def load150_figures(setup):
    model, rows, code50, *_ = run_model(setup, channel=True)
    target = [row for row in rows if row["gamma"] == 0.5 and row["angle_deg"] == 0]
    if len(target) != 1 or not math.isclose(target[0]["load"].real, LOAD150_OHM, rel_tol=1e-9):
        raise ModelError("the model has no load of 150 ohm (|G| = 0.5 at 0 degrees)")
    code = target[0]["best"]
    modelled = target[0]
    measured = transistor_run(setup, "rf_150", code, LOAD150_OHM)
    return {
        "pae_pct": measured["pae_pct"],
        "pout_dbm": measured["pout_dbm"],
        "model_pae_pct": float(modelled["pae_pct"][code]),
        "model_pout_dbm": float(drain.dbm(modelled["solved"]["pout_w"][code])),
        "code1": code[0],
        "code2": code[1],
    }


COMMANDS = {"bench": model_figures, "agree": agree_figures, "load150": load150_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        setup = blocks.setup_from_environment()
        figures = COMMANDS[argv[0]](setup)
    except (blocks.BlockError, drain.DrainError, network.NetworkError, tuner.TunerError, ModelError) as error:
        print(f"model {argv[0]}: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
