# BLOCKS
# Left to right: the core (iin at the macro's left edge), the post-amplifier, the followers
# (outp and outn at the right edge) and the bias. Each block's port spines rise on metal4 to
# the channel above the row, where every net has one metal5 track. Every block has its spines on
# its left, so the core is mirrored: its vos and vor spines then stand beside the
# post-amplifier's inputs, which keeps the core's 1.6 kOhm outputs short.
set blocks {autia_core autia_post autia_sf autia_bias}
set mirrored {autia_core}
set block_gap 12

# block port -> macro net
set port_nets {
    autia_core {vdd vdd vss vss iin iin ibc ibc vos vos vor vor}
    autia_post {vdd vdd vss vss inp vor inn vos ibp ibp outp pop outn pon}
    autia_sf   {vdd vdd vss vss inp pop inn pon ibf ibf outp outp outn outn}
    autia_bias {vdd vdd vss vss ibc ibc ibp ibp ibf ibf}
}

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

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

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

# DRAWING
proc build {} {
    global blocks mirrored block_gap port_nets tracks channel_y ring_width ring_gap ring_clearance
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
    foreach cell $blocks {
        lassign [dict get $views($cell) bbox] left bottom right high
        set top [expr {max($top, $high - $bottom)}]
    }
    set x 0
    foreach cell $blocks {
        lassign [dict get $views($cell) bbox] left bottom right high
        set dx [expr {$x - $left}]
        set dy [expr {$top - $high}]
        box $dx $dy $dx $dy
        getcell $cell child 0 0 parent $dx $dy
        identify [string map {autia_ x} $cell]
        # a mirrored block keeps its box: x becomes left + right - x
        set flip($cell) ""
        if {$cell in $mirrored} {
            select cell [string map {autia_ x} $cell]
            sideways
            set flip($cell) $x
        }
        set offset($cell) [list $dx $dy]
        set right_of($cell) [expr {$x + $right - $left}]
        set x [expr {$x + $right - $left + $block_gap}]
    }
    set row_right [expr {$x - $block_gap}]
    set channel_y [expr {$top + 4.0}]

    # spines up to their tracks, with a via to metal5 there
    set reach [dict create]
    foreach cell $blocks {
        lassign $offset($cell) dx dy
        dict for {port net} [dict get $port_nets $cell] {
            lassign [dict get $views($cell) $port] x1 y1 x2 y2
            set xs [expr {($x1 + $x2) / 2.0 + $dx}]
            if {$flip($cell) ne ""} {
                set xs [expr {$flip($cell) + $right_of($cell) - $xs}]
            }
            set ty [track_y $net]
            rect metal4 [expr {$xs - 0.3}] [expr {$y2 + $dy - 0.3}] [expr {$xs + 0.3}] [expr {$ty + 0.5}]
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
    set channel_top [expr {[track_y vdd] + 2.0}]
    set inner [list [expr {-$ring_clearance}] [expr {-$ring_clearance}] \
        [expr {$row_right + $ring_clearance}] [expr {$channel_top + $ring_clearance}]]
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
