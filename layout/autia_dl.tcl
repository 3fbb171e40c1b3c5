source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_dl.sp

# draw.tcl's finger width divides as integers, and the wide sink's fingers are 2.5 um
proc finger_w {name} {
    return [expr {double([size $name w]) / [fingers $name]}]
}

# PLACEMENT
# From the bottom: the sense resistors interleaved between dummy bars with the wide sink's
# resistor beside them, then the NMOS rows (wide sink with its clamp copies and the preset's
# replica, mirror and small devices, loads ABBA, the preset window and its switches) and the PMOS
# rows in one n-well (mirror and small devices, the pair ABBA with end dummies). Every net rises
# on its own metal4 spine left of the rows; Cint stands left of the spines.
set fet_gap 1.4            ;# between the diffusions of neighbouring devices
set track_pitch 1.0
set spine_pitch 2.0
set spine_nets {vss vdd adapt adaptb delay delay_hold delayb window_top window windowb
    preset preset_feed ibd ng pg lift low high wide_source dref tail mirror pair_out vint
    sense_n sense_p outn outp}
set spine_right -4

# one generated cell for each device type and size
set cells [dict create]

proc half_width {name} {
    return [expr {[fingers $name] * ([size $name l] + 0.38) / 2.0 + 0.15}]
}

proc transistor {type name {bottom_contact 1}} {
    global cells
    set key [list $type [finger_w $name] [size $name l] [fingers $name] $bottom_contact]
    if {![dict exists $cells $key]} {
        dict set cells $key [device sg13_hv_$type w [finger_w $name] l [size $name l] \
            nf [fingers $name] guard 0 botc $bottom_contact]
    }
    return [dict get $cells $key]
}

# the segments of a chain, which must all be of one size
proc chain {pattern} {
    set names [instances $pattern]
    if {$names eq ""} {error "no instances $pattern in the netlist"}
    foreach name $names {
        foreach key {w l b} {
            if {[size $name $key] != [size [lindex $names 0] $key]} {
                error "X$name differs in $key from the rest of its chain"
            }
        }
    }
    if {[size [lindex $names 0] b] != 0} {error "X$pattern: resistor segments must be straight bars (b=0)"}
    return $names
}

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

# from a ring's metal1 up to metal3 and along a track to the net's spine
proc tie {net x y} {
    cbox metal1 $x $y 0.6 0.6
    stack $x $y 1 3
    track $net $x $y
}

# tap ring: diffusion with a narrower strip of contacts and metal1 along its middle, so that the
# contact grid keeps its diffusion and implant enclosures; p taps on vss, n taps on vdd
proc ring {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd hvpsc hvpsd hvnsc hvnsd} $type]
    frame $diffusion $x1 $y1 $x2 $y2 0.8
    frame $type [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] 0.36
    tie [expr {$type eq "hvnsc" ? "vdd" : "vss"}] [expr {$x1 + 0.4}] [expr {$y1 + 0.4}]
}

