# BLOCKS
# Each block has its port spines on metal4 left of its devices, and only its capacitors further
# left. The core is mirrored so that its spines face the post-amplifier's, and the two capacitor
# strips between them overlap: at a common origin height the post-amplifier's capacitor falls
# between the core's two. vos runs under that capacitor and vor over it, each to the input on
# its own side. The followers stand upside down on the post-amplifier, their inputs' column over
# its outputs', and the bias stands turned round on the core, beside iin's column. The
# decision-level loop stands on the followers, clear of iin's column, and the control, mirrored,
# stands on the bias.
set ports {
    autia_core {vdd vss onb fixed adapt iin dref ibc vos vor}
    autia_post {vdd vss inp inn ibp outp outn}
    autia_sf   {vdd vss on onb inp inn ibf outp outn}
    autia_bias {vdd vss on onb ibc ibp ibf ibd}
    autia_dl   {vdd vss adapt outp outn ibd dref}
    autia_ctrl {vdd vss vddl en auto on onb adapt fixed}
}
set turns {autia_core sideways autia_post {} autia_sf upsidedown autia_bias {sideways upsidedown}
    autia_dl {} autia_ctrl sideways}

# the ring leg that each supply spine runs to; the followers' and the post-amplifier's go down,
# so that none crosses the loop's spines above them
set supplies {
    autia_core {vdd down vss down}
    autia_post {vdd down vss down}
    autia_sf   {vdd down vss down}
    autia_bias {vdd up vss up}
    autia_dl   {vdd up vss up}
    autia_ctrl {vdd up vss up}
}
# the control's spines are at 1.2 um pitch
set supply_widths {autia_ctrl 0.6}

source layout/draw.tcl

set block_gap 4.0
set strip_clearance 1.0                        ;# one block's capacitors to the other's spines
set cap_clearance 2.0                          ;# above TopMetal1's 1.64 um spacing
set wire_space 1.0
set iin_clearance 3.0                          ;# iin's column to the bias
set track_pitch 1.4
set track_width 0.4
set supply_width 1.2                           ;# 0.8 um clear of the spines beside it
set ring_width 5.0
set ring_gap 3.0
set ring_clearance 4.0
set column_pitch 2.0                           ;# the mode nets' columns beside iin's
set loop_clearance 4.2                         ;# those columns to the loop's capacitor

proc pin {net layer x1 y1 x2 y2 side} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    label $net $side $layer
    port make
}

# BLOCK GEOMETRY
# bounding box, labelled ports and the left edge of the spines, in the block's own coordinates
proc block_view {cell ports} {
    load $cell
    select top cell
    set view [dict create bbox [box values]]
    set spines 1e6
    foreach port $ports {
        box -1e6 -1e6 -1e6 -1e6
        findlabel $port
        set found [box values]
        if {[lindex $found 0] == -1e6} {
            error "$cell has no label $port"
        }
        dict set view $port $found
        set spines [expr {min($spines, [lindex $found 0])}]
    }
    dict set view spines $spines
    return $view
}

# bounding box of whatever a block holds left of its spines between y1 and y2, empty if nothing
proc strip_content {cell y1 y2} {
    global views
    load $cell
    box [lindex [dict get $views($cell) bbox] 0] $y1 [expr {[dict get $views($cell) spines] - 0.05}] $y2
    select clear
    select area
    set found [expr {[join [what -list] ""] eq "" ? "" : [select bbox]}]
    select clear
    return $found
}

proc strip_width {cell} {
    global views
    return [expr {[dict get $views($cell) spines] - [lindex [dict get $views($cell) bbox] 0]}]
}

# PLACEMENT
# a block with the lower left corner of its box at (x, y), turned within that box
proc put {cell x y} {
    global views turns placed
    lassign [dict get $views($cell) bbox] left bottom
    set dx [expr {$x - $left}]
    set dy [expr {$y - $bottom}]
    box $dx $dy $dx $dy
    getcell $cell child 0 0 parent $dx $dy
    set name [string map {autia_ x} $cell]
    identify $name
    foreach how [dict get $turns $cell] {
        select cell $name
        $how
    }
    dict set placed $cell [list $dx $dy]
}

