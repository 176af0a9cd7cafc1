# ==========================================================================
# test_tables.py : tests of table measurement code, no ngspice
# ==========================================================================
"""Unit tests for measure.py, ngrun.py and the reductions in sweep.py.

Synthetic waveforms with known answers; a fake ngspice and a fake kit stand
in for the real ones. Run from the repository root:
    python3 -m unittest discover -s tables -p 'test_*.py'
"""

import math
import os
import stat
import sys
import tempfile
import textwrap
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure as ms   # noqa: E402
import ngrun           # noqa: E402
import sweep           # noqa: E402


def pwl(t, points):
    """Piecewise-linear waveform through (time, value) points."""
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


# inverter-like stimulus: input rises at 1.0 ns and falls at 5.0 ns (50% points),
# output falls 0.3 ns after the rise and rises 0.7 ns after the fall
T_IN_RISE, T_IN_FALL = 1.0e-9, 5.0e-9
TPHL, TPLH = 0.3e-9, 0.7e-9
VDD = 1.2


def stimulus():
    t = np.arange(0, 8e-9, 1.7e-12)
    r = 50e-12
    vin = pwl(t, [(0, 0), (T_IN_RISE - r, 0), (T_IN_RISE + r, VDD),
                  (T_IN_FALL - r, VDD), (T_IN_FALL + r, 0), (8e-9, 0)])
    a, b = T_IN_RISE + TPHL, T_IN_FALL + TPLH
    vout = pwl(t, [(0, VDD), (a - 2 * r, VDD), (a + 2 * r, 0),
                   (b - 2 * r, 0), (b + 2 * r, VDD), (8e-9, VDD)])
    return t, vin, vout


class TestCrossing(unittest.TestCase):
    def test_rise_and_fall(self):
        x = np.linspace(0, 1, 11)
        self.assertAlmostEqual(ms.crossing(x, 2 * x, 1.0, "rise"), 0.5, places=12)
        self.assertAlmostEqual(ms.crossing(x, 1 - x, 0.25, "fall"), 0.75, places=12)

    def test_wrong_edge_raises(self):
        x = np.linspace(0, 1, 11)
        with self.assertRaises(ms.MeasureError):
            ms.crossing(x, x, 0.5, "fall")
        with self.assertRaises(ms.MeasureError):
            ms.crossing(x, x, 0.5, "up")

    def test_start_skips_earlier_crossing(self):
        x = np.linspace(0, 4, 401)
        y = np.abs(((x + 1) % 2) - 1)          # triangle, rises through 0.5 at 0.5, 2.5
        self.assertAlmostEqual(ms.crossing(x, y, 0.5, "rise"), 0.5, places=9)
        self.assertAlmostEqual(ms.crossing(x, y, 0.5, "rise", start=1.0), 2.5, places=9)
        self.assertAlmostEqual(ms.crossing(x, y, 0.5, "fall"), 1.5, places=9)

    def test_log_interpolation(self):
        x = np.linspace(0, 2, 5)               # coarse: 0.5 V steps
        y = 10.0 ** x
        self.assertAlmostEqual(ms.crossing(x, y, 10 ** 0.3, "rise", log=True), 0.3, places=12)
        # linear interpolation would be well off on this grid
        self.assertGreater(abs(ms.crossing(x, y, 10 ** 0.3, "rise") - 0.3), 0.05)

    def test_garbled_input_raises(self):
        with self.assertRaises(ms.MeasureError):
            ms.crossing([0, 1, 2], [0, 1], 0.5, "rise")
        with self.assertRaises(ms.MeasureError):
            ms.crossing([0, 1, 2], [0, float("nan"), 2], 0.5, "rise")
        with self.assertRaises(ms.MeasureError):
            ms.crossing([0, 2, 1], [0, 1, 2], 0.5, "rise")
        with self.assertRaises(ms.MeasureError):
            ms.crossing([0, 1], [0, -1], 0.5, "fall", log=True)


