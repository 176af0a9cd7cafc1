# Detector time constant at slow, -40 C

## 1. Failure

The first detector used rhigh R_D of 2 um by 5.6 um. The detect_tau block
bench read 61.4 ns at the slow corner and -40 C, above the 61 ns end of the
detector's window.

    signoff sim signoff/sevrail.toml detect_tau --corner slow

## 2. Cause

rhigh's wcs sheet resistance (1700 ohm/sq) and its negative temperature
coefficient stack at -40 C, and the loads on TRIG (kick gate, set device and
test pull-up drain) add 6 to 10 % to C_D.

## 3. Fix

R_D was shortened to 5.1 um, about 3.6 kohm. C_D was left alone because it
also drives the kick. With the final cells the same bench reads 27.0 ns
(fast, 105 C), 41.0 ns (tt) and 56.4 ns (slow, -40 C), and TRIG on a
1e6 V/s ramp stays at or below 0.052 V.
