v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* sevrail.sym : symbol of the sevrail rail clamp
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TM dir=in}
T {VDD} -10 -36 0 0 0.2 0.2 {}
T {VSS} -10 24 0 0 0.2 0.2 {}
T {TM} -55 -7 0 0 0.2 0.2 {}
T {@symname} -20 -7 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
