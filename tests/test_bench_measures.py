# ==========================================================================
# test_bench_measures.py : bench measurements on known waveforms
# ==========================================================================
"""Runs the benches' own measurement includes on synthetic waveforms.

The decks in tests/cases/ stand in for the clamp with ideal sources, so
each figure has a known answer. Needs ngspice on PATH, and no kit.
"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)")

# measures that the includes pre-set and expect to fail in some runs, as the
# bench entries of signoff/sevrail.toml list them in may_fail
MAY_FAIL = ("t_turn_on", "t_moff", "t_set", "t_reset", "t_fall")


class DeckError(RuntimeError):
    pass


def pwl(points):
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def run_deck(case, fields, benches=BENCHES):
    """Fill a case deck, run ngspice on it and return its printed figures."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    with open(os.path.join(HERE, "cases", case)) as handle:
        text = handle.read()
    fields = dict(fields, BENCHES=benches)
    for slice_number in range(1, 5):
        if "GATE" in fields:
            fields.setdefault(f"GATE{slice_number}", fields["GATE"])
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z_]+@", text):
        raise DeckError(f"{case}: a placeholder was left unfilled")
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "deck.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    errors = []
    for line in log.splitlines():
        if not re.search(r"error|failed|no such|not found|can't", line, re.I):
            continue
        expected = re.search(r"meas(ure)?\s+(tran\s+)?(\w+)", line)
        if expected and expected.group(3) in MAY_FAIL and "no such" not in line:
            continue
        errors.append(line)
    if result.returncode != 0 or errors:
        raise DeckError(f"{case}: ngspice failed: {errors[:3]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# waveform pieces
def clamp_on_then_off(off_time):
    """GATE falls at the stress and rises back at off_time."""
    return pwl([(0, 1.32), (5.0005e-6, 1.32), (5.0015e-6, 0.0),
                (off_time, 0.0), (off_time + 1e-9, 1.32), (10e-6, 1.32)])


def state_set_then_reset(reset_time, end=10e-6):
    return pwl([(0, 0.0), (5.001e-6, 0.0), (5.002e-6, 2.0),
                (reset_time, 0.5), (reset_time + 1e-9, 0.0), (end, 0.0)])


class HoldTest(unittest.TestCase):

    def hold(self, gate, g1):
        return run_deck("measure_hold.sp", {"GATE": gate, "G1": g1})["t_hold_ns"]

    def test_gate_release_first(self):
        hold = self.hold(clamp_on_then_off(5.9e-6), state_set_then_reset(6.2e-6))
        self.assertAlmostEqual(hold, 900.4, delta=2.0)

    def test_thyristor_reset_first(self):
        hold = self.hold(clamp_on_then_off(6.0e-6), state_set_then_reset(5.5e-6))
        self.assertAlmostEqual(hold, 500.9, delta=2.0)

    def test_dip_on_the_way_up_is_not_a_reset(self):
        # G1 creeps past 0.25 V, dips back to 0.23 V, then sets and resets at
        # 6.0 us; the gate stays on to 6.5 us
        g1 = pwl([(0, 0.0), (5.001e-6, 0.0), (5.002e-6, 0.26), (5.003e-6, 0.23),
                  (5.010e-6, 0.23), (5.020e-6, 1.0), (6.0e-6, 0.5), (6.0e-6 + 1e-9, 0.0),
                  (10e-6, 0.0)])
        hold = self.hold(clamp_on_then_off(6.5e-6), g1)
        self.assertAlmostEqual(hold, 1000.5, delta=2.0)

    def test_state_never_set_leaves_the_gate(self):
        # G1 rises to 0.4 V only and falls back at 5.5 us: no set, no reset
        g1 = pwl([(0, 0.0), (5.001e-6, 0.0), (5.002e-6, 0.4), (5.5e-6, 0.4),
                  (5.501e-6, 0.0), (10e-6, 0.0)])
        hold = self.hold(clamp_on_then_off(5.9e-6), g1)
        self.assertAlmostEqual(hold, 900.4, delta=2.0)

    def test_neither_ends(self):
        hold = self.hold(clamp_on_then_off(20e-6), state_set_then_reset(20e-6, 21e-6))
        self.assertAlmostEqual(hold, 5000.0, delta=2.0)

    def test_clamp_never_on(self):
        hold = self.hold(pwl([(0, 1.32), (10e-6, 1.32)]), state_set_then_reset(6.2e-6))
        self.assertEqual(hold, 0.0)

    def test_missing_state_node_fails(self):
        with open(os.path.join(HERE, "cases", "measure_hold.sp")) as handle:
            self.assertIn("xthy_g1", handle.read())
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(BENCHES, "hold.inc")) as handle:
                text = handle.read().replace("xdut.xtrg.xthy_g1", "xdut.xtrg.xthy_nothing")
            with open(os.path.join(folder, "hold.inc"), "w") as handle:
                handle.write(text)
            with self.assertRaises(DeckError):
                run_deck("measure_hold.sp",
                         {"GATE": clamp_on_then_off(5.9e-6),
                          "G1": state_set_then_reset(6.2e-6)}, benches=folder)

    def test_first_slice_off_ends_the_hold(self):
        # one slice lets go at 5.7 us, the others at 5.9 us, in either place
        g1 = state_set_then_reset(6.2e-6)
        for early in ("GATE1", "GATE4"):
            fields = {"GATE": clamp_on_then_off(5.9e-6), "G1": g1, early: clamp_on_then_off(5.7e-6)}
            hold = run_deck("measure_hold.sp", fields)["t_hold_ns"]
            self.assertAlmostEqual(hold, 700.4, delta=2.0, msg=early)

    def test_missing_slice_gate_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(BENCHES, "hold.inc"), folder)
            with open(os.path.join(BENCHES, "gates.inc")) as handle:
                text = handle.read().replace("xdut.xs3.gate", "xdut.xs3.nothing")
            with open(os.path.join(folder, "gates.inc"), "w") as handle:
                handle.write(text)
            with self.assertRaises(DeckError):
                run_deck("measure_hold.sp",
                         {"GATE": clamp_on_then_off(5.9e-6),
                          "G1": state_set_then_reset(6.2e-6)}, benches=folder)

    def test_missing_include_fails(self):
        with self.assertRaises(DeckError):
            run_deck("measure_hold.sp",
                     {"GATE": clamp_on_then_off(5.9e-6),
                      "G1": state_set_then_reset(6.2e-6)}, benches="/nonexistent")


