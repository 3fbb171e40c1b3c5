# SIZES
# Every size and unit count comes from cells/autia_post.sp; the generators take the width of one
# finger.
source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_post.sp

# PLACEMENT
# Rows from the bottom: the diode's, the tails' and the degeneration's rsil chains, the tail units
# one a row with the diode beside the last, the pair, the cascodes, the loads. Every net rises on
# its own metal4 spine left of the rows, inputs and outputs nearest to them; the boost capacitor
# sits left of the spines.
set fet_gap 1.4            ;# between the diffusions of neighbouring devices
set bar_space 1.2          ;# between neighbouring rsil bars
set array_gap 2.5          ;# between the dummy bars of neighbouring arrays
set track_pitch 1.0
set spine_pitch 2.0
set spine_nets {vss vdd ibp diode_source tail_p tail_n source_p source_n drain_n drain_p outn outp
    inn inp}
set spine_right -4

# DEVICES
# one generated cell for each size; a device without ng has one finger
set cells [dict create]

proc half_width {name {nf ""}} {
    if {$nf eq ""} {set nf [fingers $name]}
    return [expr {$nf * ([size $name l] + 0.38) / 2.0 + 0.15}]
}

proc transistor {name {nf ""}} {
    global cells
    if {$nf eq ""} {set nf [fingers $name]}
    set key [list nmos [finger_w $name] [size $name l] $nf]
    if {![dict exists $cells $key]} {
        dict set cells $key [device sg13_hv_nmos w [finger_w $name] l [size $name l] nf $nf guard 0]
    }
    return [dict get $cells $key]
}

proc bar {name} {
    global cells
    set key [list rsil [size $name w] [size $name l]]
    if {![dict exists $cells $key]} {
        dict set cells $key [device rsil w [size $name w] l [size $name l] guard 0 bar 0]
    }
    return [dict get $cells $key]
}

# the segments of a chain, which must all be of one size
proc chain {pattern} {
    set names [instances $pattern]
    if {$names eq ""} {error "no instances $pattern in the netlist"}
    foreach name $names {
        foreach key {w l} {
            if {[size $name $key] != [size [lindex $names 0] $key]} {
                error "X$name differs in $key from the rest of its chain"
            }
        }
    }
    return $names
}

# two lists of units of equal length in the order a b b a a b b a ...
proc abba {a b} {
    if {[llength $a] != [llength $b]} {error "unequal halves: $a / $b"}
    set order {}
    set k 0
    foreach p $a n $b {
        if {$k % 2 == 0} {lappend order $p $n} else {lappend order $n $p}
        incr k
    }
    return $order
}

# SPINES
# Each spine is drawn at the end, from its lowest to its highest connection.
set spine_span [dict create]

# a metal1 strip from x left to the vss spine, with its vias up to metal4
proc tie {x y} {
    set xs [spine vss]
    rect metal1 [expr {$xs - 0.2}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $xs $y 1 4
    reach vss $y
}

# substrate ring: tap diffusion with a narrower strip of contacts and metal1 along its middle,
# so that the contact grid keeps its diffusion and implant enclosures
proc ring {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd hvpsc hvpsd} $type]
    frame $diffusion $x1 $y1 $x2 $y2 0.8
    frame $type [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] 0.36
    tie [expr {$x1 + 0.8}] [expr {$y1 + 0.4}]
}

# TRANSISTOR ROWS
# A row of multi-finger devices, read left to right: instance names, or x for a shorted dummy of
# one finger of the row's first device. Columns alternate drain and source from the left. A
# device's group (its name without the unit number) names its drain and source nets, and the
# side and net of its gate rail. Drains and sources reach metal3 buses across the row (offsets in
# um from the row's centre line), gates a metal3 rail over their pads.
# {x name} of each device of a row from x = 2, and the row's outer edges
proc row_layout {names} {
    global fet_gap
    set first [lindex [lsearch -all -inline -not -exact $names x] 0]
    set entries {}
    set x 2
    set last 0
    set xmin 1e9
    set xmax -1e9
    foreach name $names {
        set half [expr {$name eq "x" ? [half_width $first 1] : [half_width $name]}]
        if {$entries ne ""} {set x [expr {$x + $last + $half + $fet_gap}]}
        lappend entries [list $x $name]
        set last $half
        set xmin [expr {min($xmin, $x - $half - 1.5)}]
        set xmax [expr {max($xmax, $x + $half + 1.5)}]
    }
    return [list $entries $xmin $xmax]
}

