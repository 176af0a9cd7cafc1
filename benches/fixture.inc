* ==========================================================================
* fixture.inc : supply fixture and clamp threshold reference
* ==========================================================================

* supply, sources but cannot sink, as a regulator does
* The diode law is a softplus 10 uV wide, so the rail sits within
* 0.2 mV of vdd at leakage currents and nothing steps at the knee.
Vsup   sup  0    PWL(0 0 {tramp} {vdd})
Bsup   0    nsup I = (max(v(sup)-v(vdd),0) + 1e-5*ln(1+exp(-abs(v(sup)-v(vdd))/1e-5)))/rfix
Vsense nsup vdd  0

* clamp threshold reference
* One 20 um finger of the clamp, drain at gate, |Vtp| at 100 nA W/L. Its
* source ramps slowly over the whole run (tref, the deck's stop time), so
* the threshold is read from the transient and no DC sweep has to solve the
* unpowered clamp.
Vvt    svt  0    PWL(0 0 {tref} 2)
XVT    0    0    svt  svt  sg13_hv_pmos w=20u l=0.5u ng=1
