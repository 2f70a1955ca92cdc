#!/usr/bin/env tclsh
# Latch-up and wide-metal spacing on a GDS

namespace eval gds {
    # record code, name, data type
    variable kinds {
        0x00 HEADER 2 0x01 BGNLIB 2 0x02 LIBNAME 6 0x03 UNITS 5 0x04 ENDLIB 0
        0x05 BGNSTR 2 0x06 STRNAME 6 0x07 ENDSTR 0 0x08 BOUNDARY 0 0x09 PATH 0
        0x0A SREF 0 0x0B AREF 0 0x0C TEXT 0 0x0D LAYER 2 0x0E DATATYPE 2
        0x0F WIDTH 3 0x10 XY 3 0x11 ENDEL 0 0x12 SNAME 6 0x13 COLROW 2
        0x14 TEXTNODE 0 0x15 NODE 0 0x16 TEXTTYPE 2 0x17 PRESENTATION 1
        0x19 STRING 6 0x1A STRANS 1 0x1B MAG 5 0x1C ANGLE 5 0x1F REFLIBS 6
        0x20 FONTS 6 0x21 PATHTYPE 2 0x22 GENERATIONS 2 0x23 ATTRTABLE 6
        0x24 STYPTABLE 2 0x25 STRTYPE 2 0x26 ELFLAGS 1 0x27 ELKEY 3
        0x2A NODETYPE 2 0x2B PROPATTR 2 0x2C PROPVALUE 6 0x2D BOX 0
        0x2E BOXTYPE 2 0x2F PLEX 3 0x30 BGNEXTN 3 0x31 ENDEXTN 3
        0x32 TAPENUM 2 0x33 TAPECODE 2 0x34 STRCLASS 1 0x36 FORMAT 2
        0x37 MASK 6 0x38 ENDMASKS 0 0x39 LIBDIRSIZE 2 0x3A SRFNAME 6
        0x3B LIBSECUR 2
    }
    variable kind
    foreach {code name type} $kinds {
        set kind([expr {$code}]) [list $name $type]
    }
    variable element_starts {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable library_records {BGNLIB LIBNAME UNITS REFLIBS FONTS ATTRTABLE GENERATIONS
        FORMAT MASK ENDMASKS LIBDIRSIZE SRFNAME LIBSECUR}
}

namespace eval geom {}
namespace eval rules {}

proc gds::decode {type payload where} {
    set size [string length $payload]
    switch -- $type {
        0 {
            if {$size != 0} {error "garbled record at byte $where: $size bytes where none belong"}
            return {}
        }
        1 - 2 {
            if {$size % 2 || ($type == 1 && $size != 2)} {error "garbled record at byte $where: $size bytes of 2-byte data"}
            binary scan $payload S* values
            return $values
        }
        3 {
            if {$size % 4} {error "garbled record at byte $where: $size bytes of 4-byte data"}
            binary scan $payload I* values
            return $values
        }
        5 {
            if {$size % 8} {error "garbled record at byte $where: $size bytes of 8-byte reals"}
            binary scan $payload Wu* words
            set values {}
            foreach word $words {
                set exponent [expr {(($word >> 56) & 0x7f) - 64}]
                set value [expr {($word & 0x00ffffffffffffff) / 72057594037927936.0 * 16.0 ** $exponent}]
                lappend values [expr {$word >> 63 ? -$value : $value}]
            }
            return $values
        }
        6 {
            return [string trimright $payload \0]
        }
    }
}

# Read cells, rectangles and references
proc gds::read_library {path wanted} {
    variable kind
    variable element_starts
    variable library_records
    if {![file exists $path]} {
        error "no such file: $path"
    }
    if {[catch {open $path rb} channel]} {
        error "cannot read $path: $channel"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "$path is empty"
    }

    set cells [dict create]
    set units {}
    set state library
    set offset 0
    set first 1
    while 1 {
        if {$offset + 4 > $size} {
            error "$path is truncated: it ends at byte $size without ENDLIB"
        }
        binary scan $data @${offset}Sucucu length code type
        if {$first && ($code != 0 || $length != 6)} {
            error "$path is not a GDSII file: it does not begin with a HEADER record"
        }
        set first 0
        if {$length < 4 || $length % 2} {
            error "$path is garbled: record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path is truncated: the record at byte $offset runs past the end"
        }
        if {![info exists kind($code)]} {
            error "$path is garbled: unknown record type $code at byte $offset"
        }
        lassign $kind($code) name expected
        if {$type != $expected} {
            error "$path is garbled: $name record with data type $type at byte $offset"
        }
        set values [decode $type [string range $data $offset+4 [expr {$offset + $length - 1}]] $offset]
        set where $offset
        incr offset $length

        switch -- $state {
            library {
                if {$name eq "ENDLIB"} {
                    break
                } elseif {$name eq "BGNSTR"} {
                    if {$units eq ""} {
                        error "$path is garbled: a structure begins before UNITS"
                    }
                    set cell {}
                    set shapes [dict create]
                    set references {}
                    set state cell
                } elseif {$name eq "UNITS"} {
                    if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                        error "$path is garbled: UNITS record at byte $where"
                    }
                    set units $values
                } elseif {$name ni $library_records && $name ne "HEADER"} {
                    error "$path is garbled: $name record outside a structure at byte $where"
                }
            }
            cell {
                if {$name eq "STRNAME"} {
                    if {$cell ne "" || $values eq ""} {
                        error "$path is garbled: STRNAME at byte $where"
                    }
                    set cell $values
                } elseif {$name eq "ENDSTR"} {
                    if {$cell eq ""} {
                        error "$path is garbled: structure without a name ends at byte $where"
                    }
                    if {[dict exists $cells $cell]} {
                        error "$path has two structures named $cell"
                    }
                    dict set cells $cell [dict create shapes $shapes references $references]
                    set state library
                } elseif {$name in $element_starts} {
                    if {$cell eq ""} {
                        error "$path is garbled: element before STRNAME at byte $where"
                    }
                    set element [dict create kind $name start $where]
                    set state element
                } elseif {$name ni {STRCLASS}} {
                    error "$path is garbled: $name record in structure $cell at byte $where"
                }
            }
            element {
                if {$name eq "ENDEL"} {
                    add_element $path $cell $element $wanted shapes references
                    set state cell
                } elseif {$name in $element_starts || $name in {BGNSTR ENDSTR STRNAME ENDLIB}} {
                    error "$path is garbled: $name record inside an element at byte $where"
                } else {
                    dict set element $name $values
                }
            }
        }
    }
    return [dict create cells $cells units $units]
}

