# Bench run time and start-up state

## 1. CDM bench run time

The first cdm deck set a 2 ps maximum step over its whole 5 us run, which
includes the power-up before the step. One run then took over ten minutes
and the whole sign-off run twelve. The maximum step is now 100 ps, and the
step source's corners still force fine steps at the edge. The slow-corner
figures did not move (121, 107 and 106 ps at vdd 0, 1.08 and 1.32 V), and
the whole sign-off run takes about a minute and a half.

## 2. Operating point of an unpowered clamp

The whole-clamp benches start from a supply at 0 V. At tt and -40 C the DC
solution of the unpowered clamp, needed for the threshold reference sweep,
failed gmin and source stepping and fell back to ngspice's transient
operating point, which signoff reports as a node that may float. The
transients now start with every node at 0 V (uic), which is the real state
of an unpowered part, and the clamp's threshold is read from a slow source
ramp on the reference finger during the same transient, so no DC solution
of the unpowered clamp is needed.

## 3. Ramp bench run time

The ramp deck first capped its step at a two-hundredth of the ramp time
over the whole run, which for a 1e9 V/s ramp meant 6.6 ps steps over 5 us
and a run that had not finished after several minutes in `make sweeps`. The
cap is now a tenth of the ramp time (at most 5 ns). At tt and 1.32 V the
1e6 V/s figure did not move (0.019 mA), and the whole sweep takes about a
minute and a half.

## 4. Measurement windows

Three measurements gave wrong answers in their first form and were mended
before any row depended on them. The release read the whole run length
when the supply current never reached 10 uA after the stress, where the
right answer is 0; it now reads 0 (unit test test_never_above_threshold).
The TRIG peak after release was read from 1 us after the test pulse, which
is after the release it was meant to watch; it is now read from the
thyristor reset, or from 300 ns after the stress where the reset came
earlier. The rail at the end of the TLP run was read exactly at the stop
time, where the measure can fail; it is now read 10 ns before.
