# Bus resistance between the pads and the clamp

## 1. Bench

The hbm bench takes a parameter rbus, a resistance in each rail between the
stress source and the clamp, which stands for the metal bus from the VDD
and VSS pads to the clamp's pins. The stress source, the supply and the
measured rail vpeak_v stay at the pads, and the gate margin is read from
the clamp's own VDD. Each bus is a source of rbus times its own current, so
the default rbus = 0 is the bench as it was. At slow, -40 C, 1.32 V both
benches printed the same figures to the last digit (vpeak_v 2.894563 V,
t_hold_ns 2248.15 ns, *rc*).

## 2. Runs

`make rbus` bisects rbus at each condition below against the 3.3 V of
hbm_peak, three new points to a call of `signoff sim
signoff/sevrail_layout.toml hbm`, until the largest passing and the
smallest failing value lie within 0.02 ohm. Every figure comes from the
drawn clamp extracted with wiring resistance (*rc*), on the tree at commit
2d844b7. Each call extracts the clamp again (about 3 minutes), and the nine
calls took 45 minutes.

| Corner | Temperature | Supply | rbus | vpeak_v | Meets 3.3 V |
|---|---|---|---|---|---|
| slow | -40 C | 1.32 V | 0 | 2.895 V | yes |
| slow | -40 C | 1.32 V | 0.25 ohm | 2.990 V | yes |
| slow | -40 C | 1.32 V | 0.3125 ohm | 3.104 V | yes |
| slow | -40 C | 1.32 V | 0.375 ohm | 3.219 V | yes |
| slow | -40 C | 1.32 V | 0.3906 ohm | 3.246 V | yes |
| slow | -40 C | 1.32 V | 0.4062 ohm | 3.275 V | yes |
| slow | -40 C | 1.32 V | 0.4219 ohm | 3.303 V | no |
| slow | -40 C | 1.32 V | 0.4375 ohm | 3.332 V | no |
| slow | -40 C | 1.32 V | 0.5 ohm | 3.446 V | no |
| slow | -40 C | 1.32 V | 0.75 ohm | 3.902 V | no |
| slow | -40 C | 1.32 V | 1 ohm | 4.358 V | no |
| tt | 27 C | unpowered | 0 | 2.494 V | yes |
| tt | 27 C | unpowered | 0.25 ohm | 2.951 V | yes |
| tt | 27 C | unpowered | 0.3125 ohm | 3.065 V | yes |
| tt | 27 C | unpowered | 0.375 ohm | 3.179 V | yes |
| tt | 27 C | unpowered | 0.4375 ohm | 3.294 V | yes |
| tt | 27 C | unpowered | 0.4531 ohm | 3.322 V | no |
| tt | 27 C | unpowered | 0.4688 ohm | 3.351 V | no |
| tt | 27 C | unpowered | 0.4844 ohm | 3.379 V | no |
| tt | 27 C | unpowered | 0.5 ohm | 3.408 V | no |
| tt | 27 C | unpowered | 0.75 ohm | 3.865 V | no |
| tt | 27 C | unpowered | 1 ohm | 4.322 V | no |
| tt | 27 C | 1.2 V | 0 | 2.662 V | yes |
| tt | 27 C | 1.2 V | 0.25 ohm | 2.949 V | yes |
| tt | 27 C | 1.2 V | 0.3125 ohm | 3.064 V | yes |
| tt | 27 C | 1.2 V | 0.375 ohm | 3.178 V | yes |
| tt | 27 C | 1.2 V | 0.4375 ohm | 3.292 V | yes |
| tt | 27 C | 1.2 V | 0.4531 ohm | 3.320 V | no |
| tt | 27 C | 1.2 V | 0.4688 ohm | 3.349 V | no |
| tt | 27 C | 1.2 V | 0.4844 ohm | 3.377 V | no |
| tt | 27 C | 1.2 V | 0.5 ohm | 3.405 V | no |
| tt | 27 C | 1.2 V | 0.75 ohm | 3.862 V | no |
| tt | 27 C | 1.2 V | 1 ohm | 4.318 V | no |

## 3. Result

The largest bus resistance in each rail that keeps hbm_peak is given below.

| Corner | Temperature | Supply | Largest rbus met | Smallest rbus failed |
|---|---|---|---|---|
| slow | -40 C | 1.32 V | 0.406 ohm (3.275 V) | 0.422 ohm (3.303 V) |
| tt | 27 C | unpowered | 0.438 ohm (3.294 V) | 0.453 ohm (3.322 V) |
| tt | 27 C | 1.2 V | 0.438 ohm (3.292 V) | 0.453 ohm (3.320 V) |

Above about 0.25 ohm the peak rises by 1.82 to 1.83 V an ohm at every
condition, which is the network's current peak of about 0.91 A through
both buses in series. Below that, the powered rail at slow still peaks at the edge of the
discharge, where the current is small, and gains only 0.10 V from 0 to
0.25 ohm. The binding condition is slow, -40 C, 1.32 V, where the bus may
have at most 0.40 ohm in each rail.

The fast corner, 105 C, 1.08 V and the negative HBM were not run with a
bus.
