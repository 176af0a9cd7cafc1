# ==========================================================================
# sevrail_model.py : behavioural model of the sevrail rail clamp
# ==========================================================================
"""Trigger, hold and clamp of sevrail, and the HBM stress integrated in time.

Rail        C_R(V) dV/dt = i_hbm + I_S - I_C(V - V_G),  I_S = max(V_DD - V, 0) / R_S
Detector    dV_T/dt = a(V) dV/dt - V_T / tau_D
Gate        dV_G/dt = k(V) dV/dt - I_K(V_T, V_G) / C_G, with I_K the driver's sink
            current, idle until V_T first reaches V_set, held for t_hold after
HBM         L di/dt = V_S(t) - V_C - R i - V_D(i) - V,   C dV_C/dt = i
Trigger     a ramp of rate r fires the clamp by whichever path needs the
            lower rate. TRIG reaches tau_D r (1 - e^(-t/tau_D)) and sets the
            thyristor at V_set. GATE follows the rail through the driver's
            pull-up and lags it by b tau_G r (1 - e^(-t/tau_G)), and the clamp
            passes 1 mA when that lag reaches V_on. Both peak at the ramp's
            top, t = vdd / r.
Hold        t_hold = tau_T ln(V_T0 / V_off) from the closing of the anode
            feed. The feed ties the anode to the rail while TRIG is high, and
            closes when TRIG falls back through its own level V_F after the
            set, so V_T0 is the rail at that moment.
"""

import math
from dataclasses import dataclass

import numpy as np

THERMAL_V = 0.02585
THRESHOLD_A = 2.4e-3      # clamp on: 0.2 uA/um, as the benches' |Vtp| reference
FIRING_A = 1e-3           # a ramp fires the clamp: ramp_quiet's limit


class FitError(ValueError):
    """Block results that cannot give a parameter."""


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------
def fit_hold(anode_v, hold_s):
    """tau_T and V_off of t_hold = tau_T ln(V_T0 / V_off), least squares."""
    anode_v = np.asarray(anode_v, float)
    hold_s = np.asarray(hold_s, float)
    if anode_v.size < 2 or anode_v.size != hold_s.size:
        raise FitError("the hold fit needs two or more (V_T0, t_hold) pairs")
    if np.any(anode_v <= 0) or np.any(hold_s <= 0) or not np.all(np.isfinite(hold_s)):
        raise FitError("anode voltages and holds must be positive and finite")
    if np.ptp(np.log(anode_v)) < 1e-3:
        raise FitError("the hold fit needs two different anode voltages")
    slope, intercept = np.polyfit(np.log(anode_v), hold_s, 1)
    if slope <= 0:
        raise FitError(f"hold falls with anode voltage (tau_T = {slope:.3g} s)")
    return slope, math.exp(-intercept / slope)


def fit_line(x, y):
    """Offset and slope of y = y0 + s x, least squares (V_0 and R_on)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError("a line fit needs two different points")
    slope, offset = np.polyfit(x, y, 1)
    return offset, slope


def monotonic_table(x, y, name):
    """A table for np.interp: x rising, every value finite."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or x.size != y.size or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: empty or garbled table")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: abscissa does not rise")
    return x, y


def slice_count(path, top="sevrail", cell="sevrail_slice"):
    """Slices that the top level places: instance lines of cell in top."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read the top netlist: {error}") from error
    inside, found, count = False, False, 0
    for raw in lines:
        words = raw.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == top
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and words[-1] == cell:
            count += 1
    if not found:
        raise FitError(f"{path} has no subcircuit {top}")
    if count == 0:
        raise FitError(f"{path}: {top} places no {cell}")
    return count


# --------------------------------------------------------------------------
# Parameters from block runs
# --------------------------------------------------------------------------
@dataclass
class Clamp:
    """Clamp current against source-gate voltage, GATE on VSS (drain on VSS)."""

    volts: np.ndarray
    amps: np.ndarray

    def current(self, v_sg):
        return np.interp(v_sg, self.volts, self.amps, left=0.0)

    def __post_init__(self):
        self.slope = np.gradient(self.amps, self.volts)

    def conductance(self, v_sg):
        return float(np.interp(v_sg, self.volts, self.slope, left=0.0))

    def voltage(self, amps):
        """Rail voltage at a current, from the same table."""
        if np.any(np.diff(self.amps) <= 0):
            raise FitError("clamp current does not rise with voltage")
        return float(np.interp(amps, self.amps, self.volts))

    def v_sg_at(self, amps):
        """Source-gate voltage at a small current, interpolated on the
        current's logarithm, where the clamp conducts below threshold."""
        live = self.amps > 0
        volts, log_amps = self.volts[live], np.log(self.amps[live])
        if volts.size < 2 or np.any(np.diff(log_amps) <= 0):
            raise FitError("clamp current does not rise with voltage below threshold")
        if not log_amps[0] <= math.log(amps) <= log_amps[-1]:
            raise FitError(f"clamp table does not span {amps:.3g} A")
        return float(np.interp(math.log(amps), log_amps, volts))

    def on_resistance(self, low=0.5, high=1.0):
        """V_0 and R_on of the line through the table between two currents."""
        points = np.linspace(low, high, 11)
        return fit_line(points, [self.voltage(a) for a in points])


