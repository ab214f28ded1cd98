"""Load-pull of the chain at n1 with ngspice, and the tables it writes.

    python3 -m model.loadpull --corner tt --header-from build/work/model/branch --jobs 3
    python3 -m model.loadpull --corner tt --header-from build/work/model/branch --points 50:0,27:-20

The header (kit models, corner, temperature, vdd) is taken from a deck that
`signoff sim ... --out FOLDER` left in FOLDER, so the corner is exactly signoff's.
"""

import argparse
import concurrent.futures
import glob
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from measure import rf  # noqa: E402
from measure.waveform import MeasureError, column, harmonic, read_wrdata  # noqa: E402

DECK = os.path.join(ROOT, "model", "loadpull.sp")
WORK = os.path.join(ROOT, "build", "loadpull")
RESULTS = os.path.join(ROOT, "model", "results")
GENERATOR = "model/loadpull.py"

RESISTANCES = (6, 10, 15, 20, 27, 35, 45, 60, 90)
REACTANCES = (-55, -40, -25, -10, 0, 12, 25)

# corners of the grid that no code reaches at any load of |G| up to 0.5 (tt, L0 = 2 nH);
# the tuner estimate counts the codes that fall outside the grid, so a change that reaches them shows
UNREACHED = {(6, -55), (6, 12), (6, 25), (10, -55), (10, 25), (15, 25)}

STOP_S = 52e-9
STEP_S = 8e-12
IMPEDANCE_TOLERANCE = 0.01
COLUMNS = ("r_ohm", "x_ohm", "pout_dbm", "drain_fund_dbm", "pdc_mw", "pae_pct", "settled_ns", "cpu_s")
LOAD_LINE = re.compile(r"^\.param r_load=\S+ x_load=\S+$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\.include \.\./spice/(\S+)$", re.MULTILINE)
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class LoadPullError(Exception):
    pass


def grid_points():
    return [(float(resistance), float(reactance)) for resistance in RESISTANCES for reactance in REACTANCES
            if (resistance, reactance) not in UNREACHED]


def parse_points(text):
    points = []
    for item in text.split(","):
        try:
            resistance, reactance = (float(part) for part in item.split(":"))
        except ValueError:
            raise LoadPullError(f"point '{item}' is not R:X in ohm") from None
        if resistance <= 0:
            raise LoadPullError(f"point '{item}' has no positive resistance")
        points.append((resistance, reactance))
    return points


def folder_name(resistance, reactance):
    return f"r{resistance:g}_x{reactance:g}"


# header and deck

def read_header(signoff_folder, corner):
    """Kit, corner and supply lines of a deck that signoff wrote, and its .spiceinit."""
    spec = os.path.join(signoff_folder, "spec")
    decks = sorted(glob.glob(os.path.join(glob.escape(spec), "*", corner, "run.sp"))
                   + glob.glob(os.path.join(glob.escape(spec), "*", f"{corner}_*", "run.sp")))
    if not decks:
        raise LoadPullError(f"no spec/BENCH/{corner}/run.sp under {signoff_folder}; run signoff sim there first")
    with open(decks[0]) as handle:
        lines = handle.read().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise LoadPullError(f"{decks[0]}: no '.include cells.spice' line ends the header") from None
    header = lines[:end]
    text = "\n".join(header)
    for needed in (".temp ", ".param vdd=", ".include "):
        if needed not in text:
            raise LoadPullError(f"{decks[0]}: the header has no '{needed.strip()}' line")

    init_path = os.path.join(signoff_folder, "spice", ".spiceinit")
    try:
        with open(init_path) as handle:
            init = [line for line in handle.read().splitlines() if "sourcepath" not in line]
    except OSError as error:
        raise LoadPullError(f"cannot read {init_path}: {error.strerror}") from None
    if "set num_threads=1" not in init:
        init.append("set num_threads=1")
    return "\n".join(header) + "\n", "\n".join(init) + "\n", decks[0]


def circuit_files(cells=None):
    """Files that hold the chain's subcircuits: the deck's own includes, or one cells.spice of signoff."""
    if cells:
        return [os.path.abspath(cells)]
    with open(DECK) as handle:
        names = INCLUDE_LINE.findall(handle.read())
    if not names:
        raise LoadPullError(f"{DECK}: no '.include ../spice/...' line")
    return [os.path.join(ROOT, "spice", name) for name in names]


