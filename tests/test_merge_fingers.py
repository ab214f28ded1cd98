import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def netlist(*devices):
    return ["* test cell", ".subckt cell d g s b", "Cw0 d s 1.5e-15", *devices, ".ends cell"]


class MergeTest(unittest.TestCase):

    def test_fingers_in_either_orientation_become_one_instance(self):
        lines = merge_fingers.merge(netlist(
            f"X0 d g s b {NFET} ad=1 pd=4 as=2 ps=6 w=7.5 l=0.5",
            f"X1 s g d b {NFET} ad=3 pd=8 as=5 ps=12 w=7.5 l=0.5",
            f"X2 d g s b {NFET} ad=1 pd=4 as=2 ps=6 w=10 l=0.5"))
        devices = [line for line in lines if line.startswith("Xm")]
        self.assertEqual(len(devices), 2)
        # x1's source is d, so its as and ps join x0's ad and pd: (1 + 5) / 2 and (4 + 12) / 2
        self.assertIn("w=7.5 l=0.5 ad=3 as=2.5 pd=8 ps=7 m=2 mult=2", devices[0])
        self.assertIn("m=1 mult=1", devices[1])
        self.assertIn("Cw0 d s 1.5e-15", lines)
        self.assertEqual(lines[-1], ".ends cell")

    def test_groups_are_cut_at_the_bin_limit(self):
        fingers = [f"X{k} d g s b {NFET} ad=1 pd=4 as=1 ps=4 w=7.5 l=0.5" for k in range(250)]
        devices = [line for line in merge_fingers.merge(netlist(*fingers)) if line.startswith("Xm")]
        self.assertEqual([line.split()[-2] for line in devices], ["m=100", "m=100", "m=50"])

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(netlist(f"X0 d g s b {NFET} ad=1 w=7.5 l=0.5q"))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(netlist(f"X0 d g s b {NFET} ad=1 l=0.5"))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(netlist(f"X0 d g s b {NFET} w=7.5 l=0.5 nf=2"))
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(["* no devices", ".subckt cell a b", ".ends cell"])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(netlist(f"X0 d g s b {NFET} w=7.5 l=0.5")[:-1])


if __name__ == "__main__":
    unittest.main()
