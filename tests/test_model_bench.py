import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, blocks, codes, drain, network, tuner  # noqa: E402

W0 = tuner.OMEGA
THROUGH = np.eye(2, dtype=complex)


class DrainModelTest(unittest.TestCase):

    def test_voltage_limit(self):
        # a strong source into 50 ohm swings (4/pi)(3.3 - 0.3) = 3.820 v: 145.9 mw
        model = drain.DrainModel(THROUGH, 3.3, 0.3, 10.0, 0.0, 40.0)
        volts = 4 / math.pi * 3.0
        self.assertAlmostEqual(float(model.power_n1(50.0)), volts ** 2 / 100, delta=1e-4)
        self.assertAlmostEqual(float(model.n1_amplitude(50.0)), volts, delta=1e-3)

    def test_current_limit(self):
        # 40 ma into 10 ohm is 8 mw, far below the knee's 0.4 v
        model = drain.DrainModel(THROUGH, 3.3, 0.3, 0.04, 0.0, 40.0)
        self.assertAlmostEqual(float(model.power_n1(10.0)), 0.5 * 0.04 ** 2 * 10, delta=1e-6)

    def test_output_capacitance_takes_current(self):
        # 1 pf beside 100 ohm at 2.44 ghz takes a share of the 10 ma limit, far below the knee
        bare = drain.DrainModel(THROUGH, 3.3, 0.3, 0.01, 0.0, 40.0)
        loaded = drain.DrainModel(THROUGH, 3.3, 0.3, 0.01, 1e-12, 40.0)
        ratio = float(loaded.power_n1(100.0) / bare.power_n1(100.0))
        self.assertAlmostEqual(ratio, 1 / abs(1 + 1j * W0 * 1e-12 * 100) ** 2, delta=1e-3)

    def test_filter_loss_counts(self):
        # 5 ohm in series at the drain: 45 ohm at n1 gets 90% of the drain power
        model = drain.DrainModel(tuner.series(5.0), 3.3, 0.3, 10.0, 0.0, 40.0)
        volts = 4 / math.pi * 3.0
        self.assertAlmostEqual(float(model.power_n1(45.0)), 0.9 * volts ** 2 / 100, delta=1e-4)

    def test_fit_recovers_a_known_surface(self):
        truth = drain.DrainModel(tuner.series(1.0 + 3j), 3.3, 0.4, 0.16, 1.4e-12, 1.7)
        truth.supply = (0.11, 1.6, 0.3)
        points = []
        for resistance, reactance in bench.FIT_POINTS:
            load = complex(resistance, reactance)
            points.append({"r_ohm": resistance, "x_ohm": reactance,
                           "pout_dbm": float(drain.dbm(truth.power_n1(load))),
                           "pdc_mw": float(truth.supply_w(load)) * 1e3})
        fitted, rms, supply_rms = drain.fit(tuner.series(1.0 + 3j), 3.3, points)
        self.assertLess(rms, 1e-3)
        self.assertLess(supply_rms, 1e-6)
        for load in (12 - 30j, 33 + 0j, 70 - 40j):
            self.assertAlmostEqual(float(drain.dbm(fitted.power_n1(load))), float(drain.dbm(truth.power_n1(load))),
                                   delta=0.01)

    def test_too_few_or_bad_points_fail(self):
        point = {"r_ohm": 20.0, "x_ohm": 0.0, "pout_dbm": 18.0, "pdc_mw": 200.0}
        with self.assertRaises(drain.DrainError):
            drain.fit(THROUGH, 3.3, [point] * 3)
        bad = [dict(point, r_ohm=float(r), pout_dbm=float("nan") if r == 6 else 18.0) for r, _ in bench.FIT_POINTS]
        with self.assertRaises(drain.DrainError):
            drain.fit(THROUGH, 3.3, bad)

    def test_levenberg_marquardt_on_a_line(self):
        x = np.linspace(0, 1, 7)
        values, rms = drain.levenberg_marquardt(lambda p: p[0] * x + p[1] - (2 * x - 1), (0.0, 0.0), (-5, -5), (5, 5))
        self.assertAlmostEqual(values[0], 2.0, places=6)
        self.assertAlmostEqual(values[1], -1.0, places=6)
        self.assertLess(rms, 1e-8)