def fingerprint(paths):
    digest = hashlib.sha1()
    for path in paths:
        try:
            with open(path, "rb") as handle:
                digest.update(handle.read())
        except OSError as error:
            raise LoadPullError(f"cannot read {path}: {error.strerror}") from None
    return digest.hexdigest()[:12]


def compose_deck(header, resistance, reactance, corner, cells=None):
    with open(DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    body, count = LOAD_LINE.subn(f".param r_load={resistance:g} x_load={reactance:g}", body)
    if count != 1:
        raise LoadPullError(f"{DECK}: expected one '.param r_load=... x_load=...' line, found {count}")
    if cells:
        lines = [line for line in body.split("\n") if not INCLUDE_LINE.match(line)]
        lines.insert(0, f".include {os.path.abspath(cells)}")
        body = "\n".join(lines)
    else:
        body = INCLUDE_LINE.sub(lambda match: f".include {os.path.join(ROOT, 'spice', match.group(1))}", body)
    title = f"load-pull at {corner}, {resistance:g} {reactance:+g}j ohm at n1\n"
    return title + header + body


# one run

def simulate(folder, deck, init):
    os.makedirs(folder, exist_ok=True)
    for name in ("loadpull.dat", "run.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)

    # wait4 gives this child's own cpu time, which getrusage cannot split between parallel runs
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise LoadPullError(f"cannot start ngspice: {error.strerror}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def measure_run(folder, resistance, reactance, data_name="loadpull.dat"):
    log_path = os.path.join(folder, "run.log")
    try:
        with open(log_path) as handle:
            log = handle.read()
    except OSError as error:
        raise LoadPullError(f"{folder}: cannot read run.log: {error.strerror}") from None
    failure = FAILURE_LINE.search(log)
    if failure:
        line = log[failure.start():].splitlines()[0].strip()
        raise LoadPullError(f"{folder}: ngspice reported '{line}'")

    try:
        data = read_wrdata(os.path.join(folder, data_name))
        time = column(data, "time")
        if time[-1] < STOP_S - STEP_S:
            raise LoadPullError(f"{folder}: the run stops at {time[-1] * 1e9:.2f} ns, not {STOP_S * 1e9:.0f} ns")
        frequency = float(column(data, "freq_hz")[0])
        for name, wanted in (("r_ohm", resistance), ("x_ohm", reactance)):
            value = float(column(data, name)[0])
            if not math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-9):
                raise LoadPullError(f"{folder}: the deck ran with {name} = {value:g}, not {wanted:g}")

        vload = column(data, "vload")
        window = rf.settled_window(time, vload, frequency, resistance)

        # the load must be the one asked for at f0
        volts = harmonic(time, column(data, "vn1"), frequency, window.start, rf.WINDOW_PERIODS)
        amps = harmonic(time, vload, frequency, window.start, rf.WINDOW_PERIODS) / resistance
        impedance = volts / amps
        wanted = complex(resistance, reactance)
        if abs(impedance - wanted) > IMPEDANCE_TOLERANCE * abs(wanted):
            raise LoadPullError(f"{folder}: the load reads {impedance:.3f} ohm at f0, not {wanted:.3f}")

        pdc = rf.supply_power(time, [column(data, "psup")], window)
        drain = rf.delivered_power(time, column(data, "vdrain"), column(data, "idrain"), frequency, window)
        return {
            "pout_dbm": rf.dbm(window.pout_w),
            "drain_fund_dbm": rf.dbm(drain),
            "pdc_mw": pdc * 1e3,
            "pae_pct": rf.pae_pct(window.pout_w, pdc),
            "settled_ns": window.stop * 1e9,
        }
    except MeasureError as error:
        raise LoadPullError(f"{folder}: {error}") from None


def run_point(corner_folder, header, init, corner, cells, point):
    resistance, reactance = point
    folder = os.path.join(corner_folder, folder_name(resistance, reactance))
    code, cpu = simulate(folder, compose_deck(header, resistance, reactance, corner, cells), init)
    if code != 0:
        raise LoadPullError(f"{folder}: ngspice exited with {code}")
    row = {"r_ohm": resistance, "x_ohm": reactance}
    row.update(measure_run(folder, resistance, reactance))
    row["cpu_s"] = cpu
    return row


def run_points(points, corner, header, init, jobs, cells=None, work=WORK):
    corner_folder = os.path.join(work, corner)
    rows, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_point, corner_folder, header, init, corner, cells, point): point
                   for point in points}
        for future in concurrent.futures.as_completed(futures):
            try:
                row = future.result()
            except LoadPullError as error:
                failures.append(str(error))
                print(f"loadpull: FAILED {error}", file=sys.stderr, flush=True)
                continue
            rows.append(row)
            print(f"loadpull {corner}: {row['r_ohm']:g} {row['x_ohm']:+g}j ohm  {row['pout_dbm']:.2f} dBm  "
                  f"drain {row['drain_fund_dbm']:.2f} dBm  pae {row['pae_pct']:.1f} %  cpu {row['cpu_s']:.1f} s",
                  flush=True)
    if failures:
        raise LoadPullError(f"{len(failures)} of {len(points)} runs failed, no table written:\n" + "\n".join(failures))
    return sorted(rows, key=lambda row: (row["r_ohm"], row["x_ohm"]))