@dataclass
class Driver:
    """Current that the driver sinks from GATE, on a grid of TRIG and GATE."""

    trig: np.ndarray
    gate: np.ndarray
    amps: np.ndarray        # shape (len(gate), len(trig))

    def current(self, v_trig, v_gate):
        t = min(max(v_trig, self.trig[0]), self.trig[-1])
        g = min(max(v_gate, self.gate[0]), self.gate[-1])
        j = min(int(np.searchsorted(self.gate, g, side="right")) - 1, len(self.gate) - 2)
        w = (g - self.gate[j]) / (self.gate[j + 1] - self.gate[j])
        low = np.interp(t, self.trig, self.amps[j])
        high = np.interp(t, self.trig, self.amps[j + 1])
        return (1 - w) * low + w * high


@dataclass
class Rail:
    """Small-signal rail capacitance and its couplings to GATE and TRIG."""

    volts: np.ndarray
    cap_f: np.ndarray
    gate_coupling: np.ndarray
    trig_coupling: np.ndarray

    def at(self, v):
        return (np.interp(v, self.volts, self.cap_f),
                np.interp(v, self.volts, self.gate_coupling),
                np.interp(v, self.volts, self.trig_coupling))


@dataclass
class Parameters:
    tau_d: float            # detector time constant, s
    v_set: float            # TRIG that sets the thyristor, V
    tau_t: float            # hold time constant, s
    v_off: float            # anode voltage that ends the hold, V
    c_gate: float           # clamp gate node, F
    clamp: Clamp
    idle: Driver            # HOLD_N high: kick and pull-up
    held: Driver            # HOLD_N low: kick and hold pull-down
    rail: Rail
    v_feed: float           # TRIG at which the anode feed closes, V

    def threshold(self):
        """Clamp |Vtp| as the benches read it, from the clamp table."""
        return float(np.interp(THRESHOLD_A, self.clamp.amps, self.clamp.volts))

    def hold(self, anode_v):
        """Hold from an anode start voltage, s (0 below V_off)."""
        if anode_v <= self.v_off:
            return 0.0
        return self.tau_t * math.log(anode_v / self.v_off)


def ramp_peak_trig(tau_d, rate, vdd):
    """TRIG at the top of a 0-to-vdd ramp, where it peaks."""
    return tau_d * rate * (1 - math.exp(-vdd / (rate * tau_d)))


def ramp_threshold(tau_d, v_set, vdd):
    """Slowest 0-to-vdd ramp rate whose TRIG reaches V_set, V/s (inf if none).

    TRIG at the ramp's top rises with the rate towards vdd, so the threshold
    is found by bisection on the logarithm of the rate.
    """
    if tau_d <= 0 or v_set <= 0 or vdd <= 0:
        raise FitError("the ramp threshold needs positive tau_D, V_set and vdd")
    if v_set >= vdd:
        return math.inf
    low, high = math.log(1.0), math.log(1e15)
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_peak_trig(tau_d, math.exp(middle), vdd) >= v_set:
            high = middle
        else:
            low = middle
    return math.exp(high)


def fit_lag(rates, lags, vdd):
    """Gain b and time constant tau of the lag law
    lag = b tau r (1 - e^(-t_r/tau)), t_r = vdd / r, from the lags at the
    tops of two ramps. The ratio of the two lags falls from r2/r1 for a
    short tau to 1 for a long one, so tau is found by bisection."""
    (r1, l1), (r2, l2) = sorted(zip(rates, lags))
    if not (r1 > 0 and r2 > r1 and l1 > 0 and l2 > 0 and vdd > 0):
        raise FitError("the lag fit needs two rates and two positive lags")
    ratio = l2 / l1
    if not 1 < ratio < r2 / r1:
        raise FitError(f"lags {l1:.3g} and {l2:.3g} V do not follow the lag law")

    def lag_ratio(tau):
        return ramp_peak_trig(tau, r2, vdd) / ramp_peak_trig(tau, r1, vdd)

    low, high = math.log(1e-12), math.log(1e-3)
    for _ in range(200):
        middle = (low + high) / 2
        if lag_ratio(math.exp(middle)) > ratio:
            low = middle
        else:
            high = middle
    tau = math.exp(high)
    return l1 / ramp_peak_trig(tau, r1, vdd), tau


@dataclass
class Trigger:
    """The two paths by which a power-up ramp turns the clamp on."""

    tau_d: float            # detector time constant, s
    v_set: float            # TRIG that sets the thyristor, V
    gain_g: float           # share b of the lag law that GATE lags the rail by
    tau_g: float            # GATE's lag time constant, s
    v_on: float             # clamp V_SG at the firing current, V

    def detector_rate(self, vdd):
        """Slowest ramp whose TRIG sets the thyristor, V/s."""
        return ramp_threshold(self.tau_d, self.v_set, vdd)

    def gate_rate(self, vdd):
        """Slowest ramp whose gate lag fires the clamp, V/s."""
        return ramp_threshold(self.tau_g, self.v_on / self.gain_g, vdd)

    def threshold(self, vdd):
        return min(self.detector_rate(vdd), self.gate_rate(vdd))


