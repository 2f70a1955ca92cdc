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

# phase margin, unity-gain frequency and gain margin of one loop from its two injection runs
# (TAG_v.txt and TAG_i.txt), printed as pm_LABEL_deg and so on. Where the phase stays above -180
# degrees to the top of the run, the gain margin is not known: the figure is then gm_LABEL_top_db,
# the gain at the top frequency below one, and gm_LABEL_found is 0. The row figures, when
# given, take the phase margin and the gain margin or that gain.
proc margin_figures {tag label {figure ""} {gain_figure ""}} {
    set voltage [measure::read_wrdata ${tag}_v.txt {ret_re ret_im fwd_re fwd_im}]
    set current [measure::read_wrdata ${tag}_i.txt {probe_re probe_im}]
    set margins [figures::loop_margins $voltage $current]
    if {$figure ne ""} { measure::figure $figure [dict get $margins pm_deg] }
    measure::figure pm_${label}_deg [dict get $margins pm_deg]
    measure::figure ugf_${label}_khz [expr {[dict get $margins ugf] / 1e3}]

    set gain [dict get $margins gm_db]
    set found [dict get $margins gm_found]
    measure::figure gm_${label}_found $found
    if {$found} {
        measure::figure gm_${label}_db $gain
        measure::figure gm_${label}_mhz [expr {[dict get $margins gm_frequency] / 1e6}]
    } else {
        puts "post: $label: the phase stays above -180 degrees up to [format %.3g [dict get $margins gm_frequency]] Hz, so its gain margin is not known"
        measure::figure gm_${label}_top_db $gain
    }
    if {$gain_figure ne ""} { measure::figure $gain_figure $gain }
}

# one loop of the stability bench in one state (1: code 0, 2: code 1023, 3: code 512 with C_int
# on SUM, 4: code 512)
proc loop_figures {loop index figure {gain_figure ""}} {
    set state [dict get {1 zero 2 full 3 cal 4 mid} $index]
    margin_figures loop_${loop}_${index} ${loop}_${state} $figure $gain_figure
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
        foreach {loop index figure gain_figure} {
            amp 1 pm_amp_deg gm_amp_db  amp 2 pm_amp_deg gm_amp_db  amp 4 pm_amp_deg gm_amp_db
            amp 3 pm_amp_deg_cal gm_amp_db
            outg 1 pm_out_deg gm_out_db  outg 2 pm_out_deg gm_out_db
            dmpg 1 pm_dump_deg gm_dump_db  segg 1 pm_segment_deg gm_segment_db  mirg 1 pm_mirror_deg gm_mirror_db
        } {
            loop_figures $loop $index $figure $gain_figure
        }
    }
    outpath {
        print_all [figures::outpath [measure::read_wrdata outpath.txt {out vref}]]
    }
    gateline {
        loop_figures vgp 1 pm_bias_deg gm_bias_db
    }
    transfer {
        print_all [figures::transfer [linearity::read_table transfer.txt]]
    }
    default {
        error "post: unknown bench '$bench'"
    }
}