# tables

def write_table(path, rows, description):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".tmp", "w") as handle:
        handle.write(f"# generated by {GENERATOR}: {description}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[name]:.4f}" if name not in ("r_ohm", "x_ohm") else f"{row[name]:g}"
                                  for name in COLUMNS) + "\n")
    os.replace(path + ".tmp", path)


def read_table(path):
    """Rows of a load-pull table as a dict of numpy arrays, checked line by line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoadPullError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise LoadPullError(f"{path}: not a load-pull table of {GENERATOR}")
    names = lines[1].split(",")
    if tuple(names) != COLUMNS:
        raise LoadPullError(f"{path}:2: columns '{lines[1]}', expected '{','.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(names):
            raise LoadPullError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoadPullError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise LoadPullError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    seen = set()
    for resistance, reactance in data[:, :2]:
        if resistance <= 0:
            raise LoadPullError(f"{path}: resistance {resistance:g} ohm is not positive")
        if (resistance, reactance) in seen:
            raise LoadPullError(f"{path}: {resistance:g} {reactance:+g}j ohm appears twice")
        seen.add((resistance, reactance))
    return {name: data[:, index] for index, name in enumerate(names)}


def optimum(table, name="pout_dbm"):
    index = int(np.argmax(table[name]))
    return table["r_ohm"][index], table["x_ohm"][index], table[name][index]


def git_revision():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.loadpull", description="load-pull of the chain at n1")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--header-from", required=True, metavar="FOLDER",
                        help="--out folder of a signoff sim run at the same corner")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--points", help="R:X pairs in ohm, comma separated, in place of the grid")
    parser.add_argument("--cells", help="cells.spice of a signoff run to use in place of spice/ (an extracted core)")
    parser.add_argument("--out", help="table to write (default model/results/loadpull_CORNER.csv for the grid)")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise LoadPullError("--jobs must be at least 1")
        points = parse_points(args.points) if args.points else grid_points()
        out = args.out or (os.path.join(RESULTS, f"loadpull_{args.corner}.csv") if not args.points
                           else os.path.join(WORK, args.corner, "points.csv"))
        header, init, source = read_header(args.header_from, args.corner)
        circuits = circuit_files(args.cells)
        before = fingerprint(circuits + [DECK])
        rows = run_points(points, args.corner, header, init, args.jobs, args.cells)
        if fingerprint(circuits + [DECK]) != before:
            raise LoadPullError("the deck or its circuits changed during the runs; run again")
    except LoadPullError as error:
        print(f"loadpull: {error}", file=sys.stderr)
        return 1

    command = "python3 -m model.loadpull " + " ".join(argv)
    description = (f"{command}; header of {os.path.relpath(source, ROOT)}; circuits sha1 {before} "
                   f"({', '.join(os.path.relpath(path, ROOT) for path in circuits)}) at git {git_revision()}; "
                   f"{len(rows)} runs of {STOP_S * 1e9:.0f} ns, one ngspice process each")
    write_table(out, rows, description)
    resistance, reactance, peak = optimum(read_table(out))
    print(f"loadpull {args.corner}: peak {peak:.2f} dBm at {resistance:g} {reactance:+g}j ohm; table {os.path.relpath(out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
