"""Pi tuner at n1 from the branch tables and L0, combined with the chain's load-pull at n1.

    python3 -m model.tuner --loadpull model/results/loadpull_tt.csv --branch BRANCH_CSV --vdd 3.3 [--l0 2n] [--channel]
"""

import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model import loadpull  # noqa: E402

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
CODES = 32
SPAN_LOW = 0.35
SPAN_WIDTH = 0.60
REFERENCE_OHM = 50.0
GAMMA = 0.5
ANGLES_DEG = tuple(range(0, 360, 45))
H3_LIMIT_DBC = -35.0
EXTRAPOLATION_V = 0.05
BRANCH_COLUMNS = ("branch", "ctl_v", "c_pf", "q", "h2_dbc", "h3_dbc")

COIL = os.path.join(ROOT, "spice", "coil.spice")
CORE = os.path.join(ROOT, "spice", "pa_core.spice")
RF_BENCH = os.path.join(ROOT, "benches", "rf.sp")

# channel term: nfet_g5v0d10v5 model card of the kit (u0, toxe) and the kit's 48 ohm/sq poly
MOBILITY = 0.0421
OXIDE_CAP = 3.9 * 8.854e-12 / 11.6e-9
POLY_SHEET_OHM = 48.0
VARACTOR_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class TunerError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise TunerError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def control_voltage(code, vdd):
    return vdd * (SPAN_LOW + SPAN_WIDTH * np.asarray(code) / (CODES - 1))


# two-port algebra

