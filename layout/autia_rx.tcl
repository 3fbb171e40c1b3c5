# BLOCKS
# The core (mirrored, iin at the macro's left edge), the post-amplifier and the bias stand in a
# row under a channel where every net has one metal5 track; the followers stand upside down
# above the channel. Every block has its port spines on metal4 on its left, reaching the channel
# from its own side. Mirroring the core puts its vos and vor spines beside the post-amplifier's
# inputs, and the followers' spines come down into the gap between the two, beside the
# post-amplifier's outputs, so the 1.6 kOhm and 0.9 kOhm nodes between blocks stay short.
set row {autia_core autia_post autia_bias}
set mirrored {autia_core}
set turned {autia_sf}
set blocks [concat $row $turned]
set row_gaps {autia_core 30 autia_post 12}
set turned_left {autia_sf 4}                   ;# over the gap, past the core's right edge
set channel_clearance 4.0

# block port -> macro net
set port_nets {
    autia_core {vdd vdd vss vss iin iin ibc ibc vos vos vor vor}
    autia_post {vdd vdd vss vss inp vor inn vos ibp ibp outp pop outn pon}
    autia_sf   {vdd vdd vss vss inp pop inn pon ibf ibf outp outp outn outn}
    autia_bias {vdd vdd vss vss ibc ibc ibp ibp ibf ibf}
}

source layout/draw.tcl

# CHANNEL AND RING
# Tracks from the bottom; iin lowest, since it is the node that capacitance hurts most. A quiet
# bias track stands between the two halves of each differential pair, whose coupling the
# difference would double.
set tracks {iin vos ibc vor pop ibp pon outp ibf outn vss vdd}
set track_gap 2.0
set track_width 0.8
set supply_width 3.0
set ring_width 5.0
set ring_gap 3.0
set ring_clearance 6.0

proc pin {net layer x1 y1 x2 y2 side} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $net $side $layer
    port make
}

# the bounding box of a block and the top of each labelled port spine, in its own coordinates
proc block_view {cell ports} {
    load $cell
    select top cell
    set view [dict create bbox [box values]]
    foreach port $ports {
        box -1e6 -1e6 -1e6 -1e6
        findlabel $port
        set found [box values]
        if {[lindex $found 0] == -1e6} {
            error "$cell has no label $port"
        }
        dict set view $port $found
    }
    return $view
}

# tracks stacked from channel_y, each track_gap clear of the one below
proc track_y {net} {
    global tracks track_gap channel_y
    if {$net ni $tracks} {error "no track for $net"}
    set y $channel_y
    set below 0
    foreach other $tracks {
        set w [track_width $other]
        set y [expr {$y + $below / 2.0 + ($below > 0 ? $track_gap : 0) + $w / 2.0}]
        if {$other eq $net} {return $y}
        set below $w
    }
}

proc track_width {net} {
    global track_width supply_width
    return [expr {$net in {vdd vss} ? $supply_width : $track_width}]
}

# a block placed with its origin at (dx, dy), named x<block>
proc place_block {cell dx dy} {
    global placed
    box $dx $dy $dx $dy
    getcell $cell child 0 0 parent $dx $dy
    identify [string map {autia_ x} $cell]
    dict set placed $cell [list $dx $dy ""]
}

# mirror (sideways) or turn over (upsidedown) a placed block within its own box
proc turn {cell how} {
    global placed
    select cell [string map {autia_ x} $cell]
    $how
    dict set placed $cell [lreplace [dict get $placed $cell] 2 2 $how]
}

# the end of a port's spine in the macro: its label's centre in x, and its far edge in y
proc port_end {cell label} {
    global placed views
    lassign [dict get $placed $cell] dx dy how
    lassign [dict get $views($cell) bbox] left bottom right high
    lassign $label x1 y1 x2 y2
    set xs [expr {($x1 + $x2) / 2.0}]
    if {$how eq "sideways"} {set xs [expr {$left + $right - $xs}]}
    if {$how eq "upsidedown"} {
        return [list [expr {$xs + $dx}] [expr {$bottom + $high - $y2 + $dy + 0.3}]]
    }
    return [list [expr {$xs + $dx}] [expr {$y2 + $dy - 0.3}]]
}