class ReleaseTest(unittest.TestCase):
    QUIET_TRIG = pwl([(0, 0.0), (20e-6, 0.0)])

    def release(self, load, gate=None, g1=None, trig=None, slices=None):
        return run_deck("measure_release.sp", dict({
            "ILOAD": load,
            "GATE": gate or clamp_on_then_off(7.0e-6),
            "G1": g1 or state_set_then_reset(6.5e-6, 20e-6),
            "TRIG": trig or self.QUIET_TRIG}, **(slices or {})))

    def test_release_time(self):
        # 50 mA until 7.0 us, then down to 0 at 7.1 us: 10 uA at 7.09998 us
        load = pwl([(0, 0), (5.2e-6, 0), (5.21e-6, 50e-3), (7.0e-6, 50e-3),
                    (7.1e-6, 0), (20e-6, 0)])
        figures = self.release(load)
        self.assertAlmostEqual(figures["t_release_us"], 1.98998, delta=0.002)

    def test_never_released(self):
        load = pwl([(0, 0), (5.2e-6, 0), (5.21e-6, 40e-3), (20e-6, 40e-3)])
        self.assertAlmostEqual(self.release(load)["t_release_us"], 14.89, delta=0.001)

    def test_current_back_in_last_two_microseconds(self):
        # the last falling crossing is at 7.1 us, but the current is back at
        # 1 mA from 19 us, so the run reads as never released
        load = pwl([(0, 0), (5.2e-6, 0), (5.21e-6, 50e-3), (7.0e-6, 50e-3),
                    (7.1e-6, 0), (19e-6, 0), (19.01e-6, 1e-3), (20e-6, 1e-3)])
        self.assertAlmostEqual(self.release(load)["t_release_us"], 14.89, delta=0.001)

    def test_only_rising_crossing(self):
        # current starts above 10 uA only after the stress: no falling crossing
        load = pwl([(0, 0), (8e-6, 0), (8.1e-6, 20e-3), (20e-6, 20e-3)])
        self.assertAlmostEqual(self.release(load)["t_release_us"], 14.89, delta=0.001)

    def test_never_above_threshold(self):
        load = pwl([(0, 0), (5.2e-6, 0), (5.21e-6, 5e-6), (20e-6, 5e-6)])
        self.assertEqual(self.release(load)["t_release_us"], 0.0)

    def test_gate_falls(self):
        load = pwl([(0, 0), (20e-6, 0)])
        once = self.release(load)["gate_falls"]
        twice_gate = pwl([(0, 1.32), (5.0005e-6, 1.32), (5.0015e-6, 0.0),
                          (7.0e-6, 0.0), (7.001e-6, 1.32), (9.0e-6, 1.32),
                          (9.001e-6, 0.0), (10e-6, 0.0), (10.001e-6, 1.32),
                          (20e-6, 1.32)])
        twice = self.release(load, gate=twice_gate)["gate_falls"]
        self.assertEqual(once, 1.0)
        self.assertEqual(twice, 2.0)

    TWICE = pwl([(0, 1.32), (5.0005e-6, 1.32), (5.0015e-6, 0.0), (7.0e-6, 0.0),
                 (7.001e-6, 1.32), (9.0e-6, 1.32), (9.001e-6, 0.0), (10e-6, 0.0),
                 (10.001e-6, 1.32), (20e-6, 1.32)])
    NEVER = pwl([(0, 1.32), (20e-6, 1.32)])

    def test_one_slice_falls_twice(self):
        load = pwl([(0, 0), (20e-6, 0)])
        for slice_name in ("GATE1", "GATE4"):
            figures = self.release(load, slices={slice_name: self.TWICE})
            self.assertEqual(figures["gate_falls"], 2.0, msg=slice_name)
            self.assertEqual(figures["gate_falls_" + slice_name[-1]], 2.0)

    def test_one_slice_never_on(self):
        load = pwl([(0, 0), (20e-6, 0)])
        for slice_name in ("GATE2", "GATE3"):
            figures = self.release(load, slices={slice_name: self.NEVER})
            self.assertEqual(figures["gate_falls"], 0.0, msg=slice_name)

    def test_twice_outweighs_never(self):
        load = pwl([(0, 0), (20e-6, 0)])
        for twice, never in (("GATE1", "GATE4"), ("GATE4", "GATE1")):
            figures = self.release(load, slices={twice: self.TWICE, never: self.NEVER})
            self.assertEqual(figures["gate_falls"], 2.0, msg=twice)

    def test_trig_after_reset(self):
        # a 0.5 V TRIG spike before the reset at 6.5 us is not counted,
        # a 0.07 V bump after it is
        load = pwl([(0, 0), (20e-6, 0)])
        trig = pwl([(0, 0), (5.5e-6, 0), (5.6e-6, 0.5), (5.7e-6, 0),
                    (8e-6, 0), (8.1e-6, 0.07), (8.2e-6, 0), (20e-6, 0)])
        figures = self.release(load, trig=trig)
        self.assertAlmostEqual(figures["trig_after_v"], 0.07, delta=0.002)
        trig_late = pwl([(0, 0), (8e-6, 0), (8.1e-6, 0.5), (8.2e-6, 0),
                         (20e-6, 0)])
        self.assertAlmostEqual(self.release(load, trig=trig_late)["trig_after_v"],
                               0.5, delta=0.002)


