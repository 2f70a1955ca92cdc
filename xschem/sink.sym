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
L 4 -100 360 100 360 {}
L 4 -100 0 -100 360 {}
L 4 100 0 100 360 {}
T {@symname} -60 370 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
T {written by scripts/symbols.tcl} -60 400 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
L 7 -120 20 -100 20 {}
T {VBN} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBP dir=in}
L 7 -120 40 -100 40 {}
T {VBP} -95 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IN dir=inout}
L 7 100 60 120 60 {}
T {IN} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=D1 dir=inout}
L 7 100 80 120 80 {}
T {D1} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=D2 dir=inout}
L 7 100 100 120 100 {}
T {D2} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=CASG_D dir=out}
L 7 100 120 120 120 {}
T {CASG_D} 95 114 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CASG_L dir=in}
L 7 -120 60 -100 60 {}
T {CASG_L} -95 54 0 0 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=SUM dir=inout}
L 7 100 140 120 140 {}
T {SUM} 95 134 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=MSB dir=in}
L 7 -120 80 -100 80 {}
T {MSB} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=MSBB dir=in}
L 7 -120 100 -100 100 {}
T {MSBB} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=T0 dir=in}
L 7 -120 120 -100 120 {}
T {T0} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=T1 dir=in}
L 7 -120 140 -100 140 {}
T {T1} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=T2 dir=in}
L 7 -120 160 -100 160 {}
T {T2} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=T3 dir=in}
L 7 -120 180 -100 180 {}
T {T3} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=T4 dir=in}
L 7 -120 200 -100 200 {}
T {T4} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=T5 dir=in}
L 7 -120 220 -100 220 {}
T {T5} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TB0 dir=in}
L 7 -120 240 -100 240 {}
T {TB0} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TB1 dir=in}
L 7 -120 260 -100 260 {}
T {TB1} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=TB2 dir=in}
L 7 -120 280 -100 280 {}
T {TB2} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TB3 dir=in}
L 7 -120 300 -100 300 {}
T {TB3} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TB4 dir=in}
L 7 -120 320 -100 320 {}
T {TB4} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TB5 dir=in}
L 7 -120 340 -100 340 {}
T {TB5} -95 334 0 0 0.2 0.2 {}
