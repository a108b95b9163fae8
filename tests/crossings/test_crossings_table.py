# ------------------------------------------------------------------------------
# test_crossings_table.py - phase range and deviation of the crossings table
# ------------------------------------------------------------------------------

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import crossings_table as table

# x = 1 at 50 MHz with C = 1 pF
R_UNIT = 1 / (2 * math.pi * 50e6 * 1e-12)


class AllPass(unittest.TestCase):
    def test_unit_x_is_minus_90(self):
        phase, gain = table.all_pass(R_UNIT, 0)
        self.assertAlmostEqual(phase, -90, places=6)
        self.assertAlmostEqual(gain, 0, places=9)

    def test_every_phase_is_a_lag(self):
        for x in (1e-6, 0.1, 1, 6.9, 50):
            for angle in (-80, -30, 0, 30, 80):
                phase, _ = table.all_pass(R_UNIT * x, angle)
                self.assertLessEqual(phase, 0)
                self.assertGreater(phase, -360)

    def test_inductive_angle_raises_gain(self):
        # hand figure: x = 1.85, angle 18.5 degrees gives +2.36 dB
        _, gain = table.all_pass(1.85 * R_UNIT, 18.5)
        self.assertAlmostEqual(gain, 2.36, delta=0.01)
        _, gain = table.all_pass(1.85 * R_UNIT, -18.5)
        self.assertAlmostEqual(gain, -2.36, delta=0.01)


class Summary(unittest.TestCase):
    def points(self, magnitudes, angle=0.0):
        return [[0.6 + 0.03 * index, value, angle, value, 100.0 + index]
                for index, value in enumerate(magnitudes)]

    def test_range_of_60_degrees(self):
        lo = math.tan(math.radians(15)) * R_UNIT
        hi = math.tan(math.radians(45)) * R_UNIT
        row = table.summary(self.points([hi, lo]))
        self.assertAlmostEqual(row["range"], 60, places=6)
        self.assertTrue(row["monotone"])

    def test_fold_is_not_monotone_in_either_place(self):
        self.assertFalse(table.summary(self.points([5000, 6000, 4000]))["monotone"])
        self.assertFalse(table.summary(self.points([5000, 3000, 3500]))["monotone"])

    def test_idd_is_the_last_point(self):
        self.assertEqual(table.summary(self.points([5000, 3000, 2000]))["idd"], 102.0)


class Input(unittest.TestCase):
    def test_garbled_line(self):
        with self.assertRaises(table.Unusable):
            table.read_points(["tt 0.6 5000 nan 5000 100"])
        with self.assertRaises(table.Unusable):
            table.read_points(["tt 0.6 5000 1.0"])
        with self.assertRaises(table.Unusable):
            table.read_points(["tt 0.6 abc 1.0 5000 100"])

    def test_empty(self):
        with self.assertRaises(table.Unusable):
            table.read_points([])

    def test_missing_file(self):
        self.assertEqual(table.main(["/nonexistent/points.txt"]), 2)


if __name__ == "__main__":
    unittest.main()