class PeakTest(unittest.TestCase):
    MARGIN = "let margin = v(vdd) - v(xdut.gate)"

    def peak(self, vdd, gate, margin=MARGIN):
        return run_deck("measure_peak.sp", {"VDD": vdd, "GATE": gate, "MARGIN": margin})

    @staticmethod
    def two_peaks(first, second):
        """Rail peaks of the given heights at 5.5 us and 7.0 us."""
        return pwl([(0, 1.32), (5.4e-6, 1.32), (5.5e-6, first), (5.6e-6, 1.32),
                    (6.9e-6, 1.32), (7.0e-6, second), (7.1e-6, 1.32), (10e-6, 1.32)])

    # GATE sits 1.0 V under the first peak and 0.3 V under the second
    GATE = pwl([(0, 1.32), (5.4e-6, 1.32), (5.5e-6, 1.9), (5.6e-6, 1.32),
                (6.9e-6, 1.32), (7.0e-6, 2.6), (7.1e-6, 1.32), (10e-6, 1.32)])

    def test_first_peak_higher(self):
        figures = self.peak(self.two_peaks(2.9, 2.5), self.GATE)
        self.assertAlmostEqual(figures["vpeak_v"], 2.9, delta=0.005)
        self.assertAlmostEqual(figures["gate_margin_peak_v"], 1.0, delta=0.005)

    def test_second_peak_higher(self):
        figures = self.peak(self.two_peaks(2.5, 2.9), self.GATE)
        self.assertAlmostEqual(figures["vpeak_v"], 2.9, delta=0.005)
        self.assertAlmostEqual(figures["gate_margin_peak_v"], 0.3, delta=0.005)

    def test_gate_above_rail_gives_negative_margin(self):
        gate = pwl([(0, 1.32), (5.4e-6, 1.32), (5.5e-6, 3.4), (5.6e-6, 1.32), (10e-6, 1.32)])
        figures = self.peak(self.two_peaks(2.9, 2.5), gate)
        self.assertAlmostEqual(figures["gate_margin_peak_v"], -0.5, delta=0.005)

    def test_spike_before_window_ignored(self):
        vdd = pwl([(0, 1.32), (1.0e-6, 1.32), (1.1e-6, 5.0), (1.2e-6, 1.32),
                   (5.4e-6, 1.32), (5.5e-6, 2.9), (5.6e-6, 1.32), (10e-6, 1.32)])
        figures = self.peak(vdd, self.GATE)
        self.assertAlmostEqual(figures["vpeak_v"], 2.9, delta=0.005)

    def test_missing_margin_fails(self):
        with self.assertRaises(DeckError):
            self.peak(self.two_peaks(2.9, 2.5), self.GATE, margin="")

    def test_missing_include_fails(self):
        with self.assertRaises(DeckError):
            run_deck("measure_peak.sp", {"VDD": self.two_peaks(2.9, 2.5), "GATE": self.GATE,
                                         "MARGIN": self.MARGIN}, benches="/nonexistent")


if __name__ == "__main__":
    unittest.main()
