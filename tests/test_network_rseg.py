# ==========================================================================
# test_network_rseg.py : ring segment bisection on known laws
# ==========================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "benches", "network_rseg.py")

spec = importlib.util.spec_from_file_location("network_rseg", SCRIPT)
network_rseg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(network_rseg)

CONFIG = """
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "sevrail_slice"
parasitics = "rc"

[[spec]]
name = "network_hbm_peak"
figure = "network_hold.vpeak_v"
max = 3.3
"""


def linear_law(offset, slope, calls=None):
    def measure(points, label):
        if calls is not None:
            calls.append(list(points))
        return {point: offset + slope * point for point in points}
    return measure


# ==========================================================================
# Search
# ==========================================================================
class Bisect(unittest.TestCase):

    def test_known_answer(self):
        # 2.6 V plus 1 V an ohm crosses 3.3 V at 0.7 ohm
        below, above, figures = network_rseg.bisect(linear_law(2.6, 1.0), 3.3, 0.05, 1.0,
                                                    0.02, 3)
        self.assertLessEqual(below, 0.7)
        self.assertGreater(above, 0.7)
        self.assertLessEqual(above - below, 0.02 + 1e-12)
        self.assertLessEqual(figures[below], 3.3)

    def test_bound_raised_until_a_point_fails(self):
        calls = []
        below, above, _ = network_rseg.bisect(linear_law(2.6, 0.25, calls), 3.3, 0.05, 1.0,
                                              0.02, 3)
        self.assertIn([2.0], calls)
        self.assertIn([4.0], calls)
        self.assertTrue(below <= 2.8 < above)

    def test_failing_at_the_lowest_point_refused(self):
        with self.assertRaises(network_rseg.SearchError):
            network_rseg.bisect(linear_law(3.4, 1.0), 3.3, 0.05, 1.0, 0.02, 3)

    def test_never_failing_refused(self):
        with self.assertRaises(network_rseg.SearchError):
            network_rseg.bisect(linear_law(2.0, 0.0), 3.3, 0.05, 1.0, 0.02, 3)


# ==========================================================================
# Input
# ==========================================================================
class Input(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_row_read(self):
        bench, figure, bar, parasitics = network_rseg.read_row(self.write(CONFIG))
        self.assertEqual((bench, figure, bar, parasitics), ("network_hold", "vpeak_v", 3.3, "rc"))

    def test_missing_row_refused(self):
        path = self.write(CONFIG.replace("network_hbm_peak", "network_other"))
        with self.assertRaises(network_rseg.SearchError):
            network_rseg.read_row(path)

    def test_garbled_figure_name_refused(self):
        path = self.write(CONFIG.replace("network_hold.vpeak_v", "vpeak_v"))
        with self.assertRaises(network_rseg.SearchError):
            network_rseg.read_row(path)

    def test_result_lines_read(self):
        log = ("network_hold slow rseg=0.25 temp=105.0 vdd=1.32: vtp_v=0.61, vpeak_v=3.01\n"
               "network_hold slow rseg=0.5 temp=105.0 vdd=1.32: vpeak_v=3.28, hold_margin_v=0.3\n"
               "row network_hbm_peak, met on the schematic: 3.28 V\n")
        found = network_rseg.parse_log(log, "network_hold", "vpeak_v")
        self.assertEqual(found, {0.25: 3.01, 0.5: 3.28})

    def test_run_without_figure_left_out(self):
        log = "network_hold slow rseg=0.25 vdd=1.32: ngspice: Error: no such vector\n"
        self.assertEqual(network_rseg.parse_log(log, "network_hold", "vpeak_v"), {})

    def test_garbled_value_refused(self):
        log = "network_hold slow rseg=0.25 vdd=1.32: vpeak_v=3.0x1\n"
        with self.assertRaises(network_rseg.SearchError):
            network_rseg.parse_log(log, "network_hold", "vpeak_v")

    def test_missing_config_exits(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, SCRIPT, "--config",
                                   os.path.join(folder, "none.toml"), "--out", folder],
                                  capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("network_rseg:", done.stderr)


if __name__ == "__main__":
    unittest.main()
