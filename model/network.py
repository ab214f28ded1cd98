"""Pi tuner with branches that follow their control and their own rf amplitude, and the
chain's drain model behind it, solved at every load and code."""

import math

import numpy as np

from model import tuner

OMEGA = tuner.OMEGA
CONTROL_MARGIN_V = 0.05
SOLVE_ITERATIONS = 30
SOLVE_TOLERANCE = 1e-4


class NetworkError(Exception):
    pass


class GridBranch:
    """Admittance and 3rd harmonic of a branch on its (amplitude, control) grid, with an
    optional series channel and gate resistance.

    Between grid points both are linear in amplitude and in control. Amplitudes beyond the
    grid take its end row; controls beyond it by more than 50 mV are an error.
    """

    def __init__(self, grid, name="branch"):
        self.grid = grid
        self.name = name
        self.channel_ohm = 0.0
        self.gate_ohm = 0.0
        self.reference_c = None

    def check(self, control):
        low, high = self.grid["ctl_v"][0], self.grid["ctl_v"][-1]
        control = np.asarray(control)
        if control.min() < low - CONTROL_MARGIN_V or control.max() > high + CONTROL_MARGIN_V:
            raise NetworkError(f"{self.name}: control {control.min():.3f} to {control.max():.3f} V lies outside "
                               f"the grid ({low:.3f} to {high:.3f} V)")

    def interpolate(self, name, control, amplitude):
        self.check(control)
        controls, amplitudes = self.grid["ctl_v"], self.grid["amplitude_v"]
        values = self.grid[name]
        control, amplitude = np.broadcast_arrays(np.asarray(control, dtype=float), np.asarray(amplitude, dtype=float))
        column = np.clip(np.searchsorted(controls, control, side="right") - 1, 0, len(controls) - 2)
        s = np.clip((control - controls[column]) / (controls[column + 1] - controls[column]), 0.0, 1.0)
        if len(amplitudes) == 1:
            return (1 - s) * values[0, column] + s * values[0, column + 1]
        row = np.clip(np.searchsorted(amplitudes, amplitude, side="right") - 1, 0, len(amplitudes) - 2)
        t = np.clip((amplitude - amplitudes[row]) / (amplitudes[row + 1] - amplitudes[row]), 0.0, 1.0)
        return ((1 - s) * (1 - t) * values[row, column] + s * (1 - t) * values[row, column + 1]
                + (1 - s) * t * values[row + 1, column] + s * t * values[row + 1, column + 1])

    def small_signal_table(self):
        """The smallest amplitude's row as a branch table of model.tuner."""
        admittance = self.grid["y"][0]
        return {"ctl_v": self.grid["ctl_v"], "c_pf": admittance.imag / OMEGA * 1e12}

    def set_channel(self, channel_ohm, gate_ohm, reference_control):
        """Series channel resistance, full at reference_control and fading with the inverted
        capacitance, and gate resistance, always present."""
        self.channel_ohm = channel_ohm
        self.gate_ohm = gate_ohm
        table = self.small_signal_table()
        self.reference_c = float(np.interp(reference_control, table["ctl_v"], table["c_pf"]))

    def series_ohm(self, control):
        if self.channel_ohm == 0 and self.gate_ohm == 0:
            return np.zeros(np.shape(control))
        table = self.small_signal_table()
        capacitance = np.interp(control, table["ctl_v"], table["c_pf"])
        return tuner.channel_series_ohm(capacitance, table["c_pf"].min(), self.reference_c,
                                        self.channel_ohm, self.gate_ohm)

    def admittance(self, control, amplitude):
        admittance = self.interpolate("y", control, amplitude)
        return 1.0 / (1.0 / admittance + self.series_ohm(control))

    def h3_dbc(self, control, amplitude):
        return self.interpolate("h3_dbc", control, amplitude)


def add_channel_term(branches, vdd, geometry=None):
    """Channel and gate resistance of each pair from its drawn sizes, at the code-0 control."""
    geometry = geometry or tuner.varactor_geometry()
    control = float(tuner.control_voltage(0, vdd))
    notes = {}
    for number, branch in branches.items():
        overdrive = tuner.inversion_overdrive(branch.small_signal_table(), control)
        channel_ohm, gate_ohm = tuner.channel_resistance(geometry[number], overdrive)
        branch.set_channel(channel_ohm, gate_ohm, control)
        notes[number] = {"channel_ohm": channel_ohm, "gate_ohm": gate_ohm, "overdrive_v": overdrive}
    return notes


