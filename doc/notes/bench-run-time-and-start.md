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
