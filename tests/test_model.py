# ==========================================================================
# test_model.py : short tests of the model, its fits and readers
# ==========================================================================
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench                                 # noqa: E402
import plot_map                              # noqa: E402
import runs                                  # noqa: E402
import sevrail_model as model                # noqa: E402



def linear_clamp(ohms):
    volts = np.linspace(0, 10, 201)
    return model.Clamp(volts, volts / ohms)


def still_driver():
    grid = np.linspace(0, 3, 4)
    return model.Driver(grid, grid, np.zeros((4, 4)))


def parameters(clamp, tau_d=40e-9, v_set=0.6, tau_t=1.2e-6, v_off=0.7):
    volts = np.array([0.0, 10.0])
    rail = model.Rail(volts, np.array([10e-12, 10e-12]), np.zeros(2), np.zeros(2))
    return model.Parameters(tau_d, v_set, tau_t, v_off, 30e-12, clamp,
                            still_driver(), still_driver(), rail, v_feed=v_set)


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------
class HoldFit(unittest.TestCase):
    def test_known_law(self):
        anode = np.array([1.32, 2.0, 2.5, 3.0])
        hold = 1.2e-6 * np.log(anode / 0.7)
        tau, v_off = model.fit_hold(anode, hold)
        self.assertAlmostEqual(tau, 1.2e-6, delta=1e-9)
        self.assertAlmostEqual(v_off, 0.7, delta=1e-3)

    def test_doubled_time_constant_shows(self):
        anode = np.array([1.32, 3.0])
        tau, _ = model.fit_hold(anode, 2.4e-6 * np.log(anode / 0.7))
        self.assertGreater(tau, 2.3e-6)

    def test_falling_hold_fails(self):
        with self.assertRaises(model.FitError):
            model.fit_hold([1.32, 3.0], [1.0e-6, 0.5e-6])

    def test_one_point_fails(self):
        with self.assertRaises(model.FitError):
            model.fit_hold([1.32], [1e-6])

    def test_garbled_point_fails(self):
        with self.assertRaises(model.FitError):
            model.fit_hold([1.32, 2.0], [1e-6, float("nan")])


class LineFit(unittest.TestCase):
    def test_offset_and_slope(self):
        amps = np.linspace(0.5, 1.0, 6)
        offset, slope = model.fit_line(amps, 1.25 + 1.1 * amps)
        self.assertAlmostEqual(offset, 1.25, places=6)
        self.assertAlmostEqual(slope, 1.1, places=6)

    def test_negative_slope_kept(self):
        _, slope = model.fit_line([0, 1], [1, 0])
        self.assertLess(slope, 0)

    def test_clamp_below_threshold(self):
        # 1 mA at 0.6 V on a slope of 80 mV a decade
        volts = np.linspace(0, 4, 201)
        clamp = model.Clamp(volts, 1e-3 * 10 ** ((volts - 0.6) / 0.08))
        self.assertAlmostEqual(clamp.v_sg_at(1e-3), 0.6, places=4)
        self.assertAlmostEqual(clamp.v_sg_at(2e-3), 0.6 + 0.08 * math.log10(2), places=4)
        with self.assertRaises(model.FitError):
            clamp.v_sg_at(1e-30)
        with self.assertRaises(model.FitError):
            model.Clamp(volts, np.zeros(201)).v_sg_at(1e-3)

    def test_clamp_on_resistance(self):
        volts = np.linspace(0, 4, 81)
        clamp = model.Clamp(volts, np.maximum(volts - 1.25, 0) / 1.1 + 1e-9 * volts)
        v_0, r_on = clamp.on_resistance()
        self.assertAlmostEqual(v_0, 1.25, places=3)
        self.assertAlmostEqual(r_on, 1.1, places=3)
        self.assertAlmostEqual(clamp.voltage(1.0), 2.35, places=3)


class Tables(unittest.TestCase):
    def test_driver_bilinear(self):
        trig = np.linspace(0, 3, 7)
        gate = np.linspace(0, 3, 4)
        amps = 0.2 * trig[None, :] + 0.05 * gate[:, None]
        driver = model.Driver(trig, gate, amps)
        self.assertAlmostEqual(driver.current(1.25, 1.5), 0.2 * 1.25 + 0.05 * 1.5)
        self.assertAlmostEqual(driver.current(1.5, 1.25), 0.2 * 1.5 + 0.05 * 1.25)

    def test_rising_abscissa_needed(self):
        with self.assertRaises(model.FitError):
            model.monotonic_table([0, 2, 1], [0, 1, 2], "test")