class TestThreshold(unittest.TestCase):
    S = 0.085                                  # V per decade

    def curve(self, vt, i_crit, step=0.005):
        v = np.arange(0, 1.5 + step / 2, step)
        return v, i_crit * 10 ** ((v - vt) / self.S)

    def test_known_threshold(self):
        i_crit = 100e-9 * 10 / 0.6
        v, i = self.curve(0.6321, i_crit)
        self.assertAlmostEqual(ms.vth_constant_current(v, i, i_crit), 0.6321, delta=1e-9)

    def test_factor_of_two_in_criterion_is_seen(self):
        i_crit = 2e-6
        v, i = self.curve(0.65, i_crit)
        got = ms.vth_constant_current(v, i, 2 * i_crit)
        self.assertAlmostEqual(got, 0.65 + self.S * math.log10(2), delta=1e-9)
        self.assertGreater(got - 0.65, 0.02)

    def test_off_range_or_bad_current_raises(self):
        v, i = self.curve(0.6, 1e-6)
        with self.assertRaises(ms.MeasureError):
            ms.vth_constant_current(v, i, 1e9)             # above the sweep
        with self.assertRaises(ms.MeasureError):
            ms.vth_constant_current(v, -i, 1e-6)          # unsigned pmos current
        with self.assertRaises(ms.MeasureError):
            ms.vth_constant_current(v, i[::-1], 1e-6)     # falling curve
        with self.assertRaises(ms.MeasureError):
            ms.vth_constant_current(v[:-1], i, 1e-6)


class TestGmOverId(unittest.TestCase):
    def test_exponential(self):
        n, ut = 1.4, 0.025852
        v = np.arange(0, 0.5, 0.005)
        g = ms.gm_over_id(v, 1e-12 * np.exp(v / (n * ut)))
        np.testing.assert_allclose(g, 1 / (n * ut), rtol=1e-9)

    def test_square_law(self):
        v = np.arange(0.7, 3.3, 0.005)
        g = ms.gm_over_id(v, 1e-4 * (v - 0.5) ** 2)
        np.testing.assert_allclose(g, 2 / (v - 0.5), rtol=2e-3)

    def test_zero_current_raises(self):
        with self.assertRaises(ms.MeasureError):
            ms.gm_over_id([0, 1, 2], [0, 1, 2])


class TestSample(unittest.TestCase):
    def test_interpolates(self):
        self.assertAlmostEqual(ms.sample([1.1, 1.2, 1.3], [1, 3, 7], 1.25), 5.0, places=12)
        self.assertAlmostEqual(ms.sample([1.1, 1.2, 1.3], [1, 3, 7], 1.3), 7.0, places=12)

    def test_outside_raises(self):
        with self.assertRaises(ms.MeasureError):
            ms.sample([1.1, 1.2, 1.3], [1, 3, 7], 1.32)

    def test_settled(self):
        self.assertEqual(ms.settled([0, 1], [1.19, 1.19], 0.5, 1.2, 0.02), 1.19)
        with self.assertRaises(ms.MeasureError):
            ms.settled([0, 1], [1.0, 1.0], 0.5, 1.2, 0.02)


class TestDelay(unittest.TestCase):
    def test_fall_and_rise_delays(self):
        t, vin, vout = stimulus()
        self.assertAlmostEqual(ms.delay(t, vin, vout, VDD / 2, "rise"), TPHL, delta=1e-15)
        self.assertAlmostEqual(ms.delay(t, vin, vout, VDD / 2, "fall"), TPLH, delta=1e-15)
        self.assertAlmostEqual(ms.delay(t, vin, vout, VDD / 2, "fall", start=3e-9),
                               TPLH, delta=1e-15)

    def test_non_inverting_on_inverter_raises(self):
        t, vin, vout = stimulus()
        with self.assertRaises(ms.MeasureError):
            ms.delay(t, vin, vout, VDD / 2, "rise", inverting=False)

    def test_missing_output_edge_raises(self):
        t, vin, _ = stimulus()
        with self.assertRaises(ms.MeasureError):
            ms.delay(t, vin, np.full_like(t, VDD), VDD / 2, "rise")
        with self.assertRaises(ms.MeasureError):
            ms.delay(t, vin, np.full(len(t) - 1, VDD), VDD / 2, "rise")
        with self.assertRaises(ms.MeasureError):
            ms.delay(t, vin, vin, VDD / 2, "sideways")


