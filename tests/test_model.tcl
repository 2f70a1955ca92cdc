#!/usr/bin/env tclsh
# Model tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]
set cases [file join $here cases]
set work [file join $root build test_model]
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

puts "subcircuits and devices"
set netlist [read_text [case model_netlist.spice]]
append netlist ".subckt arrayx A B\nXMQ A B A A sg13_hv_pmos\n+ w=1u l=2u ng=1 m=3\n.ends arrayx\n"
set lines [model::subckt $netlist arrayx]
check "continuation line joined to its device" {[llength $lines] == 1 && [lrange [lindex $lines 0] 0 end] eq {XMQ A B A A sg13_hv_pmos w=1u l=2u ng=1 m=3}}
set lines [model::subckt $netlist array]
check "array holds its 71 device lines and nothing else" {[llength $lines] == 71 && [lindex $lines 0 0] eq "XMRa" && [lindex $lines end 0] eq "XCW1"}
check "array stops at its own .ends" {[lsearch -index 0 $lines XMQ] < 0 && [lsearch -index 0 $lines XM2] < 0}
check "subcircuit names match whole words" {[lindex [model::subckt $netlist casc_p] 1 0] eq "XM2"}
check_error "missing subcircuit fails" {model::subckt $netlist ota_n} "*no complete subcircuit ota_n*"
check_error "subcircuit without .ends fails" {model::subckt ".subckt cut A\nXM1 A A A A m w=1 l=1 ng=1 m=1\n" cut} "*no complete subcircuit cut*"

set device [model::device $lines XMU3b]
check "device nodes" {[dict get $device nodes] eq {bit3 VGP MU3_mid VDD}}
check "device model" {[dict get $device model] eq "sg13_hv_pmos"}
check "device sizes" {[dict get $device parameters] eq {w 0.8u l 7u ng 1 m 8}}
check "device names in any case" {[dict get [model::device $lines xmu3B] parameters m] == 8}
check_error "missing device fails" {model::device $lines XMU9a} "*no device XMU9a*"
check_error "field without a value fails" {model::device {{XM1 d g s b nch w=1u l=1u 2 ng=1 m=1}} XM1} "*not a parameter: 2*"
check_error "device without ng fails" {model::device {{XM1 d g s b nch w=1u l=1u m=1}} XM1} "*has no ng*"

puts "unit stacks"
set text [model::stack [model::device $lines XMU0a] [model::device $lines XMU0b] u_0_0]
set expected "xu_0_0a u_0_0_mid vgp vdd vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=1\n"
append expected "xu_0_0b u_0_0_drain vgp u_0_0_mid vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=1\n"
append expected "vu_0_0 u_0_0_drain line 0\n"
check "stack: top to VDD, bottom to the ammeter, each m = 1" {$text eq $expected}
set text [model::stack [model::device $lines XMU8a] [model::device $lines XMU8b] u_8_1]
check "stack of a 256-unit bit is one unit" {[regexp -all {m=1\n} $text] == 2 && ![string match *m=256* $text]}

puts "units deck"
set deck [model::units_deck $netlist]
set deck_lines [split [string trim $deck] \n]
check "1035 stacks of two m = 1 devices" {[llength [lsearch -all -regexp $deck_lines {^x\S+[ab] .* m=1$}]] == 2070}
check "one ammeter for each of 511 units, 512 segment units, 2 dummies and the half step" {
    [llength [lsearch -all -regexp $deck_lines {^v\S+ \S+ line 0$}]] == 1026}
check "511 bit units" {[llength [lsearch -all -regexp $deck_lines {^vu_\d_\d+ }]] == 511}
check "bit 8 has units 0 to 255" {[lsearch $deck_lines "vu_8_255 u_8_255_drain line 0"] >= 0 && [lsearch -glob $deck_lines "vu_8_256 *"] < 0}
check "segment units 0 to 511" {[lsearch $deck_lines "vs_511 s_511_drain line 0"] >= 0 && [lsearch -glob $deck_lines "vs_512 *"] < 0}
check "reference units into the reference switch, not the line" {
    [llength [lsearch -all -regexp $deck_lines {^vref_\d+ ref_\d+_drain ref_drain 0$}]] == 10 && [lsearch -glob $deck_lines "vref_* line 0"] < 0}
