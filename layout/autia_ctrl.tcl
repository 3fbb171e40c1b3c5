source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_ctrl.sp

# PLACEMENT
# Rows from the bottom: the input stages' set paths, the detector and gate NMOS, the gate PMOS
# with the input stages' loads, then the long PMOS in one column. A net that leaves its row rises
# on its own metal4 spine left of the rows; a net that stays in a row is a metal3 track of its
# channel. The detector's sense node holds the pull-up's 0.2 uA, so its spine is the nearest and
# its devices are placed at the ends of the rows next to it.
set track_pitch 0.7
set spine_pitch 0.9
set spine_nets {vss vdd vddl en auto en_q en_qb auto_q auto_qb off on onb fixed adapt present
    hysteresis2 sense}
set spine_right -3
set column_pitch 2.6       ;# between the long PMOS

# each row: {name drain gate source}
# the set paths' units side by side, en's and auto's on either side of their enables
set pulldown_row {}
foreach k {1 2 3 4 5 6 7 8} {lappend pulldown_row [list EN_SET$k en_qb en en_set]}
lappend pulldown_row {EN_ENABLE en_set present vss} {AUTO_ENABLE auto_set en_q vss}
foreach k {1 2 3 4 5 6 7 8} {lappend pulldown_row [list AUTO_SET$k auto_qb auto auto_set]}
set gate_nmos_row {
    {PRESENT_N present sense vss} {DETECT1 sense vddl detect1} {DETECT2 detect1 vddl detect2}
    {DETECT3 detect2 vddl detect3} {DETECT4 detect3 vddl detect4} {DETECT5 detect4 vddl detect5}
    {DETECT6 detect5 vddl vss} {EN_Q_N en_q en_qb vss} {AUTO_Q_N auto_q auto_qb vss}
    {OFF_N1 off present off_low} {OFF_N2 off_low en_q vss} {ON_N on off vss} {ONB_N onb on vss}
    {FIXED_N1 fixed on fixed_low} {FIXED_N2 fixed_low auto_q vss} {ADAPT_N adapt fixed vss}
}
set gate_pmos_row {
    {HYSTERESIS_SWITCH sense present hysteresis2} {PRESENT_P present sense vdd}
    {EN_LOAD en_qb vss vdd} {AUTO_LOAD auto_qb vss vdd} {EN_Q_P en_q en_qb vdd}
    {AUTO_Q_P auto_q auto_qb vdd} {OFF_P1 off en_q vdd} {OFF_P2 off present vdd} {ON_P on off vdd}
    {ONB_P onb on vdd} {FIXED_P1 fixed auto_q vdd} {FIXED_P2 fixed on vdd} {ADAPT_P adapt fixed vdd}
}
# {name left gate right}, from the bottom; the chains run end to end
set long_column {
    {PULLUP4 sense vss pullup3} {PULLUP3 pullup2 vss pullup3} {PULLUP2 pullup2 vss pullup1}
    {PULLUP1 vdd vss pullup1} {HYSTERESIS2 hysteresis2 vss hysteresis1}
    {HYSTERESIS1 vdd vss hysteresis1}
}

# DEVICES
# one generated cell for each type and size, single fingers without bottom gate contacts
set cells [dict create]

# Below 0.8 um of W the generator's drain and source vias come within 0.21 um of its top gate via
# on metal2, so the rows' narrow devices are made without them and get theirs below the diffusion.
proc narrow {name} {
    return [expr {[size $name w] < 0.8}]
}

proc transistor {type name {bottom_contact 0} {vias 100}} {
    global cells
    set key [list $type [size $name w] [size $name l] $bottom_contact $vias]
    if {![dict exists $cells $key]} {
        dict set cells $key [device $type w [size $name w] l [size $name l] nf 1 guard 0 \
            botc $bottom_contact viasrc $vias viadrn $vias]
    }
    return [dict get $cells $key]
}

proc half_width {name} {
    if {[fingers $name] != 1} {error "X$name: the control's devices have one finger"}
    return [expr {([size $name l] + 0.38) / 2.0 + 0.15}]
}

# SPINES
# Each spine is drawn at the end, from its lowest to its highest connection.
set spine_span [dict create]

# from a ring's metal1 up to metal3 and along a track to the net's spine
proc tie {net x y} {
    cbox metal1 $x $y 0.6 0.6
    stack $x $y 1 3
    track $net $x $y
}

# tap ring: diffusion with a narrower strip of contacts and metal1 along its middle, so that the
# contact grid keeps its diffusion and implant enclosures
proc ring {type net x1 y1 x2 y2 {tie_side low}} {
    set diffusion [dict get {psc psd nsc nsd hvpsc hvpsd hvnsc hvnsd} $type]
    frame $diffusion $x1 $y1 $x2 $y2 0.8
    frame $type [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] 0.36
    tie $net [expr {$x1 + 0.4}] [expr {$tie_side eq "low" ? $y1 + 0.4 : $y2 - 0.4}]
}

