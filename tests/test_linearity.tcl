#!/usr/bin/env tclsh
# Linearity tests

set here [file dirname [file normalize [info script]]]
source [file join $here checks.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts linearity.tcl]
source [file join $here .. scripts figures.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

puts "reading tables"
set line [linearity::read_table [case linearity_line.txt]]
check "16 codes from a wrdata table" {[dict size $line] == 16}
check "codes read as integers in rising order" {[lrange [dict keys $line] 0 3] eq {0 1 2 64} && [lindex [dict keys $line] end] == 1023}
check_near "code 384 reads 1.3955 V" [dict get $line 384] 1.3955 1e-12
check_error "missing file fails" {linearity::read_table [case no_such_table.txt]} "*no table*"
check_error "garbled number fails" {linearity::read_table [case linearity_garbled.txt]} "*not a number*"
check_error "three fields fail" {linearity::read_table [case linearity_fields.txt]} "*not a code and a voltage*"
check_error "duplicated code fails" {linearity::read_table [case linearity_duplicate.txt]} "*code 511 twice*"
check_error "one code fails" {linearity::read_table [case linearity_one.txt]} "*1 codes*"
check_error "fractional code fails" {linearity::read_table [case linearity_fraction.txt]} "*not a whole number*"

puts "end-point line"
check_near "LSB of the straight line is 2 mV" [linearity::lsb $line] 2e-3 1e-12
set inl [linearity::inl $line]
check_near "straight line has no INL" [linearity::worst [dict values $inl]] 0.0 1e-9
set falling [dict create 0 2.5 100 2.3 200 2.1]
check_near "falling line has a negative LSB" [linearity::lsb $falling] -2e-3 1e-12
check_near "falling straight line has no INL" [linearity::worst [dict values [linearity::inl $falling]]] 0.0 1e-9
check_error "flat output fails" {linearity::lsb [linearity::read_table [case linearity_flat.txt]]} "*does not move*"

puts "INL of lifted and lowered codes"
# code 384 1.5 mV above the line, code 640 0.6 mV below, end points on it
set inl [linearity::inl [linearity::read_table [case linearity_lifted.txt]]]
check_near "code 384 lifted by 0.75 LSB" [dict get $inl 384] 0.75 1e-9
check_near "code 640 lowered by 0.3 LSB" [dict get $inl 640] -0.3 1e-9
check_near "code 512 on the line" [dict get $inl 512] 0.0 1e-9
check_near "end points on the line" [expr {abs([dict get $inl 0]) + abs([dict get $inl 1023])}] 0.0 1e-12
check_near "worst INL is the lifted code" [linearity::worst [dict values $inl]] 0.75 1e-9

puts "DNL of steps"
# steps of 2.0, 3.0, 2.0 and 1.4 mV from code 510 to 514
set steps [linearity::read_table [case linearity_step.txt]]
set dnl [linearity::dnl $steps 2e-3]
check "one DNL for each step" {[dict keys $dnl] eq {511 512 513 514}}
check_near "a 3 mV step is +0.5 LSB of 2 mV" [dict get $dnl 512] 0.5 1e-9
check_near "a 1.4 mV step is -0.3 LSB of 2 mV" [dict get $dnl 514] -0.3 1e-9
check_near "a 2 mV step is no DNL" [dict get $dnl 511] 0.0 1e-9
set dnl [linearity::dnl $steps]
check_near "end-point LSB of 2.1 mV: 3 mV step" [dict get $dnl 512] [expr {3.0 / 2.1 - 1.0}] 1e-9
check_near "end-point LSB of 2.1 mV: 1.4 mV step" [dict get $dnl 514] [expr {1.4 / 2.1 - 1.0}] 1e-9
check_near "end-point DNL sums to zero" [expr [join [dict values $dnl] +]] 0.0 1e-9
check_error "codes with a gap fail" {linearity::dnl $line} "*not consecutive*"
check_error "a zero LSB fails" {linearity::dnl $steps 0} "*nonzero*"

puts "worst of a list"
check "worst of 0.2, -0.7, 0.5 is -0.7" {[linearity::worst {0.2 -0.7 0.5}] == -0.7}
check "worst of -0.2, 0.7, -0.5 is 0.7" {[linearity::worst {-0.2 0.7 -0.5}] == 0.7}
check "worst of 0.5, -0.7 is -0.7" {[linearity::worst {0.5 -0.7}] == -0.7}
check "worst of -0.7, 0.5 is -0.7" {[linearity::worst {-0.7 0.5}] == -0.7}
check_error "worst of nothing fails" {linearity::worst {}} "*nothing*"
check_error "worst of a word fails" {linearity::worst {0.1 x}} "*not a number*"

puts "transfer bench figures"
set result [figures::transfer $line]
check_near "straight transfer has no INL" [dict get $result inl_lsb] 0.0 1e-9
check_near "straight transfer LSB is 2 mV" [dict get $result lsb_mv] 2.0 1e-9
check_near "straight transfer has no carry step" [dict get $result dnl_carry_lsb] 0.0 1e-9
set result [figures::transfer [linearity::read_table [case linearity_lifted.txt]]]
check_near "lifted transfer INL is +0.75 LSB" [dict get $result inl_signed_lsb] 0.75 1e-9
set carried $line
dict set carried 512 [expr {[dict get $line 512] - 1e-3}]
set result [figures::transfer $carried]
check_near "512 lowered by 1 mV: carry -0.5 LSB" [dict get $result dnl_carry_lsb] -0.5 1e-9
check_near "512 lowered by 1 mV: INL -0.5 LSB" [dict get $result inl_signed_lsb] -0.5 1e-9
check_near "512 lowered by 1 mV: INL size 0.5 LSB" [dict get $result inl_lsb] 0.5 1e-9
set short [dict remove $line 767]
check_error "a short table fails" {figures::transfer $short} "*15 codes*"
set other [dict remove $line 767]
dict set other 766 [dict get $line 767]
check_error "a table without code 767 fails" {figures::transfer $other} "*no code 767*"
set reversed [dict create]
dict for {code volts} $line { dict set reversed $code [expr {3.3 - $volts}] }
check_error "a falling transfer fails" {figures::transfer $reversed} "*not above*"

puts "agreement of the model with the transistors"
set result [figures::agreement $line $line]
check_near "the same table agrees exactly" [dict get $result error_lsb] 0.0 1e-12
set above $line
dict set above 64 [expr {[dict get $line 64] + 1e-3}]
dict set above 768 [expr {[dict get $line 768] - 0.6e-3}]
set result [figures::agreement $line $above]
check_near "model 1 mV above at 64 is +0.5 LSB" [dict get $result error_signed_lsb] 0.5 1e-9
check "the worst code is 64" {[dict get $result worst_code] == 64}
set result [figures::agreement $above $line]
check_near "transistors 1 mV above at 64 is -0.5 LSB in the other order" [dict get $result error_signed_lsb] -0.5 2e-3
check_near "its size is 0.5 LSB" [dict get $result error_lsb] 0.5 2e-3
set below $line
dict set below 768 [expr {[dict get $line 768] - 1.6e-3}]
dict set below 64 [expr {[dict get $line 64] + 0.4e-3}]
set result [figures::agreement $line $below]
check_near "model 1.6 mV below at 768 is -0.8 LSB" [dict get $result error_signed_lsb] -0.8 1e-9
check "the worst code is 768" {[dict get $result worst_code] == 768}
check_error "a model without code 767 fails" {figures::agreement $line $other} "*different codes*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
