# Sink cell layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build gds sink.gds]
set png_file [file join $root doc sink_layout.png]
file mkdir [file dirname $gds_file]
cd [file dirname $gds_file]

# Fixed dimensions, um
set end_width 0.5
set column_width 0.6
set strip_gap 0.4
set device_gap 1.0
set track_pitch 0.7
set trunk_pitch 0.7
set tap_width 0.6
set tap_gap 1.0
set left 0.0

# Nets that run between rows, each on its own Metal3 trunk at the right
set spine {VSS VDD IN D1 D2 SUM MSB MSBB CASG_D CASG_L VBN VBP}
foreach prefix {T TB trim} {
    for {set bit 0} {$bit < 6} {incr bit} { lappend spine $prefix$bit }
}
lappend spine t0a t0m t0c shield_t1m t1m shield_t2m t2m shield_t3m t3m shield_t4m t4m shield_t5m t5m shield_casc
lappend spine casc pref ota_vcn ota_vcp ota_fa ota_fb ota_na
set ports {VDD VSS VBN VBP IN D1 D2 CASG_D CASG_L SUM MSB MSBB T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5}

proc snap {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint in the frame of the present row, where y counts from its base towards its channel
proc local {layer x1 y1 x2 y2} {
    rect $layer $x1 [expr {$::base + $::dir * $y1}] $x2 [expr {$::base + $::dir * $y2}]
}

# Place a via with its two metal pads
proc via {lower cut upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Size one device: width along the row and height of its strips
proc device_size {item} {
    lassign $item type w strips gates columns
    set width [expr {2 * $::end_width + $::column_width * ([llength $gates] - 1)}]
    foreach gate $gates { set width [expr {$width + [lindex $gate 0]}] }
    list $width [expr {$strips * $w + ($strips - 1) * $::strip_gap}]
}

# Draw one device: strips of diffusion under a row of gates, every named column contacted
# and strapped across the strips; the terminals are left in ::terminals for the channel
proc device {x item} {
    lassign $item type w strips gates columns
    lassign [device_size $item] width height
    array set layers {n {hvndiff hvnfet hvndc} p {hvpdiff hvpfet hvpdc}}
    lassign $layers($type) diffusion fet contact
    set pitch [expr {$w + $::strip_gap}]

    # Find the gate edges and column centres
    set edge [expr {$x + $::end_width}]
    set centres [list [expr {$edge - 0.25}]]
    set spans {}
    foreach gate $gates {
        set length [lindex $gate 0]
        lappend spans [list $edge [expr {$edge + $length}]]
        set edge [expr {$edge + $length + $::column_width}]
        lappend centres [expr {$edge - $::column_width / 2.0}]
    }
    lset centres end [expr {$x + $width - 0.2}]
    lset centres 0 [expr {$x + 0.2}]

    # Paint diffusion, gates and poly contacts
    for {set strip 0} {$strip < $strips} {incr strip} {
        local $diffusion $x [expr {$strip * $pitch}] [expr {$x + $width}] [expr {$strip * $pitch + $w}]
    }
    foreach span $spans gate $gates {
        lassign $span x1 x2
        local poly $x1 -0.25 $x2 [expr {$height + 0.5}]
        for {set strip 0} {$strip < $strips} {incr strip} {
            local $fet $x1 [expr {$strip * $pitch}] $x2 [expr {$strip * $pitch + $w}]
        }
        set centre [expr {($x1 + $x2) / 2.0}]
        local pc [expr {$centre - 0.08}] [expr {$height + 0.27}] [expr {$centre + 0.08}] [expr {$height + 0.43}]
        lappend ::terminals [list $centre [lindex $gate 1] [expr {$height + 0.22}] gate]
    }

    # Contact and strap the named columns
    foreach centre $centres net $columns {
        if {$net eq ""} { continue }
        for {set strip 0} {$strip < $strips} {incr strip} {
            local $contact [expr {$centre - 0.08}] [expr {$strip * $pitch + 0.07}] \
                [expr {$centre + 0.08}] [expr {$strip * $pitch + $w - 0.07}]
        }
        local m1 [expr {$centre - 0.13}] 0.02 [expr {$centre + 0.13}] [expr {$height - 0.02}]
        lappend ::terminals [list $centre $net 0.02 column]
    }
    return $width
}

# Size a row: its width, the height of its devices and the nets that need a track
proc row_size {items} {
    set width [expr {-$::device_gap}]
    set height 0
    set count [dict create]
    foreach item $items {
        lassign [device_size $item] w h
        set width [expr {$width + $w + $::device_gap}]
        set height [expr {max($height, $h)}]
        foreach gate [lindex $item 3] { dict incr count [lindex $gate 1] }
        foreach net [lindex $item 4] { if {$net ne ""} { dict incr count $net } }
    }
    set nets {}
    dict for {net uses} $count {
        if {$uses > 1 || $net in $::spine} { lappend nets $net }
    }
    list $width $height $nets
}

proc row_extent {items} {
    lassign [row_size $items] width height nets
    expr {0.25 + $height + 1.2 + $::track_pitch * ([llength $nets] - 1) + 0.2}
}

# Draw a row of devices and its channel of Metal2 tracks, one track a net
proc row {name y direction centred items} {
    puts "sink.tcl: row $name"
    lassign [row_size $items] width height nets
    set extent [row_extent $items]
    set ::dir $direction
    set ::base [expr {$direction > 0 ? $y + 0.25 : $y + $extent - 0.25}]
    set x [expr {$centred ? $::centre - $width / 2.0 : $::left + 2.0}]
    set ::terminals {}
    foreach item $items {
        set x [expr {$x + [device $x $item] + $::device_gap}]
    }

    # Rise from each terminal to its track
    foreach net $nets {
        set track [expr {$height + 1.2 + $::track_pitch * [lsearch $nets $net]}]
        set xs {}
        foreach terminal $::terminals {
            lassign $terminal tx tnet start kind
            if {$tnet ne $net} { continue }
            lappend xs $tx
            local m1 [expr {$tx - 0.13}] $start [expr {$tx + 0.13}] $track
            via m1 via1 m2 $tx [expr {$::base + $::dir * $track}]
        }
        set ty [expr {$::base + $::dir * $track}]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $::spine} {
            set tx [trunk_x $net]
            set x2 $tx
            via m2 via2 m3 $tx $ty
            dict lappend ::trunk_ys $net $ty
        }
        rect m2 [expr {$x1 - 0.18}] [expr {$ty - 0.15}] [expr {$x2 + 0.18}] [expr {$ty + 0.15}]
        if {$net ni $::spine} {
            if {$net in $::local_nets} { error "net $net is local to two rows" }
            lappend ::local_nets $net
        }
    }

    # Refuse a gate whose net got no track
    foreach terminal $::terminals {
        lassign $terminal tx tnet start kind
        if {$tnet ni $nets && $kind eq "gate"} { error "gate net $tnet has no track in row $name" }
    }
    return [expr {$y + $extent}]
}

proc trunk_x {net} { expr {$::spine_x + $::trunk_pitch * [lsearch $::spine $net]} }

# Draw a substrate tie across the whole width, tied to the VSS trunk
proc tap {y} {
    set x1 [expr {$::left - 1.0}]
    set x2 $::tap_right
    rect hvpsd $x1 $y $x2 [expr {$y + $::tap_width}]
    rect hvpsc [expr {$x1 + 0.12}] [expr {$y + 0.22}] [expr {$x2 - 0.12}] [expr {$y + 0.38}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y + 0.12}] [expr {$x2 - 0.05}] [expr {$y + 0.48}]
    set x [trunk_x VSS]
    via m1 via1 m2 $x [expr {$y + 0.3}]
    via m2 via2 m3 $x [expr {$y + 0.3}]
    dict lappend ::trunk_ys VSS [expr {$y + 0.3}]
    lappend ::tap_ys $y
    expr {$y + $::tap_width + $::tap_gap}
}