# --------------------------------------------------------------------------
# Trigger, hold and the HBM integration
# --------------------------------------------------------------------------
class Trigger(unittest.TestCase):
    def test_rate_and_ramp(self):
        # a long ramp: TRIG settles at tau r, so the threshold is V_set / tau
        trigger = model.Trigger(tau_d=40e-9, v_set=0.6, gain_g=0.5, tau_g=600e-9, v_on=0.7)
        self.assertAlmostEqual(trigger.detector_rate(100.0) / (0.6 / 40e-9), 1, places=3)
        self.assertAlmostEqual(model.ramp_peak_trig(40e-9, 1e6, 0.04), 0.04 * (1 - math.exp(-1)))

    def test_ramp_threshold(self):
        # slow ramps: TRIG = tau r, so the threshold is V_set / tau
        self.assertAlmostEqual(model.ramp_threshold(40e-9, 0.6, 100.0) / 1.5e7, 1, places=3)
        # a short ramp to 1.2 V: tau r (1 - exp(-1.2 / (r tau))) = 0.6 at r = 1.8825e7
        rate = model.ramp_threshold(40e-9, 0.6, 1.2)
        self.assertAlmostEqual(model.ramp_peak_trig(40e-9, rate, 1.2), 0.6, places=6)
        self.assertAlmostEqual(rate / 1.8825e7, 1, places=3)
        self.assertEqual(model.ramp_threshold(40e-9, 1.3, 1.2), math.inf)
        with self.assertRaises(model.FitError):
            model.ramp_threshold(-40e-9, 0.6, 1.2)

    def test_lag_law_fit(self):
        # lags from b = 0.5, tau = 600 ns on ramps to 1.32 V
        rates = [2e6, 3e6]
        lags = [0.5 * model.ramp_peak_trig(600e-9, rate, 1.32) for rate in rates]
        gain, tau = model.fit_lag(rates, lags, 1.32)
        self.assertAlmostEqual(gain, 0.5, places=4)
        self.assertAlmostEqual(tau / 600e-9, 1, places=4)
        # the same two ramps in the other order
        gain, tau = model.fit_lag(rates[::-1], lags[::-1], 1.32)
        self.assertAlmostEqual(tau / 600e-9, 1, places=4)
        # a doubled time constant shows
        lags = [0.5 * model.ramp_peak_trig(1.2e-6, rate, 1.32) for rate in rates]
        self.assertAlmostEqual(model.fit_lag(rates, lags, 1.32)[1] / 1.2e-6, 1, places=3)

    def test_lag_law_refuses_other_shapes(self):
        for lags in ([0.5, 0.4], [0.5, 0.5], [0.3, 0.5], [0.0, 0.1], [0.4, float("nan")]):
            with self.assertRaises(model.FitError):
                model.fit_lag([2e6, 3e6], lags, 1.32)
        with self.assertRaises(model.FitError):
            model.fit_lag([2e6, 2e6], [0.4, 0.5], 1.32)

    def test_gate_lag_threshold(self):
        # b = 0.5, tau_G = 600 ns, V_on = 0.55 V: the lag reaches 0.55 V
        # where the ramp's own law reaches 1.1 V
        trigger = model.Trigger(tau_d=40e-9, v_set=0.6, gain_g=0.5, tau_g=600e-9, v_on=0.55)
        rate = trigger.gate_rate(1.32)
        self.assertAlmostEqual(0.5 * model.ramp_peak_trig(600e-9, rate, 1.32), 0.55, places=6)
        self.assertAlmostEqual(trigger.threshold(1.32), rate)
        # the detector's path is the slower here; with V_set at 0.1 V it leads
        self.assertGreater(trigger.detector_rate(1.32), rate)
        trigger.v_set = 0.1
        self.assertAlmostEqual(trigger.threshold(1.32), trigger.detector_rate(1.32))
        self.assertLess(trigger.threshold(1.32), rate)
        # a lag that can never reach V_on: the gate never fires the clamp
        trigger.v_on = 0.7
        self.assertEqual(trigger.gate_rate(1.32), math.inf)

    def test_hold_law(self):
        params = parameters(linear_clamp(1.0))
        self.assertAlmostEqual(params.hold(1.4), 1.2e-6 * math.log(2))
        self.assertEqual(params.hold(0.5), 0.0)


