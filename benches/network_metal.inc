* ==========================================================================
* network_metal.inc : ring and bus metal between neighbouring slices
* ==========================================================================
* Both rails and the TRIG and HOLD_N wires take metal's temperature
* coefficient, 1.28 times at 105 C against 27 C, linear in the simulation
* temperature. A bus segment is 1 mm of 2 um Metal2 over field: 88 mohm/sq
* for 500 squares, and 18.18 aF/um2 area and 34.80 aF/um fringe capacitance
* on each edge (IHP SG13G2 Magic technology, extract section, metal2
* resistance and nominal capacitances), 44 ohm and 0.106 pF.
.param tcmetal = 3.59e-3
.param rwire   = {0.088*1000/2}
.param cwire   = {18.18e-18*2*1000 + 34.80e-18*2*1000}

* bus segment, four pi sections
* Each half of the wire's capacitance goes to the VSS of its own end, since
* the substrate under it is tied to the nearer slice's rail.
.subckt network_wire a b vssa vssb
R1     a      n1     {rwire/4} tc1={tcmetal}
R2     n1     n2     {rwire/4} tc1={tcmetal}
R3     n2     n3     {rwire/4} tc1={tcmetal}
R4     n3     b      {rwire/4} tc1={tcmetal}
C0     a      vssa   {cwire/8}
C1     n1     vssa   {cwire/4}
C2a    n2     vssa   {cwire/8}
C2b    n2     vssb   {cwire/8}
C3     n3     vssb   {cwire/4}
C4     b      vssb   {cwire/8}
.ends network_wire
