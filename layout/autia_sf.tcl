source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_sf.sp

# SIZES
# Every unit of a group must have the same sizes, since one generated cell draws them all.
proc group {pattern keys} {
    set names [instances $pattern]
    if {$names eq ""} {error "no instance X$pattern in the netlist"}
    set first [lindex $names 0]
    set values [list [llength $names]]
    foreach key $keys {
        foreach name $names {
            if {[size $name $key] != [size $first $key]} {
                error "X$name and X$first differ in $key"
            }
        }
        lappend values [size $first $key]
    }
    return $values
}

proc pair {pattern keys} {
    set p [group [string map {@ P} $pattern] $keys]
    set n [group [string map {@ N} $pattern] $keys]
    if {$p ne $n} {error "the two sides of $pattern differ: $p, $n"}
    return $p
}

lassign [pair FOLLOWER_@* {w l ng}] follower_n follower_w follower_l follower_nf
lassign [pair SINK_@\[0-9\]* {w l ng}] sink_n sink_w sink_l sink_nf
lassign [pair SINK_RESISTOR_@* {w l b}] sink_bars sink_bar_w sink_bar_l sink_bend
lassign [group DIODE {w l ng}] - diode_w diode_l diode_nf
lassign [pair HEAD_@ {w l ng}] - head_w head_l head_nf
lassign [group PARK_P {w l}] - park_p_w park_p_l
lassign [group PARK_N {w l}] - park_n_w park_n_l
lassign [group DIODE_RESISTOR* {w l b}] diode_bars diode_bar_w diode_bar_l diode_bend
if {$sink_bend != 0 || $diode_bend != 0} {error "resistor segments must be straight bars (b=0)"}
if {$follower_n % 2 || $sink_n % 2} {error "ABBA needs an even number of units a side"}
if {$sink_bars % 2 == 0} {error "the sink chains need an odd number of bars to end on different halves"}

# width of one finger, as the generator takes it
set follower_finger [expr {double($follower_w) / $follower_nf}]
set sink_finger [expr {double($sink_w) / $sink_nf}]
set diode_finger [expr {double($diode_w) / $diode_nf}]
set head_finger [expr {double($head_w) / $head_nf}]

# Unit rows, read left to right. a: P side, b: N side, x: shorted dummy.
proc abba {n} {
    set row {x}
    for {set k 0} {$k < $n / 2} {incr k} {lappend row a b b a}
    lappend row x
    return $row
}

# PLACEMENT
# Rows from the bottom: the resistor bars, the sinks with the diode at their left end, the
# followers. Every net rises on its own metal4 spine left of the rows; the signal nets' spines
# are the nearest, so that their tracks stay short.
set wide_bar_pitch 5.2     ;# 4 um bars
set narrow_bar_pitch 1.6   ;# 0.5 um bars
set fet_gap 1.4            ;# between the diffusions of neighbouring devices
set track_pitch 1.0
set spine_pitch 2.0
set spine_nets {vss vdd on onb ibf diode_source sink_n sink_p drain_n drain_p inn inp outn outp}
set spine_right -4
set bus_width 0.6

# SPINES
# Each spine is drawn at the end, from its lowest to its highest connection.
set spine_span [dict create]

# a metal3 track from x left to the net's spine, with its via to metal4
proc track {net x y {w 0.4}} {
    set xs [spine $net]
    rect metal3 [expr {$xs - 0.2}] [expr {$y - $w / 2.0}] $x [expr {$y + $w / 2.0}]
    cbox via3 $xs $y 0.4 [expr {min(0.4, $w)}]
    reach $net $y
}

# a metal1 strip from x left to the net's spine, with its vias up to metal4
proc tie {x y {net vss}} {
    set xs [spine $net]
    rect metal1 [expr {$xs - 0.2}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $xs $y 1 4
    reach $net $y
}

# tap ring: tap diffusion with a narrower strip of contacts and metal1 along its middle, so
# that the contact grid keeps its diffusion and implant enclosures; p taps on vss, n taps on vdd
proc ring {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd hvpsc hvpsd hvnsc hvnsd} $type]
    frame $diffusion $x1 $y1 $x2 $y2 0.8
    frame $type [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] 0.36
    tie [expr {$x1 + 0.8}] [expr {$y1 + 0.4}] [expr {$type eq "hvnsc" ? "vdd" : "vss"}]
}

