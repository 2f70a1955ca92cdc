#!/usr/bin/env tclsh
# Layout rule tests

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts layout_rules.tcl]
set work [file join $here .. build tests layout_rules]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set quiet 0

proc say {line} {
    if {!$::quiet} {
        puts $line
    }
}

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        say "pass  $name"
    } else {
        incr ::failed
        say "FAIL  $name: $condition"
    }
}

proc check_figure {name figures key expected tolerance} {
    if {![dict exists $figures $key]} {
        incr ::failed
        say "FAIL  $name: no figure $key"
    } elseif {abs([dict get $figures $key] - $expected) <= $tolerance} {
        incr ::passed
        say "pass  $name ($key = [dict get $figures $key])"
    } else {
        incr ::failed
        say "FAIL  $name: $key = [dict get $figures $key], expected $expected within $tolerance"
    }
}

# write GDSII records, 1 nm units
proc record {code type {payload ""}} {
    return [binary format Scc [expr {4 + [string length $payload]}] $code $type]$payload
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2.0 ** 56)}]
    return [binary format W [expr {(($exponent + 64) << 56) | $mantissa}]]
}

proc ascii {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc nm {values} {
    lmap value $values {expr {round($value * 1000)}}
}

proc shape {layer datatype x1 y1 x2 y2} {
    polygon $layer $datatype [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
}

proc polygon {layer datatype points} {
    return [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 [binary format I* [nm $points]]][record 0x11 0]
}

proc box_record {layer boxtype x1 y1 x2 y2} {
    set points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    return [record 0x2D 0][record 0x0D 2 [binary format S $layer]][record 0x2E 2 [binary format S $boxtype]][record 0x10 3 [binary format I* [nm $points]]][record 0x11 0]
}

proc path {layer datatype pathtype width points} {
    return [record 0x09 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x21 2 [binary format S $pathtype]][record 0x0F 3 [binary format I [nm $width]]][record 0x10 3 [binary format I* [nm $points]]][record 0x11 0]
}

proc transformation {angle mirror} {
    set bytes ""
    if {$mirror || $angle != 0} {
        append bytes [record 0x1A 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    }
    if {$angle != 0} {
        append bytes [record 0x1C 5 [real8 $angle]]
    }
    return $bytes
}

proc sref {cell x y {angle 0} {mirror 0}} {
    return [record 0x0A 0][record 0x12 6 [ascii $cell]][transformation $angle $mirror][record 0x10 3 [binary format I* [nm [list $x $y]]]][record 0x11 0]
}

proc aref {cell columns rows x y pitch_x pitch_y {angle 0} {mirror 0}} {
    set points [list $x $y [expr {$x + $columns * $pitch_x}] $y $x [expr {$y + $rows * $pitch_y}]]
    return [record 0x0B 0][record 0x12 6 [ascii $cell]][transformation $angle $mirror][record 0x13 2 [binary format SS $columns $rows]][record 0x10 3 [binary format I* [nm $points]]][record 0x11 0]
}

# write a library
proc library {cells} {
    set bytes [record 0x00 2 [binary format S 600]][record 0x01 2 [binary format S12 [lrepeat 12 0]]]
    append bytes [record 0x02 6 [ascii tests]][record 0x03 5 [real8 0.001][real8 1e-9]]
    foreach {name elements} $cells {
        append bytes [record 0x05 2 [binary format S12 [lrepeat 12 0]]][record 0x06 6 [ascii $name]]
        append bytes {*}$elements [record 0x07 0]
    }
    return $bytes[record 0x04 0]
}

proc write_file {name bytes} {
    set path [file join $::work $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

proc write_gds {name cells} {
    write_file $name.gds [library $cells]
}

# kit layers
proc activ {args} {shape 1 0 {*}$args}
proc psd {args} {shape 14 0 {*}$args}
proc nwell {args} {shape 31 0 {*}$args}
proc metal {number args} {shape [dict get {1 8 2 10 3 30 4 50 5 67 top2 134} $number] 0 {*}$args}
proc tie {x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    list [activ $x1 $y1 $x2 $y2] [psd $x1 $y1 $x2 $y2] [shape 6 0 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]]
}

# run the script
proc run_rules {path args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $path {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $output $figures]
}

proc verdict {output} {
    lindex [split [string trim $output] \n] end
}

# run every case
proc cases {} {
    say "a clean layout"
    set clean [write_gds clean [list top [list \
        {*}[tie 0 0 2 2] \
        [activ 14 5 16 7] \
        [nwell 30 0 60 30] [activ 40 10 42 12] [activ 50 10 52 12] [psd 50 10 52 12] [shape 6 0 51 11 51.16 11.16] \
        [activ 70 0 72 2] [shape 7 21 69 -1 73 3] \
        [activ 80 0 82 2] [shape 46 21 79 -1 83 3] \
        [metal 1 0 20 5 20.5] [metal 1 1 20.75 3 20.95] \
        [metal 3 0 40 14 60] [metal 3 14.7 44 15.7 56] \
        [metal top2 0 100 6 180] [metal top2 12 110 15 170]]]]
    lassign [run_rules $clean] status output figures
    check "exit 0" {$status == 0}
    check "last line RULES PASS" {[verdict $output] eq "RULES PASS"}
    check "progress is reported" {[string match "*reading*top cell top*" $output]}
    check_figure "one N+ area outside the well" $figures lu_b_nplus_areas 1 0
    check_figure "one tie; P+ in the well is none" $figures lu_b_ties 1 0
    check_figure "worst N+ point 14.866 um from the tie" $figures lu_b_worst_um [expr {hypot(14, 5)}] 0.002
    check_figure "worst point at x = 16" $figures lu_b_worst_x_um 16 0.002
    check_figure "worst point at y = 7" $figures lu_b_worst_y_um 7 0.002
    check_figure "Metal1 space 0.25 um" $figures m1_e_space_um 0.25 0.0005
    check_figure "Metal3 wide space 0.7 um" $figures m3_f_space_um 0.7 0.0005
    check_figure "TopMetal2 space 6 um" $figures tm2_br_space_um 6 0.0005
    check_figure "no violation" $figures violations 0 0
    check "narrow Metal1 has no wide rule M1.f figure" {![dict exists $figures m1_f_space_um]}

    say "latch-up distance"
    set far [write_gds lu_far [list top [list {*}[tie 0 0 2 2] [activ 27 3 28 4]]]]
    lassign [run_rules $far] status output figures
    check "N+ 25 um from its tie fails" {$status == 1 && [verdict $output] eq "RULES FAIL"}
    check_figure "worst point 26.077 um away" $figures lu_b_worst_um [expr {hypot(26, 2)}] 0.002
    check_figure "worst point at x = 28" $figures lu_b_worst_x_um 28 0.002
    check_figure "worst point at y = 4" $figures lu_b_worst_y_um 4 0.002
    check "violation names the area" {[string match "*violation LU.b: N+ area (27.000, 3.000) to (28.000, 4.000) um*" $output]}
    lassign [run_rules [write_gds lu_inside [list top [list {*}[tie 0 0 2 2] [activ 18 0 21.9 2]]]]] status output figures
    check "N+ reaching 19.9 um passes" {$status == 0}
    check_figure "reach of 19.9 um" $figures lu_b_worst_um 19.9 0.002
    lassign [run_rules [write_gds lu_outside [list top [list {*}[tie 0 0 2 2] [activ 18 0 22.1 2]]]]] status output figures
    check "N+ reaching 20.1 um fails" {$status == 1}
    lassign [run_rules [write_gds lu_between [list top [list {*}[tie 0 0 2 2] {*}[tie 38 0 40 2] [activ 2 30 38 31]]]]] status output figures
    check_figure "midway between two ties" $figures lu_b_worst_um [expr {hypot(18, 29)}] 0.002
    check_figure "midway point at x = 20" $figures lu_b_worst_x_um 20 0.002
    lassign [run_rules [write_gds lu_no_contact [list top [list [activ 0 0 2 2] [psd 0 0 2 2] [activ 5 0 6 1]]]]] status output figures
    check "P+ without a contact is no tie" {$status == 1 && [dict get $figures lu_b_ties] == 0}
    check "the untied area is named" {[string match "*N+ area (5.000, 0.000) to (6.000, 1.000) um has no substrate tie*" $output]}
    lassign [run_rules [write_gds lu_well_tie [list top [list {*}[tie 0 0 2 2] [nwell -1 -1 3 3] [activ 5 0 6 1]]]]] status output figures
    check "a tie in the well does not count" {$status == 1 && [dict get $figures lu_b_ties] == 0}

    say "Metal1 wide spacing"
    set pair [list [metal 1 0 0 5 0.5] [metal 1 1 0.7 3 0.9]]
    lassign [run_rules [write_gds m1_close [list top $pair]]] status output figures
    check "0.20 um beside a 0.5 um line over 2 um fails" {$status == 1 && [verdict $output] eq "RULES FAIL"}
    check_figure "space 0.20 um" $figures m1_e_space_um 0.2 0.0005
    check_figure "one M1.e violation" $figures m1_e_violations 1 0
    check "violation placed between (1, 0.5) and (3, 0.7)" {[string match "*violation M1.e: space 0.200 um over 2.000 um between (1.000, 0.500) and (3.000, 0.700) um*" $output]}
    lassign [run_rules [write_gds m1_limit [list top [list [metal 1 0 0 5 0.5] [metal 1 1 0.72 3 0.92]]]]] status output figures
    check "0.22 um passes" {$status == 0}
    check_figure "space 0.22 um" $figures m1_e_space_um 0.22 0.0005
    lassign [run_rules [write_gds m1_short [list top [list [metal 1 0 0 5 0.5] [metal 1 1 0.7 2 0.9]]]]] status output figures
    check "0.20 um over a run of exactly 1 um passes" {$status == 0 && ![dict exists $figures m1_e_space_um]}
    lassign [run_rules [write_gds m1_narrow [list top [list [metal 1 0 0 5 0.3] [metal 1 1 0.5 3 0.7]]]]] status output figures
    check "a line of exactly 0.3 um is not wide" {$status == 0}
    lassign [run_rules [write_gds m1_just_wide [list top [list [metal 1 0 0 5 0.31] [metal 1 1 0.51 3 0.71]]]]] status output figures
    check "a line of 0.31 um is wide" {$status == 1}
    lassign [run_rules [write_gds m1_vertical [list top [list [metal 1 0 0 0.5 5] [metal 1 0.7 1 0.9 3]]]]] status output figures
    check "a vertical pair is found as well" {[string match "*between (0.500, 1.000) and (0.700, 3.000) um*" $output]}
    lassign [run_rules [write_gds m1_notch [list top [list [metal 1 0 0 3 0.5] [metal 1 0 0.5 0.5 0.7] [metal 1 0 0.7 3 1.2]]]]] status output figures
    check "a notch in one shape is not a neighbour" {$status == 0}
    lassign [run_rules [write_gds m1_both_wide [list top [list [metal 1 0 0 5 0.5] [metal 1 0 0.7 5 1.1]]]]] status output figures
    check_figure "two wide lines 0.20 um apart give one violation" $figures m1_e_violations 1 0

    say "Metal2 to Metal5 wide spacing"
    set elements {}
    foreach {number x} {1 0 2 10 4 20 5 30} {
        lappend elements [metal $number $x 0 [expr {$x + 5}] 0.4] [metal $number [expr {$x + 1}] 0.63 [expr {$x + 3}] 0.83]
    }
    lassign [run_rules [write_gds mn_close [list top $elements]]] status output figures
    check_figure "Metal1 keeps 0.22 um" $figures m1_e_violations 0 0
    check_figure "Metal2 needs 0.24 um" $figures m2_e_violations 1 0
    check_figure "Metal4 needs 0.24 um" $figures m4_e_violations 1 0
    check_figure "Metal5 needs 0.24 um" $figures m5_e_violations 1 0
    check_figure "Metal2 space 0.23 um" $figures m2_e_space_um 0.23 0.0005
    lassign [run_rules [write_gds m2_narrow [list top [list [metal 2 0 0 5 0.39] [metal 2 1 0.62 3 0.82]]]]] status output figures
    check "a Metal2 line of exactly 0.39 um is not wide" {$status == 0}

    say "Metal3 wide spacing"
    lassign [run_rules [write_gds m3_close [list top [list [metal 3 0 0 14 20] [metal 3 14.5 4 15.5 16]]]]] status output figures
    check "0.5 um beside a 14 um line over 12 um fails" {$status == 1}
    check_figure "space 0.5 um" $figures m3_f_space_um 0.5 0.0005
    check_figure "M3.f violation" $figures m3_f_violations 1 0
    check_figure "no M3.e violation" $figures m3_e_violations 0 0
    check "violation placed between (14, 4) and (14.5, 16)" {[string match "*violation M3.f: space 0.500 um over 12.000 um between (14.000, 4.000) and (14.500, 16.000) um*" $output]}
    lassign [run_rules [write_gds m3_limit [list top [list [metal 3 0 0 14 20] [metal 3 14.6 4 15.6 16]]]]] status output figures
    check "0.6 um passes" {$status == 0}
    check_figure "space 0.6 um" $figures m3_f_space_um 0.6 0.0005
    lassign [run_rules [write_gds m3_narrow [list top [list [metal 3 0 0 9 20] [metal 3 9.5 4 10.5 16]]]]] status output figures
    check "a 9 um line at 0.5 um passes" {$status == 0 && ![dict exists $figures m3_f_space_um]}
    lassign [run_rules [write_gds m3_short [list top [list [metal 3 0 0 14 20] [metal 3 14.5 4 15.5 14]]]]] status output figures
    check "a run of exactly 10 um passes" {$status == 0}

    say "TopMetal2 wide spacing"
    lassign [run_rules [write_gds tm2_close [list top [list [metal top2 0 0 6 80] [metal top2 10 10 13 70]]]]] status output figures
    check "4 um beside a 6 um line over 60 um fails" {$status == 1}
    check_figure "space 4 um" $figures tm2_br_space_um 4 0.0005
    check "violation placed between (6, 10) and (10, 70)" {[string match "*violation TM2.bR: space 4.000 um over 60.000 um between (6.000, 10.000) and (10.000, 70.000) um*" $output]}
    lassign [run_rules [write_gds tm2_limit [list top [list [metal top2 0 0 6 80] [metal top2 11 10 14 70]]]]] status output figures
    check "5 um passes" {$status == 0}
    check_figure "space 5 um" $figures tm2_br_space_um 5 0.0005
    lassign [run_rules [write_gds tm2_narrow [list top [list [metal top2 0 0 5 80] [metal top2 9 10 12 70]]]]] status output figures
    check "a line of exactly 5 um is not wide" {$status == 0}
    lassign [run_rules [write_gds tm2_short [list top [list [metal top2 0 0 6 80] [metal top2 10 10 13 60]]]]] status output figures
    check "a run of exactly 50 um passes" {$status == 0}

    say "paths and boxes"
    lassign [run_rules [write_gds m1_path [list top [list [path 8 0 0 0.5 {0 0 5 0}] [box_record 8 0 1 0.45 3 0.65]]]]] status output figures
    check "a flush path and a box are read" {$status == 1 && [string match "*between (1.000, 0.250) and (3.000, 0.450) um*" $output]}
    lassign [run_rules [write_gds m1_bent_path [list top [list [path 8 0 2 0.5 {0 0 5 0 5 5}] [metal 1 5.45 1 5.65 3]]]]] status output figures
    check "a bent square-ended path is read" {$status == 1 && [string match "*between (5.250, 1.000) and (5.450, 3.000) um*" $output]}

    say "hierarchy"
    set cells [list \
        pair [list [metal 1 0 0 5 0.5] [metal 1 1 0.7 3 0.9]] \
        nplus [list [activ 0 0 1 2]] \
        turned [list [sref pair 0 0 90 1]] \
        top [list {*}[tie 0 0 2 2] [sref nplus 10 20 90 1] [sref pair 100 0 270] \
                  [aref pair 3 1 0 50 20 10 0 1] [sref turned 200 0 90]]]
    lassign [run_rules [write_gds hierarchy $cells]] status output figures
    check "rotated and mirrored N+ reaches 21.471 um" {abs([dict get $figures lu_b_worst_um] - hypot(10, 19)) < 0.002}
    check_figure "at x = 12" $figures lu_b_worst_x_um 12 0.002
    check_figure "at y = 21" $figures lu_b_worst_y_um 21 0.002
    check_figure "five Metal1 violations" $figures m1_e_violations 5 0
    check "rotated by 270 degrees" {[string match "*between (100.500, -3.000) and (100.700, -1.000) um*" $output]}
    check "mirrored array, third column" {[string match "*between (41.000, 49.300) and (43.000, 49.500) um*" $output]}
    check "mirror inside, rotation outside" {[string match "*between (197.000, 0.500) and (199.000, 0.700) um*" $output]}
    lassign [run_rules [write_gds two_tops [list one [list [activ 0 0 1 1]] two [list [metal 1 0 0 1 1]]]]] status output figures
    check "two top cells without a name fail" {$status == 2 && [string match "*2 top cells*" $output]}
    lassign [run_rules [file join $::work two_tops.gds] two] status output figures
    check "the named top cell is measured" {$status == 0 && [dict get $figures lu_b_nplus_areas] == 0}

    say "bad input"
    lassign [run_rules [file join $::work no_such_file.gds]] status output figures
    check "a missing file fails with exit 2" {$status == 2 && [string match "*no such file*" $output]}
    set bytes [library [list top $pair]]
    lassign [run_rules [write_file half.gds [string range $bytes 0 [expr {[string length $bytes] / 2}]]]] status output figures
    check "a file cut in a record fails with exit 2" {$status == 2 && [string match "*truncated*" $output]}
    lassign [run_rules [write_file no_end.gds [string range $bytes 0 end-4]]] status output figures
    check "a file without ENDLIB fails with exit 2" {$status == 2 && [string match "*truncated*" $output]}
    lassign [run_rules [write_file text.gds "this is not a layout\n"]] status output figures
    check "a text file fails with exit 2" {$status == 2 && [string match "*not a GDSII file*" $output]}
    set xy [string first [binary format cc 0x10 3] $bytes]
    lassign [run_rules [write_file odd.gds [string replace $bytes $xy-2 $xy-1 [binary format S 41]]]] status output figures
    check "an odd record length fails with exit 2" {$status == 2 && [string match "*garbled*" $output]}
    lassign [run_rules [write_file unknown.gds [string replace $bytes $xy $xy [binary format c 0x7e]]]] status output figures
    check "an unknown record type fails with exit 2" {$status == 2 && [string match "*garbled*" $output]}
    lassign [run_rules [file join $::work m1_close.gds] no_such_cell] status output figures
    check "an unknown top cell fails with exit 2" {$status == 2 && [string match "*no cell no_such_cell*" $output]}
    lassign [run_rules [write_gds missing_child [list top [list [sref absent 0 0]]]]] status output figures
    check "a reference to a missing cell fails with exit 2" {$status == 2 && [string match "*absent*" $output]}
    lassign [run_rules [write_gds slanted [list top [list [polygon 8 0 {0 0 5 0 5 1 1 1 0 0}]]]]] status output figures
    check "a non-Manhattan Metal1 polygon fails with exit 2" {$status == 2 && [string match "*not Manhattan*" $output]}
    lassign [run_rules [write_gds slanted_reference [list cell [list [metal 1 0 0 1 1]] top [list [sref cell 0 0 45]]]]] status output figures
    check "a reference turned by 45 degrees fails with exit 2" {$status == 2 && [string match "*not a multiple of 90*" $output]}
}

cases

# rerun on planted bugs
# Each copy carries a deliberate bug, so some check must fail on it.
say "planted bugs"
set product $script
foreach patch [lsort [glob [file join $here faults layout_rules_*.patch]]] {
    set copy [file join $work bug]
    file delete -force $copy
    file mkdir [file join $copy scripts]
    file copy $product [file join $copy scripts layout_rules.tcl]
    if {[catch {exec patch --quiet -p1 -d $copy -i $patch} message]} {
        check "[file tail $patch] applies" {0}
        continue
    }
    set script [file join $copy scripts layout_rules.tcl]
    set before [list $passed $failed]
    set quiet 1
    cases
    set caught [expr {$failed - [lindex $before 1]}]
    lassign $before passed failed
    set quiet 0
    set script $product
    check "[file rootname [file tail $patch]] fails $caught checks" {$caught > 0}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
