#!/usr/bin/env tclsh
# Real-number model bench

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here linearity.tcl]
source [file join $here figures.tcl]
source [file join $here model.tcl]
source [file join $here blockrun.tcl]

blockrun::setup
set offset [blockrun::model_params $root model_params.txt]

# Carry before trim, calibration, every code
puts "model: calibration and 1024 codes in Icarus"
blockrun::model_sweep $root model.log +params=model_params.txt +table=model_codes.txt +info=model_info.txt
set info [model::read_info model_info.txt]

# Linearity against the end-point line
set table [linearity::read_table model_codes.txt]
if {[dict size $table] != 1024} { error "model: model_codes.txt holds [dict size $table] codes" }
set lsb [linearity::lsb $table]
set inl [linearity::worst [dict values [linearity::inl $table]]]
set dnl [linearity::dnl $table]
measure::figure inl_lsb [expr {abs($inl)}]
measure::figure dnl_lsb [expr {abs([linearity::worst [dict values $dnl]])}]
measure::figure dnl_carry_lsb [dict get $dnl 512]
measure::figure dnl_carry_raw_lsb [expr {([dict get $info raw_512] - [dict get $info raw_511]) / $lsb - 1.0}]
measure::figure trim_code [dict get $info trim]
measure::figure ready_cycles [dict get $info ready_cycles]
measure::figure lsb_mv [expr {1e3 * $lsb}]
measure::figure i_offset_na [expr {1e9 * $offset}]