proc gds::require {path cell element names} {
    foreach name $names {
        if {![dict exists $element $name]} {
            error "$path is garbled: [dict get $element kind] at byte [dict get $element start] in $cell has no $name"
        }
    }
}

proc gds::add_element {path cell element wanted shapes_name references_name} {
    upvar 1 $shapes_name shapes $references_name references
    set kind [dict get $element kind]
    set start [dict get $element start]
    switch -- $kind {
        BOUNDARY - BOX - PATH {
            set type_record [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
            require $path $cell $element [list LAYER $type_record XY]
            set key [dict get $element LAYER]/[dict get $element $type_record]
            if {$key ni $wanted} return
            set xy [dict get $element XY]
            set place "$kind on $key in $cell at byte $start"
            if {$kind eq "PATH"} {
                set rects [path_rects $xy $element $place]
            } else {
                set rects [geom::polygon_rects [closed_manhattan $xy $place]]
            }
            dict lappend shapes $key {*}$rects
        }
        SREF {
            require $path $cell $element {SNAME XY}
            set xy [dict get $element XY]
            if {[llength $xy] != 2} {
                error "$path is garbled: SREF at byte $start in $cell has [llength $xy] coordinates"
            }
            set matrix [strans $element "SREF to [dict get $element SNAME] in $cell"]
            lappend references [list [dict get $element SNAME] [list {*}$matrix {*}$xy]]
        }
        AREF {
            require $path $cell $element {SNAME XY COLROW}
            set xy [dict get $element XY]
            lassign [dict get $element COLROW] columns rows
            if {[llength $xy] != 6 || [llength [dict get $element COLROW]] != 2 || $columns < 1 || $rows < 1} {
                error "$path is garbled: AREF at byte $start in $cell"
            }
            set matrix [strans $element "AREF to [dict get $element SNAME] in $cell"]
            lassign $xy x0 y0 xc yc xr yr
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    set x [expr {$x0 + ($xc - $x0) * $column / double($columns) + ($xr - $x0) * $row / double($rows)}]
                    set y [expr {$y0 + ($yc - $y0) * $column / double($columns) + ($yr - $y0) * $row / double($rows)}]
                    lappend references [list [dict get $element SNAME] [list {*}$matrix [snap $x] [snap $y]]]
                }
            }
        }
    }
}