# Devices: type, strip width, strips, gates {length net}, column nets ("" for a bare shared column)
proc repeat {count item} { lrepeat $count $item }
set mirror_gate {{9 IN}}
set m1_finger [list n 8.55 1 $mirror_gate {VSS D1}]
set m1_flipped [list n 8.55 1 $mirror_gate {D1 VSS}]
set m2_finger [list n 8.405 1 $mirror_gate {VSS D2}]
set m2_flipped [list n 8.405 1 $mirror_gate {D2 VSS}]
set dummy {n 8.55 1 {{9 VSS}} {VSS VSS}}

# Common-centroid rows of M1 (A) and M2 (B), point symmetric about the array centre
proc mirror_row {pattern flip_centre} {
    set items [list $::dummy]
    set index 0
    foreach device [split $pattern ""] {
        set flip [expr {$index > 2 || ($index == 2 && $flip_centre)}]
        set name [expr {$device eq "A" ? "m1" : "m2"}]
        lappend items [set ::${name}_[expr {$flip ? "flipped" : "finger"}]]
        incr index
    }
    lappend items $::dummy
}

# Trim segment halves: the first half of each series stack above the mirror rows, the second below
proc trim_half {bit strips gates top bottom} {
    set fingers [repeat $gates [list 8.2 IN]]
    set columns [list $top]
    for {set index 1} {$index < $gates} {incr index} {
        lappend columns [expr {$strips > 1 ? "t${bit}_${top}_$index" : ""}]
    }
    lappend columns $bottom
    list [list n 1 $strips $fingers $columns]
}