# CHANNELS
# Tracks at track pitch from y; the ring's net, where given, lands on the centre of a ring's side.
proc channel {name y nets {ring_net ""} {ring_y ""}} {
    global channel_tracks channel_span channel_ring track_pitch
    set channel_span($name) [dict create]
    set channel_ring($name) $ring_net
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y + $k * $track_pitch}]
        incr k
    }
    if {$ring_net ne ""} {dict set tracks $ring_net $ring_y}
    set channel_tracks($name) $tracks
    return [expr {$y + ([llength $nets] - 1) * $track_pitch}]
}

# a metal2 stub from y to the net's track in a channel, or to the channel's ring with a via to metal1
proc stub {net x y channel {w 0.36}} {
    global channel_tracks channel_span channel_ring
    set ty [dict get $channel_tracks($channel) $net]
    rect metal2 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
    if {$net eq $channel_ring($channel)} {
        cbox via1 $x $ty 0.36 0.3
        return
    }
    cbox via2 $x $ty 0.36 0.4
    set span [list $x $x]
    if {[dict exists $channel_span($channel) $net]} {
        lassign [dict get $channel_span($channel) $net] low high
        set span [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    dict set channel_span($channel) $net $span
}

# a spine net's track runs from its spine to its farthest stub, a row's own net between its stubs
proc channel_draw {name} {
    global channel_tracks channel_span spine_nets
    dict for {net span} $channel_span($name) {
        lassign $span low high
        set y [dict get $channel_tracks($name) $net]
        if {$net in $spine_nets} {
            track $net [expr {$high + 0.2}] $y
        } else {
            rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# SMALL ROWS
# Single-finger devices of one type in a tap ring: drains and sources go down by metal2 stubs to
# the channel below, or to the ring's bottom side where they are on its net; gates go up to the
# channel above. The row's first device starts 2 um right of x.
proc small_ring {x y entries} {
    set high 0
    set width -3.0
    foreach entry $entries {
        set name [lindex $entry 0]
        set high [expr {max($high, [size $name w])}]
        set width [expr {$width + 2 * [half_width $name] + 3.0}]
    }
    set centre [expr {$y - 0.095}]
    return [list $x [expr {$centre - $high / 2.0 - 2.0}] [expr {$x + $width + 4}] [expr {$centre + $high / 2.0 + 2.6}]]
}

proc small_row {type ring_type ring_net x y entries below above {tie_side low}} {
    # the generator moves the diffusion 0.095 um down when it leaves out the bottom contacts
    set centre [expr {$y - 0.095}]
    lassign [small_ring $x $y $entries] x1 y1 x2 y2
    channel ${below}_ring 0 {} $ring_net [expr {$y1 + 0.4}]
    set x [expr {$x1 + 2}]
    foreach entry $entries {
        lassign $entry name drain gate source
        set half [half_width $name]
        set x [expr {$x + $half}]
        place [transistor $type $name 0 [expr {[narrow $name] ? 0 : 100}]] $x $y
        set l [size $name l]
        set w [size $name w]
        set column [expr {($l + 0.38) / 2.0}]
        foreach net [list $drain $source] side {-1 1} {
            set xd [expr {$x + $side * $column}]
            set yd $centre
            if {[narrow $name]} {
                set yd [expr {$centre - $w / 2.0 - 0.3}]
                rect metal1 [expr {$xd - 0.15}] [expr {$yd - 0.2}] [expr {$xd + 0.15}] $centre
                cbox via1 $xd $yd 0.3 0.36
            }
            set channel [expr {$net eq $ring_net ? "${below}_ring" : $below}]
            stub $net $xd $yd $channel
        }
        set pad [expr {$centre + $w / 2.0 + 0.22}]
        stub $gate $x $pad $above [expr {max(0.2, min(0.36, $l - 0.22))}]
        set x [expr {$x + $half + 3.0}]
    }
    ring $ring_type $ring_net $x1 $y1 $x2 $y2 $tie_side
    return [list $x1 $y1 $x2 $y2]
}

# LONG COLUMN
# The long PMOS lie one above another. A net that leaves the column goes from the left end on
# the device's own line, from the right end one line below, and from the gate one line above;
# a chain's net between two neighbours is a metal2 strap outside their ends.
proc long_column {x y0 entries} {
    global column_pitch spine_nets
    set straps [dict create]
    set k 0
    foreach entry $entries {
        lassign $entry name left gate right
        set y [expr {$y0 + $k * $column_pitch}]
        set l [size $name l]
        place [transistor sg13_hv_pmos $name 1] $x $y
        set xl [expr {$x - $l / 2.0 - 0.19}]
        set xr [expr {$x + $l / 2.0 + 0.19}]
        foreach net [list $left $right] end [list $xl $xr] side {-1 1} {
            # a 0.3 um stripe is below the metal1 minimum area: grow it outward
            rect metal1 [expr {$end - $side * 0.15}] [expr {$y - 0.105}] [expr {$end + $side * 0.45}] [expr {$y + 0.105}]
            set out [expr {$end + $side * 0.8}]
            rect metal2 [expr {min($end, $out) - 0.1}] [expr {$y - 0.15}] [expr {max($end, $out) + 0.1}] [expr {$y + 0.15}]
            if {$net ni $spine_nets} {
                dict lappend straps $net [list $out $y]
            } elseif {$side < 0} {
                cbox via2 $out $y 0.3 0.3
                track $net $out $y 0.3
            } else {
                set low [expr {$y - 0.8}]
                rect metal2 [expr {$out - 0.15}] $low [expr {$out + 0.15}] $y
                cbox via2 $out $low 0.3 0.3
                track $net [expr {$out + 0.15}] $low 0.3
            }
        }
        set gx [expr {$x - $l / 2.0 + 0.6}]
        cbox via2 $gx [expr {$y + 0.37}] 0.3 0.29
        rect metal3 [expr {$gx - 0.15}] [expr {$y + 0.225}] [expr {$gx + 0.15}] [expr {$y + 0.95}]
        track $gate [expr {$gx + 0.15}] [expr {$y + 0.8}] 0.3
        incr k
    }
    dict for {net ends} $straps {
        if {[llength $ends] != 2} {error "chain net $net has [llength $ends] ends in the column"}
        lassign $ends a b
        lassign $a xa ya
        lassign $b xb yb
        if {abs($xa - $xb) > 1e-6 || abs(abs($yb - $ya) - $column_pitch) > 1e-6} {
            error "chain net $net does not join two neighbours at one end"
        }
        rect metal2 [expr {$xa - 0.15}] [expr {min($ya, $yb)}] [expr {$xa + 0.15}] [expr {max($ya, $yb)}]
    }
    set half [expr {[size [lindex [lindex $entries 0] 0] l] / 2.0}]
    return [list [expr {$x - $half - 2.2}] [expr {$y0 - 2.2}] [expr {$x + $half + 2.2}] \
        [expr {$y0 + ($k - 1) * $column_pitch + 2.0}]]
}

# DRAWING
proc build {} {
    global pulldown_row gate_nmos_row gate_pmos_row long_column
    global spine_nets spine_span track_pitch

    load autia_ctrl
    select top cell
    delete

    # set paths
    set top [channel pulldown_low 1.6 {en_qb en_set auto_set auto_qb}]
    set shift [expr {$top + 1.5 - [lindex [small_ring 0 0 $pulldown_row] 1]}]
    set box [small_ring 0 $shift $pulldown_row]
    set top [channel pulldown_high [expr {[lindex $box 3] + 1.8}] {en present en_q auto}]
    small_row sg13_hv_nmos hvpsc vss 0 $shift $pulldown_row pulldown_low pulldown_high
    channel_draw pulldown_low
    channel_draw pulldown_high

    # detector and gate NMOS
    set top [channel nmos_low [expr {$top + 2.0}] {sense detect1 detect2 detect3 detect4 detect5
        present en_q auto_q off off_low on onb fixed_low fixed adapt}]
    set shift [expr {$top + 1.5 - [lindex [small_ring 0 0 $gate_nmos_row] 1]}]
    set box [small_ring 0 $shift $gate_nmos_row]
    set top [channel nmos_high [expr {[lindex $box 3] + 1.8}] {vddl sense present en_q off on auto_q fixed en_qb auto_qb}]
    small_row sg13_hv_nmos hvpsc vss 0 $shift $gate_nmos_row nmos_low nmos_high
    channel_draw nmos_low
    channel_draw nmos_high

    # gate PMOS, in their own n-well
    set top [channel pmos_low [expr {$top + 2.0}] {sense hysteresis2 present off on onb fixed adapt
        en_qb auto_qb en_q auto_q}]
    set shift [expr {$top + 2.5 - [lindex [small_ring 0 0 $gate_pmos_row] 1]}]
    set box [small_ring 0 $shift $gate_pmos_row]
    set top [channel pmos_high [expr {[lindex $box 3] + 2.5}] {present sense en_q off on auto_q fixed vss en_qb auto_qb}]
    lassign [small_row sg13_hv_pmos hvnsc vdd 0 $shift $gate_pmos_row pmos_low pmos_high] x1 y1 x2 y2
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    channel_draw pmos_low
    channel_draw pmos_high

    # long PMOS, in one n-well with its tap ring
    set half [expr {[size PULLUP1 l] / 2.0}]
    set box [long_column [expr {$half + 3.5}] [expr {$top + 6.0}] $long_column]
    lassign $box x1 y1 x2 y2
    ring hvnsc vdd [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    rect nwell [expr {$x1 - 2.0}] [expr {$y1 - 2.0}] [expr {$x2 + 2.0}] [expr {$y2 + 2.0}]

    # SPINES AND LABELS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    # ports in the schematic's order; the input stages' nodes that the benches probe are labels only
    foreach net {vdd vss vddl en auto on onb adapt fixed en_q en_qb auto_q auto_qb} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        if {$net in {vdd vss vddl en auto on onb adapt fixed}} {
            port make
        }
    }
}

if {[catch build error]} {
    puts stderr "autia_ctrl.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_ctrl.gds
quit -noprompt
