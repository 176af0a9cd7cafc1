# tables: sg13_hv device and inverter tables

Tables for the thick-oxide `sg13_hv_nmos` and `sg13_hv_pmos` devices of IHP SG13G2
(open PDK 0.3.0, PSP 103.6), made by ngspice 45 at MOS corners tt, ss and ff
(resistors and capacitors typical) and at -40, 27 and 105 C. Each table has `corner` and
`temp_c` columns. `make -C tables tables` remakes every CSV (about 20 s, two ngspice
runs at a time; `PDK_ROOT` must name the folder holding `ihp-sg13g2`, or the kit
itself). `make -C tables check` runs the tests, which need no ngspice.

Unless a column says otherwise, voltages and currents are magnitudes (pmos values
unsigned), devices are W = 10 um, ng = 1 with source and bulk together, and
"per um" is per um of gate width.

| file | content |
| --- | --- |
| `hv_idvg.csv` | \|I_D\|/W and gm/I_D against \|V_GS\| = 0 to 3.3 V in 50 mV steps, at \|V_DS\| = 1.2 and 3.3 V. nmos L = 0.6 um and pmos L = 0.5 um at every corner and temperature; nmos L = 0.45, 2, 4 um and pmos L = 0.4, 2 um at tt, 27 C only |
| `hv_vth.csv` | threshold at \|I_D\| = 100 nA x W/L (`i_crit_na`): `abs_vth_lin_v` at \|V_DS\| = 0.1 V, `abs_vth_sat_v` with the drain at the gate; all seven L |
| `hv_ioff.csv` | drain current at V_GS = 0 per um, pA/um, at \|V_DS\| = 1.2 and 1.32 V (channel plus drain-junction leakage); all seven L |
| `hv_idsat.csv` | drain current per um, uA/um, at \|V_GS\| = \|V_DS\| = 2.9 and 3.3 V; all seven L |
| `hv_cgate.csv` | gate capacitance per um2 of W x L, fF/um2, of a MOS capacitor (source, drain and bulk grounded) at W = 10 um, L = 4 and 10 um, small-signal at 1 MHz, against signed V_GB = -3.3 to 3.3 V in 0.1 V steps; includes overlap and fringe |
| `hv_inverter_delay.csv` | 50%-to-50% delay of an hv inverter (pmos 2u/0.5u, nmos 1u/0.6u) at 1.2 V against fan-out 1, 2, 4, 8, 16: `tplh_ps` output rising, `tphl_ps` output falling, `tp_avg_ps` their mean |
| `sweep.py` | generator: writes the decks, runs them, reduces the results, writes the CSVs, prints key numbers |
| `ngrun.py` | runs ngspice in temporary folders (at most two at once) and parses `wrdata` files strictly |
| `measure.py` | crossings, constant-current threshold, gm/I_D, delay, worst-case pick |
| `test_tables.py` | unit tests on synthetic waveforms, a fake ngspice and a fake kit |

Method. I_D is swept in 5 mV steps; gm/I_D is d ln\|I_D\|/dV_GS by second-order
differences, checked against the model's own gm to within 2 % wherever \|I_D\| > 10 nA.
Thresholds interpolate log\|I_D\| on the same sweep. C_gg = -Im(I_G)/(2 pi f x 1 V)
from the AC gate current. The inverter is measured inside a chain whose stages are each
fan-out times the one before (`m` multiplier, which matches separate identical
inverters), so the measured stage is driven and loaded as in a chain of fan-out N; each
delay is checked to start and end settled within 2 % of the rails.

Typical figures (tt, 27 C; the full summary, with worst cases, is printed by `make tables`):

| figure | nmos L = 0.6 um | pmos L = 0.5 um |
| --- | --- | --- |
| \|V_th\| at 100 nA x W/L, \|V_DS\| = 0.1 V / drain at gate | 0.632 / 0.622 V | 0.653 / 0.646 V |
| I_off at \|V_DS\| = 1.32 V (worst: ff, 105 C) | 0.0069 pA/um (5.0 pA/um) | 0.035 pA/um (22 pA/um) |
| I_dsat at \|V_GS\| = \|V_DS\| = 3.3 V | 457 uA/um | 180 uA/um |
| I_dsat at 2.9 V (worst: ss, 105 C) | 366 uA/um (268 uA/um) | 138 uA/um (103 uA/um) |
| C_gg, inverted at \|V_GB\| = 3.3 V / minimum, L = 4 um | 4.53 / 1.36 fF/um2 | 4.51 / 1.66 fF/um2 |
| C_gg, inverted at \|V_GB\| = 3.3 V, L = 10 um | 4.44 fF/um2 | 4.47 fF/um2 |

| inverter at 1.2 V | tpLH | tpHL |
| --- | --- | --- |
| FO1, tt 27 C | 394 ps | 335 ps |
| FO4, tt 27 C (worst: ss, 105 C) | 1161 ps (1459 ps) | 951 ps (1288 ps) |
| FO16, tt 27 C | 4231 ps | 3416 ps |