def trig_parameters(tau_d, v_set, v_off, v_feed=None):
    """A 1 ohm clamp on a 10 pF rail whose edge reaches TRIG in full, with a
    driver that never moves and tau_T at 1 us."""
    volts = np.array([0.0, 10.0])
    rail = model.Rail(volts, np.array([10e-12, 10e-12]), np.zeros(2), np.ones(2))
    return model.Parameters(tau_d, v_set, 1e-6, v_off, 30e-12, linear_clamp(1.0),
                            still_driver(), still_driver(), rail,
                            v_feed=v_set if v_feed is None else v_feed)


class HbmIntegration(unittest.TestCase):
    def test_resistor_peak_and_time(self):
        # 1 ohm clamp: the rail follows the network's current. The series
        # RLC has roots -6.9e6 and -1.931e8 1/s, so its current peaks at
        # 0.915 A, 17.9 ns after the edge.
        params = parameters(linear_clamp(1.0))
        times, states, _ = model.simulate_hbm(params, 0.0, stop=60e-9)
        v_peak, t_peak = model.peak(times, states)
        self.assertAlmostEqual(v_peak, 0.915, delta=0.01)
        self.assertAlmostEqual(t_peak, 17.9e-9, delta=1.0e-9)

    def test_hold_starts_where_the_feed_closes(self):
        # TRIG follows the rail's edge and decays with tau_D. It sets the
        # pair at 0.3 V on the rise and falls back through 0.3 V about 40 ns
        # in, on the rail's tail at 0.82 V, below its 0.91 V peak. The hold
        # runs tau_T ln(V_T0 / V_off) from there, with V_T0 the rail then.
        params = trig_parameters(40e-9, 0.3, 0.1)
        times, states, end = model.simulate_hbm(params, 0.0, stop=300e-9)
        trig = states[:, 3]
        set_at = int(np.argmax(trig >= 0.3))
        close = set_at + int(np.argmax(trig[set_at:] < 0.3))
        self.assertAlmostEqual(times[close], 40e-9, delta=2e-9)
        self.assertAlmostEqual(states[close, 0], 0.817, delta=0.01)
        self.assertAlmostEqual(end, times[close] + 1e-6 * math.log(states[close, 0] / 0.1),
                               delta=1e-12)
        # a start from the rail's peak would end the hold about 110 ns later
        v_peak, _ = model.peak(times, states)
        self.assertGreater(times[close] + params.hold(v_peak) - end, 80e-9)

    def test_feed_closes_at_its_own_level(self):
        # the pair sets at 0.1 V, but the feed closes only when TRIG falls
        # through 0.5 V, earlier on the tail, where the rail stands higher
        params = trig_parameters(40e-9, 0.1, 0.1, v_feed=0.5)
        times, states, end = model.simulate_hbm(params, 0.0, stop=200e-9)
        trig = states[:, 3]
        close = int(np.argmax((trig < 0.5) & (times > times[int(np.argmax(trig))])))
        self.assertAlmostEqual(end, times[close] + 1e-6 * math.log(states[close, 0] / 0.1),
                               delta=2e-9)
        # closing at the set level instead, later on the tail where the
        # rail is lower, ends the hold about 190 ns sooner
        late = trig_parameters(40e-9, 0.1, 0.1, v_feed=0.1)
        _, _, end_late = model.simulate_hbm(late, 0.0, stop=200e-9)
        self.assertGreater(end - end_late, 100e-9)

    def test_hold_runs_while_trig_stays_high(self):
        # with tau_D at 1 us, TRIG is still near 0.3 V at the end of a
        # 150 ns run, above V_set = 0.05 V, so the feed never closes
        params = trig_parameters(1e-6, 0.05, 0.01)
        _, states, end = model.simulate_hbm(params, 0.0, stop=150e-9)
        self.assertGreater(states[-1, 3], 0.25)
        self.assertIsNone(end)

    def test_half_clamp_doubles_rail(self):
        params = parameters(linear_clamp(2.0))
        times, states, _ = model.simulate_hbm(params, 0.0, stop=60e-9)
        self.assertAlmostEqual(model.peak(times, states)[0], 2 * 0.915, delta=0.02)

    def test_peak_either_order(self):
        times = np.arange(4.0)
        first = np.zeros((4, 5))
        first[:, 0] = [0, 3, 1, 2]
        second = np.zeros((4, 5))
        second[:, 0] = [0, 2, 1, 3]
        self.assertEqual(model.peak(times, first), (3.0, 1.0))
        self.assertEqual(model.peak(times, second), (3.0, 3.0))

    def test_on_time(self):
        params = parameters(linear_clamp(1.0))
        times = np.arange(10) * 1e-7
        states = np.zeros((10, 5))
        states[2:7, 0] = 3.0
        threshold = params.threshold()
        self.assertAlmostEqual(threshold, 2.4e-3, places=6)
        self.assertAlmostEqual(model.on_time(params, times, states), 7e-7)
        self.assertAlmostEqual(model.on_time(params, times, states, hold_end=5e-7), 5e-7)
        self.assertEqual(model.on_time(params, times, np.zeros((10, 5))), 0.0)
        # still on at the end of the run, with or without a hold past it
        states[2:, 0] = 3.0
        with self.assertRaises(model.FitError):
            model.on_time(params, times, states)
        with self.assertRaises(model.FitError):
            model.on_time(params, times, states, hold_end=2e-6)

    def test_gate_held_at_vss_after_a_discharge(self):
        # A driver that sinks 1 mA/V from a gate above VSS pulls the gate
        # down on the edge. Where its table also sources below VSS, the gate
        # stays near VSS while the rail falls; a table that ends at VSS lets
        # the gate follow the falling rail below VSS.
        trig = np.linspace(0, 3, 4)
        params = parameters(linear_clamp(1.0))
        params.rail = model.Rail(np.array([0.0, 10.0]), np.array([10e-12, 10e-12]),
                                 np.full(2, 0.5), np.zeros(2))
        lowest = {}
        for start in (-1.0, 0.0):
            grid = np.linspace(start, 3, 41)
            params.held = params.idle = model.Driver(
                trig, grid, np.repeat((1e-3 * grid)[:, None], 4, axis=1))
            _, states, _ = model.simulate_hbm(params, 0.0, stop=200e-9)
            lowest[start] = states[:, 4].min()
        self.assertGreater(lowest[-1.0], -0.15)
        self.assertLess(lowest[0.0], -0.3)


