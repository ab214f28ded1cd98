import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import klayout.db  # noqa: E402,F401
import power_path  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

F0 = power_path.FREQUENCY_HZ


def write_wrdata(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def waveform(path, names=("idrain",), average=0.06, amplitude=0.05):
    time = np.arange(0.0, 30 / F0, 1 / F0 / 64)
    columns = {"time": time}
    for name in names:
        columns[name] = average + amplitude * np.sin(2 * math.pi * F0 * time)
    columns["freq_hz"] = np.full_like(time, F0)
    write_wrdata(path, columns)


def run_folder(root, corners=power_path.CORNERS, names=("idrain",)):
    for corner in corners:
        folder = os.path.join(root, "spec", "rf", f"{corner}_freq_{F0}")
        os.makedirs(folder)
        waveform(os.path.join(folder, "awake.dat"), names)
    return root


class PowerPathTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.geometry = power_path.drawing()

    def rows(self, ss_hot, ff_hot):
        return power_path.table(self.geometry, {"ss_hot": ss_hot, "ff_hot": ff_hot})

    def test_derating_from_90_to_105_c(self):
        self.assertAlmostEqual(power_path.DERATE, 0.565, delta=0.005)

    def test_doubled_current_doubles_every_density_and_drop(self):
        single = self.rows((60.0, 90.0), (80.0, 120.0))
        double = self.rows((120.0, 180.0), (160.0, 240.0))
        self.assertEqual(len(single), len(double))
        for one, two in zip(single, double):
            for key in ("average", "rms", "density", "drop"):
                self.assertAlmostEqual(two[key], 2 * one[key], places=9, msg=f"{one['name']} {key}")
            self.assertAlmostEqual(two["resistance"], one["resistance"], places=12)
        self.assertAlmostEqual(sum(power_path.totals(double).values()), 2 * sum(power_path.totals(single).values()), places=9)

    def test_each_corner_keeps_its_own_column(self):
        for low, high in (("ff_hot", "ss_hot"), ("ss_hot", "ff_hot")):
            currents = {low: (50.0, 75.0), high: (70.0, 105.0)}
            rows = self.rows(currents["ss_hot"], currents["ff_hot"])
            for row in rows:
                if row["limit"] is None:
                    continue
                self.assertAlmostEqual(row["use"][high] / row["use"][low], 70.0 / 50.0, places=9, msg=row["name"])
            # currents, densities and drops are the ss_hot figures
            reference = self.rows(currents["ss_hot"], currents["ss_hot"])
            for row, same in zip(rows, reference):
                for key in ("average", "rms", "density", "drop"):
                    self.assertAlmostEqual(row[key], same[key], places=12, msg=f"{row['name']} {key}")

    def test_drawn_path_is_found(self):
        for net in ("vss", "drain"):
            side = self.geometry["sides"][net]
            self.assertGreater(side["licon"], 0)
            self.assertGreater(side["via1"], 0)
            self.assertEqual(len(side["pins"]), 3)
        # source and drain straps alternate along the row
        lefts = sorted([(left, "vss") for left, _ in self.geometry["sides"]["vss"]["straps"]]
                       + [(left, "drain") for left, _ in self.geometry["sides"]["drain"]["straps"]])
        self.assertTrue(all(a[1] != b[1] for a, b in zip(lefts, lefts[1:])))

    def test_ladder_known_answers(self):
        # one tap between two pins splits by distance, and its potential is I R1 R2 / (R1 + R2)
        current, drop, resistance = power_path.ladder([(2.0, 3.0)], [8.0, 0.0], 0.5)
        self.assertAlmostEqual(current, 2.25)
        self.assertAlmostEqual(drop, 3.0 * 0.5 * 2.0 * 6.0 / 8.0)
        self.assertAlmostEqual(resistance, 1.0)
        # one pin: the far tap sees the near tap's current on the shared length
        for taps in ([(1.0, 2.0), (4.0, 1.0)], [(4.0, 1.0), (1.0, 2.0)]):
            current, drop, resistance = power_path.ladder(taps, [0.0], 1.0)
            self.assertAlmostEqual(current, 3.0)
            self.assertAlmostEqual(drop, 3.0 * 1.0 + 1.0 * 3.0)
            self.assertAlmostEqual(resistance, 4.0)

    def test_stage_current_from_a_known_wave(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "awake.dat")
            waveform(path, average=0.06, amplitude=0.05)
            average, rms = power_path.stage_current(path)
        self.assertAlmostEqual(average, 60.0, places=3)
        self.assertAlmostEqual(rms, 1e3 * math.sqrt(0.06 ** 2 + 0.05 ** 2 / 2), places=3)

    def test_reversed_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "awake.dat")
            waveform(path, average=-0.06)
            with self.assertRaises(MeasureError):
                power_path.stage_current(path)

    def test_missing_file_or_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "table.rst")
            missing = run_folder(os.path.join(folder, "missing"), corners=("ss_hot",))
            without = run_folder(os.path.join(folder, "without"), names=("vdrain",))
            with self.assertRaises(MeasureError):
                power_path.stage_current(os.path.join(without, "spec", "rf", f"ss_hot_freq_{F0}", "awake.dat"))
            for run, message in ((missing, "ff_hot_freq_2400000000.0/awake.dat"), (without, "no vector 'idrain'")):
                errors = io.StringIO()
                with contextlib.redirect_stderr(errors):
                    self.assertEqual(power_path.main([run, "test run"], output), 1)
                self.assertIn(message, errors.getvalue())
            self.assertFalse(os.path.exists(output))

    def test_table_names_its_run(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "table.rst")
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(power_path.main([run_folder(os.path.join(folder, "run")), "test run"], output), 0)
            with open(output) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[0], ".. generated by layout/power_path.py from test run")
        self.assertIn(".. list-table::", lines)
        self.assertNotIn("nan", " ".join(lines))


if __name__ == "__main__":
    unittest.main()