check "reference switch keeps its m = 10 and its nets" {[lsearch $deck_lines "xsr refd vswl ref_drain vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=10"] >= 0}
check "half step from VDD down its 16 devices to the line" {
    [lsearch $deck_lines "xh0 half_0 vgp vdd vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=1"] >= 0 &&
    [lsearch $deck_lines "xh15 half_15 vgp half_14 vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=1"] >= 0 &&
    [lsearch $deck_lines "vhalf half_15 line 0"] >= 0}
check "cascode dummies of the out line and the segment" {[lsearch $deck_lines "vdummy_out dummy_out_drain line 0"] >= 0 && [lsearch $deck_lines "vdummy_segment dummy_segment_drain line 0"] >= 0}
check_error "bit with a wrong unit count fails" {
    model::units_deck [string map {"XMU5a MU5_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32" "XMU5a MU5_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=16"} $netlist]
} "*bit 5 has 16 units, expected 32*"
check_error "segment with a group short fails" {
    model::units_deck [regsub -all -line {^XMS15[ab] .*$} $netlist ""]
} "*segment has 480 units*"
check_error "half step of one device fails" {
    model::units_deck [regsub -all -line {^XMH([1-9]|1[0-5]) .*$} $netlist ""]
} "*half step has 1 devices*"
check_error "netlist without the cascode fails" {
    model::units_deck [regsub {\.subckt casc_p.*} $netlist ""]
} "*no complete subcircuit casc_p*"

puts "units nodesets"
set nodesets [split [string trim [model::units_nodesets $deck]] \n]
check "one nodeset for each of 1035 middle nodes and 15 inner half-step nodes" {[llength $nodesets] == 1050}
check "a middle node 70 mV below VDD" {[lsearch $nodesets ".nodeset v(u_8_255_mid)=\{vdd-0.07\}"] >= 0}
check "half step node 0 at 7 mV below VDD, node 14 at 105 mV" {
    [lsearch $nodesets ".nodeset v(half_0)=\{vdd-0.0070\}"] >= 0 && [lsearch $nodesets ".nodeset v(half_14)=\{vdd-0.1050\}"] >= 0}
check "no nodeset on the half step's last node, which its ammeter ties to the line" {[lsearch -glob $nodesets "*v(half_15)*"] < 0}
check "no nodeset on a drain" {[lsearch -glob $nodesets "*_drain)*"] < 0}
check_error "a deck with no units fails" {model::units_nodesets "vdd vdd 0 3.3"} "*no inner nodes*"

puts "raw files"
set raw [model::read_raw [case model_raw_good.txt]]
check "five vectors by lower-case name" {[dict keys $raw] eq {v(vdd) v(dref) i(vdummy_out) i(vhalf) i(vu_8_255)}}
check_near "first value, after its index" [dict get $raw v(vdd)] 3.3 1e-12
check_near "last value" [dict get $raw i(vu_8_255)] 100.2e-9 1e-18
check_near "current of the half step" [model::current $raw half] 12.57602944009949e-9 1e-20
check_error "missing ammeter fails" {model::current $raw u_0_0} "*no current for u_0_0*"
check_error "missing raw file fails" {model::read_raw [case model_raw_none.txt]} "*no raw file*"
check_error "two points fail" {model::read_raw [case model_raw_points.txt]} "*2 points*"
check_error "garbled variable line fails" {model::read_raw [case model_raw_garbled.txt]} "*garbled variable line*"
check_error "nan value fails" {model::read_raw [case model_raw_nan.txt]} "*not a number*"
check_error "fewer values than variables fail" {model::read_raw [case model_raw_short.txt]} "*5 variables, 5 names and 4 values*"

puts "array currents"
# every ammeter of the units run, each unit its own value
proc unit_value {bit index} { return [expr {100e-9 * (1.0 + 0.001 * $bit) + 1e-12 * $index}] }
set raw [dict create i(vdummy_out) 101e-9 i(vhalf) 12.6e-9 i(vdummy_segment) 99e-9]
set expected_segment 99e-9
for {set bit 0} {$bit < 9} {incr bit} {
    for {set index 0} {$index < (1 << $bit)} {incr index} { dict set raw i(vu_${bit}_$index) [unit_value $bit $index] }
}
for {set index 0} {$index < 512} {incr index} {
    set value [expr {100.5e-9 + 1e-13 * $index}]
    dict set raw i(vs_$index) $value
    set expected_segment [expr {$expected_segment + $value}]
}
set currents [model::array_currents $raw]
check "units of bit 0 and of bit 8" {[dict size [dict get $currents unit 0]] == 1 && [dict size [dict get $currents unit 8]] == 256}
check_near "unit 7 of bit 3" [dict get $currents unit 3 7] [unit_value 3 7] 1e-20
check_near "unit 255 of bit 8" [dict get $currents unit 8 255] [unit_value 8 255] 1e-20
check_near "segment: 512 units and its cascode dummy" [dict get $currents i_segment] $expected_segment 1e-15
check_near "out line dummy" [dict get $currents i_dummy] 101e-9 1e-20
check_near "half step" [dict get $currents i_half] 12.6e-9 1e-20
check_error "missing segment unit fails" {model::array_currents [dict remove $raw i(vs_300)]} "*no current for s_300*"
check_error "half step into the array fails" {model::array_currents [dict replace $raw i(vhalf) -12.6e-9]} "*i_half is -*not a current out of the array*"
check_error "dummy into the array fails" {model::array_currents [dict replace $raw i(vdummy_out) -101e-9]} "*i_dummy is*"

