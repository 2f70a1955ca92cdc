#!/usr/bin/env tclsh
# Sink schematic writer

set out [open [lindex $argv 0] w]
source [file join [file dirname [info script]] schematic.tcl]

set mirror_l 9u
set m1_w 85.5u
set m2_w 84.05u
set mirror_ng 10
set trim_l 8.2u
set m3_w 40u
set m3_ng 4

# Write the ports
puts "sink_sch.tcl: writing [lindex $argv 0]"
set ports [list iopin VDD iopin VSS ipin VBN ipin VBP iopin IN iopin D1 iopin D2 opin CASG_D ipin CASG_L iopin SUM ipin MSB ipin MSBB]
for {set bit 0} {$bit < 6} {incr bit} { lappend ports ipin T$bit }
for {set bit 0} {$bit < 6} {incr bit} { lappend ports ipin TB$bit }
header sink_sch.tcl $ports

# Input device with its cascode
note 0 -460 "Wide-swing input" 0.4
mos sg13_hv_nmos M1 0 -380 $m1_w $mirror_l $mirror_ng D1 IN VSS VSS
note 60 -420 "513 units at about 5 uA a square, 770 um2 each for M1 and M2"
mos sg13_hv_nmos M3 0 -240 $m3_w 1u $m3_ng IN casc D1 VSS
note 60 -280 "The whole input current passes M3 into D1, and no bias current reaches D1,
so M1 carries exactly the segment. M3 holds D1 near 0.45 V."
mos sg13_hv_nmos MSC 400 -380 2u 1u 1 IN IN D1 VSS
note 460 -420 "Start-up clamp: off in operation with IN about 0.4 V over D1. While casc is still
low at start-up it carries the input current past M3, so IN cannot rise to VDD.
Its leakage is input current that reaches M1 as well."

# Cascode bias from VBN
note 0 -120 "Input cascode bias" 0.4
mos sg13_hv_pmos M4 0 -40 2u 2u 1 pref pref VDD VDD
mos sg13_hv_nmos M5 0 80 2u 2u 1 pref VBN VSS VSS
mos sg13_hv_pmos M8 200 -40 2u 2u 1 casc pref VDD VDD
set previous casc
for {set index 0} {$index < 6} {incr index} {
    set next [expr {$index == 5 ? "VSS" : "casc_$index"}]
    mos sg13_hv_nmos MC$index 200 [expr {80 + 80 * $index}] 2u 8u 1 $previous casc $next VSS
    set previous $next
}
note 260 560 "Six 2/8 um devices in series, one diode at 1 uA, put casc about 0.85 V above D1"

# Output device, cascode and MSB steering
note 800 -460 "Output" 0.4
mos sg13_hv_nmos M2 800 -380 $m2_w $mirror_l $mirror_ng D2 IN VSS VSS
note 860 -420 "504 units, so trim code 32 gives 512 units"
mos sg13_hv_nmos M9 800 -240 20u 1u 2 cascode_drain CASG_L D2 VSS
note 860 -280 "Cascode gate from the OTA, D2 follows D1"
mos sg13_hv_nmos M10 800 -100 20u 0.6u 2 SUM MSB cascode_drain VSS
mos sg13_hv_nmos M11 1000 -100 20u 0.6u 2 VDD MSBB cascode_drain VSS
note 860 -60 "MSB steers the output to SUM, otherwise to VDD"

# Trim segments, one finger width for every segment
note 1400 -460 "Trim segments, 0.25 LSB to 8 LSB" 0.4
note 1400 -430 "1 um fingers and 8.2 um devices in series: 6 for 1 to 8 LSB, 12 for 0.5 LSB, 24 for 0.25 LSB.
Equal finger widths keep the binary ratios exact at every corner. The 8 LSB segment is 390 um2."
foreach {bit fingers devices} {0 1 24 1 1 12 2 1 6 3 2 6 4 4 6 5 8 6} {
    set x [expr {1400 + 300 * $bit}]
    mos sg13_hv_nmos S$bit $x -340 1u 0.6u 1 D2 T$bit trim$bit VSS
    mos sg13_hv_nmos SB$bit [expr {$x + 120}] -340 1u 0.6u 1 VDD TB$bit trim$bit VSS
    set previous trim$bit
    for {set index 0} {$index < $devices} {incr index} {
        set next [expr {$index == $devices - 1 ? "VSS" : "trim${bit}_$index"}]
        mos sg13_hv_nmos MT${bit}_$index $x [expr {-220 + 80 * $index}] ${fingers}u $trim_l $fingers $previous IN $next VSS
        set previous $next
    }
}

# Cascode loop amplifier, holding D2 at D1
note 0 1600 "Mirror OTA" 0.4
ota p ota_ 0 2200 {VDD VDD VSS VSS VBN VBN VBP VBP INP D1 INN D2 OUT CASG_D}

close $out
