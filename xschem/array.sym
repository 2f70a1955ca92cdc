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
L 4 -100 440 100 440 {}
L 4 -100 0 -100 440 {}
L 4 100 0 100 440 {}
T {@symname} -60 450 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
T {written by scripts/symbols.tcl} -60 480 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
L 7 100 20 120 20 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 100 40 120 40 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VGP dir=in}
L 7 -120 20 -100 20 {}
T {VGP} -95 14 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=REFD dir=inout}
L 7 100 60 120 60 {}
T {REFD} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=B0 dir=in}
L 7 -120 40 -100 40 {}
T {B0} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=B1 dir=in}
L 7 -120 60 -100 60 {}
T {B1} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=B2 dir=in}
L 7 -120 80 -100 80 {}
T {B2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=B3 dir=in}
L 7 -120 100 -100 100 {}
T {B3} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=B4 dir=in}
L 7 -120 120 -100 120 {}
T {B4} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=B5 dir=in}
L 7 -120 140 -100 140 {}
T {B5} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=B6 dir=in}
L 7 -120 160 -100 160 {}
T {B6} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=B7 dir=in}
L 7 -120 180 -100 180 {}
T {B7} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=B8 dir=in}
L 7 -120 200 -100 200 {}
T {B8} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=BB0 dir=in}
L 7 -120 220 -100 220 {}
T {BB0} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=BB1 dir=in}
L 7 -120 240 -100 240 {}
T {BB1} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=BB2 dir=in}
L 7 -120 260 -100 260 {}
T {BB2} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=BB3 dir=in}
L 7 -120 280 -100 280 {}
T {BB3} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=BB4 dir=in}
L 7 -120 300 -100 300 {}
T {BB4} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=BB5 dir=in}
L 7 -120 320 -100 320 {}
T {BB5} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=BB6 dir=in}
L 7 -120 340 -100 340 {}
T {BB6} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=BB7 dir=in}
L 7 -120 360 -100 360 {}
T {BB7} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=BB8 dir=in}
L 7 -120 380 -100 380 {}
T {BB8} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=HS dir=in}
L 7 -120 400 -100 400 {}
T {HS} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=HSB dir=in}
L 7 -120 420 -100 420 {}
T {HSB} -95 414 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=OUTL dir=inout}
L 7 100 80 120 80 {}
T {OUTL} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=DMPL dir=inout}
L 7 100 100 120 100 {}
T {DMPL} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=SEGD dir=inout}
L 7 100 120 120 120 {}
T {SEGD} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=VSWL dir=inout}
L 7 100 140 120 140 {}
T {VSWL} 95 134 0 1 0.2 0.2 {}