proc gds::snap {value} {
    set nearest [expr {round($value)}]
    if {abs($value - $nearest) < 1e-9} {
        return $nearest
    }
    return $value
}

# Build a reference's matrix
# The format reflects about x first, then magnifies and rotates.
proc gds::strans {element place} {
    set flags [expr {[dict exists $element STRANS] ? [dict get $element STRANS] & 0xffff : 0}]
    if {$flags & 0x0006} {
        error "$place uses absolute magnification or angle, which is not supported"
    }
    set mirror [expr {$flags & 0x8000 ? -1 : 1}]
    set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1}]
    set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0}]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "$place is rotated by $angle degrees, not a multiple of 90"
    }
    if {$magnification <= 0} {
        error "$place has magnification $magnification"
    }
    set magnification [snap $magnification]
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    return [list [expr {$magnification * $cosine}] [expr {-$magnification * $sine * $mirror}] \
                 [expr {$magnification * $sine}] [expr {$magnification * $cosine * $mirror}]]
}

proc gds::closed_manhattan {xy place} {
    set count [expr {[llength $xy] / 2}]
    if {[llength $xy] % 2 || $count < 4} {
        error "$place has only $count points"
    }
    if {[lindex $xy 0] != [lindex $xy end-1] || [lindex $xy 1] != [lindex $xy end]} {
        error "$place is not closed"
    }
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "$place is not Manhattan: edge from ($x1, $y1) to ($x2, $y2)"
        }
    }
    return $xy
}

# Split a Manhattan path
proc gds::path_rects {xy element place} {
    set pathtype [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
    set half [expr {[dict exists $element WIDTH] ? abs([dict get $element WIDTH]) / 2.0 : 0}]
    if {$pathtype ni {0 2 4}} {
        error "$place has path type $pathtype (round ends are not supported)"
    }
    set count [expr {[llength $xy] / 2}]
    if {$half == 0 || $count < 2} {
        return {}
    }
    set begin [expr {$pathtype == 2 ? $half : 0}]
    set end $begin
    if {$pathtype == 4} {
        set begin [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
        set end [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
    }
    set rects {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $xy [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "$place is not Manhattan: segment from ($x1, $y1) to ($x2, $y2)"
        }

        # fill the outer corner of a bend
        set first [expr {$index == 0 ? $begin : $half}]
        set last [expr {$index == $count - 2 ? $end : $half}]
        if {$y1 == $y2} {
            set direction [expr {$x2 >= $x1 ? 1 : -1}]
            set a [expr {$x1 - $direction * $first}]
            set b [expr {$x2 + $direction * $last}]
            set rect [list [expr {min($a, $b)}] [expr {$y1 - $half}] [expr {max($a, $b)}] [expr {$y1 + $half}]]
        } else {
            set direction [expr {$y2 >= $y1 ? 1 : -1}]
            set a [expr {$y1 - $direction * $first}]
            set b [expr {$y2 + $direction * $last}]
            set rect [list [expr {$x1 - $half}] [expr {min($a, $b)}] [expr {$x1 + $half}] [expr {max($a, $b)}]]
        }
        if {[lindex $rect 0] < [lindex $rect 2] && [lindex $rect 1] < [lindex $rect 3]} {
            lappend rects $rect
        }
    }
    return $rects
}

# Find unreferenced cells
proc gds::top_cells {cells} {
    set referenced {}
    dict for {name cell} $cells {
        foreach reference [dict get $cell references] {
            dict set referenced [lindex $reference 0] 1
        }
    }
    set tops {}
    foreach name [dict keys $cells] {
        if {![dict exists $referenced $name]} {
            lappend tops $name
        }
    }
    return $tops
}

# Flatten one layer of a cell
proc gds::flatten {cells cell key {path {}}} {
    variable flat
    if {[info exists flat($cell,$key)]} {
        return $flat($cell,$key)
    }
    if {![dict exists $cells $cell]} {
        error "cell [lindex $path end] references $cell, which is not in the library"
    }
    if {$cell in $path} {
        error "cell $cell references itself through [join $path { > }]"
    }
    set entry [dict get $cells $cell]
    set rects [expr {[dict exists $entry shapes $key] ? [dict get $entry shapes $key] : {}}]
    foreach reference [dict get $entry references] {
        lassign $reference child transform
        lappend rects {*}[geom::transform [flatten $cells $child $key [list {*}$path $cell]] $transform]
    }
    set flat($cell,$key) $rects
    return $rects
}

proc geom::transform {rects transform} {
    lassign $transform a b c d dx dy
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $dx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $dy}]
        set u2 [expr {$a * $x2 + $b * $y2 + $dx}]
        set v2 [expr {$c * $x2 + $d * $y2 + $dy}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

# Split a polygon into rectangles
# Slabs between vertex heights are filled by the nonzero winding rule.
proc geom::polygon_rects {xy} {
    set edges {}
    set ys {}
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$x2 eq ""} break
        lappend ys $y1
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [expr {$y1 < $y2 ? [list $x1 $y1 $y2 1] : [list $x1 $y2 $y1 -1]}]
        }
    }
    set ys [lsort -real -unique $ys]
    set slabs {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top direction
            if {$bottom <= $low && $top >= $high} {
                lappend crossings [list $x $direction]
            }
        }
        set intervals {}
        set winding 0
        foreach crossing [lsort -real -index 0 $crossings] {
            lassign $crossing x direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set left $x
            } elseif {$before != 0 && $winding == 0 && $x > $left} {
                lappend intervals $left $x
            }
        }
        lappend slabs [list $low $high [merge_intervals $intervals]]
    }
    return [slab_rects $slabs]
}