# --------------------------------------------------------------------------
# HBM stress
# --------------------------------------------------------------------------
@dataclass
class Hbm:
    """Military-method network behind a coupling diode, as the hbm bench."""

    volts: float = 1500.0
    cap: float = 100e-12
    res: float = 1.5e3
    ind: float = 7.5e-6
    rise: float = 1e-9
    diode_is: float = 1e-14

    def source(self, t):
        return self.volts * min(max(t / self.rise, 0.0), 1.0)

    def diode(self, amps):
        return THERMAL_V * math.log1p(max(amps, 0.0) / self.diode_is)


def simulate_hbm(params, vdd, hbm=None, stop=4e-6, supply_res=10.0):
    """Rail, gate and TRIG under an HBM stress, by fourth-order Runge-Kutta.

    vdd = 0 is the unpowered clamp with its gate on VSS; otherwise the gate
    starts at VDD, where the driver's pull-up holds it, and a supply that
    sources but cannot sink feeds the rail through supply_res. Returns the times, the
    states (V, i, V_C, V_T, V_G) and the end of the thyristor's hold (None if
    it never set).
    """
    hbm = hbm or Hbm()
    gate0 = vdd if vdd > 0 else 0.0
    latch = {"set": None, "end": None}
    last_trig = 0.0

    def slope(t, state, driver):
        v, amps, v_cap, trig, gate = state
        c_rail, k_gate, a_trig = params.rail.at(v)
        drive = hbm.source(t) - v_cap - hbm.res * amps - hbm.diode(amps) - v
        d_amps = drive / hbm.ind
        if amps <= 0 and d_amps < 0:
            d_amps = 0.0
        supply = max(vdd - v, 0.0) / supply_res
        dv = (max(amps, 0.0) + supply - params.clamp.current(v - gate)) / c_rail
        d_trig = a_trig * dv - trig / params.tau_d
        d_gate = k_gate * dv - driver.current(trig, gate) / params.c_gate
        return np.array([dv, d_amps, max(amps, 0.0) / hbm.cap, d_trig, d_gate])

    # fine steps over the edge, coarser once the clamp carries the stress
    times = np.concatenate([np.arange(0, 10e-9, 1e-12), np.arange(10e-9, 150e-9, 5e-12),
                            np.arange(150e-9, 600e-9, 10e-12),
                            np.arange(600e-9, stop + 1e-12, 50e-12)])
    times = times[times <= stop + 1e-15]
    states = np.empty((times.size, 5))
    state = np.array([vdd, 0.0, 0.0, 0.0, gate0])
    states[0] = state
    for n in range(times.size - 1):
        t, span = times[n], times[n + 1] - times[n]
        if latch["set"] is None and state[3] >= params.v_set:
            latch["set"] = t
        if (latch["set"] is not None and latch["end"] is None
                and state[3] < params.v_feed and state[3] <= last_trig):
            # TRIG falls back through V_F: the anode feed closes, and the
            # anode starts from the rail
            latch["end"] = t + params.hold(state[0])
        last_trig = state[3]
        held = latch["set"] is not None and (latch["end"] is None or t < latch["end"])
        driver = params.held if held else params.idle

        # substeps keep the rail's time constant C_R / g_clamp over each step
        c_rail = params.rail.at(state[0])[0]
        g_clamp = max(params.clamp.conductance(state[0] - state[4]), 1e-9)
        count = max(1, int(math.ceil(span * g_clamp / c_rail)))
        step = span / count
        for sub in range(count):
            u = t + sub * step
            k1 = slope(u, state, driver)
            k2 = slope(u + step / 2, state + step / 2 * k1, driver)
            k3 = slope(u + step / 2, state + step / 2 * k2, driver)
            k4 = slope(u + step, state + step * k3, driver)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        states[n + 1] = state
    return times, states, latch["end"]


def on_time(params, times, states, hold_end=None):
    """Clamp on-time from the stress start: to the gate margin falling back
    under |Vtp| after it first passed it, or to the end of the hold if that
    comes first; 0 if the clamp never turned on. A clamp still on at the end
    of the run has no on-time to give."""
    margin = states[:, 0] - states[:, 4]
    on = margin > params.threshold()
    if not on.any():
        return 0.0
    first = int(np.argmax(on))
    off = np.nonzero(~on[first:])[0]
    ends = [times[first + off[0]]] if off.size else []
    if hold_end is not None and hold_end <= times[-1]:
        ends.append(hold_end)
    if not ends:
        raise FitError(f"the clamp is still on at the end of the run ({times[-1] * 1e9:.0f} ns)")
    return float(min(ends))


def peak(times, states):
    """Peak rail voltage and its time, over the whole run."""
    index = int(np.argmax(states[:, 0]))
    return float(states[index, 0]), float(times[index])