# --------------------------------------------------------------------------
# Block results
# --------------------------------------------------------------------------
class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_figure_once(self):
        self.assertEqual(runs.figure("vpeak_v = 2.5 at= 5e-06\n", "vpeak_v"), 2.5)
        with self.assertRaises(runs.RunError):
            runs.figure("vpeak_v = 2.5\nvpeak_v = 2.6\n", "vpeak_v")
        with self.assertRaises(runs.RunError):
            runs.figure("vpeak = 2.5\n", "vpeak_v")

    def test_missing_and_garbled_tables(self):
        with self.assertRaises(runs.RunError):
            runs.table(os.path.join(self.folder.name, "none.txt"), 2)
        with self.assertRaises(runs.RunError):
            runs.table(self.write("bad.txt", "0 1\n1 x\n"), 2)

    def test_driver_grid(self):
        rows = "".join(f"{t} {-(t + g)}\n" for g in (0.0, 0.1) for t in (0.0, 1.0, 2.0))
        driver = bench.driver_from(self.write("driver.txt", rows), start=0.0)
        self.assertAlmostEqual(driver.current(1.0, 0.1), 1.1)
        # the model's tables start below VSS
        driver = bench.driver_from(self.write("driver.txt", rows))
        self.assertAlmostEqual(driver.current(1.0, -0.9), 1.1)
        with self.assertRaises(model.FitError):
            bench.driver_from(self.write("short.txt", rows + "0.0 0.0\n"))

    def test_slices_scale_driver_and_clamp(self):
        rows = "".join(f"{t} {-(t + g)}\n" for g in (0.0, 0.1) for t in (0.0, 1.0, 2.0))
        driver = bench.driver_from(self.write("driver.txt", rows), start=0.0, slices=4)
        self.assertAlmostEqual(driver.current(1.0, 0.1), 4.4)
        self.write("clamp_iv.txt", "".join(f"{v} {0.3 * v * v}\n" for v in (0.0, 1.0, 2.0, 3.0)))
        one = bench.clamp_from(self.folder.name, 1)
        four = bench.clamp_from(self.folder.name, 4)
        self.assertAlmostEqual(four.current(2.5) / one.current(2.5), 4.0)
        self.assertLess(four.voltage(1.0), one.voltage(1.0))

    def test_rail_lines(self):
        good = "rail 0 9.5 0.5 0.8 0\nrail 1 11.0 0.33 0.91 1e-9\n"
        self.write("rail_ac.txt", good)
        rail = bench.rail_from(self.folder.name)
        self.assertAlmostEqual(rail.at(0.5)[0], 10.25e-12)
        self.write("rail_ac.txt", good + "rail 2 garbled\n")
        with self.assertRaises(runs.RunError):
            bench.rail_from(self.folder.name)
        self.write("rail_ac.txt", good + "rail 2 -510 0.45 0.92 1.9\n")
        with self.assertRaises(runs.RunError):
            bench.rail_from(self.folder.name)

    def test_hold_log(self):
        # thyristor_hold's lines on the law t_hold = 1.2 us ln(V_T0 / 0.7 V)
        # from the anode once the feed has closed; the figures from the set
        # pulse on a start 0.3 V higher are not the ones to fit
        text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        for tag, volts in (("1p32", 1.32), ("2p0", 2.0), ("2p5", 2.5), ("3p0", 3.0)):
            hold = 1.2e-6 * math.log(volts / 0.7)
            text += (f"v_a_{tag}_v          =  {volts + 0.3:.6e}\n"
                     f"t_g1_{tag}           =  {9.15e-6 + hold:.6e}\n"
                     f"t_hold_{tag}_ns = {hold * 1e9 + 150:.6g}\n"
                     f"v_a_closed_{tag}_v   =  {volts:.6e}\n"
                     f"t_hold_closed_{tag}_ns = {hold * 1e9:.6g}\n")
        (tau, v_off), tags, _, _ = bench.hold_from(text)
        self.assertEqual(tags, ["1p32", "2p0", "2p5", "3p0"])
        self.assertAlmostEqual(tau, 1.2e-6, delta=2e-9)
        self.assertAlmostEqual(v_off, 0.7, delta=2e-3)
        with self.assertRaises(runs.RunError):
            bench.hold_from(text.replace("v_a_closed_2p0_v", "v_a_closed_2p0"))
        (_, _), tags, _, _ = bench.hold_from(text.replace("t_g1_3p0 ", "t_g1_x "))
        self.assertEqual(tags, ["1p32", "2p0", "2p5"])