set lower_trim [list \
    [list seg0_c [trim_half 0 1 6 t0c VSS]] \
    [list seg0_b [trim_half 0 1 6 t0m t0c]] \
    [list seg1_b [trim_half 1 1 6 t1m VSS]] \
    [list seg2_b [trim_half 2 1 3 t2m VSS]] \
    [list seg3_b [trim_half 3 2 3 t3m VSS]] \
    [list seg4_b [trim_half 4 4 3 t4m VSS]] \
    [list seg5_b [trim_half 5 8 3 t5m VSS]]]
set upper_trim [list \
    [list seg5_a [trim_half 5 8 3 trim5 t5m]] \
    [list seg4_a [trim_half 4 4 3 trim4 t4m]] \
    [list seg3_a [trim_half 3 2 3 trim3 t3m]] \
    [list seg2_a [trim_half 2 1 3 trim2 t2m]] \
    [list seg1_a [trim_half 1 1 6 trim1 t1m]] \
    [list seg0_a [trim_half 0 1 6 t0a t0m]] \
    [list seg0_d [trim_half 0 1 6 trim0 t0a]]]

# Switches, output cascode, MSB steering, input cascode and start-up clamp
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list n 1 1 [list [list 0.6 T$bit] [list 0.6 TB$bit]] [list D2 trim$bit VDD]]
}
set output_row [list \
    {n 10 1 {{1 CASG_L} {1 CASG_L}} {D2 cascode_drain D2}} \
    {n 10 1 {{0.6 MSB} {0.6 MSBB} {0.6 MSBB} {0.6 MSB}} {SUM cascode_drain VDD cascode_drain SUM}} \
    {n 10 1 {{1 casc} {1 casc} {1 casc} {1 casc}} {D1 IN D1 IN D1}} \
    {n 2 1 {{1 IN}} {IN D1}} \
    [list n 2 1 [repeat 4 {2 ota_vcn}] {ota_vcn "" "" "" VSS}]]
set bias_row [list \
    [list n 2 1 [repeat 6 {8 casc}] {casc "" "" "" "" "" VSS}] \
    {n 2 1 {{2 VBN} {2 VBN}} {pref VSS ota_vcp}} \
    {n 2 1 {{2 VBN} {2 VBN}} {ota_fa VSS ota_fb}} \
    {n 2 1 {{1 ota_vcn}} {ota_na ota_fa}} \
    {n 2 1 {{1 ota_vcn}} {CASG_D ota_fb}}]
set pmos_row [list \
    {p 5 1 {{1 D1} {1 D2} {1 D2} {1 D1}} {ota_fa ota_tail ota_fb ota_tail ota_fa}} \
    {p 2 1 {{2 VBP} {2 VBP}} {ota_tail VDD ota_vcn}} \
    {p 2 1 {{2 pref} {2 pref}} {pref VDD casc}} \
    {p 2 1 {{4 ota_na} {4 ota_na}} {ota_sa VDD ota_sb}} \
    {p 2 1 {{1 ota_vcp}} {ota_na ota_sa}} \
    {p 2 1 {{1 ota_vcp}} {CASG_D ota_sb}} \
    [list p 2 1 [repeat 4 {2 ota_vcp}] {ota_vcp "" "" "" VDD}]]

