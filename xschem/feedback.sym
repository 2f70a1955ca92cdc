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
L 4 -100 140 100 140 {}
L 4 -100 0 -100 140 {}
L 4 100 0 100 140 {}
T {@symname} -60 150 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
T {written by scripts/symbols.tcl} -60 180 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=OUTA dir=in}
L 7 -120 20 -100 20 {}
T {OUTA} -95 14 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=OUT dir=inout}
L 7 100 60 120 60 {}
T {OUT} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=SUM dir=inout}
L 7 100 80 120 80 {}
T {SUM} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
L 7 -120 40 -100 40 {}
T {VREF} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=FS dir=in}
L 7 -120 60 -100 60 {}
T {FS} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=FSB dir=in}
L 7 -120 80 -100 80 {}
T {FSB} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=CI dir=in}
L 7 -120 100 -100 100 {}
T {CI} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=CIB dir=in}
L 7 -120 120 -100 120 {}
T {CIB} -95 114 0 0 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=INN dir=out}
L 7 100 100 120 100 {}
T {INN} 95 94 0 1 0.2 0.2 {}
