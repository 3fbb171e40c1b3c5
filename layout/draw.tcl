# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias from metal$from up to metal$to, 0.4 um square so that every landing meets the minimum area
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        cbox via$m $x $y 0.4 0.4
    }
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc device {name args} {
    return [magic::gencell_makecell sg13g2::$name {*}$args]
}

proc frame {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

proc spine {net} {
    global spine_right spine_pitch spine_nets
    set k [lsearch -exact $spine_nets $net]
    if {$k < 0} {error "no spine for $net"}
    return [expr {$spine_right - ([llength $spine_nets] - 1 - $k) * $spine_pitch}]
}

proc reach {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] low high
        dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}

# a metal3 track from x left to the net's spine, with its via to metal4; a block with its own
# kind of track defines it after sourcing this file
proc track {net x y {w 0.4}} {
    set xs [spine $net]
    rect metal3 [expr {$xs - 0.2}] [expr {$y - $w / 2.0}] $x [expr {$y + $w / 2.0}]
    cbox via3 $xs $y 0.4 0.4
    reach $net $y
}

# each track runs from its spine to the farthest stub on it
proc channel_draw {name} {
    global channel_tracks channel_reach
    dict for {net far} $channel_reach($name) {
        track $net [expr {$far + 0.2}] [dict get $channel_tracks($name) $net]
    }
}

# from a TopMetal1 plate down to a Metal5 strip and along it to the net's spine
proc top_plate_down {net x y} {
    cbox metal5 $x $y 1.2 1.2
    cbox via5 $x $y 0.62 0.62
    rect metal5 $x [expr {$y - 0.3}] [expr {[spine $net] + 0.3}] [expr {$y + 0.3}]
    cbox via4 [spine $net] $y 0.4 0.4
    reach $net $y
}

# SIZES
# Every size comes from the netlist; a device without ng has one finger.
proc fingers {name} {
    global netlist
    return [expr {[dict exists $netlist $name ng] ? [size $name ng] : 1}]
}

proc finger_w {name} {
    return [expr {[size $name w] / [fingers $name]}]
}

# dummy bars one pitch beyond both ends of an array, shorted along their length and tied to vss
# in the channel below it, so that the end bars see the same neighbours as the inner ones; head is
# the distance from a bar's centre to its contact head, and bar_end is the block's own
proc bar_dummies {cell x0 count pitch y head below} {
    foreach i [list -1 $count] {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        rect metal2 [expr {$x - 0.18}] [expr {$y - $head - 0.345}] [expr {$x + 0.18}] [expr {$y + $head + 0.345}]
        bar_end vss $x [expr {$y - $head}] $below
    }
}