# CHANNELS
# tracks at track pitch from y; the ring's net, where given, lands on the centre of a ring's side
proc channel {name y nets {ring_net ""} {ring_y ""}} {
    global channel_tracks channel_reach channel_ring track_pitch
    set channel_reach($name) [dict create]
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
proc bar_end {net x y channel {w 0.36}} {
    global channel_tracks channel_reach channel_ring
    set ty [dict get $channel_tracks($channel) $net]
    rect metal2 [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] $ty
    if {$net eq $channel_ring($channel)} {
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

# TRANSISTOR ROWS
# A row of multi-finger devices drawn without bottom gate contacts: each entry is
# {name drain gate source}. Every drain and source column goes down by a metal2 stub to its
# net's track in the channel below, or to the ring's bottom side where it is on the ring's net;
# every gate goes up to its track in the channel above. Devices sit gap apart from x.
proc stub_row {type x y entries below above {gap 3.0}} {
    set ring_net [expr {$type eq "pmos" ? "vdd" : "vss"}]
    # the generator moves the diffusion 0.095 um down when it leaves out the bottom contacts
    set centre [expr {$y - 0.095}]
    lassign [stub_ring $x $y $entries $gap] x1 y1 x2 y2
    channel ${below}_ring 0 {} $ring_net [expr {$y1 + 0.4}]
    set x [expr {$x1 + 2}]
    foreach entry $entries {
        lassign $entry name drain gate source
        set half [half_width $name]
        set x [expr {$x + $half}]
        place [transistor $type $name 0] $x $y
        set nf [fingers $name]
        set w [finger_w $name]
        set l [size $name l]
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            # the stripes of the narrowest devices are below the metal1 minimum area: grow them down
            if {$w < 0.5} {
                rect metal1 [expr {$cx - 0.15}] [expr {$centre - $w / 2.0 - 0.25}] [expr {$cx + 0.15}] $centre
            }
            set channel [expr {$net eq $ring_net ? "${below}_ring" : $below}]
            bar_end $net $cx $centre $channel
        }
        set pad [expr {$centre + $w / 2.0 + 0.22}]
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            bar_end $gate $cx $pad $above [expr {min(0.36, $l - 0.22)}]
        }
        set x [expr {$x + $half + $gap}]
    }
    ring [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}] $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# the ring around a stub row whose first device's left edge is 2 um right of x
proc stub_ring {x y entries gap} {
    set high 0
    set width [expr {-$gap}]
    foreach entry $entries {
        set name [lindex $entry 0]
        set high [expr {max($high, [finger_w $name])}]
        set width [expr {$width + 2 * [half_width $name] + $gap}]
    }
    set centre [expr {$y - 0.095}]
    return [list $x [expr {$centre - $high / 2.0 - 2.0}] [expr {$x + $width + 4}] [expr {$centre + $high / 2.0 + 2.6}]]
}

# A row of multi-finger devices of wide fingers with bottom and top gate contacts. Columns
# alternate drain and source from the left; nets gives each device's drain and source, rails the
# side and net of its gate rail. Drains and sources reach metal3 buses across the row (at
# fractions of the half-width left inside the contact stripes), gates a metal3 rail over their
# pads. Dummies (x) are one finger of the row's size with every terminal on the ring.
proc fet_row {type x0 y names nets rails buses} {
    global fet_gap
    set first [lsearch -inline -not -exact $names x]
    set w [finger_w $first]
    set l [size $first l]
    set pitch [expr {$l + 0.38}]
    set dummy_cell [device sg13_hv_$type w $w l $l nf 1 guard 0]
    set reach [expr {$w / 2.0 - 0.6}]
    set pad_y [expr {$w / 2.0 + 0.22}]
    set pad_w [expr {$l - 0.22}]
    set edge [expr {$w / 2.0 + 1.0}]
    set x $x0
    set last 0
    set xmin 1e9
    set xmax -1e9
    foreach name $names {
        set nf [expr {$name eq "x" ? 1 : [fingers $name]}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        if {$last > 0} {set x [expr {$x + $last + $half + $fet_gap}]}
        set last $half
        set xmin [expr {min($xmin, $x - $half - 1.0)}]
        set xmax [expr {max($xmax, $x + $half + 1.0)}]
        if {$name eq "x"} {
            place $dummy_cell $x $y
            # drain, source and gate in one metal2 piece, tied to the ring above
            set half [expr {$pitch / 2.0 + 0.15}]
            rect metal2 [expr {$x - $half}] [expr {$y - $pad_y - 0.15}] [expr {$x + $half}] [expr {$y + $pad_y + 0.8}]
            cbox via1 $x [expr {$y + $pad_y + 0.6}] 0.4 0.4
            rect metal1 [expr {$x - 0.2}] [expr {$y + $pad_y + 0.4}] [expr {$x + 0.2}] [expr {$y + $edge + 0.4}]
            continue
        }
        if {[finger_w $name] != $w || [size $name l] != $l} {error "X$name: a bus row needs one finger size"}
        place [transistor $type $name] $x $y
        lassign [dict get $nets $name] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            cbox via2 $cx [expr {$y + [dict get $buses $net] * $reach}] 0.2 0.3
        }
        # gate pads grow outwards to the metal2 minimum area
        lassign [dict get $rails $name] side
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            foreach s {-1 1} {
                rect metal2 [expr {$cx - $pad_w / 2.0}] [expr {$y + $s * ($pad_y - 0.145)}] \
                    [expr {$cx + $pad_w / 2.0}] [expr {$y + $s * ($pad_y + 0.505)}]
            }
            cbox via2 $cx [expr {$y + $side * $pad_y}] [expr {min(0.6, $pad_w)}] 0.29
        }
    }
    dict for {net offset} $buses {
        track $net [expr {$xmax - 0.8}] [expr {$y + $offset * $reach}] 0.3
    }
    set drawn {}
    dict for {name rail} $rails {
        if {$rail in $drawn} continue
        lappend drawn $rail
        lassign $rail side net
        set ry [expr {$y + $side * $pad_y}]
        rect metal3 [expr {[spine $net] - 0.2}] [expr {$ry - 0.145}] [expr {$xmax - 0.8}] [expr {$ry + 0.145}]
        cbox via3 [spine $net] $ry 0.4 0.29
        reach $net $ry
    }
    set box [list [expr {$xmin - 1}] [expr {$y - $edge - 0.8}] [expr {$xmax + 1}] [expr {$y + $edge + 0.8}]]
    ring [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}] {*}$box
    return $box
}