# DRAWING
proc build {} {
    global blocks row mirrored turned row_gaps turned_left channel_clearance port_nets tracks
    global channel_y ring_width ring_gap ring_clearance placed views
    set placed [dict create]
    foreach cell $blocks {
        gds read build/layout/$cell.gds
    }
    foreach cell $blocks {
        set views($cell) [block_view $cell [dict keys [dict get $port_nets $cell]]]
    }

    load autia_rx
    select top cell
    delete

    # row, tops aligned under the channel so that every spine rises only a few um to it
    set top 0
    foreach cell $row {
        lassign [dict get $views($cell) bbox] left bottom right high
        set top [expr {max($top, $high - $bottom)}]
    }
    set x 0
    foreach cell $row {
        lassign [dict get $views($cell) bbox] left bottom right high
        place_block $cell [expr {$x - $left}] [expr {$top - $high}]
        if {$cell in $mirrored} {
            turn $cell sideways
        }
        set right_of($cell) [expr {$x + $right - $left}]
        if {[dict exists $row_gaps $cell]} {
            set x [expr {$right_of($cell) + [dict get $row_gaps $cell]}]
        }
    }
    set row_right [expr {max($x, $right_of([lindex $row end]))}]
    set channel_y [expr {$top + $channel_clearance}]
    set channel_top [expr {[track_y vdd] + [track_width vdd] / 2.0}]

    # turned blocks above the channel, their spines' ends facing it
    set macro_top $top
    foreach cell $turned {
        lassign [dict get $views($cell) bbox] left bottom right high
        set x [expr {$right_of(autia_core) + [dict get $turned_left $cell]}]
        set base [expr {$channel_top + $channel_clearance}]
        place_block $cell [expr {$x - $left}] [expr {$base - $bottom}]
        turn $cell upsidedown
        set macro_top [expr {max($macro_top, $base + $high - $bottom)}]
        set row_right [expr {max($row_right, $x + $right - $left)}]
    }

    # spines to their tracks, with a via to metal5 there
    set reach [dict create]
    foreach cell $blocks {
        dict for {port net} [dict get $port_nets $cell] {
            lassign [port_end $cell [dict get $views($cell) $port]] xs ys
            set ty [track_y $net]
            rect metal4 [expr {$xs - 0.3}] $ys [expr {$xs + 0.3}] [expr {$ty + ($ty > $ys ? 0.5 : -0.5)}]
            cbox via4 $xs $ty 0.4 0.4
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $xs)}] [expr {max($high, $xs)}]]
            } else {
                dict set reach $net [list $xs $xs]
            }
        }
    }

    # ring: vss inside, vdd outside; vertical legs on metal4, horizontal legs on metal5
    set inner [list [expr {-$ring_clearance}] [expr {-$ring_clearance}] \
        [expr {$row_right + $ring_clearance}] [expr {$macro_top + $ring_clearance}]]
    set legs [dict create]
    foreach net {vss vdd} k {0 1} {
        lassign $inner x1 y1 x2 y2
        set grow [expr {$k * ($ring_width + $ring_gap)}]
        set x1 [expr {$x1 - $grow - $ring_width}]
        set y1 [expr {$y1 - $grow - $ring_width}]
        set x2 [expr {$x2 + $grow + $ring_width}]
        set y2 [expr {$y2 + $grow + $ring_width}]
        rect metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2
        rect metal4 [expr {$x2 - $ring_width}] $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 [expr {$y1 + $ring_width}]
        rect metal5 $x1 [expr {$y2 - $ring_width}] $x2 $y2
        foreach cx [list [expr {$x1 + $ring_width / 2.0}] [expr {$x2 - $ring_width / 2.0}]] {
            foreach cy [list [expr {$y1 + $ring_width / 2.0}] [expr {$y2 - $ring_width / 2.0}]] {
                cbox via4 $cx $cy [expr {$ring_width - 1.0}] [expr {$ring_width - 1.0}]
            }
        }
        dict set legs $net [list $x1 $y1 $x2 $y2]
    }
    lassign [dict get $legs vdd] edge_left edge_bottom edge_right edge_top

    # supply tracks end on their own ring's vertical legs
    foreach net {vss vdd} {
        lassign [dict get $legs $net] x1 y1 x2 y2
        set ty [track_y $net]
        set w [track_width $net]
        rect metal5 $x1 [expr {$ty - $w / 2.0}] $x2 [expr {$ty + $w / 2.0}]
        foreach cx [list [expr {$x1 + $ring_width / 2.0}] [expr {$x2 - $ring_width / 2.0}]] {
            cbox via4 $cx $ty [expr {$ring_width - 1.0}] [expr {$w - 0.6}]
        }
        pin $net metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2 west
    }

    # inner nets span their spines; iin runs to the left edge, outp and outn to the right
    foreach net [lsearch -all -inline -not -regexp $tracks {^(vdd|vss)$}] {
        lassign [dict get $reach $net] low high
        set ty [track_y $net]
        set w [track_width $net]
        if {$net eq "iin"} {set low $edge_left}
        if {$net in {outp outn}} {set high $edge_right}
        rect metal5 [expr {$low - 0.3}] [expr {$ty - $w / 2.0}] [expr {$high + 0.3}] [expr {$ty + $w / 2.0}]
        if {$net eq "iin"} {
            pin iin metal5 $edge_left [expr {$ty - $w / 2.0}] [expr {$edge_left + 1.0}] [expr {$ty + $w / 2.0}] west
        } elseif {$net in {outp outn}} {
            pin $net metal5 [expr {$edge_right - 1.0}] [expr {$ty - $w / 2.0}] $edge_right [expr {$ty + $w / 2.0}] east
        }
    }
}

if {[catch build error]} {
    puts stderr "autia_rx.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_rx.gds
lef write build/layout/autia_rx.lef -hide
quit -noprompt