# Join sorted intervals
proc geom::merge_intervals {intervals} {
    set result {}
    foreach {a b} $intervals {
        if {[llength $result] && $a <= [lindex $result end]} {
            if {$b > [lindex $result end]} {
                lset result end $b
            }
        } else {
            lappend result $a $b
        }
    }
    return $result
}

# Merge rectangles into slabs
proc geom::slabs {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $rects]
    set count [llength $sorted]
    set next 0
    set active {}
    set slabs {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        while {$next < $count && [lindex $sorted $next 1] <= $low} {
            lappend active [lindex $sorted $next]
            incr next
        }
        set active [lmap rect $active {
            if {[lindex $rect 3] <= $low} continue
            set rect
        }]
        set spans {}
        foreach rect [lsort -real -index 0 $active] {
            lappend spans [lindex $rect 0] [lindex $rect 2]
        }
        lappend slabs [list $low $high [merge_intervals $spans]]
    }
    return $slabs
}

# Turn slabs into rectangles
proc geom::slab_rects {slabs} {
    set rects {}
    set open [dict create]
    foreach slab $slabs {
        lassign $slab low high intervals
        set still [dict create]
        foreach {a b} $intervals {
            if {[dict exists $open "$a $b"] && [lindex [dict get $open "$a $b"] 1] == $low} {
                dict set still "$a $b" [list [lindex [dict get $open "$a $b"] 0] $high]
                dict unset open "$a $b"
            } else {
                dict set still "$a $b" [list $low $high]
            }
        }
        dict for {span range} $open {
            lappend rects [list [lindex $span 0] [lindex $range 0] [lindex $span 1] [lindex $range 1]]
        }
        set open $still
    }
    dict for {span range} $open {
        lappend rects [list [lindex $span 0] [lindex $range 0] [lindex $span 1] [lindex $range 1]]
    }
    return $rects
}

# Subtract sorted intervals
proc geom::interval_difference {a b} {
    set result {}
    foreach {a1 a2} $a {
        set start $a1
        foreach {b1 b2} $b {
            if {$b2 <= $start} continue
            if {$b1 >= $a2} break
            if {$b1 > $start} {
                lappend result $start $b1
            }
            set start $b2
            if {$start >= $a2} break
        }
        if {$start < $a2} {
            lappend result $start $a2
        }
    }
    return $result
}

