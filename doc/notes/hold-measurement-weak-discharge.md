# Hold measurement after a weak discharge

## Failure

The HBM level sweep of the datasheet
(`signoff sim signoff/sevrail.toml hbm --corner tt,slow,fast --samples 0
--at vhbm=250,500,1500`, extracted *c*) read an on-time of 1.6 to 2.1 ns
for an unpowered rail at 250 and 500 V, at tt (-40 and 105 C) and at fast,
105 C, while the clamp gate stayed low for about 630 to 730 ns in the same
runs.

## Cause

The hold measurement (benches/hold.inc) ended the hold at the first fall of
the thyristor's state node G1 through 0.25 V after the stress. After a weak
discharge on an unpowered rail G1 rises slowly: in the run at tt, -40 C,
250 V it reached 0.252 V at 1.6 ns, dipped to 0.232 V while the rail
stepped back from its peak, and then set to about 1.05 V by 19 ns. The
dip was taken as the reset.

## Fix

A reset now counts only once G1 has passed 0.5 V, the level of a set pair.
If G1 never passes it, the gate margin alone ends the hold. Two cases in
tests/test_bench_measures.py hold it: a G1 that dips across 0.25 V on its
way up, and a G1 that never sets. Both fail with the old measurement. The
1.5 kV runs, where G1 rises within a nanosecond, read the same on-times
as before (hbm_hold 888 ns, `signoff run signoff/sevrail.toml`).