class MapAgreement(unittest.TestCase):
    def test_prediction_and_factor(self):
        # threshold 4e6 V/s: a ramp at 1e7 that fires and one at 1e6 that
        # stays quiet are predicted; a quiet 5e6 lies within 1.5 of it
        self.assertEqual(plot_map.compare(1e7, True, 4e6), (True, 1.0))
        self.assertEqual(plot_map.compare(1e6, False, 4e6), (True, 1.0))
        agrees, ratio = plot_map.compare(5e6, False, 4e6)
        self.assertTrue(agrees)
        self.assertAlmostEqual(ratio, 1.25)
        # a ramp at 3e6 that fires lies 1.33 below a 4e6 threshold, one at
        # 1e6 four times below it, and a quiet 1e7 2.5 times above it
        self.assertEqual(plot_map.compare(3e6, True, 4e6)[0], True)
        agrees, ratio = plot_map.compare(1e6, True, 4e6)
        self.assertFalse(agrees)
        self.assertAlmostEqual(ratio, 4.0)
        agrees, ratio = plot_map.compare(1e7, False, 4e6)
        self.assertFalse(agrees)
        self.assertAlmostEqual(ratio, 2.5)
        # no threshold: every ramp that fires differs without bound
        self.assertEqual(plot_map.compare(1e7, True, math.inf), (False, math.inf))

    def test_block_log(self):
        names, optional = ("detector_rate_vps", "ramp_threshold_vps"), ("gate_rate_vps",)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trigger.log")
            with open(path, "w") as handle:
                handle.write("trigger tt temp=27.0 vdd=1.2: detector_rate_vps=2e7, "
                             "ramp_threshold_vps=2e7\n"
                             "trigger fast temp=105.0 vdd=1.32: detector_rate_vps=2.3e7, "
                             "gate_rate_vps=2.7e6, ramp_threshold_vps=2.7e6\n")
            points = plot_map.read_points(path, "trigger", names, optional)
            self.assertNotIn("gate_rate_vps", points[next(k for k in points if k[0] == "tt")])
            fast = points[next(k for k in points if k[0] == "fast")]
            self.assertEqual(fast["gate_rate_vps"], 2.7e6)
            for bad in ("gate_rate_vps=none, ramp_threshold_vps=2e7",
                        "gate_rate_vps=2.7e6"):
                with open(path, "w") as handle:
                    handle.write(f"trigger tt temp=27.0 vdd=1.2: detector_rate_vps=2e7, {bad}\n")
                with self.assertRaises(SystemExit):
                    plot_map.read_points(path, "trigger", names, optional)

    def test_rates_must_be_positive(self):
        with self.assertRaises(ValueError):
            plot_map.compare(0.0, True, 4e6)


