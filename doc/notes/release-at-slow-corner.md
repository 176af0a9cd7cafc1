# Clamp never released at slow, 1.08 V

## 1. Failure

The first driver pulled GATE up with a long PMOS (2 um by 2 um). In the hbm
bench at the slow corner and vdd 1.08 V, the thyristor reset about 1.5 us
after the stress, but V(VDD) − V(GATE) stayed above the clamp's threshold
to the end of the 10 us run, so the gate-release measure found no crossing.

    signoff sim signoff/sevrail.toml hbm --corner slow

## 2. Cause

While the clamp is latched the rail sits near 0.85 V at ss, -40 C and
1.08 V behind 10 ohm. The pull-up then had a source-gate voltage barely
above its own threshold (0.77 V), so it ran in weak inversion and moved the
gate capacitance at a few tens of mV per microsecond.

## 3. Fix

The pull-up is now a wide PMOS switch in series with rhigh R_U (1 um by
14 um). A resistor sets the current linearly in the rail voltage, so the
release no longer depends on a threshold that the latched rail hardly
exceeds. With R_U the same run releases at every corner, and tlp and
testmode show one GATE fall and TRIG below 0.08 V after release.