# Stack from the bottom: row name, channel direction, centred on the array axis, devices
set stack {}
foreach entry $lower_trim { lappend stack [list {*}$entry -1 1] }
lappend stack [list mirror_0 [mirror_row ABABA 0] -1 1] [list mirror_1 [mirror_row BABAB 0] -1 1]
lappend stack [list mirror_2 [mirror_row BABAB 1] 1 1] [list mirror_3 [mirror_row ABABA 1] 1 1]
foreach entry $upper_trim { lappend stack [list {*}$entry 1 1] }
lappend stack [list switches $switches 1 0] [list output $output_row 1 0] [list bias $bias_row 1 0]

# Size the stack, so that the array axis and the spine are known before drawing
set width 0
foreach entry [concat $stack [list [list ota_pmos $pmos_row 1 0]]] {
    set width [expr {max($width, [lindex [row_size [lindex $entry 1]] 0])}]
}
set centre [expr {$left + 2.0 + $width / 2.0}]
set spine_x [expr {$left + 2.0 + $width + 2.0}]
set tap_right [expr {$spine_x + $trunk_pitch * [llength $spine] + 1.0}]
set trunk_ys [dict create]
set local_nets {}
set tap_ys {}

load sink
puts "sink.tcl: [llength $stack] NMOS rows, spine of [llength $spine] trunks at x = $spine_x um"

# Draw the NMOS stack with a substrate tie on the outer side of every row
set y [tap 0.0]
set tied 1
foreach entry $stack {
    lassign $entry name items direction centred
    if {$direction > 0 && !$tied} { set y [tap $y] }
    set y [expr {[row $name $y $direction $centred $items] + 0.6}]
    set tied 0
    if {$direction < 0} {
        set y [tap $y]
        set tied 1
    }
}
set y [tap $y]

# Join the ties at both sides into a ring
set bottom [lindex $tap_ys 0]
set top [expr {[lindex $tap_ys end] + $tap_width}]
foreach x [list [expr {$left - 1.0}] [expr {$tap_right - $tap_width}]] {
    rect hvpsd $x $bottom [expr {$x + $tap_width}] $top
    rect hvpsc [expr {$x + 0.22}] [expr {$bottom + 0.12}] [expr {$x + 0.38}] [expr {$top - 0.12}]
    rect m1 [expr {$x + 0.12}] [expr {$bottom + 0.05}] [expr {$x + 0.48}] [expr {$top - 0.05}]
}

# Draw the OTA's PMOS row in one N-well inside a ring of N-well ties to VDD
puts "sink.tcl: N-well"
proc well_tie {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect hvnsc [expr {$x1 + 0.12}] [expr {$y1 + 0.22}] [expr {$x2 - 0.12}] [expr {$y2 - 0.22}]
        rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.12}] [expr {$x2 - 0.05}] [expr {$y2 - 0.12}]
    } else {
        rect hvnsc [expr {$x1 + 0.22}] [expr {$y1 + 0.12}] [expr {$x2 - 0.22}] [expr {$y2 - 0.12}]
        rect m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.05}] [expr {$x2 - 0.12}] [expr {$y2 - 0.05}]
    }
}
set well_bottom [expr {$y + 1.0}]
set ring_bottom [expr {$well_bottom + 1.0}]
set ring_left [expr {$left - 0.2}]
set ring_right [expr {$tap_right - 0.8}]
well_tie $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $tap_width}]
set x [trunk_x VDD]
via m1 via1 m2 $x [expr {$ring_bottom + 0.3}]
via m2 via2 m3 $x [expr {$ring_bottom + 0.3}]
dict lappend trunk_ys VDD [expr {$ring_bottom + 0.3}]
set y [row ota_pmos [expr {$ring_bottom + $tap_width + $tap_gap}] 1 0 $pmos_row]
set ring_top [expr {$y + 0.6}]
well_tie $ring_left $ring_top $ring_right [expr {$ring_top + $tap_width}]
well_tie $ring_left $ring_bottom [expr {$ring_left + $tap_width}] [expr {$ring_top + $tap_width}]
well_tie [expr {$ring_right - $tap_width}] $ring_bottom $ring_right [expr {$ring_top + $tap_width}]
rect nwell [expr {$left - 1.0}] $well_bottom $tap_right [expr {$ring_top + $tap_width + 1.0}]

