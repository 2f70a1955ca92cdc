v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/sink_sch.tcl; edit the script, not this file.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 -380 0 0 {name=p5 lab=IN}
C {iopin.sym} -400 -350 0 0 {name=p6 lab=D1}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=D2}
C {opin.sym} -400 -290 0 0 {name=p8 lab=CASG_D}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=CASG_L}
C {iopin.sym} -400 -230 0 0 {name=p10 lab=SUM}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=MSB}
C {ipin.sym} -400 -170 0 0 {name=p12 lab=MSBB}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=T0}
C {ipin.sym} -400 -110 0 0 {name=p14 lab=T1}
C {ipin.sym} -400 -80 0 0 {name=p15 lab=T2}
C {ipin.sym} -400 -50 0 0 {name=p16 lab=T3}
C {ipin.sym} -400 -20 0 0 {name=p17 lab=T4}
C {ipin.sym} -400 10 0 0 {name=p18 lab=T5}
C {ipin.sym} -400 40 0 0 {name=p19 lab=TB0}
C {ipin.sym} -400 70 0 0 {name=p20 lab=TB1}
C {ipin.sym} -400 100 0 0 {name=p21 lab=TB2}
C {ipin.sym} -400 130 0 0 {name=p22 lab=TB3}
C {ipin.sym} -400 160 0 0 {name=p23 lab=TB4}
C {ipin.sym} -400 190 0 0 {name=p24 lab=TB5}
T {Wide-swing input} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M1 l=9u w=85.5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l25 lab=D1}
C {lab_pin.sym} 20 -350 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 -380 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 20 -380 0 1 {name=l28 lab=VSS}
T {513 units at about 5 uA a square, 770 um2 each for M1 and M2} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=M3 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l29 lab=IN}
C {lab_pin.sym} 20 -210 0 1 {name=l30 lab=D1}
C {lab_pin.sym} -20 -240 0 0 {name=l31 lab=casc}
C {lab_pin.sym} 20 -240 0 1 {name=l32 lab=VSS}
T {The whole input current passes M3 into D1, and no bias current reaches D1,
so M1 carries exactly the segment. M3 holds D1 near 0.45 V.} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -380 0 0 {name=MSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -410 0 1 {name=l33 lab=IN}
C {lab_pin.sym} 420 -350 0 1 {name=l34 lab=D1}
C {lab_pin.sym} 380 -380 0 0 {name=l35 lab=IN}
C {lab_pin.sym} 420 -380 0 1 {name=l36 lab=VSS}
T {Start-up clamp: off in operation with IN about 0.4 V over D1. While casc is still
low at start-up it carries the input current past M3, so IN cannot rise to VDD.
Its leakage is input current that reaches M1 as well.} 460 -420 0 0 0.2 0.2 {}
T {Input cascode bias} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 20 -10 0 1 {name=l38 lab=pref}
C {lab_pin.sym} -20 -40 0 0 {name=l39 lab=pref}
C {lab_pin.sym} 20 -40 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l41 lab=pref}
C {lab_pin.sym} 20 110 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} -20 80 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 20 80 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -40 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 220 -10 0 1 {name=l46 lab=casc}
C {lab_pin.sym} 180 -40 0 0 {name=l47 lab=pref}
C {lab_pin.sym} 220 -40 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MC0 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l49 lab=casc}
C {lab_pin.sym} 220 110 0 1 {name=l50 lab=casc_0}
C {lab_pin.sym} 180 80 0 0 {name=l51 lab=casc}
C {lab_pin.sym} 220 80 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 160 0 0 {name=MC1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l53 lab=casc_0}
C {lab_pin.sym} 220 190 0 1 {name=l54 lab=casc_1}
C {lab_pin.sym} 180 160 0 0 {name=l55 lab=casc}
C {lab_pin.sym} 220 160 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MC2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l57 lab=casc_1}
C {lab_pin.sym} 220 270 0 1 {name=l58 lab=casc_2}
C {lab_pin.sym} 180 240 0 0 {name=l59 lab=casc}
C {lab_pin.sym} 220 240 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 320 0 0 {name=MC3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l61 lab=casc_2}
C {lab_pin.sym} 220 350 0 1 {name=l62 lab=casc_3}
C {lab_pin.sym} 180 320 0 0 {name=l63 lab=casc}
C {lab_pin.sym} 220 320 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MC4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l65 lab=casc_3}
C {lab_pin.sym} 220 430 0 1 {name=l66 lab=casc_4}
C {lab_pin.sym} 180 400 0 0 {name=l67 lab=casc}
C {lab_pin.sym} 220 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MC5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l69 lab=casc_4}
C {lab_pin.sym} 220 510 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l71 lab=casc}
C {lab_pin.sym} 220 480 0 1 {name=l72 lab=VSS}
T {Six 2/8 um devices in series, one diode at 1 uA, put casc about 0.85 V above D1} 260 560 0 0 0.2 0.2 {}
T {Output} 800 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -380 0 0 {name=M2 l=9u w=84.05u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l73 lab=D2}
C {lab_pin.sym} 820 -350 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 780 -380 0 0 {name=l75 lab=IN}
C {lab_pin.sym} 820 -380 0 1 {name=l76 lab=VSS}
T {504 units, so trim code 32 gives 512 units} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -240 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l77 lab=cascode_drain}
C {lab_pin.sym} 820 -210 0 1 {name=l78 lab=D2}
C {lab_pin.sym} 780 -240 0 0 {name=l79 lab=CASG_L}
C {lab_pin.sym} 820 -240 0 1 {name=l80 lab=VSS}
T {Cascode gate from the OTA, D2 follows D1} 860 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M10 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l81 lab=SUM}
C {lab_pin.sym} 820 -70 0 1 {name=l82 lab=cascode_drain}
C {lab_pin.sym} 780 -100 0 0 {name=l83 lab=MSB}
C {lab_pin.sym} 820 -100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M11 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l86 lab=cascode_drain}
C {lab_pin.sym} 980 -100 0 0 {name=l87 lab=MSBB}
C {lab_pin.sym} 1020 -100 0 1 {name=l88 lab=VSS}
T {MSB steers the output to SUM, otherwise to VDD} 860 -60 0 0 0.2 0.2 {}
T {Trim segments, 0.25 LSB to 8 LSB} 1400 -460 0 0 0.4 0.4 {}
T {1 um fingers and 8.2 um devices in series: 6 for 1 to 8 LSB, 12 for 0.5 LSB, 24 for 0.25 LSB.
Equal finger widths keep the binary ratios exact at every corner. The 8 LSB segment is 390 um2.} 1400 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -340 0 0 {name=S0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l89 lab=D2}
C {lab_pin.sym} 1420 -310 0 1 {name=l90 lab=trim0}
C {lab_pin.sym} 1380 -340 0 0 {name=l91 lab=T0}
C {lab_pin.sym} 1420 -340 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -340 0 0 {name=SB0 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1540 -310 0 1 {name=l94 lab=trim0}
C {lab_pin.sym} 1500 -340 0 0 {name=l95 lab=TB0}
C {lab_pin.sym} 1540 -340 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -220 0 0 {name=MT0_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l97 lab=trim0}
C {lab_pin.sym} 1420 -190 0 1 {name=l98 lab=trim0_0}
C {lab_pin.sym} 1380 -220 0 0 {name=l99 lab=IN}
C {lab_pin.sym} 1420 -220 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MT0_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l101 lab=trim0_0}
C {lab_pin.sym} 1420 -110 0 1 {name=l102 lab=trim0_1}
C {lab_pin.sym} 1380 -140 0 0 {name=l103 lab=IN}
C {lab_pin.sym} 1420 -140 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -60 0 0 {name=MT0_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l105 lab=trim0_1}
C {lab_pin.sym} 1420 -30 0 1 {name=l106 lab=trim0_2}
C {lab_pin.sym} 1380 -60 0 0 {name=l107 lab=IN}
C {lab_pin.sym} 1420 -60 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MT0_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 1 {name=l109 lab=trim0_2}
C {lab_pin.sym} 1420 50 0 1 {name=l110 lab=trim0_3}
C {lab_pin.sym} 1380 20 0 0 {name=l111 lab=IN}
C {lab_pin.sym} 1420 20 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MT0_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l113 lab=trim0_3}
C {lab_pin.sym} 1420 130 0 1 {name=l114 lab=trim0_4}
C {lab_pin.sym} 1380 100 0 0 {name=l115 lab=IN}
C {lab_pin.sym} 1420 100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MT0_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 150 0 1 {name=l117 lab=trim0_4}
C {lab_pin.sym} 1420 210 0 1 {name=l118 lab=trim0_5}
C {lab_pin.sym} 1380 180 0 0 {name=l119 lab=IN}
C {lab_pin.sym} 1420 180 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MT0_6 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l121 lab=trim0_5}
C {lab_pin.sym} 1420 290 0 1 {name=l122 lab=trim0_6}
C {lab_pin.sym} 1380 260 0 0 {name=l123 lab=IN}
C {lab_pin.sym} 1420 260 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 340 0 0 {name=MT0_7 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l125 lab=trim0_6}
C {lab_pin.sym} 1420 370 0 1 {name=l126 lab=trim0_7}
C {lab_pin.sym} 1380 340 0 0 {name=l127 lab=IN}
C {lab_pin.sym} 1420 340 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MT0_8 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l129 lab=trim0_7}
C {lab_pin.sym} 1420 450 0 1 {name=l130 lab=trim0_8}
C {lab_pin.sym} 1380 420 0 0 {name=l131 lab=IN}
C {lab_pin.sym} 1420 420 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MT0_9 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l133 lab=trim0_8}
C {lab_pin.sym} 1420 530 0 1 {name=l134 lab=trim0_9}
C {lab_pin.sym} 1380 500 0 0 {name=l135 lab=IN}
C {lab_pin.sym} 1420 500 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 580 0 0 {name=MT0_10 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l137 lab=trim0_9}
C {lab_pin.sym} 1420 610 0 1 {name=l138 lab=trim0_10}
C {lab_pin.sym} 1380 580 0 0 {name=l139 lab=IN}
C {lab_pin.sym} 1420 580 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 660 0 0 {name=MT0_11 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l141 lab=trim0_10}
C {lab_pin.sym} 1420 690 0 1 {name=l142 lab=trim0_11}
C {lab_pin.sym} 1380 660 0 0 {name=l143 lab=IN}
C {lab_pin.sym} 1420 660 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MT0_12 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l145 lab=trim0_11}
C {lab_pin.sym} 1420 770 0 1 {name=l146 lab=trim0_12}
C {lab_pin.sym} 1380 740 0 0 {name=l147 lab=IN}
C {lab_pin.sym} 1420 740 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 820 0 0 {name=MT0_13 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l149 lab=trim0_12}
C {lab_pin.sym} 1420 850 0 1 {name=l150 lab=trim0_13}
C {lab_pin.sym} 1380 820 0 0 {name=l151 lab=IN}
C {lab_pin.sym} 1420 820 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MT0_14 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l153 lab=trim0_13}
C {lab_pin.sym} 1420 930 0 1 {name=l154 lab=trim0_14}
C {lab_pin.sym} 1380 900 0 0 {name=l155 lab=IN}
C {lab_pin.sym} 1420 900 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 980 0 0 {name=MT0_15 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 950 0 1 {name=l157 lab=trim0_14}
C {lab_pin.sym} 1420 1010 0 1 {name=l158 lab=trim0_15}
C {lab_pin.sym} 1380 980 0 0 {name=l159 lab=IN}
C {lab_pin.sym} 1420 980 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1060 0 0 {name=MT0_16 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l161 lab=trim0_15}
C {lab_pin.sym} 1420 1090 0 1 {name=l162 lab=trim0_16}
C {lab_pin.sym} 1380 1060 0 0 {name=l163 lab=IN}
C {lab_pin.sym} 1420 1060 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1140 0 0 {name=MT0_17 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1110 0 1 {name=l165 lab=trim0_16}
C {lab_pin.sym} 1420 1170 0 1 {name=l166 lab=trim0_17}
C {lab_pin.sym} 1380 1140 0 0 {name=l167 lab=IN}
C {lab_pin.sym} 1420 1140 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1220 0 0 {name=MT0_18 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1190 0 1 {name=l169 lab=trim0_17}
C {lab_pin.sym} 1420 1250 0 1 {name=l170 lab=trim0_18}
C {lab_pin.sym} 1380 1220 0 0 {name=l171 lab=IN}
C {lab_pin.sym} 1420 1220 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MT0_19 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l173 lab=trim0_18}
C {lab_pin.sym} 1420 1330 0 1 {name=l174 lab=trim0_19}
C {lab_pin.sym} 1380 1300 0 0 {name=l175 lab=IN}
C {lab_pin.sym} 1420 1300 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1380 0 0 {name=MT0_20 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 1 {name=l177 lab=trim0_19}
C {lab_pin.sym} 1420 1410 0 1 {name=l178 lab=trim0_20}
C {lab_pin.sym} 1380 1380 0 0 {name=l179 lab=IN}
C {lab_pin.sym} 1420 1380 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1460 0 0 {name=MT0_21 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 1 {name=l181 lab=trim0_20}
C {lab_pin.sym} 1420 1490 0 1 {name=l182 lab=trim0_21}
C {lab_pin.sym} 1380 1460 0 0 {name=l183 lab=IN}
C {lab_pin.sym} 1420 1460 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1540 0 0 {name=MT0_22 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1510 0 1 {name=l185 lab=trim0_21}
C {lab_pin.sym} 1420 1570 0 1 {name=l186 lab=trim0_22}
C {lab_pin.sym} 1380 1540 0 0 {name=l187 lab=IN}
C {lab_pin.sym} 1420 1540 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1620 0 0 {name=MT0_23 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1590 0 1 {name=l189 lab=trim0_22}
C {lab_pin.sym} 1420 1650 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1380 1620 0 0 {name=l191 lab=IN}
C {lab_pin.sym} 1420 1620 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -340 0 0 {name=S1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l193 lab=D2}
C {lab_pin.sym} 1720 -310 0 1 {name=l194 lab=trim1}
C {lab_pin.sym} 1680 -340 0 0 {name=l195 lab=T1}
C {lab_pin.sym} 1720 -340 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -340 0 0 {name=SB1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -370 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1840 -310 0 1 {name=l198 lab=trim1}
C {lab_pin.sym} 1800 -340 0 0 {name=l199 lab=TB1}
C {lab_pin.sym} 1840 -340 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -220 0 0 {name=MT1_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -250 0 1 {name=l201 lab=trim1}
C {lab_pin.sym} 1720 -190 0 1 {name=l202 lab=trim1_0}
C {lab_pin.sym} 1680 -220 0 0 {name=l203 lab=IN}
C {lab_pin.sym} 1720 -220 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -140 0 0 {name=MT1_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l205 lab=trim1_0}
C {lab_pin.sym} 1720 -110 0 1 {name=l206 lab=trim1_1}
C {lab_pin.sym} 1680 -140 0 0 {name=l207 lab=IN}
C {lab_pin.sym} 1720 -140 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -60 0 0 {name=MT1_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l209 lab=trim1_1}
C {lab_pin.sym} 1720 -30 0 1 {name=l210 lab=trim1_2}
C {lab_pin.sym} 1680 -60 0 0 {name=l211 lab=IN}
C {lab_pin.sym} 1720 -60 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 20 0 0 {name=MT1_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -10 0 1 {name=l213 lab=trim1_2}
C {lab_pin.sym} 1720 50 0 1 {name=l214 lab=trim1_3}
C {lab_pin.sym} 1680 20 0 0 {name=l215 lab=IN}
C {lab_pin.sym} 1720 20 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MT1_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l217 lab=trim1_3}
C {lab_pin.sym} 1720 130 0 1 {name=l218 lab=trim1_4}
C {lab_pin.sym} 1680 100 0 0 {name=l219 lab=IN}
C {lab_pin.sym} 1720 100 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 180 0 0 {name=MT1_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 150 0 1 {name=l221 lab=trim1_4}
C {lab_pin.sym} 1720 210 0 1 {name=l222 lab=trim1_5}
C {lab_pin.sym} 1680 180 0 0 {name=l223 lab=IN}
C {lab_pin.sym} 1720 180 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 260 0 0 {name=MT1_6 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l225 lab=trim1_5}
C {lab_pin.sym} 1720 290 0 1 {name=l226 lab=trim1_6}
C {lab_pin.sym} 1680 260 0 0 {name=l227 lab=IN}
C {lab_pin.sym} 1720 260 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 340 0 0 {name=MT1_7 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 310 0 1 {name=l229 lab=trim1_6}
C {lab_pin.sym} 1720 370 0 1 {name=l230 lab=trim1_7}
C {lab_pin.sym} 1680 340 0 0 {name=l231 lab=IN}
C {lab_pin.sym} 1720 340 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 420 0 0 {name=MT1_8 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l233 lab=trim1_7}
C {lab_pin.sym} 1720 450 0 1 {name=l234 lab=trim1_8}
C {lab_pin.sym} 1680 420 0 0 {name=l235 lab=IN}
C {lab_pin.sym} 1720 420 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 500 0 0 {name=MT1_9 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l237 lab=trim1_8}
C {lab_pin.sym} 1720 530 0 1 {name=l238 lab=trim1_9}
C {lab_pin.sym} 1680 500 0 0 {name=l239 lab=IN}
C {lab_pin.sym} 1720 500 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 580 0 0 {name=MT1_10 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l241 lab=trim1_9}
C {lab_pin.sym} 1720 610 0 1 {name=l242 lab=trim1_10}
C {lab_pin.sym} 1680 580 0 0 {name=l243 lab=IN}
C {lab_pin.sym} 1720 580 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 660 0 0 {name=MT1_11 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l245 lab=trim1_10}
C {lab_pin.sym} 1720 690 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 1680 660 0 0 {name=l247 lab=IN}
C {lab_pin.sym} 1720 660 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -340 0 0 {name=S2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l249 lab=D2}
C {lab_pin.sym} 2020 -310 0 1 {name=l250 lab=trim2}
C {lab_pin.sym} 1980 -340 0 0 {name=l251 lab=T2}
C {lab_pin.sym} 2020 -340 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -340 0 0 {name=SB2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -370 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 2140 -310 0 1 {name=l254 lab=trim2}
C {lab_pin.sym} 2100 -340 0 0 {name=l255 lab=TB2}
C {lab_pin.sym} 2140 -340 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -220 0 0 {name=MT2_0 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l257 lab=trim2}
C {lab_pin.sym} 2020 -190 0 1 {name=l258 lab=trim2_0}
C {lab_pin.sym} 1980 -220 0 0 {name=l259 lab=IN}
C {lab_pin.sym} 2020 -220 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -140 0 0 {name=MT2_1 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l261 lab=trim2_0}
C {lab_pin.sym} 2020 -110 0 1 {name=l262 lab=trim2_1}
C {lab_pin.sym} 1980 -140 0 0 {name=l263 lab=IN}
C {lab_pin.sym} 2020 -140 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MT2_2 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l265 lab=trim2_1}
C {lab_pin.sym} 2020 -30 0 1 {name=l266 lab=trim2_2}
C {lab_pin.sym} 1980 -60 0 0 {name=l267 lab=IN}
C {lab_pin.sym} 2020 -60 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 20 0 0 {name=MT2_3 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l269 lab=trim2_2}
C {lab_pin.sym} 2020 50 0 1 {name=l270 lab=trim2_3}
C {lab_pin.sym} 1980 20 0 0 {name=l271 lab=IN}
C {lab_pin.sym} 2020 20 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MT2_4 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l273 lab=trim2_3}
C {lab_pin.sym} 2020 130 0 1 {name=l274 lab=trim2_4}
C {lab_pin.sym} 1980 100 0 0 {name=l275 lab=IN}
C {lab_pin.sym} 2020 100 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 180 0 0 {name=MT2_5 l=8.2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l277 lab=trim2_4}
C {lab_pin.sym} 2020 210 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 1980 180 0 0 {name=l279 lab=IN}
C {lab_pin.sym} 2020 180 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -340 0 0 {name=S3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -370 0 1 {name=l281 lab=D2}
C {lab_pin.sym} 2320 -310 0 1 {name=l282 lab=trim3}
C {lab_pin.sym} 2280 -340 0 0 {name=l283 lab=T3}
C {lab_pin.sym} 2320 -340 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 -340 0 0 {name=SB3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -370 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 2440 -310 0 1 {name=l286 lab=trim3}
C {lab_pin.sym} 2400 -340 0 0 {name=l287 lab=TB3}
C {lab_pin.sym} 2440 -340 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -220 0 0 {name=MT3_0 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -250 0 1 {name=l289 lab=trim3}
C {lab_pin.sym} 2320 -190 0 1 {name=l290 lab=trim3_0}
C {lab_pin.sym} 2280 -220 0 0 {name=l291 lab=IN}
C {lab_pin.sym} 2320 -220 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -140 0 0 {name=MT3_1 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l293 lab=trim3_0}
C {lab_pin.sym} 2320 -110 0 1 {name=l294 lab=trim3_1}
C {lab_pin.sym} 2280 -140 0 0 {name=l295 lab=IN}
C {lab_pin.sym} 2320 -140 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -60 0 0 {name=MT3_2 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -90 0 1 {name=l297 lab=trim3_1}
C {lab_pin.sym} 2320 -30 0 1 {name=l298 lab=trim3_2}
C {lab_pin.sym} 2280 -60 0 0 {name=l299 lab=IN}
C {lab_pin.sym} 2320 -60 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 20 0 0 {name=MT3_3 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -10 0 1 {name=l301 lab=trim3_2}
C {lab_pin.sym} 2320 50 0 1 {name=l302 lab=trim3_3}
C {lab_pin.sym} 2280 20 0 0 {name=l303 lab=IN}
C {lab_pin.sym} 2320 20 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MT3_4 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l305 lab=trim3_3}
C {lab_pin.sym} 2320 130 0 1 {name=l306 lab=trim3_4}
C {lab_pin.sym} 2280 100 0 0 {name=l307 lab=IN}
C {lab_pin.sym} 2320 100 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 180 0 0 {name=MT3_5 l=8.2u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l309 lab=trim3_4}
C {lab_pin.sym} 2320 210 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 2280 180 0 0 {name=l311 lab=IN}
C {lab_pin.sym} 2320 180 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -340 0 0 {name=S4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l313 lab=D2}
C {lab_pin.sym} 2620 -310 0 1 {name=l314 lab=trim4}
C {lab_pin.sym} 2580 -340 0 0 {name=l315 lab=T4}
C {lab_pin.sym} 2620 -340 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -340 0 0 {name=SB4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -370 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 2740 -310 0 1 {name=l318 lab=trim4}
C {lab_pin.sym} 2700 -340 0 0 {name=l319 lab=TB4}
C {lab_pin.sym} 2740 -340 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -220 0 0 {name=MT4_0 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -250 0 1 {name=l321 lab=trim4}
C {lab_pin.sym} 2620 -190 0 1 {name=l322 lab=trim4_0}
C {lab_pin.sym} 2580 -220 0 0 {name=l323 lab=IN}
C {lab_pin.sym} 2620 -220 0 1 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -140 0 0 {name=MT4_1 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 1 {name=l325 lab=trim4_0}
C {lab_pin.sym} 2620 -110 0 1 {name=l326 lab=trim4_1}
C {lab_pin.sym} 2580 -140 0 0 {name=l327 lab=IN}
C {lab_pin.sym} 2620 -140 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=MT4_2 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l329 lab=trim4_1}
C {lab_pin.sym} 2620 -30 0 1 {name=l330 lab=trim4_2}
C {lab_pin.sym} 2580 -60 0 0 {name=l331 lab=IN}
C {lab_pin.sym} 2620 -60 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 20 0 0 {name=MT4_3 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -10 0 1 {name=l333 lab=trim4_2}
C {lab_pin.sym} 2620 50 0 1 {name=l334 lab=trim4_3}
C {lab_pin.sym} 2580 20 0 0 {name=l335 lab=IN}
C {lab_pin.sym} 2620 20 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MT4_4 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l337 lab=trim4_3}
C {lab_pin.sym} 2620 130 0 1 {name=l338 lab=trim4_4}
C {lab_pin.sym} 2580 100 0 0 {name=l339 lab=IN}
C {lab_pin.sym} 2620 100 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 180 0 0 {name=MT4_5 l=8.2u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 1 {name=l341 lab=trim4_4}
C {lab_pin.sym} 2620 210 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 2580 180 0 0 {name=l343 lab=IN}
C {lab_pin.sym} 2620 180 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -340 0 0 {name=S5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 1 {name=l345 lab=D2}
C {lab_pin.sym} 2920 -310 0 1 {name=l346 lab=trim5}
C {lab_pin.sym} 2880 -340 0 0 {name=l347 lab=T5}
C {lab_pin.sym} 2920 -340 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 -340 0 0 {name=SB5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 -370 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 3040 -310 0 1 {name=l350 lab=trim5}
C {lab_pin.sym} 3000 -340 0 0 {name=l351 lab=TB5}
C {lab_pin.sym} 3040 -340 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -220 0 0 {name=MT5_0 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -250 0 1 {name=l353 lab=trim5}
C {lab_pin.sym} 2920 -190 0 1 {name=l354 lab=trim5_0}
C {lab_pin.sym} 2880 -220 0 0 {name=l355 lab=IN}
C {lab_pin.sym} 2920 -220 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -140 0 0 {name=MT5_1 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -170 0 1 {name=l357 lab=trim5_0}
C {lab_pin.sym} 2920 -110 0 1 {name=l358 lab=trim5_1}
C {lab_pin.sym} 2880 -140 0 0 {name=l359 lab=IN}
C {lab_pin.sym} 2920 -140 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=MT5_2 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -90 0 1 {name=l361 lab=trim5_1}
C {lab_pin.sym} 2920 -30 0 1 {name=l362 lab=trim5_2}
C {lab_pin.sym} 2880 -60 0 0 {name=l363 lab=IN}
C {lab_pin.sym} 2920 -60 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 20 0 0 {name=MT5_3 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -10 0 1 {name=l365 lab=trim5_2}
C {lab_pin.sym} 2920 50 0 1 {name=l366 lab=trim5_3}
C {lab_pin.sym} 2880 20 0 0 {name=l367 lab=IN}
C {lab_pin.sym} 2920 20 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 100 0 0 {name=MT5_4 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l369 lab=trim5_3}
C {lab_pin.sym} 2920 130 0 1 {name=l370 lab=trim5_4}
C {lab_pin.sym} 2880 100 0 0 {name=l371 lab=IN}
C {lab_pin.sym} 2920 100 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 180 0 0 {name=MT5_5 l=8.2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 150 0 1 {name=l373 lab=trim5_4}
C {lab_pin.sym} 2920 210 0 1 {name=l374 lab=VSS}
C {lab_pin.sym} 2880 180 0 0 {name=l375 lab=IN}
C {lab_pin.sym} 2920 180 0 1 {name=l376 lab=VSS}
T {Mirror OTA} 0 1600 0 0 0.4 0.4 {}
T {Input pair} 0 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=ota_MT l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 20 1850 0 1 {name=l378 lab=ota_tail}
C {lab_pin.sym} -20 1820 0 0 {name=l379 lab=VBP}
C {lab_pin.sym} 20 1820 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1940 0 0 {name=ota_M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l381 lab=ota_tail}
C {lab_pin.sym} 20 1970 0 1 {name=l382 lab=ota_fa}
C {lab_pin.sym} -20 1940 0 0 {name=l383 lab=D1}
C {lab_pin.sym} 20 1940 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1940 0 0 {name=ota_M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l385 lab=ota_tail}
C {lab_pin.sym} 220 1970 0 1 {name=l386 lab=ota_fb}
C {lab_pin.sym} 180 1940 0 0 {name=l387 lab=D2}
C {lab_pin.sym} 220 1940 0 1 {name=l388 lab=VDD}
T {Wide 10/1 um pair in weak inversion for gm, the mirror loop needs its UGB above 2 MHz} 0 2000 0 0 0.2 0.2 {}
T {Folding branches, 1 uA each} 500 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1820 0 0 {name=ota_M3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l389 lab=ota_fa}
C {lab_pin.sym} 520 1850 0 1 {name=l390 lab=VSS}
C {lab_pin.sym} 480 1820 0 0 {name=l391 lab=VBN}
C {lab_pin.sym} 520 1820 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1820 0 0 {name=ota_M4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1790 0 1 {name=l393 lab=ota_fb}
C {lab_pin.sym} 720 1850 0 1 {name=l394 lab=VSS}
C {lab_pin.sym} 680 1820 0 0 {name=l395 lab=VBN}
C {lab_pin.sym} 720 1820 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1940 0 0 {name=ota_M5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1910 0 1 {name=l397 lab=ota_na}
C {lab_pin.sym} 520 1970 0 1 {name=l398 lab=ota_fa}
C {lab_pin.sym} 480 1940 0 0 {name=l399 lab=ota_vcn}
C {lab_pin.sym} 520 1940 0 1 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1940 0 0 {name=ota_M6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1910 0 1 {name=l401 lab=CASG_D}
C {lab_pin.sym} 720 1970 0 1 {name=l402 lab=ota_fb}
C {lab_pin.sym} 680 1940 0 0 {name=l403 lab=ota_vcn}
C {lab_pin.sym} 720 1940 0 1 {name=l404 lab=VSS}
T {Cascoded mirror load} 1000 1740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1820 0 0 {name=ota_M7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 1 {name=l405 lab=ota_sa}
C {lab_pin.sym} 1020 1850 0 1 {name=l406 lab=ota_na}
C {lab_pin.sym} 980 1820 0 0 {name=l407 lab=ota_vcp}
C {lab_pin.sym} 1020 1820 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=ota_M8 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l409 lab=ota_sb}
C {lab_pin.sym} 1220 1850 0 1 {name=l410 lab=CASG_D}
C {lab_pin.sym} 1180 1820 0 0 {name=l411 lab=ota_vcp}
C {lab_pin.sym} 1220 1820 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1940 0 0 {name=ota_M9 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1910 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 1020 1970 0 1 {name=l414 lab=ota_sa}
C {lab_pin.sym} 980 1940 0 0 {name=l415 lab=ota_na}
C {lab_pin.sym} 1020 1940 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1940 0 0 {name=ota_M10 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 1 {name=l417 lab=VDD}
C {lab_pin.sym} 1220 1970 0 1 {name=l418 lab=ota_sb}
C {lab_pin.sym} 1180 1940 0 0 {name=l419 lab=ota_na}
C {lab_pin.sym} 1220 1940 0 1 {name=l420 lab=VDD}
T {Mirror devices 2/4 um at 0.5 uA keep their drains 0.2 V from the rail under the cascodes} 1000 2000 0 0 0.2 0.2 {}
T {Cascode biases} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=ota_M11 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 20 2230 0 1 {name=l422 lab=ota_vcn}
C {lab_pin.sym} -20 2200 0 0 {name=l423 lab=VBP}
C {lab_pin.sym} 20 2200 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2300 0 0 {name=ota_M12 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 1 {name=l425 lab=ota_vcn}
C {lab_pin.sym} 20 2330 0 1 {name=l426 lab=ota_n0}
C {lab_pin.sym} -20 2300 0 0 {name=l427 lab=ota_vcn}
C {lab_pin.sym} 20 2300 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2380 0 0 {name=ota_M13 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l429 lab=ota_n0}
C {lab_pin.sym} 20 2410 0 1 {name=l430 lab=ota_n1}
C {lab_pin.sym} -20 2380 0 0 {name=l431 lab=ota_vcn}
C {lab_pin.sym} 20 2380 0 1 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2460 0 0 {name=ota_M14 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l433 lab=ota_n1}
C {lab_pin.sym} 20 2490 0 1 {name=l434 lab=ota_n2}
C {lab_pin.sym} -20 2460 0 0 {name=l435 lab=ota_vcn}
C {lab_pin.sym} 20 2460 0 1 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2540 0 0 {name=ota_M15 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 1 {name=l437 lab=ota_n2}
C {lab_pin.sym} 20 2570 0 1 {name=l438 lab=VSS}
C {lab_pin.sym} -20 2540 0 0 {name=l439 lab=ota_vcn}
C {lab_pin.sym} 20 2540 0 1 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2200 0 0 {name=ota_M16 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l441 lab=ota_vcp}
C {lab_pin.sym} 420 2230 0 1 {name=l442 lab=VSS}
C {lab_pin.sym} 380 2200 0 0 {name=l443 lab=VBN}
C {lab_pin.sym} 420 2200 0 1 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2300 0 0 {name=ota_M17 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l445 lab=ota_p0}
C {lab_pin.sym} 420 2330 0 1 {name=l446 lab=ota_vcp}
C {lab_pin.sym} 380 2300 0 0 {name=l447 lab=ota_vcp}
C {lab_pin.sym} 420 2300 0 1 {name=l448 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2380 0 0 {name=ota_M18 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2350 0 1 {name=l449 lab=ota_p1}
C {lab_pin.sym} 420 2410 0 1 {name=l450 lab=ota_p0}
C {lab_pin.sym} 380 2380 0 0 {name=l451 lab=ota_vcp}
C {lab_pin.sym} 420 2380 0 1 {name=l452 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2460 0 0 {name=ota_M19 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l453 lab=ota_p2}
C {lab_pin.sym} 420 2490 0 1 {name=l454 lab=ota_p1}
C {lab_pin.sym} 380 2460 0 0 {name=l455 lab=ota_vcp}
C {lab_pin.sym} 420 2460 0 1 {name=l456 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2540 0 0 {name=ota_M20 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2510 0 1 {name=l457 lab=VDD}
C {lab_pin.sym} 420 2570 0 1 {name=l458 lab=ota_p2}
C {lab_pin.sym} 380 2540 0 0 {name=l459 lab=ota_vcp}
C {lab_pin.sym} 420 2540 0 1 {name=l460 lab=VDD}
T {Four 2/2 um diodes in series at 1 uA give a cascode bias about 0.15 V beyond one gate-source voltage} 0 2660 0 0 0.2 0.2 {}
T {Compensation} 800 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 800 2240 0 0 {name=ota_C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2210 0 1 {name=l461 lab=CASG_D}
C {lab_pin.sym} 800 2270 0 1 {name=l462 lab=VSS}
T {Output capacitor sets the mirror loop UGB near 3.5 MHz} 860 2220 0 0 0.2 0.2 {}