puts "sink gains"
set header [join [lrange [split [read_text [case model_sink_gain_short.txt]] \n] 0 4] \n]
set table $header\n
for {set code 0} {$code < 64} {incr code} { append table [format "%d\t%.12e\t\n" $code [expr {504.0 + 0.25 * $code}]] }
write_text [file join $work sink_gain.txt] $table
set gains [model::sink_gains [file join $work sink_gain.txt]]
check "64 gains" {[llength $gains] == 64}
check_near "code 0: 504 units of 513" [lindex $gains 0] [expr {504.0 / 513.0}] 1e-12
check_near "code 32: 512 units of 513" [lindex $gains 32] [expr {512.0 / 513.0}] 1e-12
check_near "code 63: 519.75 units of 513" [lindex $gains 63] [expr {519.75 / 513.0}] 1e-12
check_error "missing table fails" {model::sink_gains [case model_sink_gain_none.txt]} "*no sink gain file*"
check_error "short table fails" {model::sink_gains [case model_sink_gain_short.txt]} "*holds 7 trim codes, expected 64*"
check_error "garbled line fails" {model::sink_gains [case model_sink_gain_garbled.txt]} "*garbled line*"
check_error "skipped code fails" {model::sink_gains [case model_sink_gain_order.txt]} "*code 2 where 1 was expected*"
check_error "gain ten times too large fails" {model::sink_gains [case model_sink_gain_range.txt]} "*units at code 2*"

puts "output steps"
# OUT from 2.674 V down to 0.626 V at 2 us and back at 12 us: a slew, then an exponential tail
# that starts 0.1 V from the final value with the slope of the slew
proc step_wave {slew_fall tau_fall slew_rise tau_rise} {
    set high 2.674
    set low 0.626
    set times {}
    set out {}
    for {set index 0} {$index <= 11000} {incr index} {
        set t [expr {$index * 2e-9}]
        if {$t < 2e-6} {
            set v $high
        } elseif {$t < 12e-6} {
            set v [step_value $t 2e-6 $high $low $slew_fall $tau_fall]
        } else {
            set v [step_value $t 12e-6 $low $high $slew_rise $tau_rise]
        }
        lappend times $t
        lappend out $v
    }
    return [dict create scale $times out $out]
}

proc step_value {t start from to slew tau} {
    set direction [expr {$to > $from ? 1.0 : -1.0}]
    set tail 0.1
    set ramp [expr {(abs($to - $from) - $tail) / $slew}]
    if {$t - $start < $ramp} { return [expr {$from + $direction * $slew * ($t - $start)}] }
    return [expr {$to - $direction * $tail * exp(-($t - $start - $ramp) / $tau)}]
}