# the rows share their rings' left edge, so that no two rings that meet form a notch there
proc fet_row {y names nets rails buses left} {
    lassign [row_layout $names] entries xmin xmax
    set first [lindex [lsearch -all -inline -not -exact $names x] 0]
    set widest 0
    foreach name $names {
        if {$name ne "x"} {set widest [expr {max($widest, [finger_w $name])}]}
    }
    set rail_nets [dict create]
    foreach entry $entries {
        lassign $entry x name
        set model [expr {$name eq "x" ? $first : $name}]
        set nf [expr {$name eq "x" ? 1 : [fingers $name]}]
        set w [finger_w $model]
        set l [size $model l]
        set pitch [expr {$l + 0.38}]
        set pad_y [expr {$w / 2.0 + 0.22}]
        set pad_w [expr {$l - 0.22}]
        if {$name eq "x"} {
            place [transistor $model 1] $x $y
            # drain, source and gate in one metal2 piece, tied to the ring above
            set half [expr {$pitch / 2.0 + 0.15}]
            rect metal2 [expr {$x - $half}] [expr {$y - $pad_y - 0.15}] [expr {$x + $half}] [expr {$y + $pad_y + 0.8}]
            cbox via1 $x [expr {$y + $pad_y + 0.6}] 0.4 0.4
            rect metal1 [expr {$x - 0.2}] [expr {$y + $pad_y + 0.4}] [expr {$x + 0.2}] [expr {$y + $widest / 2.0 + 1.4}]
            continue
        }
        place [transistor $name] $x $y
        set group [regsub {[0-9]*$} $name ""]
        lassign [dict get $nets $group] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            cbox via2 $cx [expr {$y + [dict get $buses $net]}] 0.2 0.3
        }
        # gate pads grow outwards to the metal2 minimum area
        lassign [dict get $rails $group] side net
        set ry [expr {$y + $side * $pad_y}]
        dict set rail_nets $ry $net
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            foreach s {-1 1} {
                rect metal2 [expr {$cx - $pad_w / 2.0}] [expr {$y + $s * ($pad_y - 0.145)}] \
                    [expr {$cx + $pad_w / 2.0}] [expr {$y + $s * ($pad_y + 0.505)}]
            }
            cbox via2 $cx $ry [expr {min(0.6, $pad_w)}] 0.29
        }
    }
    dict for {net offset} $buses {
        track $net [expr {$xmax - 3.0}] [expr {$y + $offset}] 0.3
    }
    dict for {ry net} $rail_nets {
        rect metal3 [expr {[spine $net] - 0.2}] [expr {$ry - 0.145}] [expr {$xmax - 3.0}] [expr {$ry + 0.145}]
        cbox via3 [spine $net] $ry 0.4 0.29
        reach $net $ry
    }
    set edge [expr {$widest / 2.0 + 1.0}]
    ring hvpsc $left [expr {$y - $edge - 0.8}] $xmax [expr {$y + $edge + 0.8}]
}