class TestWorst(unittest.TestCase):
    def test_both_orders(self):
        a = {"corner": "tt", "v": 1.0}
        b = {"corner": "ss", "v": 3.0}
        for rows in ([a, b], [b, a]):
            self.assertIs(ms.worst(rows, "v", "max"), b)
            self.assertIs(ms.worst(rows, "v", "min"), a)

    def test_negative_values(self):
        a, b = {"v": -1.0}, {"v": -3.0}
        for rows in ([a, b], [b, a]):
            self.assertIs(ms.worst(rows, "v", "max"), a)
            self.assertIs(ms.worst(rows, "v", "min"), b)

    def test_bad_input_raises(self):
        with self.assertRaises(ms.MeasureError):
            ms.worst([], "v", "max")
        with self.assertRaises(ms.MeasureError):
            ms.worst([{"v": 1.0}, {"w": 2.0}], "v", "max")
        with self.assertRaises(ms.MeasureError):
            ms.worst([{"v": float("nan")}], "v", "max")
        with self.assertRaises(ms.MeasureError):
            ms.worst([{"v": 1.0}], "v", "worst")


class TempDir(unittest.TestCase):
    def setUp(self):
        self._td = tempfile.TemporaryDirectory()
        self.tmp = self._td.name

    def tearDown(self):
        self._td.cleanup()

    def write(self, name, text):
        p = os.path.join(self.tmp, name)
        with open(p, "w") as f:
            f.write(text)
        return p


class TestParseWrdata(TempDir):
    GOOD = (" v-sweep         i(vi_a)         i(vi_b)\n"
            " 0.00000000e+00  1.00000000e-09 -2.00000000e-09\n"
            " 5.00000000e-03  1.50000000e-09 -2.50000000e-09\n")

    def test_good(self):
        d = ngrun.parse_wrdata(self.write("a.txt", self.GOOD), "v-sweep", ["i(vi_a)", "i(vi_b)"])
        self.assertEqual(d["v-sweep"], [0.0, 5e-3])
        self.assertEqual(d["i(vi_b)"], [-2e-9, -2.5e-9])

    def test_complex(self):
        p = self.write("c.txt", " frequency i(v1) i(v1)\n 1e6 -5e-11 -1.1e-6\n")
        d = ngrun.parse_wrdata(p, "frequency", ["i(v1)"], complex_values=True)
        self.assertEqual(d["i(v1)"], [complex(-5e-11, -1.1e-6)])

    def test_garbled_raises(self):
        bad = {
            "header": self.GOOD.replace("i(vi_b)", "i(vi_c)"),
            "order": self.GOOD.replace("i(vi_a)         i(vi_b)", "i(vi_b)         i(vi_a)"),
            "short": self.GOOD + " 1.0e-02 1.0e-09\n",
            "long": self.GOOD + " 1.0e-02 1.0e-09 1.0e-09 1.0e-09\n",
            "word": self.GOOD + " 1.0e-02 1.0e-09 abc\n",
            "nan": self.GOOD + " 1.0e-02 1.0e-09 nan\n",
            "nodata": self.GOOD.splitlines()[0] + "\n",
            "empty": "",
        }
        for k, text in bad.items():
            with self.subTest(k), self.assertRaises(ngrun.TableError):
                ngrun.parse_wrdata(self.write(k, text), "v-sweep", ["i(vi_a)", "i(vi_b)"])

    def test_missing_raises(self):
        with self.assertRaises(ngrun.TableError):
            ngrun.parse_wrdata(os.path.join(self.tmp, "none.txt"), "v-sweep", ["i(vi_a)"])

    def test_check_log(self):
        ngrun.check_log("Note: No compatibility mode selected!\nNo. of Data Rows : 662\n")
        for line in ("Error: no such vector s9", "doAnalyses: TRAN:  Timestep too small",
                     "ERROR, library file x, section definition mos_xx not found"):
            with self.subTest(line), self.assertRaises(ngrun.TableError):
                ngrun.check_log("ok\n" + line + "\n")