def shunt(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    matrix = np.zeros(admittance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1
    matrix[..., 1, 0] = admittance
    matrix[..., 1, 1] = 1
    return matrix


def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    matrix = np.zeros(impedance.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1
    matrix[..., 0, 1] = impedance
    matrix[..., 1, 1] = 1
    return matrix


def cascade(*matrices):
    product = matrices[0]
    for matrix in matrices[1:]:
        product = product @ matrix
    return product


def input_impedance(abcd, load):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    return (a * load + b) / (c * load + d)


def efficiency(abcd, load):
    """Power into the load over power into port 1, for a load at port 2."""
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    volts = a * load + b
    amps = c * load + d
    return load.real / (volts * amps.conjugate()).real


def gamma_load(gamma, reference=REFERENCE_OHM):
    return reference * (1 + gamma) / (1 - gamma)


# coil and branches

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise TunerError(f"cannot read {path}: {error.strerror}") from None


def coil_impedance(inductance, path=COIL):
    """Series impedance at f0 of the coil subcircuit, whose loss line is read from its file."""
    text = read_text(path)
    match = re.search(r"^r1 m b \{2\*(3\.14[0-9]*)\*([0-9.e]+)\*l/([0-9.]+)\}", text, re.MULTILINE)
    if not match:
        raise TunerError(f"{path}: no loss line of the form r1 m b {{2*pi*F*l/Q}}")
    pi, frequency, quality = (float(group) for group in match.groups())
    return 1j * OMEGA * inductance + 2 * pi * frequency * inductance / quality


def read_branch_table(path):
    """Branch tables of measure branch as {1: columns, 2: columns}, each ordered by control voltage."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TunerError(f"cannot read {path}: {error.strerror}") from None
    if not lines or tuple(lines[0].split(",")) != BRANCH_COLUMNS:
        raise TunerError(f"{path}:1: expected the header '{','.join(BRANCH_COLUMNS)}'")
    rows = {1: [], 2: []}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(BRANCH_COLUMNS):
            raise TunerError(f"{path}:{number}: {len(fields)} fields, expected {len(BRANCH_COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TunerError(f"{path}:{number}: not a number in '{line}'") from None
        if values[0] not in rows:
            raise TunerError(f"{path}:{number}: branch {fields[0]} is neither 1 nor 2")
        if any(math.isnan(value) for value in values) or not all(
                math.isfinite(value) for index, value in enumerate(values) if BRANCH_COLUMNS[index] != "q"):
            raise TunerError(f"{path}:{number}: a value is not finite")
        if values[2] <= 0 or values[3] <= 0:
            raise TunerError(f"{path}:{number}: capacitance and Q must be positive")
        rows[int(values[0])].append(values[1:])
    tables = {}
    for number, branch_rows in rows.items():
        if len(branch_rows) < 2:
            raise TunerError(f"{path}: branch {number} has {len(branch_rows)} rows, at least 2 are needed")
        data = np.array(sorted(branch_rows))
        if np.any(np.diff(data[:, 0]) <= 0):
            raise TunerError(f"{path}: branch {number} repeats a control voltage")
        tables[number] = {name: data[:, index] for index, name in enumerate(BRANCH_COLUMNS[1:])}
    return tables


def varactor_geometry(path=CORE):
    """Widths, lengths and finger counts of each branch's pair, split into the outer and inner half."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TunerError(f"cannot read {path}: {error.strerror}") from None
    halves = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] != VARACTOR_MODEL:
            continue
        drain, gate, source = fields[1:4]
        match = re.fullmatch(r"g([12])", drain)
        if not match or source != drain:
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            device = (parse_value(parameters["w"]) * 1e-6, parse_value(parameters["l"]) * 1e-6,
                      int(parameters.get("nf", "1")))
        except KeyError:
            raise TunerError(f"{path}: varactor '{fields[0]}' has no w or l") from None
        half = "inner" if gate == "vdd" else "outer"
        halves.setdefault(int(match.group(1)), {"outer": [], "inner": []})[half].append(device)
    for number in (1, 2):
        if number not in halves or not halves[number]["outer"] or not halves[number]["inner"]:
            raise TunerError(f"{path}: no varactor pair found for branch {number} (centre node g{number})")
    return halves


def channel_resistance(devices, overdrive):
    """Series channel and gate resistance of one branch's pair, each finger contacted at both ends.

    A channel fed from both ends and a gate finger strapped at both ends each give
    1/12 of their end-to-end resistance as distributed series loss.
    """
    channel = gate = 0.0
    for half in ("outer", "inner"):
        channel += 1.0 / sum(12 * MOBILITY * OXIDE_CAP * overdrive * width / length
                             for width, length, _ in devices[half])
        gate += 1.0 / sum(12 * length * fingers * fingers / (POLY_SHEET_OHM * width)
                          for width, length, fingers in devices[half])
    return channel, gate


class Branch:
    """Admittance and 3rd harmonic of a shunt branch against control voltage."""

    def __init__(self, table, channel_ohm=0.0, gate_ohm=0.0, name="branch"):
        self.table = table
        self.name = name
        self.channel_ohm = channel_ohm
        self.gate_ohm = gate_ohm
        self.reference_c = None

    def check_range(self, control):
        low, high = self.table["ctl_v"][0], self.table["ctl_v"][-1]
        control = np.asarray(control)
        if control.min() < low - EXTRAPOLATION_V or control.max() > high + EXTRAPOLATION_V:
            raise TunerError(f"{self.name}: control {control.min():.3f} to {control.max():.3f} V lies "
                             f"outside the table ({low:g} to {high:g} V) by more than {EXTRAPOLATION_V} V")

    def capacitance(self, control):
        self.check_range(control)
        return np.interp(control, self.table["ctl_v"], self.table["c_pf"]) * 1e-12

    def h3_dbc(self, control):
        self.check_range(control)
        return np.interp(control, self.table["ctl_v"], self.table["h3_dbc"])

    def set_channel(self, channel_ohm, gate_ohm, reference_control):
        """Add the channel term, full at reference_control and fading with the inverted capacitance."""
        self.channel_ohm = channel_ohm
        self.gate_ohm = gate_ohm
        self.reference_c = float(self.capacitance(reference_control))

    def series_ohm(self, control):
        if self.channel_ohm == 0 and self.gate_ohm == 0:
            return np.zeros(np.shape(control))
        return channel_series_ohm(self.capacitance(control), self.table["c_pf"].min() * 1e-12, self.reference_c,
                                  self.channel_ohm, self.gate_ohm)

    def admittance(self, control):
        capacitance = self.capacitance(control)
        inverse_q = np.interp(control, self.table["ctl_v"], 1.0 / self.table["q"])
        admittance = OMEGA * capacitance * (inverse_q + 1j)
        return 1.0 / (1.0 / admittance + self.series_ohm(control))


def channel_series_ohm(capacitance, smallest, reference, channel_ohm, gate_ohm):
    """Series resistance of a pair: the channel in full at the reference capacitance, fading to none
    at the smallest (depleted) capacitance, and the gate always."""
    share = np.clip((capacitance - smallest) / (reference - smallest), 0.0, 1.0)
    return channel_ohm * share + gate_ohm


def inversion_overdrive(table, control):
    """Gate overdrive at control, taken as the distance to the control where the
    capacitance lies halfway between its largest and smallest value."""
    capacitance = table["c_pf"]
    half = 0.5 * (capacitance.max() + capacitance.min())
    below = np.nonzero(capacitance < half)[0]
    if below.size == 0 or below[0] == 0:
        raise TunerError("branch table has no falling capacitance to place the threshold")
    index = below[0]
    c0, c1 = capacitance[index - 1], capacitance[index]
    v0, v1 = table["ctl_v"][index - 1], table["ctl_v"][index]
    threshold = v0 + (half - c0) * (v1 - v0) / (c1 - c0)
    overdrive = threshold - control
    if overdrive <= 0:
        raise TunerError(f"the channel is not inverted at {control:.3f} V (threshold near {threshold:.3f} V)")
    return overdrive


# tuner and load-pull surface

class Tuner:

    def __init__(self, branch1, branch2, l0, vdd):
        self.branch1 = branch1
        self.branch2 = branch2
        self.l0 = l0
        self.vdd = vdd
        self.coil = coil_impedance(l0)

    def network(self, code1, code2):
        y1 = self.branch1.admittance(control_voltage(code1, self.vdd))
        y2 = self.branch2.admittance(control_voltage(code2, self.vdd))
        return cascade(shunt(y1), series(np.full(np.shape(y1), self.coil)), shunt(y2))


class Surface:
    """Bilinear interpolation of a load-pull column over its (R, X) grid; nan outside it."""

    def __init__(self, table, name="pout_dbm"):
        self.resistances = np.unique(table["r_ohm"])
        self.reactances = np.unique(table["x_ohm"])
        if len(self.resistances) < 2 or len(self.reactances) < 2:
            raise TunerError("a load-pull surface needs at least two resistances and two reactances")
        self.values = np.full((len(self.resistances), len(self.reactances)), np.nan)
        rows = np.searchsorted(self.resistances, table["r_ohm"])
        columns = np.searchsorted(self.reactances, table["x_ohm"])
        self.values[rows, columns] = table[name]

    def __call__(self, resistance, reactance):
        resistance = np.asarray(resistance, dtype=float)
        reactance = np.asarray(reactance, dtype=float)
        inside = ((resistance >= self.resistances[0]) & (resistance <= self.resistances[-1])
                  & (reactance >= self.reactances[0]) & (reactance <= self.reactances[-1]))
        row = np.clip(np.searchsorted(self.resistances, resistance, side="right") - 1, 0, len(self.resistances) - 2)
        column = np.clip(np.searchsorted(self.reactances, reactance, side="right") - 1, 0, len(self.reactances) - 2)
        r0, r1 = self.resistances[row], self.resistances[row + 1]
        x0, x1 = self.reactances[column], self.reactances[column + 1]
        s = (resistance - r0) / (r1 - r0)
        t = (reactance - x0) / (x1 - x0)
        value = ((1 - s) * (1 - t) * self.values[row, column] + s * (1 - t) * self.values[row + 1, column]
                 + (1 - s) * t * self.values[row, column + 1] + s * t * self.values[row + 1, column + 1])
        return np.where(inside, value, np.nan)


def all_codes():
    return np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")


def delivered(tuner, surface, load, code1, code2):
    """Power into a load at rfout (dBm), the impedance at n1 and the tuner's efficiency."""
    abcd = tuner.network(code1, code2)
    load = np.broadcast_to(np.asarray(load, dtype=complex), np.shape(abcd)[:-2])
    impedance = input_impedance(abcd, load)
    share = efficiency(abcd, load)
    power = surface(impedance.real, impedance.imag) + 10 * np.log10(share)
    return power, impedance, share


def best_code(power):
    """Index pair of the largest finite power; equal powers go to the lower code."""
    if not np.isfinite(power).any():
        raise TunerError("no code puts n1 inside the load-pull grid")
    flat = np.where(np.isfinite(power), power, -np.inf).ravel()
    return np.unravel_index(int(np.argmax(flat)), power.shape)


def pick_code50(tuner, surface, limit=H3_LIMIT_DBC):
    """Code for 50 ohm: among codes whose controls hold both branches' 3rd harmonic at or
    below the limit, the one whose power falls least short of the best code at 50 ohm."""
    code1, code2 = all_codes()
    power, _, _ = delivered(tuner, surface, REFERENCE_OHM, code1, code2)
    allowed = ((tuner.branch1.h3_dbc(control_voltage(code1, tuner.vdd)) <= limit)
               & (tuner.branch2.h3_dbc(control_voltage(code2, tuner.vdd)) <= limit)
               & np.isfinite(power))
    if not allowed.any():
        raise TunerError(f"no code holds both branches at {limit} dBc of 3rd harmonic or better at 50 ohm")
    best = best_code(power)
    shortfall = np.where(allowed, power[best] - power, np.inf)
    distance = (code1 - best[0]) ** 2 + (code2 - best[1]) ** 2
    order = np.lexsort((code2.ravel(), code1.ravel(), distance.ravel(), shortfall.ravel()))
    chosen = np.unravel_index(int(order[0]), power.shape)
    return (int(chosen[0]), int(chosen[1])), float(power[chosen]), (int(best[0]), int(best[1])), float(power[best])


def estimate(tuner, surface, code50, angles=ANGLES_DEG, gamma=GAMMA):
    """Best code at each load of |G| = gamma and the largest shortfall against the 50 ohm figure."""
    power50, impedance50, share50 = delivered(tuner, surface, REFERENCE_OHM, *code50)
    if not np.isfinite(power50):
        raise TunerError(f"code {code50} puts n1 at {complex(impedance50):.2f} ohm, outside the load-pull grid")
    code1, code2 = all_codes()
    loads = []
    for angle in angles:
        load = gamma_load(gamma * np.exp(1j * math.radians(angle)))
        power, impedance, share = delivered(tuner, surface, load, code1, code2)
        best = best_code(power)
        loads.append({
            "angle_deg": angle,
            "load": load,
            "code": (int(best[0]), int(best[1])),
            "z_n1": complex(impedance[best]),
            "pout_dbm": float(power[best]),
            "shortfall_db": float(power50) - float(power[best]),
            "efficiency": float(share[best]),
            "outside": int((~np.isfinite(power)).sum()),
        })
    worst = max(loads, key=lambda entry: entry["shortfall_db"])
    return {
        "code50": tuple(code50),
        "pout50_dbm": float(power50),
        "z_n1_50": complex(impedance50),
        "efficiency50": float(share50),
        "loads": loads,
        "tuned_dev_db": worst["shortfall_db"],
        "worst_angle_deg": worst["angle_deg"],
    }


def rf_bench_code(path=RF_BENCH):
    text = read_text(path)
    match = re.search(r"^\.param code1=(\d+) code2=(\d+)", text, re.MULTILINE)
    if not match:
        raise TunerError(f"{path}: no '.param code1=N code2=N' line")
    return int(match.group(1)), int(match.group(2))


def parse_code(text):
    try:
        code = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise TunerError(f"code '{text}' is not two integers") from None
    if len(code) != 2 or not all(0 <= part < CODES for part in code):
        raise TunerError(f"code '{text}' must be two integers from 0 to {CODES - 1}")
    return code


def build_tuner(branch_csv, vdd, l0, channel=False, channel_q=None):
    tables = read_branch_table(branch_csv)
    branches = {number: Branch(tables[number], name=f"branch {number}") for number in (1, 2)}
    notes = []
    if channel or channel_q:
        geometry = varactor_geometry()
        control = float(control_voltage(0, vdd))
        for number, branch in branches.items():
            overdrive = inversion_overdrive(branch.table, control)
            channel_ohm, gate_ohm = channel_resistance(geometry[number], overdrive)
            capacitance = float(branch.capacitance(control))
            if channel_q:
                channel_ohm = 1.0 / (OMEGA * capacitance * channel_q)
            branch.set_channel(channel_ohm, gate_ohm, control)
            notes.append(f"branch {number}: channel {channel_ohm:.2f} ohm at code 0 (overdrive {overdrive:.2f} V), "
                         f"gate {gate_ohm:.2f} ohm, their Q at code 0 "
                         f"{1.0 / (OMEGA * capacitance * (channel_ohm + gate_ohm)):.1f}")
    for number, branch in branches.items():
        branch.check_range(control_voltage(np.array([0, CODES - 1]), vdd))
        low, high = branch.table["ctl_v"][0], branch.table["ctl_v"][-1]
        span = control_voltage(np.array([0, CODES - 1]), vdd)
        if span[0] < low or span[1] > high:
            notes.append(f"branch {number}: codes reach {span[0]:.3f} to {span[1]:.3f} V, beyond the table's "
                         f"{low:g} to {high:g} V; the end rows are held there")
    return Tuner(branches[1], branches[2], l0, vdd), notes


def format_ohm(value):
    return f"{value.real:.1f}{value.imag:+.1f}j"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.tuner", description="tuner estimate at the loads of |G| = 0.5")
    parser.add_argument("--loadpull", required=True, help="load-pull table of model.loadpull")
    parser.add_argument("--branch", required=True, help="branch.csv of the branch bench")
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--l0", default="2n", help="series coil (default 2n)")
    parser.add_argument("--code", help="50 ohm code as K1,K2 (default the rf bench's)")
    parser.add_argument("--channel", action="store_true", help="add the varactors' channel and gate resistance")
    parser.add_argument("--channel-q", type=float, help="channel Q at code 0 in place of the geometry estimate")
    args = parser.parse_args(argv)

    try:
        l0 = parse_value(args.l0)
        code50 = parse_code(args.code) if args.code else rf_bench_code()
        table = loadpull.read_table(args.loadpull)
        surface = Surface(table)
        tuner, notes = build_tuner(args.branch, args.vdd, l0, args.channel, args.channel_q)
        result = estimate(tuner, surface, code50)
        picked, picked_dbm, best50, best50_dbm = pick_code50(tuner, surface)
    except (TunerError, loadpull.LoadPullError) as error:
        print(f"tuner: {error}", file=sys.stderr)
        return 1

    resistance, reactance, peak = loadpull.optimum(table)
    term = "on" if (args.channel or args.channel_q) else "off"
    print(f"tuner: vdd {args.vdd:g} V, L0 {l0 * 1e9:g} nH, channel term {term}")
    print(f"load-pull: peak {peak:.2f} dBm at {resistance:g}{reactance:+g}j ohm ({args.loadpull})")
    for note in notes:
        print(note)
    print(f"50 ohm: code {code50[0]},{code50[1]}, n1 at {format_ohm(result['z_n1_50'])} ohm, "
          f"tuner efficiency {result['efficiency50']:.3f}")
    print()
    print(f"{'angle':>5}  {'load (ohm)':>14}  {'code':>5}  {'n1 (ohm)':>12}  {'pout (dBm)':>10}  "
          f"{'shortfall (dB)':>14}  {'efficiency':>10}  {'codes outside':>13}")
    for entry in result["loads"]:
        print(f"{entry['angle_deg']:5d}  {format_ohm(entry['load']):>14}  {entry['code'][0]:2d},{entry['code'][1]:2d}  "
              f"{format_ohm(entry['z_n1']):>12}  {entry['pout_dbm']:10.2f}  {entry['shortfall_db']:14.2f}  "
              f"{entry['efficiency']:10.3f}  {entry['outside']:13d}")
    print()
    print(f"best code at 50 ohm: {best50[0]},{best50[1]} at {best50_dbm:.2f} dBm")
    print(f"50 ohm code by the 3rd-harmonic rule ({H3_LIMIT_DBC:g} dBc): {picked[0]},{picked[1]} at {picked_dbm:.2f} dBm")
    print(f"pout_50_dbm = {result['pout50_dbm']:.4g}")
    print(f"tuned_dev_db = {result['tuned_dev_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
