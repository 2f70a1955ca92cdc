v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 -100 200 100 200 {}
L 4 -100 0 -100 200 {}
L 4 100 0 100 200 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
T {written by scripts/symbols.tcl} -60 240 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IBIAS dir=inout}
L 7 100 60 120 60 {}
T {IBIAS} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=DREF dir=inout}
L 7 100 80 120 80 {}
T {DREF} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=VGP dir=out}
L 7 100 100 120 100 {}
T {VGP} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=VBN dir=out}
L 7 100 120 120 120 {}
T {VBN} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VBP dir=out}
L 7 100 140 120 140 {}
T {VBP} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VSWL dir=out}
L 7 100 160 120 160 {}
T {VSWL} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=REFD dir=inout}
L 7 100 180 120 180 {}
T {REFD} 95 174 0 1 0.2 0.2 {}
