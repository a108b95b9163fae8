# ------------------------------------------------------------------------------
# test_crossings_bias_table.py - kag_bias crossings table and its misses
# ------------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import crossings_bias_table as table


def passing():
    return {"says": [], "t_bias_ns": 150.0, "wake_err_pct": -10.0, "xr_offset_mv": 1.0,
            "vr_offset_mv": 0.5, "xr_ripple_mv": 0.8, "ib_ua": 10.0, "ibt1_ua": 10.0,
            "ibt2_ua": 10.0, "cb1_ua": 10.0, "cb2_ua": 10.0, "idd_ua": 200.0, "ipd_na": 1.0}


class Misses(unittest.TestCase):
    def test_all_inside(self):
        self.assertEqual(table.misses(passing()), "none")

    def test_just_past_each_limit(self):
        for row, figure, low, high in table.ROWS:
            for limit, step in ((low, -0.001), (high, 0.001)):
                if limit is None:
                    continue
                figures = passing()
                figures[figure] = limit + step
                self.assertEqual(table.misses(figures), row, figure)
                figures[figure] = limit - step
                self.assertEqual(table.misses(figures), "none", figure)

    def test_several_in_row_order(self):
        figures = passing()
        figures["idd_ua"] = 251.0
        figures["t_bias_ns"] = 201.0
        self.assertEqual(table.misses(figures), "t_bias, bias_idd")

    def test_dead_run_named_with_its_message(self):
        figures = {"says": ["bias_tran: ib is dead"], "check_exit": 1.0}
        self.assertEqual(table.misses(figures), "no wake figure (bias_tran: ib is dead)")


class Input(unittest.TestCase):
    def test_garbled_number(self):
        with self.assertRaises(table.Unusable):
            table.read_figures(["tt_27_1.6_nom t_bias_ns abc"])

    def test_short_line(self):
        with self.assertRaises(table.Unusable):
            table.read_figures(["tt_27_1.6_nom t_bias_ns"])

    def test_figure_twice(self):
        with self.assertRaises(table.Unusable):
            table.read_figures(["tt_27_1.6_nom ib_ua 10", "tt_27_1.6_nom ib_ua 11"])

    def test_empty(self):
        with self.assertRaises(table.Unusable):
            table.read_figures([])

    def test_label(self):
        self.assertEqual(table.label("ss_-40_1.52_high"), "ss, −40, 1.52, high")


if __name__ == "__main__":
    unittest.main()
