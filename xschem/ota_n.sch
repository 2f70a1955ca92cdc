v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/ota_sch.tcl; edit the script, not this file.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p7 lab=OUT}
T {Input pair} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 20 -350 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 -380 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 -380 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M1 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l12 lab=fa}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 -260 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 -260 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -260 0 0 {name=M2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l16 lab=fb}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 180 -260 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 220 -260 0 1 {name=l19 lab=VSS}
T {Long 0.5/20 um pair: gm about 2 uS sets the loop bandwidth near 60 kHz with the 2.4 pF output capacitor} 0 -200 0 0 0.2 0.2 {}
T {Folding branches, 1 uA each} 500 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -380 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -410 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 520 -350 0 1 {name=l21 lab=fa}
C {lab_pin.sym} 480 -380 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 520 -380 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -380 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 720 -350 0 1 {name=l25 lab=fb}
C {lab_pin.sym} 680 -380 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 720 -380 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -260 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l28 lab=fa}
C {lab_pin.sym} 520 -230 0 1 {name=l29 lab=na}
C {lab_pin.sym} 480 -260 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 520 -260 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l32 lab=fb}
C {lab_pin.sym} 720 -230 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 680 -260 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 720 -260 0 1 {name=l35 lab=VDD}
T {Cascoded mirror load} 1000 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -380 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l36 lab=na}
C {lab_pin.sym} 1020 -350 0 1 {name=l37 lab=sa}
C {lab_pin.sym} 980 -380 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 1020 -380 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -380 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 1220 -350 0 1 {name=l41 lab=sb}
C {lab_pin.sym} 1180 -380 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 1220 -380 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -260 0 0 {name=M9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -290 0 1 {name=l44 lab=sa}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 980 -260 0 0 {name=l46 lab=na}
C {lab_pin.sym} 1020 -260 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -260 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l48 lab=sb}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1180 -260 0 0 {name=l50 lab=na}
C {lab_pin.sym} 1220 -260 0 1 {name=l51 lab=VSS}
T {Mirror devices 2/4 um at 0.5 uA keep their drains 0.2 V from the rail under the cascodes} 1000 -200 0 0 0.2 0.2 {}
T {Cascode biases} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l53 lab=vcn}
C {lab_pin.sym} -20 0 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l56 lab=vcn}
C {lab_pin.sym} 20 130 0 1 {name=l57 lab=n0}
C {lab_pin.sym} -20 100 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 20 100 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l60 lab=n0}
C {lab_pin.sym} 20 210 0 1 {name=l61 lab=n1}
C {lab_pin.sym} -20 180 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 20 180 0 1 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l64 lab=n1}
C {lab_pin.sym} 20 290 0 1 {name=l65 lab=n2}
C {lab_pin.sym} -20 260 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 20 260 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 340 0 0 {name=M15 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l68 lab=n2}
C {lab_pin.sym} 20 370 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -20 340 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 20 340 0 1 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l72 lab=vcp}
C {lab_pin.sym} 420 30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 420 0 0 1 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l76 lab=p0}
C {lab_pin.sym} 420 130 0 1 {name=l77 lab=vcp}
C {lab_pin.sym} 380 100 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 420 100 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 180 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l80 lab=p1}
C {lab_pin.sym} 420 210 0 1 {name=l81 lab=p0}
C {lab_pin.sym} 380 180 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 420 180 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l84 lab=p2}
C {lab_pin.sym} 420 290 0 1 {name=l85 lab=p1}
C {lab_pin.sym} 380 260 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 420 260 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 340 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 420 370 0 1 {name=l89 lab=p2}
C {lab_pin.sym} 380 340 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 420 340 0 1 {name=l91 lab=VDD}
T {Four 2/2 um diodes in series at 1 uA give a cascode bias about 0.15 V beyond one gate-source voltage} 0 460 0 0 0.2 0.2 {}
T {Compensation} 800 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 800 70 0 1 {name=l93 lab=OUT}
T {Output capacitor to VDD, so the cascode gate follows the supply; it is the dominant pole of the line loop} 860 20 0 0 0.2 0.2 {}
T {Wire loads} 0 640 0 0 0.4 0.4 {}
T {OUT: the route to the line cascode's gate, about 40 um of Metal2. fa and fb: four drains and
sources each on about 20 um. na: two drains and two gates on about 25 um. The tail and the cascode
biases: short straps of about 15 um} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 860 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 830 0 1 {name=l94 lab=OUT}
C {lab_pin.sym} 0 890 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 860 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l96 lab=fa}
C {lab_pin.sym} 120 890 0 1 {name=l97 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 860 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 830 0 1 {name=l98 lab=fb}
C {lab_pin.sym} 240 890 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 860 0 0 {name=CW4 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 360 830 0 1 {name=l100 lab=na}
C {lab_pin.sym} 360 890 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 860 0 0 {name=CW5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l102 lab=tail}
C {lab_pin.sym} 480 890 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 860 0 0 {name=CW6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 830 0 1 {name=l104 lab=vcp}
C {lab_pin.sym} 600 890 0 1 {name=l105 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 860 0 0 {name=CW7 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l106 lab=vcn}
C {lab_pin.sym} 720 890 0 1 {name=l107 lab=VSS}