def grid(c_of_control, controls=(1.0, 2.0, 3.0), amplitudes=(0.5, 4.0), q=math.inf, h3=(-50.0, -20.0)):
    """Branch grid whose capacitance (pf) follows c_of_control(control, amplitude)."""
    y = np.array([[W0 * c_of_control(ctl, amp) * 1e-12 * (1j + (0 if math.isinf(q) else 1 / q)) for ctl in controls]
                  for amp in amplitudes])
    third = np.array([[h3[index] for _ in controls] for index in range(len(amplitudes))])
    return {"amplitude_v": np.array(amplitudes), "ctl_v": np.array(controls), "y": y,
            "h2_dbc": np.full(y.shape, -40.0), "h3_dbc": third}


class GridBranchTest(unittest.TestCase):

    def test_bilinear_in_control_and_amplitude(self):
        branch = network.GridBranch(grid(lambda ctl, amp: 4.0 - ctl + 0.1 * amp))
        value = complex(branch.admittance(1.5, 2.25))
        self.assertAlmostEqual(value.imag / W0 * 1e12, 4.0 - 1.5 + 0.225, places=9)
        self.assertAlmostEqual(float(branch.h3_dbc(2.0, 2.25)), -35.0, places=9)

    def test_amplitude_beyond_the_grid_takes_the_end_row(self):
        branch = network.GridBranch(grid(lambda ctl, amp: 4.0 - ctl + 0.1 * amp))
        self.assertAlmostEqual(complex(branch.admittance(2.0, 9.0)), complex(branch.admittance(2.0, 4.0)))

    def test_control_outside_the_grid_fails(self):
        branch = network.GridBranch(grid(lambda ctl, amp: 2.0))
        for control in (0.9, 3.1):
            with self.subTest(control=control), self.assertRaises(network.NetworkError):
                branch.admittance(control, 1.0)

    def test_channel_term_fades_in_depletion(self):
        branch = network.GridBranch(grid(lambda ctl, amp: {1.0: 2.6, 2.0: 1.9, 3.0: 1.2}[ctl]))
        branch.set_channel(4.0, 0.5, 1.0)
        self.assertAlmostEqual((1 / complex(branch.admittance(1.0, 1.0))).real, 4.5, places=9)
        self.assertAlmostEqual((1 / complex(branch.admittance(2.0, 1.0))).real, 2.5, places=9)
        self.assertAlmostEqual((1 / complex(branch.admittance(3.0, 1.0))).real, 0.5, places=9)


class MacroTest(unittest.TestCase):

    def macro(self, c1=lambda ctl, amp: 2.0, c2=lambda ctl, amp: 1.0):
        model = drain.DrainModel(THROUGH, 3.3, 0.3, 0.2, 0.0, 8.0)
        controls = np.linspace(1.0, 3.0, 32)
        return network.Macro(model, network.GridBranch(grid(c1)), network.GridBranch(grid(c2)),
                             1j * W0 * 2e-9, controls, controls)

    def test_fixed_branches_give_the_known_pi(self):
        macro = self.macro()
        solved = macro.solve(50.0, 3, 4)
        expected = tuner.input_impedance(tuner.cascade(tuner.shunt(1j * W0 * 2e-12), tuner.series(1j * W0 * 2e-9),
                                                       tuner.shunt(1j * W0 * 1e-12)), np.complex128(50.0))
        self.assertAlmostEqual(complex(solved["z_n1"]), complex(expected), places=6)
        # lossless tuner: all the power at n1 reaches the load
        self.assertAlmostEqual(float(solved["pout_w"]), float(macro.drain.power_n1(expected)), places=9)

    def test_amplitudes_are_those_the_network_makes(self):
        macro = self.macro(c1=lambda ctl, amp: 1.5 + 0.2 * amp, c2=lambda ctl, amp: 0.8 + 0.1 * amp)
        load = np.complex128(30 - 20j)
        solved = macro.solve(load, 10, 20)
        abcd = macro.network(10, 20, solved["amplitude1_v"], solved["amplitude2_v"])
        volts_n1 = float(macro.drain.n1_amplitude(solved["z_n1"]))
        volts_out = abs(volts_n1 / (abcd[0, 0] + abcd[0, 1] / load))
        self.assertAlmostEqual(float(solved["amplitude1_v"]), volts_n1, delta=1e-3 * volts_n1)
        self.assertAlmostEqual(float(solved["amplitude2_v"]), volts_out, delta=1e-3 * volts_out)
        self.assertAlmostEqual(float(solved["pout_w"]), volts_out ** 2 / 2 * (1 / load).real, delta=1e-3 * volts_out ** 2 / 60)

    def test_loads_cover_the_circle_and_the_centre(self):
        table = network.loads()
        self.assertEqual(len(table), 41)
        self.assertEqual([row[1] for row in table if row[0] == 0.5], list(range(0, 360, 45)))
        self.assertAlmostEqual(complex(table[0][2]), 50.0)
        edge = {row[1]: row[2] for row in table if row[0] == 0.5}
        self.assertAlmostEqual(complex(edge[0]), 150.0)
        self.assertAlmostEqual(complex(edge[180]), 50.0 / 3)