# a point of a placed block in the macro
proc at {cell x y} {
    global views turns placed
    lassign [dict get $views($cell) bbox] left bottom right top
    lassign [dict get $placed $cell] dx dy
    if {"sideways" in [dict get $turns $cell]} {set x [expr {$left + $right - $x}]}
    if {"upsidedown" in [dict get $turns $cell]} {set y [expr {$bottom + $top - $y}]}
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc outline {cell} {
    global views
    lassign [dict get $views($cell) bbox] left bottom right top
    lassign [at $cell $left $bottom] x1 y1
    lassign [at $cell $right $top] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc port_at {cell name} {
    global views
    lassign [dict get $views($cell) $name] x1 y1 x2 y2
    return [at $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# WIRING
# a port's spine carried on metal4 to height y
proc drop {cell name y {width 0.6}} {
    lassign [port_at $cell $name] x from
    set w [expr {$width / 2.0}]
    rect metal4 [expr {$x - $w}] $from [expr {$x + $w}] [expr {$y + ($y > $from ? 0.5 : -0.5)}]
    return $x
}

# two ports joined on metal5 at height y; ports in one column need only their metal4
proc link {from to y} {
    global track_width
    set x1 [drop {*}$from $y]
    set x2 [drop {*}$to $y]
    if {abs($x1 - $x2) < 0.01} return
    set w [expr {$track_width / 2.0}]
    rect metal5 [expr {min($x1, $x2) - $w}] [expr {$y - $w}] [expr {max($x1, $x2) + $w}] [expr {$y + $w}]
    cbox via4 $x1 $y 0.4 0.4
    cbox via4 $x2 $y 0.4 0.4
}

# a net's ends on one metal5 track at height y: each end is a block's port, carried on its spine,
# or a column {x y0} drawn on metal4 from y0
proc bus {ends y} {
    global track_width
    set xs {}
    foreach end $ends {
        if {[llength $end] == 2 && [string is double [lindex $end 0]]} {
            lassign $end x y0
            rect metal4 [expr {$x - 0.3}] [expr {min($y0, $y) - 0.5}] [expr {$x + 0.3}] [expr {max($y0, $y) + 0.5}]
        } else {
            set x [drop {*}$end $y]
        }
        lappend xs $x
        cbox via4 $x $y 0.4 0.4
    }
    set w [expr {$track_width / 2.0}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - $w}] [expr {$y - $w}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $w}] [expr {$y + $w}]
}

# DRAWING
proc build {} {
    global ports supplies views placed block_gap strip_clearance cap_clearance wire_space
    global iin_clearance track_pitch supply_width ring_width ring_gap ring_clearance
    global column_pitch supply_widths loop_clearance
    set placed [dict create]
    dict for {cell names} $ports {
        gds read build/layout/$cell.gds
    }
    dict for {cell names} $ports {
        set views($cell) [block_view $cell $names]
    }

    # vos and vor heights, in the coordinates that the core and the post-amplifier share
    lassign [strip_content autia_post -1e6 1e6] - cap_bottom - cap_top
    set vos_y [expr {$cap_bottom - $wire_space}]
    set vor_y [expr {$cap_top + $wire_space}]
    set clash [strip_content autia_core [expr {$vos_y - $cap_clearance}] [expr {$vor_y + $cap_clearance}]]
    if {$clash ne ""} {
        error "the core's strip holds $clash, where the post-amplifier's capacitor, vos and vor pass"
    }

    load autia_rx
    select top cell
    delete

    # core and post-amplifier, their spines one strip apart
    set post_bottom [lindex [dict get $views(autia_post) bbox] 1]
    put autia_core 0 [expr {[lindex [dict get $views(autia_core) bbox] 1] - $post_bottom}]
    set spines [expr {[lindex [outline autia_core] 2] - [strip_width autia_core]}]
    set strip [expr {max([strip_width autia_core], [strip_width autia_post]) + $strip_clearance}]
    put autia_post [expr {$spines + $strip - [strip_width autia_post]}] 0
    set vos_y [expr {$vos_y - $post_bottom}]
    set vor_y [expr {$vor_y - $post_bottom}]

    # followers and bias
    lassign [outline autia_post] - - - post_top
    lassign [outline autia_core] - - - core_top
    lassign [port_at autia_post outp] outp_x
    lassign [dict get $views(autia_sf) inp] x1 - x2
    set sf_left [expr {$outp_x - ($x1 + $x2) / 2.0 + [lindex [dict get $views(autia_sf) bbox] 0]}]
    put autia_sf $sf_left [expr {$post_top + $block_gap}]
    lassign [port_at autia_core iin] iin_x
    lassign [dict get $views(autia_bias) bbox] left - right
    put autia_bias [expr {$iin_x - $iin_clearance - ($right - $left)}] [expr {$core_top + $block_gap}]

    # the loop on the followers, right of the mode lines' columns beside iin's, with a band of
    # eight tracks between
    set columns {on onb fixed adapt ibd}
    set column [expr {$iin_x + $iin_clearance}]
    set column_end [expr {$column + ([llength $columns] - 1) * $column_pitch}]
    set lower_tracks {dref on onb fixed adapt ibd outp outn}
    lassign [outline autia_sf] - - - sf_top
    put autia_dl [expr {$column_end + $loop_clearance}] \
        [expr {$sf_top + $block_gap + ([llength $lower_tracks] - 1) * $track_pitch}]

    # every column that ends in that band from below or from above stands alone
    set ending [list [lindex [port_at autia_core dref] 0]]
    foreach net {onb fixed adapt} {lappend ending [lindex [port_at autia_core $net] 0]}
    foreach net {on onb outp outn} {lappend ending [lindex [port_at autia_sf $net] 0]}
    for {set k 0} {$k < [llength $columns]} {incr k} {lappend ending [expr {$column + $k * $column_pitch}]}
    foreach net {adapt ibd dref outp outn} {
        set x [lindex [port_at autia_dl $net] 0]
        foreach other $ending {
            if {abs($x - $other) < 1.2} {error "the loop's $net column at $x meets another at $other"}
        }
    }

    # the control on the bias, clear of the bias's columns that rise through its top, with a
    # band of five tracks between
    lassign [outline autia_bias] - - - bias_top
    set rising 1e6
    foreach net {vdd vss on onb} {
        set rising [expr {min($rising, [lindex [port_at autia_bias $net] 0])}]
    }
    lassign [dict get $views(autia_ctrl) bbox] left - right
    put autia_ctrl [expr {$rising - 1.0 - ($right - $left)}] \
        [expr {$bias_top + $block_gap + ([llength $columns] - 1) * $track_pitch}]

    # nets between the blocks
    link {autia_core vos} {autia_post inn} $vos_y
    link {autia_core vor} {autia_post inp} $vor_y
    set gap_y [expr {$post_top + $block_gap / 2.0}]
    link {autia_post outp} {autia_sf inp} $gap_y
    link {autia_post outn} {autia_sf inn} $gap_y

    # bias lines: ibp beside the followers' input links, ibc and ibf over the core
    link {autia_bias ibp} {autia_post ibp} $gap_y
    set track_y [expr {$core_top + $block_gap / 2.0 - $track_pitch / 2.0}]
    foreach net {ibc ibf} cell {autia_core autia_sf} {
        link [list autia_bias $net] [list $cell $net] $track_y
        set track_y [expr {$track_y + $track_pitch}]
    }

    # mode lines and ibd: from the control and the bias down to the band on the bias, through the
    # columns beside iin's to the band on the followers, and on to the core, the followers and
    # the loop; dref and the loop's sense taps share that band
    set upper [expr {$bias_top + $block_gap / 2.0}]
    set lower [expr {$sf_top + $block_gap / 2.0}]
    set far_y [dict create]
    foreach net $lower_tracks {
        dict set far_y $net [expr {$lower + [lsearch $lower_tracks $net] * $track_pitch}]
    }
    bus {{autia_core dref} {autia_dl dref}} [dict get $far_y dref]
    bus {{autia_sf outp} {autia_dl outp}} [dict get $far_y outp]
    bus {{autia_sf outn} {autia_dl outn}} [dict get $far_y outn]
    set k 0
    foreach net $columns near {
        {{autia_ctrl on} {autia_bias on}} {{autia_ctrl onb} {autia_bias onb}} {{autia_ctrl fixed}}
        {{autia_ctrl adapt}} {{autia_bias ibd}}
    } far {
        {{autia_sf on}} {{autia_core onb} {autia_sf onb}} {{autia_core fixed}}
        {{autia_core adapt} {autia_dl adapt}} {{autia_dl ibd}}
    } {
        set x [expr {$column + $k * $column_pitch}]
        set y_near [expr {$upper + $k * $track_pitch}]
        set y_far [dict get $far_y $net]
        bus [concat [list [list $x $y_far]] $near] $y_near
        bus [concat [list [list $x $y_near]] $far] $y_far
        incr k
    }

    # ring: vss inside, vdd outside; vertical legs on metal4, horizontal legs on metal5
    set inner [outline autia_core]
    foreach cell {autia_post autia_sf autia_bias autia_dl autia_ctrl} {
        lassign $inner x1 y1 x2 y2
        lassign [outline $cell] u1 v1 u2 v2
        set inner [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    set legs [dict create]
    foreach net {vss vdd} k {0 1} {
        lassign $inner x1 y1 x2 y2
        set grow [expr {$ring_clearance + $k * ($ring_width + $ring_gap) + $ring_width}]
        set x1 [expr {$x1 - $grow}]
        set y1 [expr {$y1 - $grow}]
        set x2 [expr {$x2 + $grow}]
        set y2 [expr {$y2 + $grow}]
        rect metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2
        rect metal4 [expr {$x2 - $ring_width}] $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 [expr {$y1 + $ring_width}]
        rect metal5 $x1 [expr {$y2 - $ring_width}] $x2 $y2
        foreach cx [list [expr {$x1 + $ring_width / 2.0}] [expr {$x2 - $ring_width / 2.0}]] {
            foreach cy [list [expr {$y1 + $ring_width / 2.0}] [expr {$y2 - $ring_width / 2.0}]] {
                cbox via4 $cx $cy [expr {$ring_width - 1.0}] [expr {$ring_width - 1.0}]
            }
        }
        pin $net metal4 $x1 $y1 [expr {$x1 + $ring_width}] $y2 west
        dict set legs $net [list $y1 $y2]
    }

    # supply spines straight to their own ring's horizontal legs
    dict for {cell ends} $supplies {
        dict for {net way} $ends {
            lassign [dict get $legs $net] low high
            set y [expr {$way eq "up" ? $high - $ring_width / 2.0 : $low + $ring_width / 2.0}]
            set width [expr {[dict exists $supply_widths $cell] ? [dict get $supply_widths $cell] : $supply_width}]
            set x [drop $cell $net $y $width]
            cbox via4 $x $y [expr {$width - 0.2}] [expr {$ring_width - 1.0}]
        }
    }

    # iin, outp, outn and the control inputs out through the top edge
    set edge_top [lindex [dict get $legs vdd] 1]
    foreach {cell net} {autia_core iin autia_dl outp autia_dl outn autia_ctrl vddl autia_ctrl en
        autia_ctrl auto} {
        set x [drop $cell $net [expr {$edge_top - 0.5}]]
        pin $net metal4 [expr {$x - 0.3}] [expr {$edge_top - 1.0}] [expr {$x + 0.3}] $edge_top north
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
