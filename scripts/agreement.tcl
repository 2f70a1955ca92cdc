#!/usr/bin/env tclsh
# Model against transistors at 16 codes

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here linearity.tcl]
source [file join $here figures.tcl]
source [file join $here model.tcl]
source [file join $here blockrun.tcl]

blockrun::setup

# Transistors: the macro with the logic held still at trim 32
blockrun::simulate transfer [blockrun::deck_from [file join $root benches transfer.sp]] transfer.txt
set transistors [linearity::read_table transfer.txt]

# check that the table holds the bench's codes
figures::transfer $transistors

# Model: the same codes with the controller held in reset, which leaves the trim at 32 and
# never reads the comparator
blockrun::model_params $root model_params.txt 0
blockrun::write_file agreement_codes.txt [join $figures::transfer_codes \n]\n
puts "agreement: [llength $figures::transfer_codes] codes on the model in Icarus"
blockrun::model_sweep $root model.log +params=model_params.txt +codes=agreement_codes.txt \
    +table=model_transfer.txt +info=model_info.txt
set model [linearity::read_table model_transfer.txt]

# Each code's difference, then the worst
set result [figures::agreement $transistors $model]
dict for {code error} [dict get $result errors] {
    measure::figure error_code${code}_lsb $error
}
foreach name {error_lsb error_signed_lsb worst_code} {
    measure::figure $name [dict get $result $name]
}