# TRANSISTOR ROWS
# A row of multi-finger devices: each entry is {x letter}. Columns alternate drain and source
# from the left; each letter names its drain and source nets and the side and net of its gate
# rail. Drains and sources reach metal3 buses across the row (at heights given from the row's
# centre), gates a metal3 rail over their pads. Each bus and rail runs from its spine to the
# last device on it. The ring is sized for the row's widest finger, ring_w.
proc fet_row {cell w l nf y entries nets rails buses ring_w {xmin 1e9} {type nmos}} {
    global bus_width
    set pitch [expr {$l + 0.38}]
    set dummy [device sg13_hv_$type w $w l $l nf 1 guard 0]
    set pad_y [expr {$w / 2.0 + 0.22}]
    set pad_w [expr {$l - 0.22}]
    set xmax -1e9
    set far [dict create]
    foreach entry $entries {
        lassign $entry x letter
        set half [expr {($letter eq "x" ? 1 : $nf) * $pitch / 2.0 + 1.0}]
        set xmin [expr {min($xmin, $x - $half)}]
        set xmax [expr {max($xmax, $x + $half)}]
        if {$letter eq "x"} {
            place $dummy $x $y
            # drain, source and gate in one metal2 piece, tied to the ring above
            set half [expr {$pitch / 2.0 + 0.15}]
            set top [expr {$y + $ring_w / 2.0 + 1.4}]
            rect metal2 [expr {$x - $half}] [expr {$y - $pad_y - 0.15}] [expr {$x + $half}] [expr {$y + $pad_y + 0.8}]
            cbox via1 $x [expr {$y + $pad_y + 0.6}] 0.4 0.4
            rect metal1 [expr {$x - 0.2}] [expr {$y + $pad_y + 0.4}] [expr {$x + 0.2}] $top
            continue
        }
        place $cell $x $y
        lassign [dict get $nets $letter] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            cbox via2 $cx [expr {$y + [dict get $buses $net]}] 0.2 0.3
            dict set far $net $cx
        }
        # gate pads grow outwards to the metal2 minimum area
        lassign [dict get $rails $letter] side net
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            foreach s {-1 1} {
                rect metal2 [expr {$cx - $pad_w / 2.0}] [expr {$y + $s * ($pad_y - 0.145)}] \
                    [expr {$cx + $pad_w / 2.0}] [expr {$y + $s * ($pad_y + 0.505)}]
            }
            cbox via2 $cx [expr {$y + $side * $pad_y}] [expr {min(0.6, $pad_w)}] 0.29
            dict set far "$side $net" [expr {$cx + min(0.6, $pad_w) / 2.0}]
        }
    }
    dict for {net offset} $buses {
        if {[dict exists $far $net]} {
            track $net [expr {[dict get $far $net] + 0.3}] [expr {$y + $offset}] $bus_width
        }
    }
    foreach letter [dict keys $rails] {
        lassign [dict get $rails $letter] side net
        set ry [expr {$y + $side * $pad_y}]
        rect metal3 [expr {[spine $net] - 0.2}] [expr {$ry - 0.145}] [dict get $far "$side $net"] [expr {$ry + 0.145}]
        cbox via3 [spine $net] $ry 0.4 0.29
        reach $net $ry
    }
    set edge [expr {$ring_w / 2.0 + 1.0}]
    set box [list [expr {$xmin - 1}] [expr {$y - $edge - 0.8}] [expr {$xmax + 1}] [expr {$y + $edge + 0.8}]]
    ring [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}] {*}$box
    return $box
}

# {x letter} for each letter of a row, x from x0: devices of nf fingers, dummies (x) of one
proc row_entries {letters l nf x0} {
    global fet_gap
    set entries {}
    set x $x0
    set last 0
    foreach letter $letters {
        set fingers [expr {$letter eq "x" ? 1 : $nf}]
        set width [expr {$fingers * ($l + 0.38) + 0.3}]
        if {$entries ne ""} {
            set x [expr {$x + ($last + $width) / 2.0 + $fet_gap}]
        }
        lappend entries [list $x $letter]
        set last $width
    }
    return $entries
}