class TriggerLogs(unittest.TestCase):
    def test_trigger_from_block_logs(self):
        volts = np.linspace(0, 4, 201)
        clamp = model.Clamp(volts, 1e-3 * 10 ** ((volts - 0.6) / 0.08))
        lags = {tag: 0.5 * model.ramp_peak_trig(600e-9, rate, 1.32)
                for tag, rate in bench.LAG_RATES.items()}
        lag_log = "".join(f"gate_lag_{tag}_v = {lag:.6g}\n" for tag, lag in lags.items())
        trigger = bench.trigger_from("tau_ns = 40\n", "v_set_v = 0.6\n", lag_log, clamp, 1.32)
        self.assertAlmostEqual(trigger.tau_d, 40e-9)
        self.assertAlmostEqual(trigger.gain_g, 0.5, places=3)
        self.assertAlmostEqual(trigger.tau_g / 600e-9, 1, places=3)
        self.assertAlmostEqual(trigger.v_on, 0.6, places=4)
        with self.assertRaises(runs.RunError):
            bench.trigger_from("tau_ns = 40\n", "v_set_v = 0.6\n",
                               lag_log.replace("gate_lag_3e6_v", "gate_lag_3e6"), clamp, 1.32)


class Environment(unittest.TestCase):
    def test_missing_or_garbled_fails(self):
        keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        saved = {key: os.environ.get(key) for key in keys}
        self.addCleanup(lambda: [os.environ.pop(key, None) if value is None
                                 else os.environ.__setitem__(key, value)
                                 for key, value in saved.items()])
        for key in keys:
            os.environ[key] = "x"
        os.environ["SIGNOFF_VDD"] = "1.2"
        self.assertEqual(runs.signoff_environment(), ("x", "x", "x", 1.2))
        os.environ["SIGNOFF_VDD"] = "high"
        with self.assertRaises(runs.RunError):
            runs.signoff_environment()
        del os.environ["SIGNOFF_HEADER"]
        with self.assertRaises(runs.RunError):
            runs.signoff_environment()