class ChoiceTest(unittest.TestCase):

    def test_best_code_in_either_order(self):
        power = np.zeros((32, 32))
        power[3, 7] = 2.0
        power[20, 1] = 1.0
        self.assertEqual(network.best_code(power), (3, 7))
        power[20, 1] = 3.0
        self.assertEqual(network.best_code(power), (20, 1))
        power[:, :] = 1.0
        self.assertEqual(network.best_code(power), (0, 0))

    def test_best_code_needs_a_finite_power(self):
        with self.assertRaises(network.NetworkError):
            network.best_code(np.full((32, 32), np.nan))

    def test_deviation_counts_both_sides_in_either_order(self):
        self.assertEqual(network.tuned_deviation([17.0, 18.4, 16.9], 17.5), (0.8999999999999986, 1))
        self.assertEqual(network.tuned_deviation([16.4, 17.9, 17.0], 17.5)[1], 0)
        self.assertAlmostEqual(network.tuned_deviation([17.9, 16.4], 17.5)[0], 1.1, places=9)
        with self.assertRaises(network.NetworkError):
            network.tuned_deviation([float("nan")], 17.5)


class CodesTest(unittest.TestCase):

    def write_surface(self, path, power50, best):
        with open(path, "w") as handle:
            handle.write("gamma,angle_deg,code1,code2,pout_dbm\n")
            for code1 in range(32):
                for code2 in range(32):
                    handle.write(f"0,0,{code1},{code2},{power50(code1, code2)}\n")
            for angle, power in zip(codes.ANGLES_DEG, best):
                for code1 in range(32):
                    for code2 in range(32):
                        handle.write(f"0.5,{angle},{code1},{code2},{power - (code1 + code2) * 0.01}\n")

    def test_distance_on_either_side(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_surface.csv")
            self.write_surface(path, lambda code1, code2: 17.0 + 0.1 * code1, [17.5, 16.8, 17.2, 17.0, 17.0, 17.0, 17.0, 17.0])
            power50, best = codes.read_surface(path)
            spread = codes.distances(power50, best)
            self.assertAlmostEqual(spread[0, 0], 0.5, places=9)
            self.assertAlmostEqual(spread[10, 3], 1.2, places=9)
            self.assertAlmostEqual(spread[3, 0], 0.5, places=9)

    def test_garbled_surface_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_surface.csv")
            self.write_surface(path, lambda code1, code2: float("nan") if code1 == 5 else 17.0, [17.0] * 8)
            with self.assertRaises(codes.CodesError):
                codes.read_surface(path)
            with self.assertRaises(codes.CodesError):
                codes.read_surface(os.path.join(folder, "nokit.csv"))


class BlockFilesTest(unittest.TestCase):

    def test_series_two_port_from_its_ports(self):
        impedance = 3 + 40j
        abcd = blocks.abcd_from_ports({"open_v2": 1.0, "open_i1": 0.0, "short_i1": 1 / impedance,
                                       "short_i2": 1 / impedance, "coil_i": 1.0})
        self.assertTrue(np.allclose(abcd, [[1, impedance], [0, 1]]))
        with self.assertRaises(blocks.BlockError):
            blocks.abcd_from_ports({"open_v2": 0.0, "open_i1": 0.0, "short_i1": 1.0, "short_i2": 1.0, "coil_i": 1.0})

    def test_echoed_rows(self):
        log = "dac_op 0 1.16 1.16 0.0042\nother line\ndac_op 1 1.22 1.23 4.2e-3\n"
        self.assertEqual(blocks.echoed(log, "dac_op", 4), [[0, 1.16, 1.16, 0.0042], [1, 1.22, 1.23, 0.0042]])
        for garbled in ("dac_op 2 1.3 x 0.004\n", "dac_op 2 1.3 1.3\n"):
            with self.subTest(line=garbled), self.assertRaises(blocks.BlockError):
                blocks.echoed(log + garbled, "dac_op", 4)

    def test_environment_must_name_every_file(self):
        with self.assertRaises(blocks.BlockError):
            blocks.setup_from_environment({"SIGNOFF_DIR": "/tmp"})
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* tt\n.temp 27\n.param vdd=3.3\n")
            environ = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": os.path.join(folder, "nokit.spice"),
                       "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}
            with self.assertRaises(blocks.BlockError):
                blocks.setup_from_environment(environ)
            with open(environ["SIGNOFF_NETLIST"], "w") as handle:
                handle.write("* cells\n")
            setup = blocks.setup_from_environment(environ)
            self.assertEqual(setup.vdd, 3.3)
            self.assertEqual(setup.corner, "tt")

    def setup(self, folder):
        return blocks.Setup("* tt\n.temp 27\n.param vdd=3.3\n", os.path.join(folder, "cells.spice"), folder, "tt", 3.3)

    def test_decks_take_their_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = blocks.compose(self.setup(folder), "loadpull.sp", {"r_load": 27, "x_load": -20, "drive_v": 0.5})
            self.assertIn(".param r_load=27 x_load=-20\n", deck)
            self.assertIn(".param drive_v=0.5\n", deck)
            self.assertNotIn("../spice/", deck)
            with self.assertRaises(blocks.BlockError):
                blocks.compose(self.setup(folder), "loadpull.sp", {"nokit_load": 1})

    def test_rf_deck_takes_code_and_load(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = bench.rf_deck(self.setup(folder), (31, 2), 150.0, "test")
            self.assertIn(".param code1=31 code2=2\n", deck)
            self.assertIn("rload load 0 150\n", deck)
            self.assertIn(".subckt pa_top ", deck)
            self.assertNotIn(".include ../", deck)
            self.assertNotIn(".include coil.spice", deck)

    def test_series_inductance_of_pa_top(self):
        self.assertAlmostEqual(blocks.series_inductance(), 2.5e-9)

    def write_branch(self, folder, number, amplitude, share, c_pf=2.0):
        lines = ["time vbranch ibranch ctl_v amplitude_v freq_hz"]
        for time in np.arange(0.0, 12e-9 + 1e-13, 1 / tuner.F0 / 64):
            phase = W0 * time
            lines.append(f"{time:.9e} {amplitude * math.cos(phase):.9e} "
                         f"{-amplitude * W0 * c_pf * 1e-12 * math.sin(phase):.9e} {share * 3.3:.6g} {amplitude:g} {tuner.F0:.6e}")
        with open(os.path.join(folder, f"branch{number}_a{amplitude:g}_s{share:.2f}"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_branch_grid_reads_the_capacitance(self):
        with tempfile.TemporaryDirectory() as folder:
            for amplitude in (0.5, 2.0):
                for share in (0.3, 0.6):
                    self.write_branch(folder, 1, amplitude, share, c_pf=1.5)
            table = blocks.branch_grid(folder, 1)
            self.assertTrue(np.allclose(table["y"].imag / W0 * 1e12, 1.5, rtol=1e-3))
            os.remove(os.path.join(folder, "branch1_a2_s0.60"))
            with self.assertRaises(blocks.BlockError):
                blocks.branch_grid(folder, 1)
            with self.assertRaises(blocks.BlockError):
                blocks.branch_grid(folder, 2)

    def write_dac(self, path, drift_v):
        lines = ["time vctl1 vctl2 code freq_hz"]
        for time in np.arange(0.0, 80e-9 + 1e-13, 40e-12):
            level = 1.2 + drift_v * time / 80e-9
            lines.append(f"{time:.9e} {level:.9e} {level + 0.01:.9e} 0 {tuner.F0:.6e}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_dac_run_must_settle(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dac_rf_0")
            self.write_dac(path, 2e-3)
            code, levels = blocks.dac_settled(path)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(levels[2] - levels[1], 0.01, places=6)
            self.write_dac(path, 60e-3)
            with self.assertRaises(blocks.BlockError):
                blocks.dac_settled(path)

    def test_drive_levels(self):
        self.assertAlmostEqual(bench.drive_volts(5.0), 1.1247, places=4)
        self.assertAlmostEqual(bench.drive_volts(-10.0), 1.1247 / math.sqrt(10 ** 1.5), places=4)


if __name__ == "__main__":
    unittest.main()