# Find horizontal boundary edges
# An edge is {y x1 x2 normal}, and normal 1 faces up.
proc geom::horizontal_edges {slabs} {
    set edges {}
    set below {}
    set previous {}
    foreach slab $slabs {
        lassign $slab low high above
        if {$previous ne "" && $previous != $low} {
            set below {}
        }
        foreach {a b} [interval_difference $below $above] {
            lappend edges [list $low $a $b 1]
        }
        foreach {a b} [interval_difference $above $below] {
            lappend edges [list $low $a $b -1]
        }
        set below $above
        set previous $high
    }
    foreach {a b} $below {
        lappend edges [list $previous $a $b 1]
    }
    return $edges
}

proc geom::transpose {rects} {
    lmap rect $rects {list [lindex $rect 1] [lindex $rect 0] [lindex $rect 3] [lindex $rect 2]}
}

# Find every boundary edge
proc geom::edges {rects} {
    list [horizontal_edges [slabs $rects]] [horizontal_edges [slabs [transpose $rects]]]
}

proc geom::grow {rects amount} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
    }
}

# Fill a box outside the slabs
proc geom::complement {slabs box} {
    lassign $box bx1 by1 bx2 by2
    set gaps {}
    set bottom $by1
    foreach slab $slabs {
        lassign $slab low high intervals
        set low [expr {max($low, $by1)}]
        set high [expr {min($high, $by2)}]
        if {$high <= $low} continue
        if {$low > $bottom} {
            lappend gaps [list $bottom $low [list $bx1 $bx2]]
        }
        lappend gaps [list $low $high [interval_difference [list $bx1 $bx2] $intervals]]
        set bottom $high
    }
    if {$bottom < $by2} {
        lappend gaps [list $bottom $by2 [list $bx1 $bx2]]
    }
    return [slab_rects $gaps]
}

proc geom::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        set x1 [expr {min($x1, [lindex $rect 0])}]
        set y1 [expr {min($y1, [lindex $rect 1])}]
        set x2 [expr {max($x2, [lindex $rect 2])}]
        set y2 [expr {max($y2, [lindex $rect 3])}]
    }
    list $x1 $y1 $x2 $y2
}

# Keep the wide part
# The region is eroded and grown again by half the width, so a line of exactly the width is not wide.
proc geom::wide_part {rects half} {
    if {![llength $rects]} {
        return {}
    }
    set box [grow [list [bbox $rects]] [expr {2 * $half}]]
    set box [lindex $box 0]
    set outside [grow [complement [slabs $rects] $box] $half]
    set core [complement [slabs $outside] $box]
    return [slab_rects [slabs [grow $core $half]]]
}

proc geom::overlaps {a b} {
    expr {[lindex $a 0] < [lindex $b 2] && [lindex $b 0] < [lindex $a 2] &&
          [lindex $a 1] < [lindex $b 3] && [lindex $b 1] < [lindex $a 3]}
}

proc geom::touches {a b} {
    expr {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
          [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]}
}

proc geom::intersect {a_rects b_rects} {
    set result {}
    foreach a $a_rects {
        foreach b $b_rects {
            if {[overlaps $a $b]} {
                lappend result [list [expr {max([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 1], [lindex $b 1])}] \
                                     [expr {min([lindex $a 2], [lindex $b 2])}] [expr {min([lindex $a 3], [lindex $b 3])}]]
            }
        }
    }
    return $result
}

proc geom::subtract {a_rects b_rects} {
    set result {}
    foreach a $a_rects {
        set pieces [list $a]
        foreach b $b_rects {
            if {![overlaps $a $b]} continue
            lassign $b bx1 by1 bx2 by2
            set kept {}
            foreach piece $pieces {
                if {![overlaps $piece $b]} {
                    lappend kept $piece
                    continue
                }
                lassign $piece x1 y1 x2 y2
                if {$by1 > $y1} {lappend kept [list $x1 $y1 $x2 $by1]}
                if {$by2 < $y2} {lappend kept [list $x1 $by2 $x2 $y2]}
                set low [expr {max($y1, $by1)}]
                set high [expr {min($y2, $by2)}]
                if {$bx1 > $x1} {lappend kept [list $x1 $low $bx1 $high]}
                if {$bx2 < $x2} {lappend kept [list $bx2 $low $x2 $high]}
            }
            set pieces $kept
        }
        lappend result {*}$pieces
    }
    return $result
}