class Decks(unittest.TestCase):
    def write(self, folder, netlist_text, header_text=".temp 27\n.param vdd=1.2\n"):
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as handle:
            handle.write(header_text)
        with open(netlist, "w") as handle:
            handle.write(netlist_text)
        return header, netlist

    EXTRACTED = ("* sevrail_trigger, extracted by Magic\n.subckt sevrail_trigger VDD VSS TM TRIG HOLD_N\n"
                 ".ends\n* sevrail_slice, extracted by Magic\n.subckt sevrail_slice VDD VSS TRIG HOLD_N\n"
                 ".ends\n")

    def test_header_supply_and_inner_nets(self):
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = self.write(folder, self.EXTRACTED)
            hbm = os.path.join(ROOT, "benches", "hbm.sp")
            text = runs.deck_text(hbm, header, netlist, 0.0)
            self.assertIn(".param vdd=0.0", text)
            self.assertNotIn(".param vdd=1.2", text)
            self.assertIn("v(xdut.xtrg.xthy_g1)", text)
            self.assertNotIn("xdut.xtrg.xthy.g1", text)
            text = runs.deck_text(os.path.join(ROOT, "model", "decks", "rail_ac.sp"), header, netlist)
            self.assertIn("v(xdut.xtrg.xthy_g1)", text)
            self.assertNotIn("xdut.xtrg.xthy.g1", text)
            self.assertIn("v(xdut.xs1.gate)", text)
            text = runs.deck_text(hbm, header, netlist, 0.0, {"vhbm": 250})
            self.assertIn(".param vhbm = 250", text)
            self.assertNotIn("1500", text)
            with self.assertRaises(runs.RunError):
                runs.deck_text(hbm, header, netlist, 0.0, {"vhbx": 250})
            header, netlist = self.write(folder, self.EXTRACTED, ".temp 27\n")
            with self.assertRaises(runs.RunError):
                runs.deck_text(hbm, header, netlist, 0.0)

    def test_top_level_read_in_where_not_supplied(self):
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = self.write(folder, self.EXTRACTED)
            text = runs.deck_text(os.path.join(ROOT, "benches", "hbm.sp"), header, netlist, 0.0)
            self.assertEqual(text.count(".subckt sevrail VDD VSS TM"), 1)
            supplied = self.EXTRACTED + ".subckt sevrail VDD VSS TM\n.ends\n"
            header, netlist = self.write(folder, supplied)
            text = runs.deck_text(os.path.join(ROOT, "benches", "hbm.sp"), header, netlist, 0.0)
            self.assertNotIn(".subckt sevrail VDD VSS TM", text)

    def test_schematic_names_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            header, netlist = self.write(folder, ".subckt sevrail_trigger VDD VSS TM TRIG HOLD_N\n.ends\n"
                                                 ".subckt sevrail_slice VDD VSS TRIG HOLD_N\n.ends\n")
            text = runs.deck_text(os.path.join(ROOT, "model", "decks", "rail_ac.sp"), header, netlist)
            self.assertIn("v(xdut.xtrg.xthy.g1)", text)

    def test_probe_names(self):
        cells = runs.subcircuits(["Xdut a b c top", ".subckt top A B C", "XT A B flat",
                                  "XS A B plain", ".ends", ".subckt plain A B", "XI A B flat", ".ends"])
        self.assertEqual(runs.probe_names("v(xdut.xt.xi.n)", cells, {"flat"}), "v(xdut.xt.xi_n)")
        self.assertEqual(runs.probe_names("v(xdut.xs.xi.n.m)", cells, {"flat"}), "v(xdut.xs.xi.n_m)")
        self.assertEqual(runs.probe_names("v(xdut.xs.n)", cells, {"flat"}), "v(xdut.xs.n)")
        self.assertEqual(runs.probe_names("v(xother.a.b)", cells, {"flat"}), "v(xother.a.b)")


class Slices(unittest.TestCase):
    def count(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "top.spice")
            with open(path, "w") as handle:
                handle.write(text)
            return model.slice_count(path)

    def test_known_counts(self):
        self.assertEqual(model.slice_count(os.path.join(ROOT, "cells", "sevrail.spice")), 4)
        eight = "".join(f"XS{n} VDD VSS TRIG HOLD_N sevrail_slice\n" for n in range(8))
        self.assertEqual(self.count(".subckt sevrail VDD VSS TM\nXTRG VDD VSS TM TRIG HOLD_N sevrail_trigger\n"
                                    + eight + ".ends\n"), 8)

    def test_other_subcircuits_and_comments_not_counted(self):
        text = ("* XS9 VDD VSS TRIG HOLD_N sevrail_slice\n.subckt other A\nXS1 A A A A sevrail_slice\n.ends\n"
                ".subckt sevrail VDD VSS TM\nXS1 VDD VSS TRIG HOLD_N sevrail_slice\n.ends\n")
        self.assertEqual(self.count(text), 1)

    def test_missing_or_empty_fails(self):
        with self.assertRaises(model.FitError):
            model.slice_count("/nonexistent/sevrail.spice")
        with self.assertRaises(model.FitError):
            self.count(".subckt other A\n.ends\n")
        with self.assertRaises(model.FitError):
            self.count(".subckt sevrail VDD VSS TM\nXTRG VDD VSS TM TRIG HOLD_N sevrail_trigger\n.ends\n")


if __name__ == "__main__":
    unittest.main()