class Macro:
    """Drain model, branch 1, L0 and branch 2 into a load at rfout."""

    def __init__(self, drain, branch1, branch2, coil_z, control1, control2):
        self.drain = drain
        self.branch1 = branch1
        self.branch2 = branch2
        self.coil_z = coil_z
        self.control1 = np.asarray(control1, dtype=float)
        self.control2 = np.asarray(control2, dtype=float)

    def network(self, code1, code2, amplitude1, amplitude2):
        y1 = self.branch1.admittance(self.control1[code1], amplitude1)
        y2 = self.branch2.admittance(self.control2[code2], amplitude2)
        y1, y2 = np.broadcast_arrays(y1, y2)
        return tuner.cascade(tuner.shunt(y1), tuner.series(np.full(y1.shape, self.coil_z)), tuner.shunt(y2))

    def solve(self, load, code1, code2):
        """Branch amplitudes, the impedance at n1 and the delivered power, by fixed-point
        iteration of the branch amplitudes on the voltages they produce."""
        load, code1, code2 = np.broadcast_arrays(np.asarray(load, dtype=complex), np.asarray(code1), np.asarray(code2))
        amplitude1 = np.full(load.shape, 0.85 * self.drain.vdd)
        amplitude2 = np.full(load.shape, 0.9 * self.drain.vdd)
        for _ in range(SOLVE_ITERATIONS):
            abcd = self.network(code1, code2, amplitude1, amplitude2)
            z_n1 = tuner.input_impedance(abcd, load)
            volts_n1 = self.drain.n1_amplitude(z_n1)
            volts_out = np.abs(volts_n1 / (abcd[..., 0, 0] + abcd[..., 0, 1] / load))
            change = max(np.max(np.abs(volts_n1 - amplitude1) / amplitude1),
                         np.max(np.abs(volts_out - amplitude2) / amplitude2))
            amplitude1 = 0.5 * (amplitude1 + volts_n1)
            amplitude2 = 0.5 * (amplitude2 + volts_out)
            if change < SOLVE_TOLERANCE:
                break
        else:
            raise NetworkError(f"branch amplitudes still move by {change:.2e} after {SOLVE_ITERATIONS} iterations")
        abcd = self.network(code1, code2, amplitude1, amplitude2)
        z_n1 = tuner.input_impedance(abcd, load)
        power = self.drain.power_n1(z_n1) * tuner.efficiency(abcd, load)
        return {
            "z_n1": z_n1,
            "pout_w": power,
            "amplitude1_v": amplitude1,
            "amplitude2_v": amplitude2,
            "supply_w": self.drain.supply_w(z_n1),
            "h3_1_dbc": self.branch1.h3_dbc(self.control1[code1], amplitude1),
            "h3_2_dbc": self.branch2.h3_dbc(self.control2[code2], amplitude2),
        }


def loads(gammas=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5), angles_deg=tuple(range(0, 360, 45))):
    """(|G|, angle, impedance) of each load, the centre once."""
    table = []
    for gamma in gammas:
        for angle in (angles_deg if gamma > 0 else (0,)):
            table.append((gamma, angle, tuner.gamma_load(gamma * np.exp(1j * math.radians(angle)))))
    return table


def best_code(power):
    """Index pair of the largest power over a (code1, code2) array; equal powers go to the lower code1, then code2."""
    power = np.asarray(power, dtype=float)
    if power.ndim != 2 or not np.isfinite(power).any():
        raise NetworkError("no finite power to choose a code from")
    flat = np.where(np.isfinite(power), power, -np.inf).ravel()
    index = np.unravel_index(int(np.argmax(flat)), power.shape)
    return int(index[0]), int(index[1])


def tuned_deviation(best_dbm, reference_dbm):
    """Largest distance in dB of the best power at each load from the 50 ohm figure, and where it lies."""
    distances = np.abs(np.asarray(best_dbm, dtype=float) - reference_dbm)
    if distances.size == 0 or not np.all(np.isfinite(distances)):
        raise NetworkError("no finite powers to compare with the 50 ohm figure")
    worst = int(np.argmax(distances))
    return float(distances[worst]), worst
