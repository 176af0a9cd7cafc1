# ==========================================================================
# test_lu_b.py : LU.b measurement on small drawn cases
# ==========================================================================
import importlib.util
import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "layout", "lu_b.py")

spec = importlib.util.spec_from_file_location("lu_b", SCRIPT)
lu_b = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lu_b)

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def write_case(folder, name, boxes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


def tie(x1, y1, x2, y2, contact=True):
    boxes = [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]
    if contact:
        boxes.append((CONT, x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23))
    return boxes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


class Farthest(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def measure(self, boxes, name="case"):
        return lu_b.farthest(write_case(self.folder, name, boxes))[1]

    def test_straight_reach(self):
        # tie edge at x = 1, N+ far edge at 19 and at 23
        self.assertAlmostEqual(self.measure(tie(0, 0, 1, 1) + n_plus(5, 0, 19, 1)), 18.0, delta=0.03)
        self.assertAlmostEqual(self.measure(tie(0, 0, 1, 1) + n_plus(5, 0, 23, 1)), 22.0, delta=0.03)

    def test_diagonal_reach_is_euclidean(self):
        # far corner 12.2 um right of and 16.2 um above the tie's corner
        distance = self.measure(tie(0, 0, 1, 1) + n_plus(13, 17, 13.2, 17.2))
        self.assertAlmostEqual(distance, (12.2 ** 2 + 16.2 ** 2) ** 0.5, delta=0.03)

    def test_every_part_counts(self):
        # one strip starting 1 um from the tie and ending 24 um away
        self.assertAlmostEqual(self.measure(tie(0, 0, 1, 1) + n_plus(2, 0, 25, 1)), 24.0, delta=0.03)

    def test_worst_in_both_orders(self):
        near, far = n_plus(5, 0, 9, 1), n_plus(0, 10, 1, 16)
        for order in (near + far, far + near):
            self.assertAlmostEqual(self.measure(tie(0, 0, 1, 1) + order), 15.0, delta=0.03)

    def test_nearest_tie_wins(self):
        # ties either side; the N+ middle is 8 um from each, its ends nearer
        boxes = tie(0, 0, 1, 1) + tie(20, 0, 21, 1) + n_plus(2, 0, 19, 1)
        self.assertAlmostEqual(self.measure(boxes), 9.5, delta=0.03)
        boxes = tie(20, 0, 21, 1) + tie(0, 0, 1, 1) + n_plus(2, 0, 19, 1)
        self.assertAlmostEqual(self.measure(boxes), 9.5, delta=0.03)

    def test_well_areas_and_bare_ties(self):
        # N+ in a well is no N+ outside NWell; a tie in a well or without a contact is no tie
        in_well = n_plus(30, 0, 35, 1) + [(NWELL, 29, -1, 36, 2)]
        self.assertAlmostEqual(self.measure(tie(0, 0, 1, 1) + n_plus(5, 0, 6, 1) + in_well), 5.0, delta=0.03)
        boxes = tie(0, 0, 1, 1) + tie(7, 0, 8, 1, contact=False) + n_plus(9, 0, 10, 1)
        self.assertAlmostEqual(self.measure(boxes), 9.0, delta=0.03)
        boxes = tie(0, 0, 1, 1) + tie(7, 0, 8, 1) + [(NWELL, 6, -1, 9, 2)] + n_plus(10, 0, 11, 1)
        self.assertAlmostEqual(self.measure(boxes), 10.0, delta=0.03)

    def test_far_beyond_reach(self):
        self.assertEqual(self.measure(tie(0, 0, 1, 1) + n_plus(60, 0, 61, 1)), float("inf"))


class Inputs(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = scratch.name

    def run_main(self, *paths):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = lu_b.main(list(paths))
        return code, out.getvalue(), err.getvalue()

    def test_verdicts(self):
        good = write_case(self.folder, "good", tie(0, 0, 1, 1) + n_plus(5, 0, 19, 1))
        bad = write_case(self.folder, "bad", tie(0, 0, 1, 1) + n_plus(5, 0, 23, 1))
        self.assertEqual(self.run_main(good)[0], 0)
        code, out, _ = self.run_main(good, bad)
        self.assertEqual(code, 1)
        self.assertIn("bad: farthest N+ Activ from a substrate tie 22.00 um, breaks", out)
        self.assertEqual(self.run_main(bad, good)[0], 1)

    def test_missing_file_fails(self):
        code, _, err = self.run_main(os.path.join(self.folder, "absent.gds"))
        self.assertEqual(code, 1)
        self.assertIn("no such file", err)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "w") as handle:
            handle.write("this is not a layout\n")
        self.assertEqual(self.run_main(path)[0], 1)

    def test_nothing_to_measure_fails(self):
        empty = write_case(self.folder, "empty", tie(0, 0, 1, 1))
        untied = write_case(self.folder, "untied", n_plus(5, 0, 6, 1))
        for path in (empty, untied):
            code, out, _ = self.run_main(path)
            self.assertEqual(code, 1)
            self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
