# ======================================================================
# test_guard_ring.py
# Drawn layouts for the guard ring check
# ======================================================================

import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[2] / "checks" / "guard_ring.py"
CELL = "ring_demo"

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON1  = (66, 44)
LI1     = (67, 20)
LI1_LBL = (67, 5)
MCON    = (67, 44)
MET1    = (68, 20)
MET1_LB = (68, 5)
MET1_PN = (68, 16)
VIA     = (68, 44)
MET2    = (69, 20)
MET2_LB = (69, 5)
PSDM    = (94, 20)

TAP_WIDTH  = 0.5
DIFF_WIDTH = 0.15
CUT        = 0.17
CUT_PITCH  = 0.6


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------

def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(um(x0), um(y0), um(x1), um(y1))


class Drawing:
    def __init__(self, name=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def cell(self, name):
        return self.layout.create_cell(name)

    def put(self, layer, shape, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(shape)

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        self.put(layer, box(x0, y0, x1, y1), cell)

    def label(self, layer, text, x, y):
        self.put(layer, db.Text(text, db.Trans(um(x), um(y))))

    def place(self, child, x, y):
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))

    def ring(self, x0, y0, x1, y1, tap_gap=0.0, met1_gap=0.0,
             contacts=True, psdm=True, width=TAP_WIDTH):
        outer = db.Region(box(x0, y0, x1, y1))
        inner = db.Region(box(x0 + width, y0 + width, x1 - width, y1 - width))
        loop = outer - inner

        # Gaps cut the bottom side at its middle
        middle = (x0 + x1) / 2
        def cut(gap):
            return db.Region(box(middle - gap / 2, y0 - 1, middle + gap / 2, y0 + width + 1))

        tap = loop - cut(tap_gap) if tap_gap else loop
        met1 = loop - cut(met1_gap) if met1_gap else loop
        for polygon in tap.each():
            self.put(TAP, polygon)
        for polygon in met1.each():
            self.put(MET1, polygon)
        for polygon in loop.each():
            self.put(LI1, polygon)
        if psdm:
            grown = db.Region(box(x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
            shrunk = db.Region(box(x0 + width + 0.125, y0 + width + 0.125,
                                   x1 - width - 0.125, y1 - width - 0.125))
            for polygon in (grown - shrunk).each():
                self.put(PSDM, polygon)
        if contacts:
            self.contacts(x0, y0, x1, y1, width, tap & met1)

    def contacts(self, x0, y0, x1, y1, width, landing):
        half = CUT / 2
        offset = width / 2
        centres = []
        count = int((x1 - x0 - width) / CUT_PITCH)
        for step in range(count + 1):
            x = x0 + offset + step * CUT_PITCH
            centres += [(x, y0 + offset), (x, y1 - offset)]
        count = int((y1 - y0 - width) / CUT_PITCH)
        for step in range(count + 1):
            y = y0 + offset + step * CUT_PITCH
            centres += [(x0 + offset, y), (x1 - offset, y)]
        for x, y in centres:
            square = db.Region(box(x - half, y - half, x + half, y + half))
            if square.inside(landing).is_empty():
                continue
            self.put(LICON1, square.bbox())
            self.put(MCON, square.bbox())

    def gate(self, x, y, cell=None):
        self.rect(DIFF, x, y, x + 1.0, y + 0.5, cell)
        self.rect(POLY, x + 0.425, y - 0.13, x + 0.575, y + 0.63, cell)

    def resistor(self, x, y):
        self.rect(POLY, x, y, x + 0.35, y + 2.0)
        self.rect(POLYRES, x, y + 0.5, x + 0.35, y + 1.5)

    def write(self, folder, name="demo.gds"):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def standard(**ring):
    drawing = Drawing()
    drawing.ring(0, 0, 10, 8, **ring)
    drawing.gate(2, 3)
    drawing.gate(6, 3)
    drawing.label(MET1_LB, "VSS", 5, 7.75)
    return drawing


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

class GuardRingTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_check(self, path, cell=CELL):
        done = subprocess.run(
            [sys.executable, str(SCRIPT), path, cell],
            capture_output=True, text=True, timeout=120,
        )
        return done.returncode, done.stdout + done.stderr

    def verdict(self, drawing, cell=CELL):
        return self.run_check(drawing.write(self.folder.name), cell)

    def assertPass(self, drawing, devices):
        code, output = self.verdict(drawing)
        self.assertEqual(code, 0, output)
        self.assertIn("guard_ring: PASS cell=%s ring_area=" % CELL, output)
        self.assertIn("devices=%d" % devices, output)

    def assertFail(self, drawing, reason):
        code, output = self.verdict(drawing)
        self.assertEqual(code, 1, output)
        self.assertIn("guard_ring: FAIL", output)
        self.assertIn(reason, output)

    def assertError(self, path, reason, cell=CELL):
        code, output = self.run_check(path, cell)
        self.assertEqual(code, 2, output)
        self.assertIn(reason, output)

    # Closed rings
    def test_closed_ring_two_gates(self):
        self.assertPass(standard(), 2)

    def test_ring_area_reported(self):
        code, output = self.verdict(standard())
        self.assertEqual(code, 0, output)
        area = 10 * 8 - 9 * 7
        self.assertIn("ring_area=%.3f" % area, output)

    def test_vss_on_li1(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.label(LI1_LBL, "VSS", 0.25, 4)
        self.assertPass(drawing, 1)

    def test_vss_pin_on_met2_through_via(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.rect(VIA, 9.65, 3.9, 9.85, 4.1)
        drawing.rect(MET2, 9.5, 3.8, 14, 4.2)
        drawing.label(MET2_LB, "VSS", 13.5, 4)
        self.assertPass(drawing, 1)

    def test_vss_pin_text_on_met1(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.label(MET1_PN, "VSS", 9.75, 1)
        self.assertPass(drawing, 1)

    def test_gates_in_subcell(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        pair = drawing.cell("pair")
        drawing.gate(0, 0, pair)
        drawing.gate(3, 0, pair)
        drawing.gate(0, 2, pair)
        drawing.place(pair, 2, 2)
        drawing.label(MET1_LB, "VSS", 5, 7.75)
        self.assertPass(drawing, 3)

    def test_resistor_inside(self):
        drawing = standard()
        drawing.resistor(4.5, 1)
        self.assertPass(drawing, 3)

    def test_gate_touching_inner_edge(self):
        drawing = standard()
        drawing.rect(DIFF, 0.5, 6.5, 1.5, 7.0)
        drawing.rect(POLY, 0.5, 6.37, 0.65, 7.0)
        self.assertPass(drawing, 3)

    # Gaps
    def test_tap_gap_minimum_width(self):
        self.assertFail(standard(tap_gap=0.15, met1_gap=0.15), "p-tap ring is open")

    def test_tap_gap_one_grid(self):
        self.assertFail(standard(tap_gap=0.005, met1_gap=0.005), "p-tap ring is open")

    def test_tap_gap_only(self):
        self.assertFail(standard(tap_gap=0.15), "p-tap ring is open")

    def test_met1_gap_only(self):
        self.assertFail(standard(met1_gap=0.15), "no closed met1 loop")

    def test_met1_gap_one_grid(self):
        self.assertFail(standard(met1_gap=0.005), "no closed met1 loop")

    def test_corner_touch_is_open(self):
        drawing = Drawing()
        pieces = [
            (0, 0, 10, 0.5),
            (10, 0.5, 10.5, 8),
            (0, 8, 10.5, 8.5),
            (0, 0.5, 0.5, 8),
        ]
        for x0, y0, x1, y1 in pieces:
            for layer in (TAP, LI1, MET1):
                drawing.rect(layer, x0, y0, x1, y1)
        drawing.rect(PSDM, -0.125, -0.125, 10.625, 8.625)
        drawing.rect(LICON1, 0.165, 4, 0.335, 4.17)
        drawing.rect(MCON, 0.165, 4, 0.335, 4.17)
        drawing.gate(3, 3)
        drawing.label(MET1_LB, "VSS", 5, 8.25)
        self.assertFail(drawing, "p-tap ring is open")

    def test_no_contacts_to_met1(self):
        self.assertFail(standard(contacts=False), "not contacted to the tap")

    def test_ntap_ring(self):
        self.assertFail(standard(psdm=False), "no p-tap")

    def test_nwell_cuts_ring(self):
        drawing = standard()
        drawing.rect(NWELL, 4, -1, 6, 2)
        self.assertFail(drawing, "p-tap ring is open")

    # Devices outside
    def test_gate_outside(self):
        drawing = standard()
        drawing.gate(12, 3)
        self.assertFail(drawing, "1 of 3 devices lie outside")

    def test_gate_one_grid_into_ring(self):
        drawing = standard()
        drawing.rect(DIFF, 0.495, 6.5, 1.5, 7.0)
        drawing.rect(POLY, 0.495, 6.37, 0.645, 7.0)
        self.assertFail(drawing, "1 of 3 devices lie outside")

    def test_resistor_outside(self):
        drawing = standard()
        drawing.resistor(11, 1)
        self.assertFail(drawing, "1 of 3 devices lie outside")

    def test_no_devices(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.label(MET1_LB, "VSS", 5, 7.75)
        self.assertFail(drawing, "no devices")

    # Ground tie
    def test_vdd_label_only(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.label(MET1_LB, "VDD", 5, 7.75)
        self.assertFail(drawing, "no VSS label")

    def test_vss_on_unconnected_met1(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.rect(MET1, 12, 0, 13, 8)
        drawing.label(MET1_LB, "VSS", 12.5, 4)
        drawing.label(MET1_LB, "VDD", 5, 7.75)
        self.assertFail(drawing, "does not reach a VSS label")

    def test_vss_on_met2_without_via(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.rect(MET2, 9.5, 3.8, 14, 4.2)
        drawing.label(MET2_LB, "VSS", 13.5, 4)
        self.assertFail(drawing, "does not reach a VSS label")

    def test_vss_label_beside_ring(self):
        drawing = Drawing()
        drawing.ring(0, 0, 10, 8)
        drawing.gate(2, 3)
        drawing.label(MET1_LB, "VSS", 10.005, 4)
        self.assertFail(drawing, "does not reach a VSS label")

    # Nested rings
    def test_inner_open_outer_closed(self):
        drawing = Drawing()
        drawing.ring(0, 0, 14, 12)
        drawing.ring(2, 2, 12, 10, tap_gap=0.15, met1_gap=0.15)
        drawing.gate(4, 5)
        drawing.gate(8, 5)
        drawing.label(MET1_LB, "VSS", 7, 11.75)
        self.assertPass(drawing, 2)

    def test_outer_open_inner_closed(self):
        drawing = Drawing()
        drawing.ring(0, 0, 14, 12, tap_gap=0.15, met1_gap=0.15)
        drawing.ring(2, 2, 12, 10)
        drawing.gate(4, 5)
        drawing.gate(8, 5)
        drawing.label(MET1_LB, "VSS", 7, 9.75)
        self.assertPass(drawing, 2)

    def test_device_between_closed_inner_and_open_outer(self):
        drawing = Drawing()
        drawing.ring(0, 0, 14, 12, tap_gap=0.15, met1_gap=0.15)
        drawing.ring(2, 2, 12, 10)
        drawing.gate(4, 5)
        drawing.gate(6, 0.8)
        drawing.label(MET1_LB, "VSS", 7, 9.75)
        self.assertFail(drawing, "1 of 2 devices lie outside")

    def test_inner_untied_outer_tied(self):
        drawing = Drawing()
        drawing.ring(0, 0, 14, 12)
        drawing.ring(2, 2, 12, 10)
        drawing.gate(4, 5)
        drawing.gate(6, 0.8)
        drawing.label(MET1_LB, "VSS", 7, 11.75)
        self.assertPass(drawing, 2)

    def test_inner_tied_outer_untied(self):
        drawing = Drawing()
        drawing.ring(0, 0, 14, 12)
        drawing.ring(2, 2, 12, 10)
        drawing.gate(4, 5)
        drawing.gate(6, 0.8)
        drawing.label(MET1_LB, "VSS", 7, 9.75)
        self.assertFail(drawing, "1 of 2 devices lie outside")

    # Inputs that cannot be checked
    def test_missing_file(self):
        self.assertError(os.path.join(self.folder.name, "absent.gds"), "no such file")

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(random.Random(7).randbytes(4096))
        self.assertError(path, "cannot read")

    def test_empty_file(self):
        path = os.path.join(self.folder.name, "empty.gds")
        open(path, "wb").close()
        self.assertError(path, "cannot read")

    def test_missing_cell(self):
        path = standard().write(self.folder.name)
        self.assertError(path, "cell nokit_top not found", cell="nokit_top")

    def test_wrong_arguments(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
