v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/mirror_sch.tcl; edit the script, not this file.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VBN}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=D1}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=D2}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=CASG}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=SUM}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=MSB}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=MSBB}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=T0}
C {ipin.sym} -400 -170 0 0 {name=p12 lab=T1}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=T2}
C {ipin.sym} -400 -110 0 0 {name=p14 lab=T3}
C {ipin.sym} -400 -80 0 0 {name=p15 lab=T4}
C {ipin.sym} -400 -50 0 0 {name=p16 lab=T5}
C {ipin.sym} -400 -20 0 0 {name=p17 lab=TB0}
C {ipin.sym} -400 10 0 0 {name=p18 lab=TB1}
C {ipin.sym} -400 40 0 0 {name=p19 lab=TB2}
C {ipin.sym} -400 70 0 0 {name=p20 lab=TB3}
C {ipin.sym} -400 100 0 0 {name=p21 lab=TB4}
C {ipin.sym} -400 130 0 0 {name=p22 lab=TB5}
T {Wide-swing input} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M1 l=9u w=85.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 20 -350 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 -380 0 0 {name=l25 lab=IN}
C {lab_pin.sym} 20 -380 0 1 {name=l26 lab=VSS}
T {513 units at about 5 uA a square, 770 um2 each for M1 and M2} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l28 lab=D1}
C {lab_pin.sym} -20 -240 0 0 {name=l29 lab=casc}
C {lab_pin.sym} 20 -240 0 1 {name=l30 lab=VSS}
T {The whole input current passes M3 into D1, and no bias current reaches D1,
so M1 carries exactly the segment. M3 holds D1 near 0.45 V.} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -380 0 0 {name=MSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l31 lab=IN}
C {lab_pin.sym} 420 -350 0 1 {name=l32 lab=D1}
C {lab_pin.sym} 380 -380 0 0 {name=l33 lab=IN}
C {lab_pin.sym} 420 -380 0 1 {name=l34 lab=VSS}
T {Start-up clamp: off in operation with IN about 0.4 V over D1. While casc is still
low at start-up it carries the input current past M3, so IN cannot rise to VDD.
Its leakage is input current that reaches M1 as well.} 460 -420 0 0 0.2 0.2 {}
T {Input cascode bias} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l36 lab=pref}
C {lab_pin.sym} -20 -40 0 0 {name=l37 lab=pref}
C {lab_pin.sym} 20 -40 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l39 lab=pref}
C {lab_pin.sym} 20 110 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 20 80 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l44 lab=casc}
C {lab_pin.sym} 180 -40 0 0 {name=l45 lab=pref}
C {lab_pin.sym} 220 -40 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MC0 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l47 lab=casc}
C {lab_pin.sym} 220 110 0 1 {name=l48 lab=casc_0}
C {lab_pin.sym} 180 80 0 0 {name=l49 lab=casc}
C {lab_pin.sym} 220 80 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MC1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l51 lab=casc_0}
C {lab_pin.sym} 220 190 0 1 {name=l52 lab=casc_1}
C {lab_pin.sym} 180 160 0 0 {name=l53 lab=casc}
C {lab_pin.sym} 220 160 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MC2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l55 lab=casc_1}
C {lab_pin.sym} 220 270 0 1 {name=l56 lab=casc_2}
C {lab_pin.sym} 180 240 0 0 {name=l57 lab=casc}
C {lab_pin.sym} 220 240 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MC3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l59 lab=casc_2}
C {lab_pin.sym} 220 350 0 1 {name=l60 lab=casc_3}
C {lab_pin.sym} 180 320 0 0 {name=l61 lab=casc}
C {lab_pin.sym} 220 320 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MC4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l63 lab=casc_3}
C {lab_pin.sym} 220 430 0 1 {name=l64 lab=casc_4}
C {lab_pin.sym} 180 400 0 0 {name=l65 lab=casc}
C {lab_pin.sym} 220 400 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MC5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l67 lab=casc_4}
C {lab_pin.sym} 220 510 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l69 lab=casc}
C {lab_pin.sym} 220 480 0 1 {name=l70 lab=VSS}
T {Six 2/8 um devices in series, one diode at 1 uA, put casc about 0.85 V above D1} 260 560 0 0 0.2 0.2 {}
T {Output} 800 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -380 0 0 {name=M2 l=9u w=84.05u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l71 lab=D2}
C {lab_pin.sym} 820 -350 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 780 -380 0 0 {name=l73 lab=IN}
C {lab_pin.sym} 820 -380 0 1 {name=l74 lab=VSS}
T {504 units, so trim code 32 gives 512 units} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l75 lab=cascode_drain}
C {lab_pin.sym} 820 -210 0 1 {name=l76 lab=D2}
C {lab_pin.sym} 780 -240 0 0 {name=l77 lab=CASG}
C {lab_pin.sym} 820 -240 0 1 {name=l78 lab=VSS}
T {Cascode gate from the OTA, D2 follows D1} 860 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M10 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l79 lab=SUM}
C {lab_pin.sym} 820 -70 0 1 {name=l80 lab=cascode_drain}
C {lab_pin.sym} 780 -100 0 0 {name=l81 lab=MSB}
C {lab_pin.sym} 820 -100 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M11 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l84 lab=cascode_drain}
C {lab_pin.sym} 980 -100 0 0 {name=l85 lab=MSBB}
C {lab_pin.sym} 1020 -100 0 1 {name=l86 lab=VSS}
T {MSB steers the output to SUM, otherwise to VDD} 860 -60 0 0 0.2 0.2 {}
T {Trim segments, 0.25 LSB to 8 LSB} 1400 -460 0 0 0.4 0.4 {}
T {1 um fingers and 8.2 um devices in series: 6 for 1 to 8 LSB, 12 for 0.5 LSB, 24 for 0.25 LSB.
Equal finger widths keep the binary ratios exact at every corner. The 8 LSB segment is 390 um2.} 1400 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -340 0 0 {name=S0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l87 lab=D2}
C {lab_pin.sym} 1420 -310 0 1 {name=l88 lab=trim0}
C {lab_pin.sym} 1380 -340 0 0 {name=l89 lab=T0}
C {lab_pin.sym} 1420 -340 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -340 0 0 {name=SB0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1540 -310 0 1 {name=l92 lab=trim0}
C {lab_pin.sym} 1500 -340 0 0 {name=l93 lab=TB0}
C {lab_pin.sym} 1540 -340 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -220 0 0 {name=MT0_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l95 lab=trim0}
C {lab_pin.sym} 1420 -190 0 1 {name=l96 lab=trim0_0}
C {lab_pin.sym} 1380 -220 0 0 {name=l97 lab=IN}
C {lab_pin.sym} 1420 -220 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MT0_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l99 lab=trim0_0}
C {lab_pin.sym} 1420 -110 0 1 {name=l100 lab=trim0_1}
C {lab_pin.sym} 1380 -140 0 0 {name=l101 lab=IN}
C {lab_pin.sym} 1420 -140 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MT0_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l103 lab=trim0_1}
C {lab_pin.sym} 1420 -30 0 1 {name=l104 lab=trim0_2}
C {lab_pin.sym} 1380 -60 0 0 {name=l105 lab=IN}
C {lab_pin.sym} 1420 -60 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MT0_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=l107 lab=trim0_2}
C {lab_pin.sym} 1420 50 0 1 {name=l108 lab=trim0_3}
C {lab_pin.sym} 1380 20 0 0 {name=l109 lab=IN}
C {lab_pin.sym} 1420 20 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MT0_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l111 lab=trim0_3}
C {lab_pin.sym} 1420 130 0 1 {name=l112 lab=trim0_4}
C {lab_pin.sym} 1380 100 0 0 {name=l113 lab=IN}
C {lab_pin.sym} 1420 100 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MT0_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l115 lab=trim0_4}
C {lab_pin.sym} 1420 210 0 1 {name=l116 lab=trim0_5}
C {lab_pin.sym} 1380 180 0 0 {name=l117 lab=IN}
C {lab_pin.sym} 1420 180 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MT0_6 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l119 lab=trim0_5}
C {lab_pin.sym} 1420 290 0 1 {name=l120 lab=trim0_6}
C {lab_pin.sym} 1380 260 0 0 {name=l121 lab=IN}
C {lab_pin.sym} 1420 260 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 340 0 0 {name=MT0_7 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l123 lab=trim0_6}
C {lab_pin.sym} 1420 370 0 1 {name=l124 lab=trim0_7}
C {lab_pin.sym} 1380 340 0 0 {name=l125 lab=IN}
C {lab_pin.sym} 1420 340 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MT0_8 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l127 lab=trim0_7}
C {lab_pin.sym} 1420 450 0 1 {name=l128 lab=trim0_8}
C {lab_pin.sym} 1380 420 0 0 {name=l129 lab=IN}
C {lab_pin.sym} 1420 420 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MT0_9 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l131 lab=trim0_8}
C {lab_pin.sym} 1420 530 0 1 {name=l132 lab=trim0_9}
C {lab_pin.sym} 1380 500 0 0 {name=l133 lab=IN}
C {lab_pin.sym} 1420 500 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 580 0 0 {name=MT0_10 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l135 lab=trim0_9}
C {lab_pin.sym} 1420 610 0 1 {name=l136 lab=trim0_10}
C {lab_pin.sym} 1380 580 0 0 {name=l137 lab=IN}
C {lab_pin.sym} 1420 580 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 660 0 0 {name=MT0_11 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l139 lab=trim0_10}
C {lab_pin.sym} 1420 690 0 1 {name=l140 lab=trim0_11}
C {lab_pin.sym} 1380 660 0 0 {name=l141 lab=IN}
C {lab_pin.sym} 1420 660 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MT0_12 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l143 lab=trim0_11}
C {lab_pin.sym} 1420 770 0 1 {name=l144 lab=trim0_12}
C {lab_pin.sym} 1380 740 0 0 {name=l145 lab=IN}
C {lab_pin.sym} 1420 740 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 820 0 0 {name=MT0_13 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l147 lab=trim0_12}
C {lab_pin.sym} 1420 850 0 1 {name=l148 lab=trim0_13}
C {lab_pin.sym} 1380 820 0 0 {name=l149 lab=IN}
C {lab_pin.sym} 1420 820 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MT0_14 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l151 lab=trim0_13}
C {lab_pin.sym} 1420 930 0 1 {name=l152 lab=trim0_14}
C {lab_pin.sym} 1380 900 0 0 {name=l153 lab=IN}
C {lab_pin.sym} 1420 900 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MT0_15 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l155 lab=trim0_14}
C {lab_pin.sym} 1420 1010 0 1 {name=l156 lab=trim0_15}
C {lab_pin.sym} 1380 980 0 0 {name=l157 lab=IN}
C {lab_pin.sym} 1420 980 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1060 0 0 {name=MT0_16 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l159 lab=trim0_15}
C {lab_pin.sym} 1420 1090 0 1 {name=l160 lab=trim0_16}
C {lab_pin.sym} 1380 1060 0 0 {name=l161 lab=IN}
C {lab_pin.sym} 1420 1060 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1140 0 0 {name=MT0_17 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l163 lab=trim0_16}
C {lab_pin.sym} 1420 1170 0 1 {name=l164 lab=trim0_17}
C {lab_pin.sym} 1380 1140 0 0 {name=l165 lab=IN}
C {lab_pin.sym} 1420 1140 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1220 0 0 {name=MT0_18 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1190 0 1 {name=l167 lab=trim0_17}
C {lab_pin.sym} 1420 1250 0 1 {name=l168 lab=trim0_18}
C {lab_pin.sym} 1380 1220 0 0 {name=l169 lab=IN}
C {lab_pin.sym} 1420 1220 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MT0_19 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l171 lab=trim0_18}
C {lab_pin.sym} 1420 1330 0 1 {name=l172 lab=trim0_19}
C {lab_pin.sym} 1380 1300 0 0 {name=l173 lab=IN}
C {lab_pin.sym} 1420 1300 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1380 0 0 {name=MT0_20 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 1 {name=l175 lab=trim0_19}
C {lab_pin.sym} 1420 1410 0 1 {name=l176 lab=trim0_20}
C {lab_pin.sym} 1380 1380 0 0 {name=l177 lab=IN}
C {lab_pin.sym} 1420 1380 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1460 0 0 {name=MT0_21 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=l179 lab=trim0_20}
C {lab_pin.sym} 1420 1490 0 1 {name=l180 lab=trim0_21}
C {lab_pin.sym} 1380 1460 0 0 {name=l181 lab=IN}
C {lab_pin.sym} 1420 1460 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1540 0 0 {name=MT0_22 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1510 0 1 {name=l183 lab=trim0_21}
C {lab_pin.sym} 1420 1570 0 1 {name=l184 lab=trim0_22}
C {lab_pin.sym} 1380 1540 0 0 {name=l185 lab=IN}
C {lab_pin.sym} 1420 1540 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1620 0 0 {name=MT0_23 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 1 {name=l187 lab=trim0_22}
C {lab_pin.sym} 1420 1650 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1380 1620 0 0 {name=l189 lab=IN}
C {lab_pin.sym} 1420 1620 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -340 0 0 {name=S1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l191 lab=D2}
C {lab_pin.sym} 1720 -310 0 1 {name=l192 lab=trim1}
C {lab_pin.sym} 1680 -340 0 0 {name=l193 lab=T1}
C {lab_pin.sym} 1720 -340 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -340 0 0 {name=SB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -370 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1840 -310 0 1 {name=l196 lab=trim1}
C {lab_pin.sym} 1800 -340 0 0 {name=l197 lab=TB1}
C {lab_pin.sym} 1840 -340 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -220 0 0 {name=MT1_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -250 0 1 {name=l199 lab=trim1}
C {lab_pin.sym} 1720 -190 0 1 {name=l200 lab=trim1_0}
C {lab_pin.sym} 1680 -220 0 0 {name=l201 lab=IN}
C {lab_pin.sym} 1720 -220 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -140 0 0 {name=MT1_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l203 lab=trim1_0}
C {lab_pin.sym} 1720 -110 0 1 {name=l204 lab=trim1_1}
C {lab_pin.sym} 1680 -140 0 0 {name=l205 lab=IN}
C {lab_pin.sym} 1720 -140 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -60 0 0 {name=MT1_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l207 lab=trim1_1}
C {lab_pin.sym} 1720 -30 0 1 {name=l208 lab=trim1_2}
C {lab_pin.sym} 1680 -60 0 0 {name=l209 lab=IN}
C {lab_pin.sym} 1720 -60 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 20 0 0 {name=MT1_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l211 lab=trim1_2}
C {lab_pin.sym} 1720 50 0 1 {name=l212 lab=trim1_3}
C {lab_pin.sym} 1680 20 0 0 {name=l213 lab=IN}
C {lab_pin.sym} 1720 20 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MT1_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l215 lab=trim1_3}
C {lab_pin.sym} 1720 130 0 1 {name=l216 lab=trim1_4}
C {lab_pin.sym} 1680 100 0 0 {name=l217 lab=IN}
C {lab_pin.sym} 1720 100 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 180 0 0 {name=MT1_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 150 0 1 {name=l219 lab=trim1_4}
C {lab_pin.sym} 1720 210 0 1 {name=l220 lab=trim1_5}
C {lab_pin.sym} 1680 180 0 0 {name=l221 lab=IN}
C {lab_pin.sym} 1720 180 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 260 0 0 {name=MT1_6 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l223 lab=trim1_5}
C {lab_pin.sym} 1720 290 0 1 {name=l224 lab=trim1_6}
C {lab_pin.sym} 1680 260 0 0 {name=l225 lab=IN}
C {lab_pin.sym} 1720 260 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 340 0 0 {name=MT1_7 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 310 0 1 {name=l227 lab=trim1_6}
C {lab_pin.sym} 1720 370 0 1 {name=l228 lab=trim1_7}
C {lab_pin.sym} 1680 340 0 0 {name=l229 lab=IN}
C {lab_pin.sym} 1720 340 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 420 0 0 {name=MT1_8 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l231 lab=trim1_7}
C {lab_pin.sym} 1720 450 0 1 {name=l232 lab=trim1_8}
C {lab_pin.sym} 1680 420 0 0 {name=l233 lab=IN}
C {lab_pin.sym} 1720 420 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 500 0 0 {name=MT1_9 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l235 lab=trim1_8}
C {lab_pin.sym} 1720 530 0 1 {name=l236 lab=trim1_9}
C {lab_pin.sym} 1680 500 0 0 {name=l237 lab=IN}
C {lab_pin.sym} 1720 500 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 580 0 0 {name=MT1_10 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l239 lab=trim1_9}
C {lab_pin.sym} 1720 610 0 1 {name=l240 lab=trim1_10}
C {lab_pin.sym} 1680 580 0 0 {name=l241 lab=IN}
C {lab_pin.sym} 1720 580 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 660 0 0 {name=MT1_11 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l243 lab=trim1_10}
C {lab_pin.sym} 1720 690 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1680 660 0 0 {name=l245 lab=IN}
C {lab_pin.sym} 1720 660 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -340 0 0 {name=S2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l247 lab=D2}
C {lab_pin.sym} 2020 -310 0 1 {name=l248 lab=trim2}
C {lab_pin.sym} 1980 -340 0 0 {name=l249 lab=T2}
C {lab_pin.sym} 2020 -340 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -340 0 0 {name=SB2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -370 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 2140 -310 0 1 {name=l252 lab=trim2}
C {lab_pin.sym} 2100 -340 0 0 {name=l253 lab=TB2}
C {lab_pin.sym} 2140 -340 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -220 0 0 {name=MT2_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l255 lab=trim2}
C {lab_pin.sym} 2020 -190 0 1 {name=l256 lab=trim2_0}
C {lab_pin.sym} 1980 -220 0 0 {name=l257 lab=IN}
C {lab_pin.sym} 2020 -220 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -140 0 0 {name=MT2_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l259 lab=trim2_0}
C {lab_pin.sym} 2020 -110 0 1 {name=l260 lab=trim2_1}
C {lab_pin.sym} 1980 -140 0 0 {name=l261 lab=IN}
C {lab_pin.sym} 2020 -140 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MT2_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l263 lab=trim2_1}
C {lab_pin.sym} 2020 -30 0 1 {name=l264 lab=trim2_2}
C {lab_pin.sym} 1980 -60 0 0 {name=l265 lab=IN}
C {lab_pin.sym} 2020 -60 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 20 0 0 {name=MT2_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l267 lab=trim2_2}
C {lab_pin.sym} 2020 50 0 1 {name=l268 lab=trim2_3}
C {lab_pin.sym} 1980 20 0 0 {name=l269 lab=IN}
C {lab_pin.sym} 2020 20 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MT2_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l271 lab=trim2_3}
C {lab_pin.sym} 2020 130 0 1 {name=l272 lab=trim2_4}
C {lab_pin.sym} 1980 100 0 0 {name=l273 lab=IN}
C {lab_pin.sym} 2020 100 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 180 0 0 {name=MT2_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l275 lab=trim2_4}
C {lab_pin.sym} 2020 210 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 1980 180 0 0 {name=l277 lab=IN}
C {lab_pin.sym} 2020 180 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -340 0 0 {name=S3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l279 lab=D2}
C {lab_pin.sym} 2320 -310 0 1 {name=l280 lab=trim3}
C {lab_pin.sym} 2280 -340 0 0 {name=l281 lab=T3}
C {lab_pin.sym} 2320 -340 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -340 0 0 {name=SB3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 2440 -310 0 1 {name=l284 lab=trim3}
C {lab_pin.sym} 2400 -340 0 0 {name=l285 lab=TB3}
C {lab_pin.sym} 2440 -340 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -220 0 0 {name=MT3_0 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -250 0 1 {name=l287 lab=trim3}
C {lab_pin.sym} 2320 -190 0 1 {name=l288 lab=trim3_0}
C {lab_pin.sym} 2280 -220 0 0 {name=l289 lab=IN}
C {lab_pin.sym} 2320 -220 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -140 0 0 {name=MT3_1 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l291 lab=trim3_0}
C {lab_pin.sym} 2320 -110 0 1 {name=l292 lab=trim3_1}
C {lab_pin.sym} 2280 -140 0 0 {name=l293 lab=IN}
C {lab_pin.sym} 2320 -140 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -60 0 0 {name=MT3_2 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -90 0 1 {name=l295 lab=trim3_1}
C {lab_pin.sym} 2320 -30 0 1 {name=l296 lab=trim3_2}
C {lab_pin.sym} 2280 -60 0 0 {name=l297 lab=IN}
C {lab_pin.sym} 2320 -60 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 20 0 0 {name=MT3_3 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -10 0 1 {name=l299 lab=trim3_2}
C {lab_pin.sym} 2320 50 0 1 {name=l300 lab=trim3_3}
C {lab_pin.sym} 2280 20 0 0 {name=l301 lab=IN}
C {lab_pin.sym} 2320 20 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MT3_4 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l303 lab=trim3_3}
C {lab_pin.sym} 2320 130 0 1 {name=l304 lab=trim3_4}
C {lab_pin.sym} 2280 100 0 0 {name=l305 lab=IN}
C {lab_pin.sym} 2320 100 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 180 0 0 {name=MT3_5 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l307 lab=trim3_4}
C {lab_pin.sym} 2320 210 0 1 {name=l308 lab=VSS}
C {lab_pin.sym} 2280 180 0 0 {name=l309 lab=IN}
C {lab_pin.sym} 2320 180 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -340 0 0 {name=S4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l311 lab=D2}
C {lab_pin.sym} 2620 -310 0 1 {name=l312 lab=trim4}
C {lab_pin.sym} 2580 -340 0 0 {name=l313 lab=T4}
C {lab_pin.sym} 2620 -340 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -340 0 0 {name=SB4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -370 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 2740 -310 0 1 {name=l316 lab=trim4}
C {lab_pin.sym} 2700 -340 0 0 {name=l317 lab=TB4}
C {lab_pin.sym} 2740 -340 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -220 0 0 {name=MT4_0 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -250 0 1 {name=l319 lab=trim4}
C {lab_pin.sym} 2620 -190 0 1 {name=l320 lab=trim4_0}
C {lab_pin.sym} 2580 -220 0 0 {name=l321 lab=IN}
C {lab_pin.sym} 2620 -220 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -140 0 0 {name=MT4_1 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 1 {name=l323 lab=trim4_0}
C {lab_pin.sym} 2620 -110 0 1 {name=l324 lab=trim4_1}
C {lab_pin.sym} 2580 -140 0 0 {name=l325 lab=IN}
C {lab_pin.sym} 2620 -140 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=MT4_2 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l327 lab=trim4_1}
C {lab_pin.sym} 2620 -30 0 1 {name=l328 lab=trim4_2}
C {lab_pin.sym} 2580 -60 0 0 {name=l329 lab=IN}
C {lab_pin.sym} 2620 -60 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 20 0 0 {name=MT4_3 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -10 0 1 {name=l331 lab=trim4_2}
C {lab_pin.sym} 2620 50 0 1 {name=l332 lab=trim4_3}
C {lab_pin.sym} 2580 20 0 0 {name=l333 lab=IN}
C {lab_pin.sym} 2620 20 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MT4_4 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l335 lab=trim4_3}
C {lab_pin.sym} 2620 130 0 1 {name=l336 lab=trim4_4}
C {lab_pin.sym} 2580 100 0 0 {name=l337 lab=IN}
C {lab_pin.sym} 2620 100 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 180 0 0 {name=MT4_5 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 1 {name=l339 lab=trim4_4}
C {lab_pin.sym} 2620 210 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 2580 180 0 0 {name=l341 lab=IN}
C {lab_pin.sym} 2620 180 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -340 0 0 {name=S5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 1 {name=l343 lab=D2}
C {lab_pin.sym} 2920 -310 0 1 {name=l344 lab=trim5}
C {lab_pin.sym} 2880 -340 0 0 {name=l345 lab=T5}
C {lab_pin.sym} 2920 -340 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -340 0 0 {name=SB5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 -370 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 3040 -310 0 1 {name=l348 lab=trim5}
C {lab_pin.sym} 3000 -340 0 0 {name=l349 lab=TB5}
C {lab_pin.sym} 3040 -340 0 1 {name=l350 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -220 0 0 {name=MT5_0 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -250 0 1 {name=l351 lab=trim5}
C {lab_pin.sym} 2920 -190 0 1 {name=l352 lab=trim5_0}
C {lab_pin.sym} 2880 -220 0 0 {name=l353 lab=IN}
C {lab_pin.sym} 2920 -220 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -140 0 0 {name=MT5_1 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -170 0 1 {name=l355 lab=trim5_0}
C {lab_pin.sym} 2920 -110 0 1 {name=l356 lab=trim5_1}
C {lab_pin.sym} 2880 -140 0 0 {name=l357 lab=IN}
C {lab_pin.sym} 2920 -140 0 1 {name=l358 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=MT5_2 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -90 0 1 {name=l359 lab=trim5_1}
C {lab_pin.sym} 2920 -30 0 1 {name=l360 lab=trim5_2}
C {lab_pin.sym} 2880 -60 0 0 {name=l361 lab=IN}
C {lab_pin.sym} 2920 -60 0 1 {name=l362 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 20 0 0 {name=MT5_3 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 1 {name=l363 lab=trim5_2}
C {lab_pin.sym} 2920 50 0 1 {name=l364 lab=trim5_3}
C {lab_pin.sym} 2880 20 0 0 {name=l365 lab=IN}
C {lab_pin.sym} 2920 20 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MT5_4 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l367 lab=trim5_3}
C {lab_pin.sym} 2920 130 0 1 {name=l368 lab=trim5_4}
C {lab_pin.sym} 2880 100 0 0 {name=l369 lab=IN}
C {lab_pin.sym} 2920 100 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 180 0 0 {name=MT5_5 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 150 0 1 {name=l371 lab=trim5_4}
C {lab_pin.sym} 2920 210 0 1 {name=l372 lab=VSS}
C {lab_pin.sym} 2880 180 0 0 {name=l373 lab=IN}
C {lab_pin.sym} 2920 180 0 1 {name=l374 lab=VSS}
T {Wire loads, about 0.2 fF/um over 1 mm of routing} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l375 lab=IN}
C {lab_pin.sym} 0 630 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=CW2 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l377 lab=D2}
C {lab_pin.sym} 100 630 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l379 lab=D1}
C {lab_pin.sym} 200 630 0 1 {name=l380 lab=VSS}