# Group touching rectangles
proc geom::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    set order [lsort -real -indices -index 0 $rects]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $rects [lindex $order $i]]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $rects [lindex $order $j]]
            if {[lindex $b 0] > [lindex $a 2]} break
            if {[touches $a $b]} {
                set root_a [root parent [lindex $order $i]]
                set root_b [root parent [lindex $order $j]]
                lset parent $root_a $root_b
            }
        }
    }
    set groups [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend groups [root parent $index] [lindex $rects $index]
    }
    return [dict values $groups]
}

proc geom::root {parent_name index} {
    upvar 1 $parent_name parent
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Square distance to the nearest tie
proc rules::distance2 {x y ties} {
    set best Inf
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
        set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
        set d2 [expr {$dx * $dx + $dy * $dy}]
        if {$d2 < $best} {
            set best $d2
        }
    }
    return $best
}

proc rules::distance2_box {box tie} {
    lassign $box x1 y1 x2 y2
    lassign $tie u1 v1 u2 v2
    set dx [expr {max($u1 - $x2, $x1 - $u2, 0)}]
    set dy [expr {max($v1 - $y2, $y1 - $v2, 0)}]
    expr {$dx * $dx + $dy * $dy}
}

# Bound a cell's distance to the ties
proc rules::cell_bound2 {cell ties} {
    lassign $cell cx1 cy1 cx2 cy2
    set best Inf
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        set dx [expr {max($x1 - $cx1, $cx2 - $x2, 0)}]
        set dy [expr {max($y1 - $cy1, $cy2 - $y2, 0)}]
        set d2 [expr {$dx * $dx + $dy * $dy}]
        if {$d2 < $best} {
            set best $d2
        }
    }
    return $best
}

# Find an area's worst point
# Cells are split until no cell can beat the worst point by more than the tolerance.
proc rules::worst_distance {area ties tolerance} {
    # drop ties that cannot be nearest
    set box [geom::bbox $area]
    set bound2 [cell_bound2 $box $ties]
    set ties [lmap tie $ties {
        if {[distance2_box $box $tie] > $bound2} continue
        set tie
    }]

    set worst -1
    set place {}
    foreach rect $area {
        lassign $rect x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set d [expr {sqrt([distance2 $x $y $ties])}]
            if {$d > $worst} {
                set worst $d
                set place [list $x $y]
            }
        }
    }
    set cells $area
    while {[llength $cells]} {
        set next {}
        foreach cell $cells {
            if {sqrt([cell_bound2 $cell $ties]) <= $worst + $tolerance} continue
            lassign $cell x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set d [expr {sqrt([distance2 $x $y $ties])}]
            if {$d > $worst} {
                set worst $d
                set place [list $x $y]
            }
            if {$x2 - $x1 >= $y2 - $y1} {
                lappend next [list $x1 $y1 $x $y2] [list $x $y1 $x2 $y2]
            } else {
                lappend next [list $x1 $y1 $x2 $y] [list $x1 $y $x2 $y2]
            }
        }
        set cells $next
    }
    return [list $worst {*}$place]
}

# Tag each shape's edges
proc rules::tagged_edges {shapes} {
    set horizontal {}
    set vertical {}
    set index 0
    foreach shape $shapes {
        lassign [geom::edges $shape] shape_horizontal shape_vertical
        lappend horizontal {*}[lmap edge $shape_horizontal {linsert $edge end $index}]
        lappend vertical {*}[lmap edge $shape_vertical {linsert $edge end $index}]
        incr index
    }
    list $horizontal $vertical
}