FAKE_NGSPICE = textwrap.dedent("""\
    #!%s
    import os, sys, time
    deck = open(sys.argv[-1]).read()
    log = os.environ["FAKE_LOG"]
    with open(log, "a") as f:
        f.write("start %%.6f\\n" %% time.time())
    time.sleep(0.15)
    with open(log, "a") as f:
        f.write("end %%.6f\\n" %% time.time())
    assert os.path.isfile(".spiceinit") and os.environ["PDK"] == "ihp-sg13g2"
    if "NO_OUT" in deck:
        sys.exit(0)
    open("out.txt", "w").write(" v-sweep i(v1)\\n 0 1\\n")
    if "FAIL_RC" in deck:
        sys.exit(3)
    if "FAIL_LOG" in deck:
        print("Error: no such vector x")
    """) % sys.executable


class TestRunJobs(TempDir):
    def setUp(self):
        super().setUp()
        ng = os.path.join(self.tmp, "ihp-sg13g2", "libs.tech", "ngspice")
        os.makedirs(os.path.join(ng, "models"))
        for f in (os.path.join(ng, "models", "cornerMOShv.lib"), os.path.join(ng, ".spiceinit")):
            open(f, "w").close()
        self.fake = self.write("ngspice", FAKE_NGSPICE)
        os.chmod(self.fake, os.stat(self.fake).st_mode | stat.S_IXUSR)
        self.log = os.path.join(self.tmp, "runs.log")
        self.env = mock.patch.dict(os.environ, {"PDK_ROOT": self.tmp, "PDK": "sky130A",
                                                "FAKE_LOG": self.log})
        self.env.start()

    def tearDown(self):
        self.env.stop()
        super().tearDown()

    def run_decks(self, decks, procs=2):
        jobs = [ngrun.Job("j%d" % k, d, ["out.txt"]) for k, d in enumerate(decks)]
        parent, jobs = ngrun.run_jobs(jobs, procs=procs, ngspice=self.fake,
                                       workdir=self.tmp)
        try:
            return [ngrun.parse_wrdata(os.path.join(j.dir, "out.txt"), "v-sweep", ["i(v1)"])
                    for j in jobs]
        finally:
            ngrun.cleanup(parent)

    def test_ok_and_at_most_two_at_once(self):
        res = self.run_decks(["* OK"] * 5)
        self.assertEqual([r["i(v1)"] for r in res], [[1.0]] * 5)
        events = []
        with open(self.log) as f:
            lines = f.read().splitlines()
        for ln in lines:
            kind, when = ln.split()
            events.append((float(when), 1 if kind == "start" else -1))
        running, peak = 0, 0
        for _, d in sorted(events, key=lambda e: (e[0], e[1])):
            running += d
            peak = max(peak, running)
        self.assertEqual(len(events), 10)
        self.assertLessEqual(peak, 2)

    def test_failures_raise(self):
        for deck in ("* FAIL_RC", "* FAIL_LOG", "* NO_OUT"):
            with self.subTest(deck), mock.patch("builtins.print"), \
                    self.assertRaises(ngrun.TableError):
                self.run_decks(["* OK", deck])

    def test_too_many_procs_raises(self):
        with self.assertRaises(ngrun.TableError):
            self.run_decks(["* OK"], procs=3)

    def test_kit_paths(self):
        root, pdk, kit = ngrun.kit_paths()
        self.assertEqual((root, pdk), (os.path.abspath(self.tmp), "ihp-sg13g2"))
        self.assertEqual(ngrun.kit_paths({"PDK_ROOT": kit})[2], kit)
        with self.assertRaises(ngrun.TableError):
            ngrun.kit_paths({})
        with self.assertRaises(ngrun.TableError):
            ngrun.kit_paths({"PDK_ROOT": os.path.join(self.tmp, "nowhere")})


class FakeJob:
    def __init__(self, d):
        self.dir = d


def wrdata_text(scale, names, cols):
    lines = [" ".join([scale] + names)]
    for row in zip(*cols):
        lines.append(" ".join("%.8e" % v for v in row))
    return "\n".join(lines) + "\n"


