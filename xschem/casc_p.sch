v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line cascode} 40 -330 0 0 0.4 0.4 {}
T {L = 0.5 um and 20 um wide keep VSG near 1.1 V at 51.2 uA,
so the OTA output stays 0.4 V above its lower rail at ss_cold} 60 -230 0 0 0.2 0.2 {}
T {Dummy unit} 40 -30 0 0 0.4 0.4 {}
T {Same stack as an array unit (two 0.8/7 um in series),
so the line never falls below one unit at code zero} 60 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 -330 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -290 0 0 {name=p2 lab=VGP}
C {iopin.sym} -300 -250 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=G}
C {iopin.sym} -300 -170 0 0 {name=p5 lab=D}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=S}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=VGP}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=dummy_mid}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M3 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=VGP}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=dummy_mid}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=S}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VDD}
T {Wire loads} 40 260 0 0 0.4 0.4 {}
T {D: the route to SUM, the sink input or VSS, about 50 um of Metal2.
S: the strap from the line to M1 and M3, about 15 um. G and dummy_mid: local, under 10 um.
The cell has no VSS pin, so the loads return to VDD as those of the array} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 460 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l13 lab=D}
C {lab_pin.sym} 0 490 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 120 460 0 0 {name=CW2 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l15 lab=S}
C {lab_pin.sym} 120 490 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 240 460 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 240 430 0 1 {name=l17 lab=G}
C {lab_pin.sym} 240 490 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 360 460 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 360 430 0 1 {name=l19 lab=dummy_mid}
C {lab_pin.sym} 360 490 0 1 {name=l20 lab=VDD}