set step [model::step_figures [step_wave 1.5e6 150e-9 2.5e6 250e-9] 2e-3]
check_near "falling slew 1.5 V/us" [dict get $step slew_fall] 1.5e6 1.5e3
check_near "rising slew 2.5 V/us" [dict get $step slew_rise] 2.5e6 2.5e3
check_near "tau: the slower rising tail, 250 ns" [dict get $step tau] 250e-9 1e-9
set step [model::step_figures [step_wave 3e6 300e-9 1e6 180e-9] 2e-3]
check_near "falling slew 3 V/us" [dict get $step slew_fall] 3e6 3e3
check_near "rising slew 1 V/us" [dict get $step slew_rise] 1e6 1e3
check_near "tau: the slower falling tail, 300 ns" [dict get $step tau] 300e-9 1e-9
set step [model::step_figures [step_wave 1.5e6 150e-9 2.5e6 250e-9] 4e-3]
check_near "tau does not depend on the LSB" [dict get $step tau] 250e-9 1e-9
set wave [step_wave 1.5e6 150e-9 2.5e6 250e-9]
dict set wave out [lmap v [dict get $wave out] {expr {3.3 - $v}}]
check_error "output rising at 2 us fails" {model::step_figures $wave 2e-3} "*does not fall after 2e-6*"
check_error "tail still moving at the end fails" {model::step_figures [step_wave 1.5e6 150e-9 2.5e6 20e-6] 2e-3} "*does not settle to 1 LSB after the rise step*"
check_error "tail settling in the second half of the window fails" {model::step_figures [step_wave 1.5e6 1.5e-6 2.5e6 250e-9] 2e-3} "*does not settle to 1 LSB after the fall step*"
check_error "run without OUT fails" {model::step_figures [dict create scale {0 1}] 2e-3} "*key*out*"

puts "parameter file"
proc known_currents {} {
    set currents [dict create i_dummy 101e-9 i_half 12.4e-9 i_segment 51.31e-6]
    for {set bit 0} {$bit < 9} {incr bit} {
        for {set index 0} {$index < (1 << $bit)} {incr index} {
            dict set currents unit $bit $index [expr {100e-9 * (1.0 + 0.003 * $bit) - 1e-11 * $index}]
        }
    }
    return $currents
}
set known_gains {}
for {set code 0} {$code < 64} {incr code} { lappend known_gains [expr {(504.0 + 0.25 * $code + 0.01 * ($code % 3)) / 513.0}] }
set outpath [dict create r_t 20.1e3 v_zero 1.6512]
set fast [dict create slew_rise 1e9 slew_fall 1e9 tau 1e-9]
set params [file join $work params_good.txt]
model::write_params $params [known_currents] $known_gains $outpath $fast 3.5e-9
set written [split [string trim [read_text $params]] \n]
check "584 lines: 511 units, 64 gains, 9 values" {[llength $written] == 584}
check "units first, bit 0 then bit 8" {[lindex $written 0] eq "i_unit 0 0 1.000000000e-07" && [lindex $written 510] eq "i_unit 8 255 9.985000000e-08"}
check "gain of code 32" {[lsearch $written "gain 32 [format %.9e [lindex $known_gains 32]]"] >= 0}
check "named values" {[lsearch $written "r_t 2.010000000e+04"] >= 0 && [lsearch $written "i_half 1.240000000e-08"] >= 0 && [lsearch $written "tau 1.000000000e-09"] >= 0}
check "comparator offset" {[lsearch $written "i_offset 3.500000000e-09"] >= 0}
check_error "step figures without tau fail" {model::write_params [file join $work params_cut.txt] [known_currents] $known_gains $outpath [dict remove $fast tau] 0.0} "*key*tau*"

puts "comparator offset"
check_near "offset from the comparator run" [model::read_offset [case model_offset_good.txt]] 0.6252e-9 1e-18
check_near "negative offset" [model::read_offset [case model_offset_negative.txt]] -3.875e-9 1e-18
check_error "missing offset file fails" {model::read_offset [case model_offset_none.txt]} "*no comparator offset file*"
check_error "offset with a unit fails" {model::read_offset [case model_offset_garbled.txt]} "*does not hold one line*"
check_error "two offsets fail" {model::read_offset [case model_offset_two.txt]} "*does not hold one line*"
check_error "offset at the end of the search fails" {model::read_offset [case model_offset_end.txt]} "*end of the 64 nA search*"

puts "sweep figures"
set info [model::read_info [case model_info_good.txt]]
check_near "raw_511" [dict get $info raw_511] 1.648129138 1e-12
check_near "raw_512" [dict get $info raw_512] 1.650163671 1e-12
check "trim and ready cycles" {[dict get $info trim] == 32 && [dict get $info ready_cycles] == 63}
check_error "missing info file fails" {model::read_info [case model_info_none.txt]} "*no file*"
check_error "garbled info line fails" {model::read_info [case model_info_garbled.txt]} "*garbled line: trim 3 2*"
check_error "info without raw_511 fails" {model::read_info [case model_info_missing.txt]} "*has no raw_511*"

puts "model in Icarus"
set binary [file join $work model.vvp]
exec iverilog -g2012 -s model_tb -o $binary [file join $root rtl thedra_ctrl.sv] \
    [file join $root rtl thedra_model.sv] [file join $root benches model_tb.sv] 2>@1