# Pair wide edges with facing edges
proc rules::facing {wide_edges layer_edges run_min limit} {
    # bin the candidates along the run
    # Sorting by position alone would scan every row of an array that shares a column.
    set size [expr {4.0 * max($run_min, 1)}]
    set minus [dict create]
    set plus [dict create]
    foreach edge $layer_edges {
        lassign $edge position low high normal
        for {set bin [expr {int(floor($low / $size))}]} {$bin <= int(floor($high / $size))} {incr bin} {
            if {$normal < 0} {
                dict lappend minus $bin $edge
            } else {
                dict lappend plus $bin $edge
            }
        }
    }
    dict for {bin edges} $minus {
        set edges [lsort -real -index 0 $edges]
        dict set minus $bin [list $edges [lmap edge $edges {lindex $edge 0}]]
    }
    dict for {bin edges} $plus {
        set edges [lsort -real -decreasing -index 0 $edges]
        dict set plus $bin [list $edges [lmap edge $edges {lindex $edge 0}]]
    }

    set best Inf
    set best_pair {}
    set close {}
    foreach edge $wide_edges {
        lassign $edge position low high normal shape
        set side [expr {$normal > 0 ? $minus : $plus}]
        for {set bin [expr {int(floor($low / $size))}]} {$bin <= int(floor($high / $size))} {incr bin} {
            if {![dict exists $side $bin]} continue
            lassign [dict get $side $bin] others positions
            if {$normal > 0} {
                set start [expr {[lsearch -sorted -bisect -real $positions $position] + 1}]
            } else {
                set start [expr {[lsearch -sorted -decreasing -bisect -real $positions $position] + 1}]
            }
            foreach other [lrange $others $start end] {
                lassign $other other_position other_low other_high other_normal other_shape
                set space [expr {abs($other_position - $position)}]
                if {$space >= $limit && $space >= $best} break
                if {$other_shape == $shape} continue
                set run [expr {min($high, $other_high) - max($low, $other_low)}]
                if {$run <= $run_min} continue
                set pair [list $space $run [expr {min($position, $other_position)}] [expr {max($low, $other_low)}] \
                                            [expr {max($position, $other_position)}] [expr {min($high, $other_high)}]]
                if {$space < $best} {
                    set best $space
                    set best_pair $pair
                }
                if {$space < $limit} {
                    lappend close $pair
                }
            }
        }
    }
    return [list $best_pair $close]
}

proc rules::to_db {value scale} {
    set db [expr {$value / $scale}]
    if {abs($db - round($db)) < 1e-6 * max(1.0, abs($db))} {
        return [expr {round($db)}]
    }
    return $db
}

proc rules::um {value scale} {
    format %.3f [expr {$value * $scale}]
}

proc rules::figure {name value} {
    puts "$name = $value"
}

