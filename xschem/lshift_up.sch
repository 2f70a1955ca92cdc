v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input inverter} 40 -330 0 0 0.4 0.4 {}
T {LV on VDDL, only the complement for M4} 60 -220 0 0 0.2 0.2 {}
T {Half of M1 for about equal edges} 60 -50 0 0 0.2 0.2 {}
T {Cross-coupled latch} 460 -330 0 0 0.4 0.4 {}
T {8/0.6 um pull-down, because its gate sees only
1.08 V at ss_cold. It wins against M5 from a VDDL
of about 0.81 V at ss and -40 C} 480 -220 0 0 0.2 0.2 {}
T {Same as M3} 480 -50 0 0 0.2 0.2 {}
T {0.5/2 um, so M3 wins the fight early in the
VDDL ramp and the latch holds without current} 480 120 0 0 0.2 0.2 {}
T {Same as M5} 480 290 0 0 0.2 0.2 {}
T {Output drivers} 880 -330 0 0 0.4 0.4 {}
T {Drives about 50 fF of switch gate
in about 1 ns} 900 -220 0 0 0.2 0.2 {}
T {Half of M7 for about equal edges} 900 -50 0 0 0.2 0.2 {}
T {Same as M7, and it loads latch
as M7 loads latch_bar} 900 120 0 0 0.2 0.2 {}
T {Same as M8} 900 290 0 0 0.2 0.2 {}
C {iopin.sym} -300 -330 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -300 -290 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -170 0 0 {name=p5 lab=OUT}
C {opin.sym} -300 -130 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_bar}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l6 lab=in_bar}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -200 0 0 {name=M3 l=0.6u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -200 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 440 -230 0 1 {name=l10 lab=latch_bar}
C {lab_pin.sym} 440 -170 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 440 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -30 0 0 {name=M4 l=0.6u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=in_bar}
C {lab_pin.sym} 440 -60 0 1 {name=l14 lab=latch}
C {lab_pin.sym} 440 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 440 -30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 140 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 140 0 0 {name=l17 lab=latch}
C {lab_pin.sym} 440 110 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=latch_bar}
C {lab_pin.sym} 440 140 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 310 0 0 {name=M6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 310 0 0 {name=l21 lab=latch_bar}
C {lab_pin.sym} 440 280 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 440 340 0 1 {name=l23 lab=latch}
C {lab_pin.sym} 440 310 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -200 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -200 0 0 {name=l25 lab=latch_bar}
C {lab_pin.sym} 860 -230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 860 -170 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 860 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -30 0 0 {name=M8 l=0.6u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=latch_bar}
C {lab_pin.sym} 860 -60 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 860 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 140 0 0 {name=l33 lab=latch}
C {lab_pin.sym} 860 110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 860 170 0 1 {name=l35 lab=OUTB}
C {lab_pin.sym} 860 140 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 310 0 0 {name=M10 l=0.6u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l37 lab=latch}
C {lab_pin.sym} 860 280 0 1 {name=l38 lab=OUTB}
C {lab_pin.sym} 860 340 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 860 310 0 1 {name=l40 lab=VSS}
T {Power-up state} 40 480 0 0 0.4 0.4 {}
T {While VDDL is low both pull-downs are off. As VDD ramps, CU lifts latch_bar
and CD holds latch, so the latch comes up as for IN low (OUT low, OUTB high).
An input that is high when VDDL arrives then flips it through M3} 60 540 0 0 0.2 0.2 {}
T {Weak cross-coupled pull-downs hold the low side while VDDL
is off, so the output inverters see a rail and draw nothing.
Each is off when its side is pulled down, so M3 and M4 fight M5 and M6 only} 1300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -30 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l55 lab=latch_bar}
C {lab_pin.sym} 1300 -60 0 1 {name=l56 lab=latch}
C {lab_pin.sym} 1300 0 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1300 -30 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 140 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 140 0 0 {name=l59 lab=latch}
C {lab_pin.sym} 1300 110 0 1 {name=l60 lab=latch_bar}
C {lab_pin.sym} 1300 170 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1300 140 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CU model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 0 730 0 1 {name=l42 lab=latch_bar}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=CD model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l43 lab=latch}
C {lab_pin.sym} 200 730 0 1 {name=l44 lab=VSS}
T {Wire loads} 460 480 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 460 700 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l45 lab=in_bar}
C {lab_pin.sym} 460 730 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 700 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 670 0 1 {name=l47 lab=latch}
C {lab_pin.sym} 560 730 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l49 lab=latch_bar}
C {lab_pin.sym} 660 730 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 700 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 670 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 760 730 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 860 700 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 860 730 0 1 {name=l54 lab=VSS}
