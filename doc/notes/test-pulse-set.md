# Test pulse did not set the thyristor at low supply

## 1. Failure

With TM pulling TRIG through a 60 um PMOS and a set device of 0.5 um by
4 um, the thyristor's state node G1 stayed below 0.04 V during a 2 us test
pulse at 1.08 V at every corner, and set only at 1.32 V. The kick still
held the clamp on, so the sink current and the release rows passed, and a
production test would not have exercised the set device at all. The runs
were testmode with an added G1 measure, on a scratch copy:

    signoff sim signoff/sevrail.toml testmode --corner slow --samples 0 --at vdd=1.08,1.32 --at rsup=1

## 2. Cause

Once the clamp sinks current the rail sags (to about 0.8 V behind 10 ohm),
and TRIG follows it at 0.65 to 0.82 V. The set device then needed 0.84 V
(ff, 105 C) to 0.94 V (ss, -40 C) on TRIG to pull K down against R_K, a
slow-ramp figure from a scratch run of sevrail_thyristor alone.

## 3. Fix

The set device is now 1 um by 1 um, which sets the thyristor at 0.58 V at
ff, 105 C (still above the 0.5 V floor that keeps a release from setting
it again) and 0.74 V at ss, -40 C. MT went to 150 um first. That set the thyristor
at every sign-off corner, but the crossing with ss transistors and bcs
passives at 105 C and 1.08 V still read 0.24 V on G1 (make crossings),
because the bcs R_D held TRIG at 0.61 V. With MT at 300 um TRIG stays
within about 0.1 V of the sagging rail there (0.77 V on a 0.85 V rail),
and G1 reaches 0.97 V. The own row test_sets_thyristor keeps this at every
sign-off corner, and the planted fault set_device_open fails it.