# RESISTOR ARRAYS
# Two chains of n bars interleaved ABBA. Links alternate bottom and top (first_side is the
# first link's); a link between neighbours is metal2, one that jumps over the other chain's
# pair is metal3. Each chain's ends (nets_a, nets_b: first, last) go by metal2 stubs to tracks
# in the channels below and above the row, or vss ends to the row's ring. With n odd, each
# chain has one end bar at an end of the array.
proc bar_pair {cell l pitch n x0 y first_side nets_a nets_b below above} {
    set head [expr {$l / 2.0 + 0.2}]
    set positions(a) {}
    set positions(b) {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        set letter [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
        lappend positions($letter) $i
        bar_place $cell [expr {$x0 + $i * $pitch}] $y $head
    }
    bar_dummies $cell $x0 [expr {2 * $n}] $pitch $y $head $below
    foreach letter {a b} {
        bar_links $positions($letter) $x0 $pitch $y $head $first_side [set nets_$letter] $below $above
    }
}

# one chain of n neighbouring bars, as bar_pair draws each of its two
proc bar_chain {cell l pitch n x0 y first_side nets below above} {
    set head [expr {$l / 2.0 + 0.2}]
    set positions {}
    for {set i 0} {$i < $n} {incr i} {
        lappend positions $i
        bar_place $cell [expr {$x0 + $i * $pitch}] $y $head
    }
    bar_dummies $cell $x0 $n $pitch $y $head $below
    bar_links $positions $x0 $pitch $y $head $first_side $nets $below $above
}

# heads grow outwards to the metal2 minimum area
proc bar_place {cell x y head} {
    place $cell $x $y
    foreach side {-1 1} {
        rect metal2 [expr {$x - 0.18}] [expr {$y + $side * ($head - 0.145)}] \
            [expr {$x + 0.18}] [expr {$y + $side * ($head + 0.345)}]
    }
}

proc bar_links {p x0 pitch y head first_side nets below above} {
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

proc pitch_of {name} {
    global bar_space
    return [expr {[size $name w] + $bar_space}]
}

# DRAWING
proc build {} {
    global array_gap track_pitch spine_nets spine_span

    load autia_post
    select top cell
    delete

    set diode_resistor [chain DIODE_RESISTOR*]
    set tail_resistor_p [chain TAIL_RESISTOR_P*]
    set tail_resistor_n [chain TAIL_RESISTOR_N*]
    set degeneration [chain DEGENERATION*]
    set load_p [chain LOAD_P*]
    set load_n [chain LOAD_N*]
    foreach {p n} [list $tail_resistor_p $tail_resistor_n $load_p $load_n] {
        if {[llength $p] != [llength $n] || [size [lindex $p 0] l] != [size [lindex $n 0] l]
                || [size [lindex $p 0] w] != [size [lindex $n 0] w]} {
            error "unmatched chains [lindex $p 0] and [lindex $n 0]"
        }
    }

    # x of the bottom row's arrays: each has a dummy bar one pitch beyond its ends, and
    # array_gap of space between the dummy bars of neighbouring arrays
    set diode_w [size [lindex $diode_resistor 0] w]
    set tail_w [size [lindex $tail_resistor_p 0] w]
    set degeneration_w [size [lindex $degeneration 0] w]
    set diode_pitch [pitch_of [lindex $diode_resistor 0]]
    set tail_pitch [pitch_of [lindex $tail_resistor_p 0]]
    set degeneration_pitch [pitch_of [lindex $degeneration 0]]
    set x_diode [expr {2 + $diode_pitch}]
    set x_tail [expr {$x_diode + [llength $diode_resistor] * $diode_pitch \
        + ($diode_w + $tail_w) / 2.0 + $array_gap + $tail_pitch}]
    set x_degeneration [expr {$x_tail + 2 * [llength $tail_resistor_p] * $tail_pitch \
        + ($tail_w + $degeneration_w) / 2.0 + $array_gap + $degeneration_pitch}]
    set bottom_right [expr {$x_degeneration + [llength $degeneration] * $degeneration_pitch \
        + $degeneration_w / 2.0 + 2.5}]

    # y of the rows: each ring clears its bars' heads, each channel its rings
    set ring_low 0
    set longest 0
    foreach name [concat $diode_resistor $tail_resistor_p $degeneration] {
        set longest [expr {max($longest, [size $name l])}]
    }
    set bottom_half [expr {$longest / 2.0 + 2.0}]
    set y_bottom [expr {$ring_low + $bottom_half}]
    set ring_high [expr {$y_bottom + $bottom_half}]
    set tail_nets {tail_p tail_n diode_source source_p source_n}
    set tail_channel_y [expr {$ring_high + 1.8}]
    set fets_low [expr {$tail_channel_y + ([llength $tail_nets] - 1) * $track_pitch + 1.4}]
    set tail_fet_w [finger_w [lindex [instances TAIL_P*] 0]]
    set pair_w [finger_w [lindex [instances INPUT_P*] 0]]
    set cascode_w [finger_w [lindex [instances CASCODE_P*] 0]]
    set y_tail [expr {$fets_low + $tail_fet_w / 2.0 + 1.8}]
    set tail_units [llength [concat [instances TAIL_P*] [instances TAIL_N*]]]
    set y_pair [expr {$y_tail + ($tail_units - 1) * ($tail_fet_w + 3.6) + ($tail_fet_w + $pair_w) / 2.0 + 3.6}]
    set y_cascode [expr {$y_pair + ($pair_w + $cascode_w) / 2.0 + 3.6}]
    set output_nets {outp outn}
    set output_y [expr {$y_cascode + $cascode_w / 2.0 + 1.8 + 1.4}]
    set load_l [size [lindex $load_p 0] l]
    set load_half [expr {$load_l / 2.0 + 2.0}]
    set load_low [expr {$output_y + ([llength $output_nets] - 1) * $track_pitch + 1.5}]
    set y_load [expr {$load_low + $load_half}]
    set load_high [expr {$y_load + $load_half}]
    set supply_y [expr {$load_high + 1.4}]

    # bottom row: diode resistor, tail resistors ABBA, degeneration
    channel bottom_ring 0 {} [expr {$ring_low + 0.4}]
    channel tails $tail_channel_y $tail_nets [expr {$ring_high - 0.4}]
    bar_chain [bar [lindex $diode_resistor 0]] [size [lindex $diode_resistor 0] l] $diode_pitch \
        [llength $diode_resistor] $x_diode $y_bottom -1 {diode_source vss} bottom_ring tails
    bar_pair [bar [lindex $tail_resistor_p 0]] [size [lindex $tail_resistor_p 0] l] $tail_pitch \
        [llength $tail_resistor_p] $x_tail $y_bottom -1 {tail_p vss} {tail_n vss} bottom_ring tails
    # both ends on top, so that the chain is mirrored about its middle
    if {[llength $degeneration] % 2 != 0} {error "the degeneration needs an even number of segments"}
    bar_chain [bar [lindex $degeneration 0]] [size [lindex $degeneration 0] l] $degeneration_pitch \
        [llength $degeneration] $x_degeneration $y_bottom -1 {source_p source_n} bottom_ring tails
    ring psc -1 $ring_low $bottom_right $ring_high
    channel_draw tails

    # TRANSISTOR ROWS
    # tails: one unit a row, the halves ABBA from the bottom, the diode at the end of the last;
    # pair: units ABAB; cascodes: halves ABBA
    set tail_rows {}
    foreach unit [abba [instances TAIL_P*] [instances TAIL_N*]] {
        lappend tail_rows [list x $unit x]
    }
    lset tail_rows end [concat [lindex $tail_rows end] DIODE x]
    set pair_row x
    foreach p [instances INPUT_P*] n [instances INPUT_N*] {
        if {$p eq "" || $n eq ""} {error "unequal pair halves"}
        lappend pair_row $p $n
    }
    lappend pair_row x
    set cascode_row [concat x [abba [instances CASCODE_P*] [instances CASCODE_N*]] x]
    set left 1e9
    foreach row [concat $tail_rows [list $pair_row $cascode_row]] {
        lassign [row_layout $row] - xmin
        set left [expr {min($left, $xmin)}]
    }

    set tail_nets {TAIL_P {source_p tail_p} TAIL_N {source_n tail_n} DIODE {ibp diode_source}}
    set tail_rails {TAIL_P {1 ibp} TAIL_N {1 ibp} DIODE {1 ibp}}
    set y $y_tail
    foreach row $tail_rows {
        set buses [dict create source_p 3.5 tail_p 2.1 tail_n -2.1 source_n -3.5]
        if {"DIODE" in $row} {
            set buses [dict merge $buses {ibp 0.7 diode_source -0.7}]
        }
        fet_row $y $row $tail_nets $tail_rails $buses $left
        set y [expr {$y + $tail_fet_w + 3.6}]
    }

    set outer [expr {0.85 * ($pair_w / 2.0 - 0.6)}]
    set inner [expr {0.28 * ($pair_w / 2.0 - 0.6)}]
    fet_row $y_pair $pair_row {INPUT_P {drain_n source_p} INPUT_N {drain_p source_n}} \
        {INPUT_P {1 inp} INPUT_N {-1 inn}} \
        [list drain_n $outer source_p $inner source_n -$inner drain_p -$outer] $left

    set outer [expr {0.85 * ($cascode_w / 2.0 - 0.6)}]
    set inner [expr {0.28 * ($cascode_w / 2.0 - 0.6)}]
    fet_row $y_cascode $cascode_row {CASCODE_P {outn drain_n} CASCODE_N {outp drain_p}} \
        {CASCODE_P {1 vdd} CASCODE_N {1 vdd}} \
        [list outn $outer drain_n $inner drain_p -$inner outp -$outer] $left

    # loads: two chains ABBA, outputs down to the cascodes, vdd up
    set load_pitch [pitch_of [lindex $load_p 0]]
    set load_w [size [lindex $load_p 0] w]
    set x_load [expr {1.5 + $load_w / 2.0 + $load_pitch}]
    channel outputs $output_y $output_nets [expr {$load_low + 0.4}]
    channel supply $supply_y {vdd}
    bar_pair [bar [lindex $load_p 0]] $load_l $load_pitch [llength $load_p] $x_load \
        $y_load -1 {vdd outp} {vdd outn} outputs supply
    set load_right [expr {$x_load + 2 * [llength $load_p] * $load_pitch + $load_w / 2.0 + 2.5}]
    ring psc -1 $load_low $load_right $load_high
    channel_draw outputs
    channel_draw supply

    # BOOST CAPACITOR
    # The top plate (source_p) comes down to a Metal5 strip above the capacitor, the bottom plate
    # (source_n) leaves on Metal5 below it.
    set boost_w [size BOOST w]
    set boost_l [size BOOST l]
    set boost [device cap_cmim w $boost_w l $boost_l]
    set half_x [expr {$boost_w / 2.0 + 0.6}]
    set half_y [expr {$boost_l / 2.0 + 0.6}]
    set bx [expr {[spine vss] - 4 - $half_x}]
    set by $y_pair
    place $boost $bx $by
    set plate [expr {$boost_l / 2.0 - 0.2}]
    rect metal6 [expr {$bx - 0.82}] [expr {$by + $plate - 0.3}] [expr {$bx + 0.82}] [expr {$by + $plate + 3.4}]
    top_plate_down source_p $bx [expr {$by + $plate + 2.1}]
    set bottom [expr {$by - $half_y + 0.3}]
    rect metal5 [expr {$bx - 2}] [expr {$bottom - 0.9}] [expr {[spine source_n] + 0.3}] $bottom
    cbox via4 [spine source_n] [expr {$bottom - 0.45}] 0.4 0.4
    reach source_n [expr {$bottom - 0.45}]

    # SPINES AND PORTS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    foreach net {vdd vss inp inn ibp outp outn} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        port make
    }
}

if {[catch build error]} {
    puts stderr "autia_post.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_post.gds
quit -noprompt