# Run the sweep with one parameter file; the result is the exit status and the log
proc sweep {params args} {
    set table [file join $::work codes.txt]
    set info [file join $::work info.txt]
    file delete -force $table $info
    set status [catch {exec vvp -n $::binary +params=$params +table=$table +info=$info {*}$args 2>@1} log]
    return [list $status $log $table $info]
}

# Output in reset, from the transfer: the out line carries the dummy unit and every bit that
# is off, and the sink takes the segment at trim code 32 when the MSB is set
proc expected_out {currents gains outpath code} {
    set current [dict get $currents i_dummy]
    for {set bit 0} {$bit < 9} {incr bit} {
        if {($code >> $bit) & 1} continue
        dict for {index value} [dict get $currents unit $bit] { set current [expr {$current + $value}] }
    }
    if {$code >= 512} { set current [expr {$current - [lindex $gains 32] * [dict get $currents i_segment]}] }
    return [expr {[dict get $outpath v_zero] - [dict get $outpath r_t] * $current}]
}

lassign [sweep $params +codes=[case model_codes_few.txt]] status log table
check "sweep of a few codes runs" {$status == 0}
set rows [split [string trim [read_text $table]] \n]
check "one output for each code" {[llength $rows] == 7}
foreach row $rows {
    lassign $row code volts
    set expected [expected_out [known_currents] $known_gains $outpath $code]
    check_near "code $code in reset" $volts $expected [expr {1e-6 * abs($expected)}]
}

set twice [file join $work params_twice.txt]
write_text $twice [regsub -line {^gain 40 .*$} [read_text $params] "gain 39 1.0"]
lassign [sweep $twice +codes=[case model_codes_few.txt]] status log
check "gain given twice, one missing, stops the model" {$status != 0 && [string match "*gain 39 twice*" $log]}
write_text $twice [regsub -line {^i_unit 7 3 .*$} [read_text $params] "i_unit 7 4 1e-7"]
lassign [sweep $twice +codes=[case model_codes_few.txt]] status log
check "unit given twice, one missing, stops the model" {$status != 0 && [string match "*i_unit 7 4 twice*" $log]}
write_text $twice [regsub -line {^i_half .*$} [read_text $params] "r_t 2e4"]
lassign [sweep $twice +codes=[case model_codes_few.txt]] status log
check "value given twice, one missing, stops the model" {$status != 0 && [string match "*r_t twice*" $log]}

lassign [sweep [case model_params_unknown.txt] +codes=[case model_codes_few.txt]] status log
check "unknown parameter stops the model" {$status != 0 && [string match "*unknown parameter tau_fall*" $log]}
lassign [sweep [case model_params_short.txt] +codes=[case model_codes_few.txt]] status log
check "short parameter file stops the model" {$status != 0 && [string match "*holds 12 values, 584 expected*" $log]}
lassign [sweep [case model_params_unit.txt] +codes=[case model_codes_few.txt]] status log
check "unit beyond its bit stops the model" {$status != 0 && [string match "*bad unit line*" $log]}
lassign [sweep [case model_params_none.txt] +codes=[case model_codes_few.txt]] status log
check "missing parameter file stops the model" {$status != 0 && [string match "*cannot open*model_params_none.txt*" $log]}

puts "calibration in Icarus"
# M at trim t is 504 + t/4 units, so the residual with the half step is 12.5 nA at trim 32 and
# -12.5 nA at 33; the decision is high, and the trim bit cleared, below the offset
set gains {}
for {set code 0} {$code < 64} {incr code} { lappend gains [expr {(504.0 + 0.25 * $code) / 513.0}] }
set currents [dict create i_dummy 100e-9 i_half 12.5e-9 i_segment 51.3e-6]
for {set bit 0} {$bit < 9} {incr bit} {
    for {set index 0} {$index < (1 << $bit)} {incr index} { dict set currents unit $bit $index 100e-9 }
}
foreach {offset trim} {20e-9 31 -30e-9 33} {
    model::write_params $params $currents $gains $outpath $fast $offset
    lassign [sweep $params] status log table info
    check "calibration with $offset A of offset runs" {$status == 0}
    if {$status == 0} {
        set info [model::read_info $info]
        check "offset of $offset A: trim $trim" {[dict get $info trim] == $trim}
        check "ready within 80 cycles" {[dict get $info ready_cycles] <= 80}
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