# a stub row whose ring starts 1.6 um above low_top, its drains and sources on the channel below
# and its gates on a new channel above of gate_nets; gives the top of that channel
proc row {type entries gap low_top below above gate_nets} {
    set y [expr {$low_top + 1.6 - [lindex [stub_ring 0 0 $entries $gap] 1]}]
    set box [stub_ring 0 $y $entries $gap]
    set gate_top [channel $above [expr {[lindex $box 3] + 1.8}] $gate_nets]
    stub_row $type 0 $y $entries $below $above $gap
    channel_draw $below
    return $gate_top
}

# RESISTOR ARRAYS
# Bars at a pitch from x0, each chain a list of bar positions. Links alternate bottom and top
# (first_side is the first link's); a link between neighbours is metal2, one that jumps over the
# other chain's bars is metal3. Each chain's ends (first, last net) go by metal2 stubs to tracks
# in the channels below and above the row, or to the ring where the end is on its net.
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

# DRAWING
proc build {} {
    global spine_nets spine_span track_pitch fet_gap

    load autia_dl
    select top cell
    delete

    # RESISTORS
    # The sense chains interleave ABBA from outp's first bar, so that the array's ends are
    # balanced, with a dummy bar at both ends; both chains end at the top, where their channel is.
    set sense_p [chain SENSE_RESISTOR_P*]
    set sense_n [chain SENSE_RESISTOR_N*]
    set wide [chain WIDE_RESISTOR*]
    if {[llength $sense_p] != [llength $sense_n]} {error "the sense chains differ in length"}
    set sense_count [expr {2 * [llength $sense_p]}]
    if {$sense_count % 4} {error "ABBA needs an even number of bars a side"}
    set sense_w [size [lindex $sense_p 0] w]
    set sense_l [size [lindex $sense_p 0] l]
    set wide_w [size [lindex $wide 0] w]
    set wide_l [size [lindex $wide 0] l]
    set sense_pitch [expr {$sense_w + 1.1}]
    set wide_pitch [expr {$wide_w + 1.2}]
    set longest [expr {max($sense_l, $wide_l)}]
    set ring_low 0
    set y_bars [expr {$ring_low + $longest / 2.0 + 2.0}]
    set ring_high [expr {$y_bars + $longest / 2.0 + 2.0}]
    set x_sense [expr {2.5 + $sense_pitch}]
    set x_wide [expr {$x_sense + $sense_count * $sense_pitch + 2.5 + $wide_w / 2.0}]
    set bars_right [expr {$x_wide + ([llength $wide] - 1) * $wide_pitch + $wide_w / 2.0 + 2.5}]

    channel bars_low 0 {} vss [expr {$ring_low + 0.4}]
    set above_y [expr {$ring_high + 1.8}]
    set above_top [channel above $above_y {outp sense_p outn sense_n wide_source} vss [expr {$ring_high - 0.4}]]
    set p {}
    set n {}
    for {set i 0} {$i < $sense_count} {incr i} {
        if {$i % 4 == 0 || $i % 4 == 3} {lappend p $i} else {lappend n $i}
    }
    set sense_cell [device rppd w $sense_w l $sense_l guard 0 bar 0]
    bars $sense_cell $sense_l $sense_pitch $x_sense $y_bars -1 \
        [list $p {outp sense_p} $n {outn sense_n}] bars_low above
    bar_dummies $sense_cell $x_sense $sense_count $sense_pitch $y_bars [expr {$sense_l / 2.0 + 0.2}] bars_low
    set wide_cell [device rsil w $wide_w l $wide_l guard 0 bar 0]
    set chain_positions {}
    for {set i 0} {$i < [llength $wide]} {incr i} {lappend chain_positions $i}
    bars $wide_cell $wide_l $wide_pitch $x_wide $y_bars -1 [list $chain_positions {wide_source vss}] bars_low above
    ring psc -1 $ring_low $bars_right $ring_high
    channel_draw above

    # NMOS ROWS
    # Each row's gate tracks lie below the next row's drain and source tracks in the channel
    # between them, so that the two rows' stubs never meet.
    # the wide sink between its two clamp copies and the preset's replica, all on one source and
    # the vint rail
    set low_top [channel wide_low [expr {$above_top + 2.0}] {dref high low preset wide_source}]
    set entries {{LOW_REPLICA low vint wide_source} {WIDE dref vint wide_source}
        {HIGH_REPLICA high vint wide_source} {PRESET_REPLICA preset vint wide_source}}
    set gate_top [row nmos $entries 1.5 $low_top wide_low wide_high {vint}]

    # mirror, switches, inverter and the low clamp
    set entries {
        {INVERTER_N adaptb adapt vss} {SWITCH ibd adapt ng} {DIODE_OFF ng adaptb vss}
        {FLOOR dref ng vss} {DIODE ng ng vss} {FEED pg ng vss}
        {VINT_OFF vint adaptb vss} {LOW_CLAMP lift low vint}
    }
    set low_top [channel mirror_low [expr {$gate_top + 1.0}] {adaptb ibd ng dref pg vint lift}]
    channel_draw wide_high
    set gate_top [row nmos $entries 3.0 $low_top mirror_low mirror_high {adapt adaptb ng low}]

    # loads ABBA, gates on the mirror
    set entries {{LOAD_D1 mirror mirror vss} {LOAD_O1 pair_out mirror vss}
        {LOAD_O2 pair_out mirror vss} {LOAD_D2 mirror mirror vss}}
    set low_top [channel load_low [expr {$gate_top + 1.0}] {mirror pair_out}]
    channel_draw mirror_high
    set gate_top [row nmos $entries 3.0 $low_top load_low load_high {mirror}]

    # preset window and the switches it drives
    set entries {
        {DELAY_SOURCE delay ng vss} {DELAY_CAP vss delay vss}
        {DELAY_INVERTER_N delayb delay vss} {DELAY_HOLD delay delayb delay_hold}
        {DELAY_HOLD_ENABLE delay_hold adapt vss} {WINDOW_NA window adaptb vss}
        {WINDOW_ND window delayb vss} {WINDOW_INVERTER_N windowb window vss}
        {PRESET_SWITCH preset window vint} {OUTPUT_SWITCH pair_out windowb vint}
        {OUTPUT_PARK pair_out window mirror}
    }
    set low_top [channel window_low [expr {$gate_top + 1.0}] {delay delayb delay_hold window windowb
        preset pair_out vint mirror}]
    channel_draw load_high
    set gate_top [row nmos $entries 3.0 $low_top window_low window_high {ng delay delayb adapt adaptb
        window windowb}]
    channel_draw window_high

    # PMOS ROWS
    # mirror and small devices, then the pair ABBA, in one n-well on vdd
    set well_low [expr {$gate_top + 1.5}]
    set entries {
        {INVERTER_P adaptb adapt vdd} {PDIODE_OFF pg adapt vdd} {PDIODE pg pg vdd}
        {TAIL tail pg vdd} {LOW_SUPPLY lift pg vdd} {HIGH_REFERENCE high pg vdd}
        {LOW_REFERENCE low pg vdd} {HIGH_CLAMP mirror high tail}
        {PRESET_SOURCE preset_feed pg vdd} {PRESET_HEADER preset windowb preset_feed}
        {DELAY_PRESET delay adapt vdd} {DELAY_INVERTER_P delayb delay vdd}
        {WINDOW_PA window_top adaptb vdd} {WINDOW_PD window delayb window_top}
        {WINDOW_INVERTER_P windowb window vdd}
    }
    set low_top [channel pmos_low [expr {$well_low + 2.5}] {adaptb pg tail lift high low mirror
        preset_feed preset delay delayb window_top window windowb}]
    set gate_top [row pmos $entries 3.0 $low_top pmos_low pmos_high {adapt pg high adaptb delay delayb
        window windowb}]
    channel_draw pmos_high
    set well_left -1.0
    set well_right [lindex [stub_ring 0 0 $entries 3.0] 2]

    set pair_row {x PAIR_P1 PAIR_N1 PAIR_N2 PAIR_P2 x}
    set pair_nets [dict create]
    set pair_rails [dict create]
    foreach name {PAIR_P1 PAIR_P2} {
        dict set pair_nets $name {mirror tail}
        dict set pair_rails $name {1 sense_p}
    }
    foreach name {PAIR_N1 PAIR_N2} {
        dict set pair_nets $name {pair_out tail}
        dict set pair_rails $name {-1 sense_n}
    }
    set y [expr {$gate_top + 2.0 + [finger_w PAIR_P1] / 2.0 + 1.8}]
    set box [fet_row pmos 2 $y $pair_row $pair_nets $pair_rails {mirror 0.75 tail 0 pair_out -0.75}]
    set well_left [expr {min($well_left, [lindex $box 0])}]
    set well_right [expr {max($well_right, [lindex $box 2])}]
    rect nwell [expr {$well_left - 1.0}] $well_low [expr {$well_right + 1.0}] [expr {[lindex $box 3] + 1.0}]

    # CINT
    # top plate on vint, down to a metal5 strip into the vint spine; bottom plate on metal5 to vss
    set cap_w [size CINT w]
    set cap_l [size CINT l]
    set half [expr {$cap_l / 2.0 + 0.6}]
    set cx [expr {[spine vss] - 4.6 - $cap_w / 2.0}]
    set cy [expr {$ring_low + $half}]
    place [device cap_cmim w $cap_w l $cap_l] $cx $cy
    set plate [expr {$cap_l / 2.0 - 0.2}]
    rect metal6 [expr {$cx - 0.82}] [expr {$cy + $plate - 0.3}] [expr {$cx + 0.82}] [expr {$cy + $plate + 3.4}]
    top_plate_down vint $cx [expr {$cy + $plate + 2.1}]
    set bottom [expr {$cy - $half + 0.3}]
    rect metal5 [expr {$cx - 2}] [expr {$bottom - 0.9}] [expr {[spine vss] + 0.3}] $bottom
    cbox via4 [spine vss] [expr {$bottom - 0.45}] 0.4 0.4
    reach vss [expr {$bottom - 0.45}]

    # SPINES AND PORTS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    # ports in the schematic's order; vint, which the bench probes, is a label only
    foreach net {vdd vss adapt outp outn ibd dref vint} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        if {$net ne "vint"} {
            port make
        }
    }
}

if {[catch build error]} {
    puts stderr "autia_dl.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_dl.gds
quit -noprompt
