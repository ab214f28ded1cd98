"""Block simulations of the model, each an ngspice run at the corner of the sign-off header."""

import glob
import math
import os
import re
from dataclasses import dataclass

import numpy as np

from measure import rf
from measure.waveform import MeasureError, column, harmonic, mean_over, read_wrdata
from model import loadpull

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
PA_TOP = os.path.join(ROOT, "spice", "pa_top.spice")
CODES = 32

# the settings signoff's own decks run with
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE_LINE = re.compile(r"^\.include \.\./spice/\S+\n", re.MULTILINE)
FAILURE_LINE = loadpull.FAILURE_LINE
ECHO_NUMBER = r"([-+0-9.eE]+)"

# dac runs: the rf onset must have settled between two windows 16 ns apart to a tenth of the
# smallest lsb (58 mV at 3.0 V); under mismatch a buffer can keep a slow wobble of a few mV
DAC_SETTLED_V = 5e-3
DAC_WINDOW_PERIODS = 8
DAC_WINDOW_GAP_S = 16e-9


class BlockError(Exception):
    pass


@dataclass
class Setup:
    header: str
    cells: str
    work: str
    corner: str
    vdd: float
    sample: bool = False


def setup_from_environment(environ=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set; the model runs as a sign-off command bench")
    try:
        with open(environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        vdd = float(environ["SIGNOFF_VDD"])
    except OSError as error:
        raise BlockError(f"cannot read {environ['SIGNOFF_HEADER']}: {error.strerror}") from None
    except ValueError:
        raise BlockError(f"SIGNOFF_VDD '{environ['SIGNOFF_VDD']}' is not a number") from None
    for needed in (".temp ", ".param vdd="):
        if needed not in header:
            raise BlockError(f"{environ['SIGNOFF_HEADER']}: no '{needed.strip()}' line")
    if not os.path.isfile(environ["SIGNOFF_NETLIST"]):
        raise BlockError(f"{environ['SIGNOFF_NETLIST']} does not exist")
    return Setup(header, os.path.abspath(environ["SIGNOFF_NETLIST"]), os.path.abspath(environ["SIGNOFF_DIR"]),
                  environ["SIGNOFF_CORNER"], vdd, bool(environ.get("SIGNOFF_SEED")))


# decks

def compose(setup, deck, params=None, title=None):
    """Header and cells of the run, then the deck's body with its own includes dropped and params set."""
    path = os.path.join(MODEL, deck)
    try:
        with open(path) as handle:
            first, body = handle.read().split("\n", 1)
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    body = INCLUDE_LINE.sub("", body)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(^\.param\b.*?\b{name}=)\S+", rf"\g<1>{value:.6g}", body, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{path}: expected one '.param {name}=' , found {count}")
    return f"{title or first}\n{setup.header}\n.include {setup.cells}\n{body}"


def simulate(setup, name, text):
    """Run one deck in its own folder under the bench's run folder; returns the folder and its log."""
    folder = os.path.join(setup.work, name)
    os.makedirs(folder, exist_ok=True)
    for stale in glob.glob(os.path.join(glob.escape(folder), "*")):
        os.remove(stale)
    try:
        code, _ = loadpull.simulate(folder, text, SPICE_INIT)
    except loadpull.LoadPullError as error:
        raise BlockError(str(error)) from None
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    failure = FAILURE_LINE.search(log)
    if code != 0 or failure:
        line = log[failure.start():].splitlines()[0].strip() if failure else f"exit status {code}"
        raise BlockError(f"{folder}: ngspice failed: {line}")
    return folder, log


def echoed(log, key, count):
    """Rows of numbers that the deck echoed after key; exactly count numbers a row."""
    pattern = re.compile(rf"^{key}" + rf"\s+{ECHO_NUMBER}" * count + r"\s*$", re.MULTILINE)
    rows = []
    for match in pattern.finditer(log):
        try:
            rows.append([float(value) for value in match.groups()])
        except ValueError:
            raise BlockError(f"'{match.group(0)}' holds a value that is not a number") from None
    stray = [line for line in log.splitlines() if line.startswith(key + " ") and not pattern.match(line)]
    if stray:
        raise BlockError(f"cannot read '{stray[0]}'")
    return rows


def series_inductance(path=PA_TOP):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^xl0 n1 rfout coil l=([0-9.]+)n\s*$", text, re.MULTILINE)
    if not match:
        raise BlockError(f"{path}: no 'xl0 n1 rfout coil l=...n' line")
    return float(match.group(1)) * 1e-9


# filter and l0

def passives(setup, l0):
    """ABCD of the harmonic filter from drain (port 1) to n1 (port 2) and the impedance of l0 at f0."""
    _, log = simulate(setup, "passives", compose(setup, "passives.sp", {"l0": l0}))
    values = {}
    for name in ("open_v2", "open_i1", "short_i1", "short_i2", "coil_i"):
        rows = echoed(log, name, 2)
        if len(rows) != 1:
            raise BlockError(f"passives: {len(rows)} lines of {name}, expected 1")
        values[name] = complex(*rows[0])
    return abcd_from_ports(values), 1 / values["coil_i"]


def abcd_from_ports(values):
    """ABCD from port 2 open (v2, i1 for 1 V at port 1) and shorted (i1, i2 for 1 V at port 1)."""
    if 0 in (values["open_v2"], values["short_i2"], values["coil_i"]):
        raise BlockError("passives: a port reads exactly zero")
    return np.array([[1 / values["open_v2"], 1 / values["short_i2"]],
                     [values["open_i1"] / values["open_v2"], values["short_i1"] / values["short_i2"]]])


# branches

BRANCH_PERIODS = 8


def branch_point(path):
    data = read_wrdata(path)
    time = column(data, "time")
    frequency = float(column(data, "freq_hz")[0])
    start = time[-1] - BRANCH_PERIODS / frequency
    volts = harmonic(time, column(data, "vbranch"), frequency, start, BRANCH_PERIODS)
    amps = [harmonic(time, column(data, "ibranch"), frequency, start, BRANCH_PERIODS, order) for order in (1, 2, 3)]
    return {
        "ctl_v": float(column(data, "ctl_v")[0]),
        "amplitude_v": float(column(data, "amplitude_v")[0]),
        "y": amps[0] / volts,
        "h2_dbc": 20 * math.log10(abs(amps[1]) / abs(amps[0])),
        "h3_dbc": 20 * math.log10(abs(amps[2]) / abs(amps[0])),
    }


def branch_grid(folder, number):
    """Admittance and harmonics of one branch on its (amplitude, control) grid."""
    paths = glob.glob(os.path.join(glob.escape(folder), f"branch{number}_a*_s*"))
    if not paths:
        raise BlockError(f"no branch{number}_a*_s* in {folder}")
    try:
        points = [branch_point(path) for path in paths]
    except MeasureError as error:
        raise BlockError(str(error)) from None
    amplitudes = sorted({point["amplitude_v"] for point in points})
    controls = sorted({round(point["ctl_v"], 9) for point in points})
    if len(points) != len(amplitudes) * len(controls):
        raise BlockError(f"branch {number}: {len(points)} runs do not fill a grid of "
                         f"{len(amplitudes)} amplitudes and {len(controls)} controls")
    grid = {name: np.full((len(amplitudes), len(controls)), np.nan, dtype=complex if name == "y" else float)
            for name in ("y", "h2_dbc", "h3_dbc")}
    for point in points:
        row = amplitudes.index(point["amplitude_v"])
        col = controls.index(round(point["ctl_v"], 9))
        for name in grid:
            grid[name][row, col] = point[name]
    if np.any(grid["y"].imag <= 0):
        raise BlockError(f"branch {number}: a point is not capacitive")
    return {"amplitude_v": np.array(amplitudes), "ctl_v": np.array(controls), **grid}


def branches(setup):
    folder, _ = simulate(setup, "branches", compose(setup, "branches.sp"))
    return {number: branch_grid(folder, number) for number in (1, 2)}


# dacs

def dac_settled(path):
    data = read_wrdata(path)
    time = column(data, "time")
    frequency = float(column(data, "freq_hz")[0])
    span = DAC_WINDOW_PERIODS / frequency
    levels = {}
    for number in (1, 2):
        signal = column(data, f"vctl{number}")
        late = mean_over(time, signal, time[-1] - span, time[-1])
        early = mean_over(time, signal, time[-1] - span - DAC_WINDOW_GAP_S, time[-1] - DAC_WINDOW_GAP_S)
        if abs(late - early) > DAC_SETTLED_V:
            raise BlockError(f"{path}: ctl{number} still moves by {abs(late - early) * 1e3:.2f} mV in its last 16 ns")
        levels[number] = late
    return int(round(float(column(data, "code")[0]))), levels


def dacs(setup, swing1, swing2):
    """Control voltage of each dac at every code, the shift that the branch swing puts on it at
    both ends of the span, and the supply power of the dacs and buffers."""
    folder, log = simulate(setup, "dac", compose(setup, "dac.sp", {"swing1": swing1, "swing2": swing2}))
    rows = echoed(log, "dac_op", 4)
    if [round(row[0]) for row in rows] != list(range(CODES)) or any(abs(row[0] - round(row[0])) > 1e-6 for row in rows):
        raise BlockError(f"dac: operating points for codes {[row[0] for row in rows]}, expected 0 to {CODES - 1} in order")
    static = {1: np.array([row[1] for row in rows]), 2: np.array([row[2] for row in rows])}
    supply = np.array([row[3] for row in rows])
    idle = echoed(log, "dac_idle", 1)
    if len(idle) != 1:
        raise BlockError(f"dac: {len(idle)} lines of dac_idle, expected 1")

    shifts = {1: {}, 2: {}}
    try:
        for path in sorted(glob.glob(os.path.join(glob.escape(folder), "dac_rf_*"))):
            code, levels = dac_settled(path)
            for number in (1, 2):
                shifts[number][code] = levels[number] - static[number][code]
    except MeasureError as error:
        raise BlockError(str(error)) from None
    ends = [0, CODES - 1]
    controls = {}
    for number in (1, 2):
        if sorted(shifts[number]) != ends:
            raise BlockError(f"dac: rf runs at codes {sorted(shifts[number])}, expected {ends}")
        shift = np.interp(np.arange(CODES), ends, [shifts[number][code] for code in ends])
        controls[number] = static[number] + shift
    return {"ctl_v": controls, "shift_v": shifts, "static_v": static,
            "supply_w": supply, "idle_w": idle[0][0]}


# chain

def chain_deck(setup, points, title):
    """The load-pull deck with its analysis repeated for each (resistance, reactance, drive) point,
    in one ngspice process, so the kit's models are read once."""
    text = compose(setup, "loadpull.sp", title=title)
    head, rest = text.split("\n.control\n", 1)
    analysis = rest.split("\n.endc", 1)[0]
    if analysis.count("wrdata loadpull.dat ") != 1:
        raise BlockError("loadpull.sp: expected one 'wrdata loadpull.dat' in its control block")
    blocks = []
    for index, (resistance, reactance, drive_v) in enumerate(points):
        blocks.append(f"alterparam r_load={resistance:.6g}\nalterparam x_load={reactance:.6g}\n"
                      f"alterparam drive_v={drive_v:.6g}\nreset\n"
                      + analysis.replace("wrdata loadpull.dat ", f"wrdata point{index}.dat ") + "\ndestroy all")
    return head + "\n.control\n" + "\n".join(blocks) + "\n.endc\n.end\n"


def chain_points(setup, points, name):
    """The chain at n1 into each (resistance, reactance) at each open-circuit drive (V)."""
    # the deck takes each value to 6 digits
    points = [tuple(float(f"{value:.6g}") for value in point) for point in points]
    title = f"chain at n1 over {len(points)} loads and drives"
    folder, _ = simulate(setup, name, chain_deck(setup, points, title))
    rows = []
    for index, (resistance, reactance, drive_v) in enumerate(points):
        try:
            row = loadpull.measure_run(folder, resistance, reactance, f"point{index}.dat")
            drive = float(column(read_wrdata(os.path.join(folder, f"point{index}.dat")), "drive")[0])
        except (loadpull.LoadPullError, MeasureError) as error:
            raise BlockError(str(error)) from None
        if not math.isclose(drive, drive_v, rel_tol=1e-5):
            raise BlockError(f"{folder}: point {index} ran with a drive of {drive:g} V, not {drive_v:g} V")
        row.update({"r_ohm": resistance, "x_ohm": reactance, "drive_v": drive_v,
                    "pin_dbm": rf.dbm(drive_v ** 2 / (8 * 50.0))})
        rows.append(row)
    return rows