# RESISTOR ARRAYS
# Bars at a pitch from x0, each chain a list of bar positions. Links alternate bottom and top
# (first_side is the first link's); a link between neighbours is metal2, one that jumps over the
# other chain's bars is metal3. Each chain's ends (first, last net) go by metal2 stubs to tracks
# in the channels below and above the row, or vss ends to the row's ring.
proc bars {cell l pitch x0 y first_side chains below above} {
    set head [expr {$l / 2.0 + 0.2}]
    set count 0
    foreach {positions nets} $chains {incr count [llength $positions]}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        # heads grow outwards to the metal2 minimum area
        foreach side {-1 1} {
            rect metal2 [expr {$x - 0.18}] [expr {$y + $side * ($head - 0.145)}] \
                [expr {$x + 0.18}] [expr {$y + $side * ($head + 0.345)}]
        }
    }
    foreach {p nets} $chains {
        set n [llength $p]
        for {set k 1} {$k < $n} {incr k} {
            set i [lindex $p [expr {$k - 1}]]
            set j [lindex $p $k]
            set side [expr {$k % 2 == 1 ? $first_side : -$first_side}]
            set hy [expr {$y + $side * $head}]
            set xi [expr {$x0 + $i * $pitch}]
            set xj [expr {$x0 + $j * $pitch}]
            if {$j - $i == 1} {
                rect metal2 $xi [expr {$hy - 0.145}] $xj [expr {$hy + 0.145}]
            } else {
                cbox via2 $xi $hy 0.3 0.29
                cbox via2 $xj $hy 0.3 0.29
                rect metal3 $xi [expr {$hy - 0.145}] $xj [expr {$hy + 0.145}]
            }
        }
        lassign $nets first last
        set first_end [expr {-$first_side}]
        set last_end [expr {$n % 2 == 0 ? -$first_side : $first_side}]
        foreach net [list $first $last] i [list [lindex $p 0] [lindex $p end]] end [list $first_end $last_end] {
            set channel [expr {$end > 0 ? $above : $below}]
            bar_end $net [expr {$x0 + $i * $pitch}] [expr {$y + $end * $head}] $channel
        }
    }
}

# a dummy bar with both heads on the ring, so that the extraction drops it as shorted
proc dummy_bar {cell l x y below above} {
    set head [expr {$l / 2.0 + 0.2}]
    place $cell $x $y
    foreach side {-1 1} channel [list $below $above] {
        rect metal2 [expr {$x - 0.18}] [expr {$y + $side * ($head - 0.145)}] \
            [expr {$x + 0.18}] [expr {$y + $side * ($head + 0.345)}]
        bar_end vss $x [expr {$y + $side * $head}] $channel
    }
}

# a metal2 stub from a bar's head to its net's track, or to the ring with a via to metal1
proc bar_end {net x hy channel} {
    global channel_tracks channel_reach
    set ty [dict get $channel_tracks($channel) $net]
    rect metal2 [expr {$x - 0.18}] $hy [expr {$x + 0.18}] $ty
    if {$net eq "vss"} {
        cbox via1 $x $ty 0.36 0.3
    } else {
        cbox via2 $x $ty 0.36 0.4
        set far $x
        if {[dict exists $channel_reach($channel) $net]} {
            set far [expr {max($far, [dict get $channel_reach($channel) $net])}]
        }
        dict set channel_reach($channel) $net $far
    }
}

# tracks at track pitch from y; vss, where given, is the centre of a ring's side
proc channel {name y nets {vss ""}} {
    global channel_tracks channel_reach track_pitch
    set channel_reach($name) [dict create]
    set tracks [dict create]
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y + $k * $track_pitch}]
        incr k
    }
    if {$vss ne ""} {dict set tracks vss $vss}
    set channel_tracks($name) $tracks
}

# DIODE
# Drain and gate strapped on metal2 at the drain column, which rises to the sinks' ibf rail;
# the source column drops onto its own bus.
proc diode {cell w l x y rail_y source_y} {
    set pitch [expr {$l + 0.38}]
    set pad_y [expr {$w / 2.0 + 0.22}]
    set pad_w [expr {$l - 0.22}]
    place $cell $x $y
    foreach s {-1 1} {
        rect metal2 [expr {$x - $pad_w / 2.0}] [expr {$y + $s * ($pad_y - 0.145)}] \
            [expr {$x + $pad_w / 2.0}] [expr {$y + $s * ($pad_y + 0.505)}]
    }
    set drain [expr {$x - $pitch / 2.0}]
    rect metal2 [expr {$drain - 0.15}] [expr {$y + $pad_y - 0.145}] $x [expr {$y + $pad_y + 0.505}]
    rect metal2 [expr {$drain - 0.15}] $y [expr {$drain + 0.15}] [expr {$rail_y + 0.25}]
    cbox via2 $drain $rail_y 0.3 0.29
    set source [expr {$x + $pitch / 2.0}]
    cbox via2 $source $source_y 0.2 0.3
    return $source
}