# Place the OTA's output capacitor over the bias rows, bottom plate on VSS
puts "sink.tcl: output capacitor"
set cap_x [expr {$spine_x - 22.0}]
set cap_y [expr {$well_bottom - 20.0}]
rect m5 [expr {$cap_x - 0.6}] [expr {$cap_y - 0.6}] [expr {$cap_x + 14.6}] [expr {$cap_y + 14.6}]
rect mimcap $cap_x $cap_y [expr {$cap_x + 14.0}] [expr {$cap_y + 14.0}]
rect mimcc [expr {$cap_x + 0.2}] [expr {$cap_y + 0.2}] [expr {$cap_x + 13.8}] [expr {$cap_y + 13.8}]
set x [trunk_x VSS]
rect m5 [expr {$cap_x + 14.0}] [expr {$cap_y - 0.6}] [expr {$x + 0.3}] [expr {$cap_y + 0.6}]
via m4 via4 m5 $x $cap_y
via m3 via3 m4 $x $cap_y
dict lappend trunk_ys VSS $cap_y
set x [trunk_x CASG_D]
set ty [expr {$cap_y + 12.0}]
rect m6 [expr {$cap_x + 13.8}] [expr {$ty - 1.0}] [expr {$x + 1.5}] [expr {$ty + 1.0}]
rect m5 [expr {$x - 0.6}] [expr {$ty - 0.6}] [expr {$x + 0.6}] [expr {$ty + 0.6}]
rect via5 [expr {$x - 0.45}] [expr {$ty - 0.45}] [expr {$x + 0.45}] [expr {$ty + 0.45}]
via m4 via4 m5 $x $ty
via m3 via3 m4 $x $ty
dict lappend trunk_ys CASG_D $ty

# Shield the middle nodes of the trim stacks from each other with VSS trunks, tied at every
# substrate tie they cross. Their long trunks side by side coupled 9 to 15 fF between stacks, and
# the stacks' inner nodes, held only by series devices at a few nA, then stalled Newton in the
# cold supply ramp.
puts "sink.tcl: shields"
foreach net $spine {
    if {![regexp {^shield_(.+)$} $net -> next]} continue
    set neighbours [list [lindex $spine [expr {[lsearch $spine $net] - 1}]] $next]
    set ys [concat {*}[lmap neighbour $neighbours {dict get $trunk_ys $neighbour}]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set x [trunk_x $net]
    set ties [lmap tap_y $tap_ys {expr {$tap_y + 0.3 > $y1 - 5.0 && $tap_y + 0.3 < $y2 + 5.0 ? $tap_y + 0.3 : [continue]}}]
    if {[llength $ties] == 0} { error "shield $net crosses no substrate tie" }
    set y1 [tcl::mathfunc::min $y1 {*}$ties]
    set y2 [tcl::mathfunc::max $y2 {*}$ties]
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.18}] [expr {$x + 0.15}] [expr {$y2 + 0.18}]
    foreach tie $ties {
        via m1 via1 m2 $x $tie
        via m2 via2 m3 $x $tie
    }
}

# Draw the trunks, the ports' up to the top edge, and label the ports there
puts "sink.tcl: spine"
foreach net $ports {
    if {![dict exists $trunk_ys $net]} { error "port $net has no trunk" }
    dict lappend trunk_ys $net [expr {$y - 0.3}]
}
dict for {net ys} $trunk_ys {
    set x [trunk_x $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.18}] [expr {$x + 0.15}] [expr {$y2 + 0.18}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        rect m3 [expr {$x - 0.15}] [expr {$y2 - 0.18}] [expr {$x + 0.15}] [expr {$y2 + 0.18}]
        label $net c m3
        port $net make [expr {$index + 1}]
    }
}

# Check, report and write
select top cell
set bbox [box values]
puts "sink.tcl: cell [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
drc check
drc catchup
set errors [drc list count total]
puts "sink.tcl: Magic DRC errors: $errors"
foreach {why boxes} [drc listall why] { puts "sink.tcl:   [llength $boxes] x $why (first at [lindex $boxes 0])" }
gds write $gds_file
puts "sink.tcl: wrote $gds_file"

# Render a small picture of the layout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set render {
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 500, 1000)
}
exec $python -c $render $gds_file $png_file \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp] 2>@ stderr
puts "sink.tcl: wrote $png_file"
quit -noprompt
