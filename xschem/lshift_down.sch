v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {HV input inverter on VDDL} 40 -330 0 0 0.4 0.4 {}
T {HV gate takes the 3.3 V input. With IN high
the gate sits above its source, so it is off} 60 -220 0 0 0.2 0.2 {}
T {Half of M1 for about equal edges} 60 -50 0 0 0.2 0.2 {}
T {Output inverter} 460 -330 0 0 0.4 0.4 {}
T {LV, restores the edge on VDDL} 480 -220 0 0 0.2 0.2 {}
T {Half of M3 for about equal edges} 480 -50 0 0 0.2 0.2 {}
C {iopin.sym} -300 -330 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -170 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_bar}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -30 0 0 {name=M2 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=in_bar}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l9 lab=in_bar}
C {lab_pin.sym} 440 -230 0 1 {name=l10 lab=VDDL}
C {lab_pin.sym} 440 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 440 -200 0 1 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -30 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=in_bar}
C {lab_pin.sym} 440 -60 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 440 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l16 lab=VSS}
T {Wire loads} 40 140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=in_bar}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 100 330 0 1 {name=l20 lab=VSS}