proc rules::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts "usage: layout_rules.tcl FILE.gds ?TOPCELL?"
        exit 2
    }
    lassign $arguments path top

    # kit layers and rules
    set layers {
        activ 1/0 cont 6/0 nsd_block 7/21 psd 14/0 nwell 31/0 pwell_block 46/21
        Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal2 134/0
    }
    set spacing {
        M1.e Metal1 0.3 1.0 0.22   M1.f Metal1 10.0 10.0 0.6
        M2.e Metal2 0.39 1.0 0.24  M2.f Metal2 10.0 10.0 0.6
        M3.e Metal3 0.39 1.0 0.24  M3.f Metal3 10.0 10.0 0.6
        M4.e Metal4 0.39 1.0 0.24  M4.f Metal4 10.0 10.0 0.6
        M5.e Metal5 0.39 1.0 0.24  M5.f Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }
    set latchup_limit 20.0

    puts "reading $path"
    set library [gds::read_library $path [dict values $layers]]
    set cells [dict get $library cells]
    set scale [expr {double([format %.12g [expr {[lindex [dict get $library units] 1] * 1e6}]])}]
    if {![dict size $cells]} {
        error "$path holds no cells"
    }
    set tops [gds::top_cells $cells]
    if {$top eq ""} {
        if {[llength $tops] != 1} {
            error "$path has [llength $tops] top cells ([join $tops {, }]); name the one to check"
        }
        set top [lindex $tops 0]
    } elseif {![dict exists $cells $top]} {
        error "$path has no cell $top"
    }
    puts "top cell $top of [dict size $cells] cells, database unit $scale um"

    set total 0
    dict for {name key} $layers {
        set shapes($name) [gds::flatten $cells $top $key]
        incr total [llength $shapes($name)]
    }
    puts "flattened $total rectangles on the measured layers"

    # derive N+ and substrate ties
    set outside [concat $shapes(nwell) $shapes(pwell_block)]
    set nplus [geom::subtract [geom::subtract $shapes(activ) [concat $shapes(psd) $shapes(nsd_block)]] $outside]
    set pplus [geom::subtract [geom::intersect $shapes(activ) $shapes(psd)] $outside]
    set ties {}
    foreach group [geom::groups $pplus] {
        if {[llength [geom::intersect $group $shapes(cont)]]} {
            lappend ties $group
        }
    }
    set areas [geom::groups $nplus]
    puts "LU.b: [llength $areas] N+ areas, [llength $ties] substrate ties"

    # measure each N+ area
    set tie_rects [concat {*}$ties]
    set limit [to_db $latchup_limit $scale]
    set violations 0
    set latchup_violations 0
    set worst {}
    foreach area $areas {
        lassign [geom::bbox $area] x1 y1 x2 y2
        set where "([um $x1 $scale], [um $y1 $scale]) to ([um $x2 $scale], [um $y2 $scale]) um"
        if {![llength $tie_rects]} {
            puts "violation LU.b: N+ area $where has no substrate tie"
            incr latchup_violations
            continue
        }
        set result [worst_distance $area $tie_rects 1]
        lassign $result distance x y
        if {$worst eq "" || $distance > [lindex $worst 0]} {
            set worst $result
        }
        if {$distance > $limit} {
            puts "violation LU.b: N+ area $where reaches [um $distance $scale] um from a substrate tie at ([um $x $scale], [um $y $scale]) um"
            incr latchup_violations
        }
    }
    figure lu_b_nplus_areas [llength $areas]
    figure lu_b_ties [llength $ties]
    if {$worst ne ""} {
        lassign $worst distance x y
        figure lu_b_worst_um [um $distance $scale]
        figure lu_b_worst_x_um [um $x $scale]
        figure lu_b_worst_y_um [um $y $scale]
    }
    figure lu_b_violations $latchup_violations
    incr violations $latchup_violations

    # measure wide-metal spacing
    # Pairs inside one merged shape (a notch) are not counted, as in the kit's deck. Pairs of two wide
    # lines are counted, which the kit's shielded separation check misses.
    set shapes_of {}
    foreach {rule layer width run space} $spacing {
        if {![dict exists $shapes_of $layer]} {
            dict set shapes_of $layer [geom::groups $shapes($layer)]
            dict set edges_of $layer [tagged_edges [dict get $shapes_of $layer]]
        }
        lassign [dict get $edges_of $layer] layer_horizontal layer_vertical
        set half [to_db [expr {$width / 2.0}] $scale]
        set wide [lmap shape [dict get $shapes_of $layer] {geom::wide_part $shape $half}]
        lassign [tagged_edges $wide] wide_horizontal wide_vertical
        set run_db [to_db $run $scale]
        set space_db [to_db $space $scale]
        lassign [facing $wide_horizontal $layer_horizontal $run_db $space_db] nearest_horizontal close_horizontal
        lassign [facing $wide_vertical $layer_vertical $run_db $space_db] nearest_vertical close_vertical
        set wide_count [llength [lsearch -all -not -exact $wide {}]]
        puts "$rule: [llength [dict get $shapes_of $layer]] shapes on $layer, $wide_count wider than $width um"

        # list each gap once
        set pairs {}
        foreach pair $close_horizontal {
            lassign $pair distance length y1 x1 y2 x2
            dict set pairs [lmap value [list $x1 $y1 $x2 $y2] {gds::snap $value}] [list $distance $length]
        }
        foreach pair $close_vertical {
            lassign $pair distance length x1 y1 x2 y2
            dict set pairs [lmap value [list $x1 $y1 $x2 $y2] {gds::snap $value}] [list $distance $length]
        }
        dict for {gap measure} $pairs {
            lassign $gap x1 y1 x2 y2
            lassign $measure distance length
            puts "violation $rule: space [um $distance $scale] um over [um $length $scale] um between\
                  ([um $x1 $scale], [um $y1 $scale]) and ([um $x2 $scale], [um $y2 $scale]) um"
        }
        set name [string map {. _} [string tolower $rule]]
        set nearest {}
        foreach pair [list $nearest_horizontal $nearest_vertical] {
            if {$pair ne ""} {
                lappend nearest [lindex $pair 0]
            }
        }
        if {[llength $nearest]} {
            figure ${name}_space_um [um [tcl::mathfunc::min {*}$nearest] $scale]
        }
        figure ${name}_violations [dict size $pairs]
        incr violations [dict size $pairs]
    }

    figure violations $violations
    if {$violations} {
        puts "RULES FAIL"
        exit 1
    }
    puts "RULES PASS"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts "error: $message"
        puts "RULES FAIL"
        exit 2
    }
}
