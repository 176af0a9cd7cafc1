# Bus resistance between the pads and the clamp

## 1. Bench

The hbm bench takes a parameter rbus, a resistance in each rail between the
stress source and the clamp, which stands for the metal bus from the VDD
and VSS pads to the clamp's pins. The stress source, the supply and the
measured rail vpeak_v stay at the pads, and the gate margin is read from
the clamp's own VDD. Each bus is a source of rbus times its own current, so
the default rbus = 0 is the bench as it was. At slow, -40 C, 1.32 V both
benches printed the same figures on the former layout to the last digit (vpeak_v 2.894563 V,
t_hold_ns 2248.15 ns, *rc*).

## 2. Runs

`make rbus` bisects rbus at each condition below against the 3.3 V of
hbm_peak, three new points to a call of `signoff sim
signoff/sevrail_layout.toml hbm`, until the largest passing and the
smallest failing value lie within 0.02 ohm. Every figure comes from the
drawn clamp extracted with wiring resistance (*rc*), on the compact layout
at commit 2f1ac7e. Each call extracts the clamp again (about 3 minutes),
and the nine calls took 45 minutes.

| Corner | Temperature | Supply | rbus | vpeak_v | Meets 3.3 V |
|---|---|---|---|---|---|
| slow | -40 C | 1.32 V | 0 | 2.877 V | yes |
| slow | -40 C | 1.32 V | 0.25 ohm | 2.913 V | yes |
| slow | -40 C | 1.32 V | 0.3125 ohm | 2.977 V | yes |
| slow | -40 C | 1.32 V | 0.375 ohm | 3.091 V | yes |
| slow | -40 C | 1.32 V | 0.4375 ohm | 3.205 V | yes |
| slow | -40 C | 1.32 V | 0.4531 ohm | 3.233 V | yes |
| slow | -40 C | 1.32 V | 0.4688 ohm | 3.262 V | yes |
| slow | -40 C | 1.32 V | 0.4844 ohm | 3.290 V | yes |
| slow | -40 C | 1.32 V | 0.5 ohm | 3.319 V | no |
| slow | -40 C | 1.32 V | 0.75 ohm | 3.774 V | no |
| slow | -40 C | 1.32 V | 1 ohm | 4.230 V | no |
| tt | 27 C | unpowered | 0 | 2.366 V | yes |
| tt | 27 C | unpowered | 0.25 ohm | 2.823 V | yes |
| tt | 27 C | unpowered | 0.5 ohm | 3.280 V | yes |
| tt | 27 C | unpowered | 0.5156 ohm | 3.308 V | no |
| tt | 27 C | unpowered | 0.5312 ohm | 3.337 V | no |
| tt | 27 C | unpowered | 0.5469 ohm | 3.366 V | no |
| tt | 27 C | unpowered | 0.5625 ohm | 3.394 V | no |
| tt | 27 C | unpowered | 0.625 ohm | 3.508 V | no |
| tt | 27 C | unpowered | 0.6875 ohm | 3.623 V | no |
| tt | 27 C | unpowered | 0.75 ohm | 3.737 V | no |
| tt | 27 C | unpowered | 1 ohm | 4.193 V | no |
| tt | 27 C | 1.2 V | 0 | 2.649 V | yes |
| tt | 27 C | 1.2 V | 0.25 ohm | 2.822 V | yes |
| tt | 27 C | 1.2 V | 0.5 ohm | 3.278 V | yes |
| tt | 27 C | 1.2 V | 0.5156 ohm | 3.306 V | no |
| tt | 27 C | 1.2 V | 0.5312 ohm | 3.335 V | no |
| tt | 27 C | 1.2 V | 0.5469 ohm | 3.363 V | no |
| tt | 27 C | 1.2 V | 0.5625 ohm | 3.392 V | no |
| tt | 27 C | 1.2 V | 0.625 ohm | 3.506 V | no |
| tt | 27 C | 1.2 V | 0.6875 ohm | 3.620 V | no |
| tt | 27 C | 1.2 V | 0.75 ohm | 3.733 V | no |
| tt | 27 C | 1.2 V | 1 ohm | 4.189 V | no |

## 3. Result

The largest bus resistance in each rail that keeps hbm_peak is given below.

| Corner | Temperature | Supply | Largest rbus met | Smallest rbus failed |
|---|---|---|---|---|
| slow | -40 C | 1.32 V | 0.484 ohm (3.290 V) | 0.500 ohm (3.319 V) |
| tt | 27 C | unpowered | 0.500 ohm (3.280 V) | 0.516 ohm (3.309 V) |
| tt | 27 C | 1.2 V | 0.500 ohm (3.278 V) | 0.516 ohm (3.306 V) |

Above about 0.25 ohm the peak rises by 1.82 V an ohm at every condition,
which is the network's current peak of about 0.91 A through both buses in
series. Below that, the powered rail at slow still peaks at the edge of the
discharge, where the current is small, and gains only 0.04 V from 0 to
0.25 ohm. The binding condition is slow, -40 C, 1.32 V, where the bus may
have at most 0.48 ohm in each rail. The same bisection on the former, narrow
layout (commit 2d844b7) allowed 0.406 ohm there, because its own rails took
more of the 3.3 V.

The fast corner, 105 C, 1.08 V and the negative HBM were not run with a
bus.