class TestReductions(TempDir):
    """sweep.py's reductions on synthetic ngspice output with known answers."""

    S = 0.1                                      # V per decade
    VT = {"lin": 0.70, "sat": 0.60, "idvg": 0.65}

    W = 10.0                                     # um, the swept width

    def current(self, dev, l, kind, v):
        """As ngspice's ammeters read it: pmos current negative."""
        i_crit = 100e-9 * self.W / l
        sgn = 1.0 if dev == "nmos" else -1.0
        return sgn * i_crit * 10 ** ((np.asarray(v) - self.VT[kind]) / self.S)

    def write_dc(self, gm_factor=1.0, flip=None):
        """Synthetic dc outputs: I_D decades of S above VT, 1 pA/V off-current."""
        v = np.round(np.arange(0, 3.3 + 0.0075, 0.005), 6)
        cols_a, cols_b = [v], [v]
        for dev, l in sweep.DEVICES:
            for kind in ("idvg", "lin", "sat"):
                i = self.current(dev, l, kind, v)
                cols_a.append(-i if (dev, l, kind) == flip else i)
                cols_b.append(i * 3)
        for dev, l in sweep.DEVICES:               # the model's gm
            cols_a.append(gm_factor * np.abs(self.current(dev, l, "idvg", v))
                          * math.log(10) / self.S)
        names = sweep.dc_names()
        self.write("idvg_a.txt", wrdata_text("v-sweep", names + sweep.gm_names(), cols_a))
        self.write("idvg_b.txt", wrdata_text("v-sweep", names, cols_b))
        vd = np.round(np.arange(1.1, 1.4 + 0.005, 0.01), 6)
        offc = [vd] + [(1 if dev == "nmos" else -1) * 1e-12 * vd for dev, l in sweep.DEVICES]
        self.write("ioff.txt", wrdata_text("v-sweep", sweep.off_names(), offc))

    def test_dc(self):
        self.write_dc()
        out = {k: [] for k in sweep.TABLES}
        sweep.reduce_dc(FakeJob(self.tmp), "tt", 27, out)

        vth = {(r["device"], r["l_um"]): r for r in out["vth"]}
        self.assertEqual(len(vth), len(sweep.DEVICES))
        for r in vth.values():
            self.assertAlmostEqual(r["abs_vth_lin_v"], 0.70, delta=1e-6)
            self.assertAlmostEqual(r["abs_vth_sat_v"], 0.60, delta=1e-6)
        self.assertAlmostEqual(vth[("nmos", 0.6)]["i_crit_na"], 1000 / 0.6, delta=1e-6)
        self.assertAlmostEqual(vth[("pmos", 0.5)]["i_crit_na"], 2000, delta=1e-6)
        for r in out["ioff"]:                       # 1 pA/V on 10 um
            self.assertAlmostEqual(r["ioff_1p2_pa_per_um"], 0.12, delta=1e-9)
            self.assertAlmostEqual(r["ioff_1p32_pa_per_um"], 0.132, delta=1e-9)
        for r in out["idsat"]:
            i_crit = 100e-9 * self.W / r["l_um"]
            want = i_crit * 10 ** ((2.9 - 0.6) / self.S) / self.W * 1e6
            self.assertAlmostEqual(r["idsat_2p9_ua_per_um"] / want, 1, delta=1e-6)
            want = i_crit * 10 ** ((3.3 - 0.6) / self.S) / self.W * 1e6
            self.assertAlmostEqual(r["idsat_3p3_ua_per_um"] / want, 1, delta=1e-6)
        r = [r for r in out["idvg"]
             if r["device"] == "pmos" and r["l_um"] == 0.5 and r["abs_vgs_v"] == 0.65]
        self.assertEqual(sorted(x["abs_vds_v"] for x in r), [1.2, 3.3])
        for x in r:
            i_crit = 100e-9 * self.W / 0.5
            scale = 1 if x["abs_vds_v"] == 1.2 else 3
            self.assertAlmostEqual(x["abs_id_a_per_um"] / (scale * i_crit / self.W), 1,
                                   delta=1e-6)
            self.assertAlmostEqual(x["gm_over_id_per_v"], math.log(10) / self.S, delta=1e-6)

        # a pmos current with the nmos sign, or a gm/ID off by 2, is an error
        for kw in ({"flip": ("pmos", 0.5, "idvg")}, {"flip": ("nmos", 0.6, "lin")},
                   {"gm_factor": 2.0}, {"gm_factor": 0.5}):
            self.write_dc(**kw)
            with self.subTest(kw), self.assertRaises(ngrun.TableError):
                sweep.reduce_dc(FakeJob(self.tmp), "tt", 27, {k: [] for k in sweep.TABLES})
        self.write_dc()
        os.remove(os.path.join(self.tmp, "ioff.txt"))
        with self.assertRaises(ngrun.TableError):
            sweep.reduce_dc(FakeJob(self.tmp), "tt", 27, {k: [] for k in sweep.TABLES})

    def test_cap(self):
        w = 2 * math.pi * sweep.CAP_F
        names = sweep.cap_names()
        cols = [[sweep.CAP_F]]
        for dev in ("nmos", "pmos"):                 # 4.5 fF/um2 everywhere
            for l in sweep.CAP_L:
                for _ in sweep.CAP_BIAS:
                    cols += [[-1e-12], [-w * 4.5e-15 * sweep.CAP_W * l]]
        self.write("cap.txt", wrdata_text("frequency", [n for n in names for _ in (0, 1)],
                                          cols))
        out = {k: [] for k in sweep.TABLES}
        sweep.reduce_cap(FakeJob(self.tmp), "ss", -40, out)
        self.assertEqual(len(out["cgate"]), len(names))
        for r in out["cgate"]:
            self.assertAlmostEqual(r["cgg_ff_per_um2"], 4.5, delta=1e-6)
        # a current leading the wrong way (negative capacitance) is an error
        cols[2] = [-cols[2][0]]
        self.write("cap.txt", wrdata_text("frequency", [n for n in names for _ in (0, 1)],
                                          cols))
        with self.assertRaises(ngrun.TableError):
            sweep.reduce_cap(FakeJob(self.tmp), "ss", -40, {k: [] for k in sweep.TABLES})

    def test_inverter(self):
        fo = 4
        T = sweep.inv_window(fo)
        t = np.arange(0, sweep.INV_T1 + 2 * T, 2e-12)
        r = 20e-12
        a, b = sweep.INV_T1 + 2e-9, sweep.INV_T1 + T + 2e-9
        vin = pwl(t, [(0, 0), (a - r, 0), (a + r, VDD), (b - r, VDD), (b + r, 0), (t[-1], 0)])
        a2, b2 = a + TPHL, b + TPLH
        vout = pwl(t, [(0, VDD), (a2 - r, VDD), (a2 + r, 0), (b2 - r, 0), (b2 + r, VDD),
                       (t[-1], VDD)])
        self.write("inv.txt", wrdata_text("time", ["v(s2)", "v(s3)"], [t, vin, vout]))
        out = {k: [] for k in sweep.TABLES}
        sweep.reduce_inv(FakeJob(self.tmp), "tt", 27, fo, out)
        row = out["delay"][0]
        self.assertAlmostEqual(row["tphl_ps"], TPHL * 1e12, delta=1e-3)
        self.assertAlmostEqual(row["tplh_ps"], TPLH * 1e12, delta=1e-3)
        # an output still moving when the next input edge comes is an error
        vslow = pwl(t, [(0, VDD), (a2 - r, VDD), (a2 + r, 0), (b2 - r, 0), (t[-1], 0.5)])
        self.write("inv.txt", wrdata_text("time", ["v(s2)", "v(s3)"], [t, vin, vslow]))
        with self.assertRaises(ms.MeasureError):
            sweep.reduce_inv(FakeJob(self.tmp), "tt", 27, fo, {k: [] for k in sweep.TABLES})

    def test_render(self):
        text = sweep.render("delay", [dict(corner="tt", temp_c=27, vdd_v=1.2, fanout=4,
                                           tplh_ps=1.0, tphl_ps=2.0, tp_avg_ps=1.5)])
        lines = text.splitlines()
        self.assertEqual(lines[0], "# generated by tables/sweep.py; do not edit")
        self.assertEqual(lines[1], "corner,temp_c,vdd_v,fanout,tplh_ps,tphl_ps,tp_avg_ps")
        self.assertEqual(lines[2], "tt,27,1.20,4,1.0,2.0,1.5")


if __name__ == "__main__":
    unittest.main()
