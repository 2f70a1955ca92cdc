#!/usr/bin/env tclsh
# Bench post-processing

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
source [file join $here measure.tcl]
source [file join $here linearity.tcl]
source [file join $here figures.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "post: $name is not set" }
    return $::env($name)
}

proc print_all {result} {
    dict for {name value} $result { measure::figure $name $value }
}

# phase margin and unity-gain frequency of one loop from its two injection runs
proc loop_figures {loop index figure} {
    set voltage [measure::read_wrdata loop_${loop}_${index}_v.txt {ret_re ret_im fwd_re fwd_im}]
    set current [measure::read_wrdata loop_${loop}_${index}_i.txt {probe_re probe_im}]
    lassign [figures::loop_margin $voltage $current] ugf margin
    set state [dict get {1 zero 2 full 3 cal 4 mid} $index]
    measure::figure $figure $margin
    measure::figure pm_${loop}_${state}_deg $margin
    measure::figure ugf_${loop}_${state}_khz [expr {$ugf / 1e3}]
}

set bench [lindex $argv 0]
set folder [environment SIGNOFF_DIR]
cd $folder

# dispatch on the bench
switch -- $bench {
    calibrate {
        set names {out idd ready rst_n fs t0 t1 t2 t3 t4 t5 outl_dref d2_d1 vdd}
        print_all [figures::calibrate [measure::read_wrdata calibrate.txt $names] [environment SIGNOFF_VDDL]]
    }
    fullscale {
        print_all [figures::fullscale [measure::read_wrdata fullscale.txt {out}]]
    }
    startup {
        print_all [figures::startup [measure::read_wrdata startup.txt {out vref vdd_vgp}]]
    }
    psrr {
        foreach code {512 0 1023} {
            print_all [figures::psrr_code [measure::read_wrdata psrr$code.txt {gain}] $code]
        }
    }
    stability {
        # loop, state (1: code 0, 2: code 1023, 3: code 512 with C_int on SUM, 4: code 512),
        # figure; rows hold the margin at codes 0, 512 and 1023, and the calibration state apart
        foreach {loop index figure} {
            amp 1 pm_amp_deg  amp 2 pm_amp_deg  amp 4 pm_amp_deg  amp 3 pm_amp_deg_cal
            outg 1 pm_out_deg  outg 2 pm_out_deg
            dmpg 1 pm_dump_deg  segg 1 pm_segment_deg  mirg 1 pm_mirror_deg
        } {
            loop_figures $loop $index $figure
        }
    }
    outpath {
        print_all [figures::outpath [measure::read_wrdata outpath.txt {out vref}]]
    }
    gateline {
        loop_figures vgp 1 pm_bias_deg
    }
    transfer {
        print_all [figures::transfer [linearity::read_table transfer.txt]]
    }
    default {
        error "post: unknown bench '$bench'"
    }
}