# DRAWING
proc build {} {
    global follower_n follower_finger follower_l follower_nf sink_n sink_finger sink_l sink_nf
    global diode_finger diode_l diode_nf sink_bars sink_bar_w sink_bar_l diode_bars diode_bar_w diode_bar_l
    global head_finger head_l head_nf park_p_w park_p_l park_n_w park_n_l
    global wide_bar_pitch narrow_bar_pitch fet_gap track_pitch spine_nets spine_span bus_width

    load autia_sf
    select top cell
    delete

    # x of the resistor arrays: a dummy bar at both ends of each
    set x_sink [expr {2.5 + $wide_bar_pitch}]
    set x_diode [expr {$x_sink + (2 * $sink_bars) * $wide_bar_pitch + $sink_bar_w / 2.0 + 2.4 \
        + $narrow_bar_pitch}]
    set bars_right [expr {$x_diode + $diode_bars * $narrow_bar_pitch + 2.5}]

    # y of the rows: each ring clears its bars' heads, each channel its ring
    set ring_low 0
    set bar_half [expr {max($sink_bar_l, $diode_bar_l) / 2.0 + 2.0}]
    set y_bars [expr {$ring_low + $bar_half}]
    set ring_high [expr {$y_bars + $bar_half}]
    set above_nets {sink_p sink_n diode_source}
    set above_y [expr {$ring_high + 1.8}]
    set sinks_low [expr {$above_y + ([llength $above_nets] - 1) * $track_pitch + 1.4}]
    set sink_ring_w [expr {max($sink_finger, $diode_finger)}]
    set y_sinks [expr {$sinks_low + $sink_ring_w / 2.0 + 1.8}]
    set y_followers [expr {$y_sinks + ($sink_ring_w + $follower_finger) / 2.0 + 3.6}]

    # resistor row: the sink chains ABBA, both starting at the top; their first bar is the P
    # chain's and their last the N chain's, so that the array's ends are balanced
    channel bars_low 0 {} [expr {$ring_low + 0.4}]
    channel above $above_y $above_nets [expr {$ring_high - 0.4}]
    set sink_bar [device rsil w $sink_bar_w l $sink_bar_l guard 0 bar 0]
    set p {}
    set n {}
    for {set i 0} {$i < 2 * $sink_bars} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {lappend p $i} else {lappend n $i}
    }
    if {[llength $p] != $sink_bars} {error "the sink chains must interleave bar for bar"}
    bars $sink_bar $sink_bar_l $wide_bar_pitch $x_sink $y_bars -1 \
        [list $p {sink_p vss} $n {sink_n vss}] bars_low above
    dummy_bar $sink_bar $sink_bar_l [expr {$x_sink - $wide_bar_pitch}] $y_bars bars_low above
    dummy_bar $sink_bar $sink_bar_l [expr {$x_sink + 2 * $sink_bars * $wide_bar_pitch}] $y_bars bars_low above

    set diode_bar [device rsil w $diode_bar_w l $diode_bar_l guard 0 bar 0]
    set chain {}
    for {set i 0} {$i < $diode_bars} {incr i} {lappend chain $i}
    bars $diode_bar $diode_bar_l $narrow_bar_pitch $x_diode $y_bars -1 \
        [list $chain {diode_source vss}] bars_low above
    dummy_bar $diode_bar $diode_bar_l [expr {$x_diode - $narrow_bar_pitch}] $y_bars bars_low above
    dummy_bar $diode_bar $diode_bar_l [expr {$x_diode + $diode_bars * $narrow_bar_pitch}] $y_bars bars_low above
    ring psc -1 $ring_low $bars_right $ring_high
    channel_draw above

    # sink row: the diode left of the units
    set diode_cell [device sg13_hv_nmos w $diode_finger l $diode_l nf $diode_nf guard 0]
    set x_diode_fet [expr {2 + ($diode_l + 0.38) * $diode_nf / 2.0}]
    set x0 [expr {$x_diode_fet + (($diode_l + 0.38) * $diode_nf + 0.3 + $sink_l + 0.68) / 2.0 + $fet_gap}]
    set sink_buses [dict create outp 3.6 outn 1.4 sink_p -1.4 sink_n -3.6]
    set sink_pad_y [expr {$sink_finger / 2.0 + 0.22}]
    set source [diode $diode_cell $diode_finger $diode_l $x_diode_fet $y_sinks \
        [expr {$y_sinks + $sink_pad_y}] $y_sinks]
    track diode_source [expr {$source + 0.3}] $y_sinks $bus_width
    set sink [device sg13_hv_nmos w $sink_finger l $sink_l nf $sink_nf guard 0]
    fet_row $sink $sink_finger $sink_l $sink_nf $y_sinks [row_entries [abba $sink_n] $sink_l $sink_nf $x0] \
        {a {outp sink_p} b {outn sink_n}} {a {1 ibf} b {1 ibf}} $sink_buses $sink_ring_w \
        [expr {$x_diode_fet - ($diode_l + 0.38) * $diode_nf / 2.0 - 1.0}]

    # follower row: inp rail above, inn rail below
    set follower [device sg13_hv_nmos w $follower_finger l $follower_l nf $follower_nf guard 0]
    set reach [expr {$follower_finger / 2.0 - 0.6}]
    set box [fet_row $follower $follower_finger $follower_l $follower_nf $y_followers \
        [row_entries [abba $follower_n] $follower_l $follower_nf 2] \
        {a {drain_p outp} b {drain_n outn}} {a {1 inp} b {-1 inn}} \
        [dict create drain_p [expr {0.75 * $reach}] drain_n [expr {0.25 * $reach}] \
            outp [expr {-0.25 * $reach}] outn [expr {-0.75 * $reach}]] $follower_finger]

    # power-down: the drain headers in one n-well above the followers, then the two parks
    set well_low [expr {[lindex $box 3] + 2.5}]
    set y_heads [expr {$well_low + 2.0 + $head_finger / 2.0 + 1.8}]
    set head [device sg13_hv_pmos w $head_finger l $head_l nf $head_nf guard 0]
    set reach [expr {$head_finger / 2.0 - 0.6}]
    set head_box [fet_row $head $head_finger $head_l $head_nf $y_heads \
        [row_entries {x a b x} $head_l $head_nf 2] \
        {a {drain_p vdd} b {drain_n vdd}} {a {1 onb} b {1 onb}} \
        [dict create drain_p [expr {0.75 * $reach}] drain_n 0 vdd [expr {-0.75 * $reach}]] \
        $head_finger 1e9 pmos]
    set y_park_n [expr {[lindex $head_box 3] + 1.8 + $park_n_w / 2.0 + 1.8}]
    set park_n [device sg13_hv_pmos w $park_n_w l $park_n_l nf 1 guard 0]
    set reach [expr {$park_n_w / 2.0 - 0.6}]
    set box [fet_row $park_n $park_n_w $park_n_l 1 $y_park_n [row_entries {a} $park_n_l 1 2] \
        {a {outn vdd}} {a {1 on}} [dict create outn $reach vdd [expr {-$reach}]] $park_n_w 1e9 pmos]
    rect nwell [expr {min([lindex $head_box 0], [lindex $box 0]) - 1.0}] [expr {[lindex $head_box 1] - 1.0}] \
        [expr {max([lindex $head_box 2], [lindex $box 2]) + 1.0}] [expr {[lindex $box 3] + 1.0}]
    set y_park_p [expr {[lindex $box 3] + 3.5 + $park_p_w / 2.0 + 1.8}]
    set park_p [device sg13_hv_nmos w $park_p_w l $park_p_l nf 1 guard 0]
    set reach [expr {$park_p_w / 2.0 - 0.6}]
    fet_row $park_p $park_p_w $park_p_l 1 $y_park_p [row_entries {a} $park_p_l 1 2] \
        {a {outp vss}} {a {1 onb}} [dict create outp $reach vss [expr {-$reach}]] $park_p_w

    # SPINES AND PORTS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    foreach net {vdd vss on onb inp inn ibf outp outn} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        port make
    }
}

if {[catch build error]} {
    puts stderr "autia_sf.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_sf.gds
quit -noprompt
