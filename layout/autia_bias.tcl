source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_bias.sp

# PLACEMENT
# From the bottom: the rsil chains, with the small devices, the cascode and detector row and the
# threshold row right of them; the core's three rows; the PMOS cascodes and tops in one n-well.
# Every net rises on its own metal4 spine left of the rows.
set fet_gap 1.4            ;# between the diffusions of neighbouring devices
set array_gap 2.5          ;# between the threshold array's dummy bars and its neighbours
set track_pitch 1.0
set spine_pitch 2.0
set spine_nets {vss vdd on onb ibc ibp ibf ibd ibc_top ibp_top ibf_top ibd_top left_top right_top
    pcascode ncascode pgate ngate right_bottom nr sense st_a st_b kick_enable threshold_top threshold_drain threshold_gate
    threshold_mirror threshold_mirror_top}
set spine_right -4

# The core's 3 x 3 units, the unit in the middle. Tops and cascodes read left to right, mirrored
# about the core's pair; x is a shorted dummy. The ibp tops mirror the threshold branch, so they
# sit with its diode's tops in the cascode row, each pair about the same centre.
set core_rows {
    {x MULTIPLE1 MULTIPLE2 MULTIPLE3 x}
    {x MULTIPLE4 UNIT MULTIPLE5 x}
    {x MULTIPLE6 MULTIPLE7 MULTIPLE8 x}
}
set top_row {x THRESHOLD_SOURCE_TOP IBC_TOP1 IBF_TOP1 LEFT_TOP NCASCODE_SOURCE RIGHT_TOP IBF_TOP2
    IBC_TOP2 IBD_TOP IBD_CASCODE x}
set cascode_row {x THRESHOLD_MIRROR_TOP1 IBP_TOP1 THRESHOLD_MIRROR_CASCODE1 IBP_CASCODE1
    IBC_CASCODE1 IBF_CASCODE1 LEFT_CASCODE THRESHOLD_SOURCE_CASCODE RIGHT_CASCODE IBF_CASCODE2
    IBC_CASCODE2 IBP_CASCODE2 THRESHOLD_MIRROR_CASCODE2 IBP_TOP2 THRESHOLD_MIRROR_TOP2 x}

# drain and source of each PMOS in the n-well
set well_nets {
    THRESHOLD_SOURCE_TOP {threshold_top vdd} THRESHOLD_SOURCE_CASCODE {threshold_drain threshold_top}
    THRESHOLD_MIRROR_TOP {threshold_mirror_top vdd}
    THRESHOLD_MIRROR_CASCODE {threshold_mirror threshold_mirror_top}
    IBP_TOP {ibp_top vdd} IBP_CASCODE {ibp ibp_top} IBC_TOP {ibc_top vdd} IBC_CASCODE {ibc ibc_top}
    IBF_TOP {ibf_top vdd} IBF_CASCODE {ibf ibf_top} IBD_TOP {ibd_top vdd} IBD_CASCODE {ibd ibd_top}
    LEFT_TOP {left_top vdd}
    LEFT_CASCODE {ngate left_top} RIGHT_TOP {right_top vdd} RIGHT_CASCODE {pgate right_top}
    NCASCODE_SOURCE {ncascode vdd}
}

# half the height of a row's ring, from the row's centre line
proc ring_half {names} {
    set w 0
    foreach name $names {
        if {$name ne "x"} {set w [expr {max($w, [finger_w $name])}]}
    }
    return [expr {$w / 2.0 + 1.8}]
}

proc half_width {name} {
    return [expr {[fingers $name] * ([size $name l] + 0.38) / 2.0 + 0.15}]
}

# one generated cell for each device type and size
set cells [dict create]

proc transistor {type name {bottom_contact 1}} {
    global cells
    set key [list $type [finger_w $name] [size $name l] [fingers $name] $bottom_contact]
    if {![dict exists $cells $key]} {
        dict set cells $key [device sg13_hv_$type w [finger_w $name] l [size $name l] \
            nf [fingers $name] guard 0 botc $bottom_contact]
    }
    return [dict get $cells $key]
}

# SPINES
# Each spine is drawn at the end, from its lowest to its highest connection.
set spine_span [dict create]

# from a ring's metal1 up to metal3 and along a track to the net's spine, so that no tie crosses
# another ring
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

# {x name} for each device of a row, x from x0; a dummy (x) is one finger of the dummy's size
proc row_entries {x0 names dummy_half} {
    global fet_gap
    set entries {}
    set x $x0
    set last 0
    foreach name $names {
        set half [expr {$name eq "x" ? $dummy_half : [half_width $name]}]
        if {$entries ne ""} {
            set x [expr {$x + $last + $half + $fet_gap}]
        }
        lappend entries [list $x $name]
        set last $half
    }
    return $entries
}

# TRANSISTOR ROWS
# A row of multi-finger devices of 10 um fingers. Columns alternate drain and source from the
# left; nets gives each device's drain and source, rails the side and net of its gate rail.
# Drains and sources reach metal3 buses across the row (at fractions of the half-width left inside
# the contact stripes), gates a metal3 rail over their pads. Dummies (x) are one finger of dummy's
# size ({w l}) with every terminal on the ring.
proc fet_row {type x0 y names nets rails buses dummy} {
    if {"x" in $names} {
        lassign $dummy dummy_w dummy_l
        set dummy_pitch [expr {$dummy_l + 0.38}]
        set dummy_cell [device sg13_hv_$type w $dummy_w l $dummy_l nf 1 guard 0]
    } else {
        set dummy_pitch 0
    }
    set entries [row_entries $x0 $names [expr {$dummy_pitch / 2.0 + 0.15}]]
    set w_low 1e9
    foreach name $names {
        set w [expr {$name eq "x" ? $dummy_w : [finger_w $name]}]
        set w_low [expr {min($w_low, $w)}]
    }
    set reach [expr {$w_low / 2.0 - 0.6}]
    set rail_y [expr {$w_low / 2.0 + 0.22}]
    set xmin 1e9
    set xmax -1e9
    foreach entry $entries {
        lassign $entry x name
        set half [expr {$name eq "x" ? $dummy_pitch / 2.0 + 0.15 : [half_width $name]}]
        set xmin [expr {min($xmin, $x - $half - 1.0)}]
        set xmax [expr {max($xmax, $x + $half + 1.0)}]
    }
    set edge [expr {[ring_half $names] - 0.8}]
    foreach entry $entries {
        lassign $entry x name
        if {$name eq "x"} {
            place $dummy_cell $x $y
            # drain, source and gate in one metal2 piece, tied to the ring above
            set pad_y [expr {$dummy_w / 2.0 + 0.22}]
            set half [expr {$dummy_pitch / 2.0 + 0.15}]
            rect metal2 [expr {$x - $half}] [expr {$y - $pad_y - 0.15}] [expr {$x + $half}] [expr {$y + $pad_y + 0.8}]
            cbox via1 $x [expr {$y + $pad_y + 0.6}] 0.4 0.4
            rect metal1 [expr {$x - 0.2}] [expr {$y + $pad_y + 0.4}] [expr {$x + 0.2}] [expr {$y + $edge + 0.4}]
            continue
        }
        place [transistor $type $name] $x $y
        set nf [fingers $name]
        set l [size $name l]
        set pitch [expr {$l + 0.38}]
        lassign [dict get $nets $name] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            cbox via2 $cx [expr {$y + [dict get $buses $net] * $reach}] 0.2 0.3
        }
        # the via sits on the device's own pad, the rail where the narrowest device's pads are
        lassign [dict get $rails $name] side
        set pad_y [expr {[finger_w $name] / 2.0 + 0.22}]
        set pad_w [expr {$l - 0.22}]
        for {set k 0} {$k < $nf} {incr k} {
            set cx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            cbox via2 $cx [expr {$y + $side * $pad_y}] [expr {min(0.6, $pad_w)}] 0.29
            rect metal3 [expr {$cx - 0.3}] [expr {$y + $side * ($rail_y - 0.145)}] \
                [expr {$cx + 0.3}] [expr {$y + $side * ($pad_y + 0.145)}]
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
        set ry [expr {$y + $side * $rail_y}]
        rect metal3 [expr {[spine $net] - 0.2}] [expr {$ry - 0.145}] [expr {$xmax - 0.8}] [expr {$ry + 0.145}]
        cbox via3 [spine $net] $ry 0.4 0.29
        reach $net $ry
    }
    ring [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}] \
        [expr {$xmin - 1}] [expr {$y - $edge - 0.8}] [expr {$xmax + 1}] [expr {$y + $edge + 0.8}]
    return [list [expr {$xmin - 1}] [expr {$y - $edge - 0.8}] [expr {$xmax + 1}] [expr {$y + $edge + 0.8}]]
}

# A row of single-finger devices too narrow for buses, drawn without bottom gate contacts: each
# entry is {name drain gate source}. Drains and sources go down by metal2 stubs to the channel
# below, or to the ring's bottom side where they are on its net; gates go up to the channel above.
proc small_row {type x y entries below above} {
    set ring_net [expr {$type eq "pmos" ? "vdd" : "vss"}]
    # the generator moves the diffusion 0.095 um down when it leaves out the bottom contacts
    set centre [expr {$y - 0.095}]
    lassign [small_ring $x $y $entries] x1 y1 x2 y2
    channel ${below}_ring 0 {} $ring_net [expr {$y1 + 0.4}]
    set x [expr {$x1 + 2}]
    foreach entry $entries {
        lassign $entry name drain gate source
        set half [half_width $name]
        set x [expr {$x + $half}]
        place [transistor $type $name 0] $x $y
        set l [size $name l]
        set column [expr {($l + 0.38) / 2.0}]
        foreach net [list $drain $source] side {-1 1} {
            # the stripes of the narrowest devices are below the metal1 minimum area: grow them down
            set w [finger_w $name]
            if {$w < 0.5} {
                rect metal1 [expr {$x + $side * $column - 0.15}] [expr {$centre - $w / 2.0 - 0.25}] \
                    [expr {$x + $side * $column + 0.15}] $centre
            }
            set channel [expr {$net eq $ring_net ? "${below}_ring" : $below}]
            bar_end $net [expr {$x + $side * $column}] $centre $channel
        }
        set pad [expr {$centre + [finger_w $name] / 2.0 + 0.22}]
        bar_end $gate $x $pad $above [expr {min(0.36, $l - 0.22)}]
        set x [expr {$x + $half + 3.0}]
    }
    ring [expr {$type eq "pmos" ? "hvnsc" : "hvpsc"}] $x1 $y1 $x2 $y2
}

# the ring around a small row whose first device's left edge is 2 um right of x
proc small_ring {x y entries} {
    set high 0
    set width -3.0
    foreach entry $entries {
        set name [lindex $entry 0]
        set high [expr {max($high, [finger_w $name])}]
        set width [expr {$width + 2 * [half_width $name] + 3.0}]
    }
    set centre [expr {$y - 0.095}]
    return [list $x [expr {$centre - $high / 2.0 - 2.0}] [expr {$x + $width + 4}] [expr {$centre + $high / 2.0 + 2.6}]]
}

# RESISTOR CHAINS
# A chain of n bars side by side. Links alternate bottom and top (first_side is the first link's),
# metal2 between neighbouring heads; the chain's ends go by metal2 stubs to tracks in the channel
# on their side, or to the ring where the end is on its net.
proc bar_chain {cell l pitch n x0 y first_side first last below above} {
    set head [expr {$l / 2.0 + 0.2}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        # heads grow outwards to the metal2 minimum area
        foreach side {-1 1} {
            rect metal2 [expr {$x - 0.18}] [expr {$y + $side * ($head - 0.145)}] \
                [expr {$x + 0.18}] [expr {$y + $side * ($head + 0.345)}]
        }
    }
    for {set k 1} {$k < $n} {incr k} {
        set side [expr {$k % 2 == 1 ? $first_side : -$first_side}]
        set hy [expr {$y + $side * $head}]
        rect metal2 [expr {$x0 + ($k - 1) * $pitch}] [expr {$hy - 0.145}] [expr {$x0 + $k * $pitch}] [expr {$hy + 0.145}]
    }
    set first_end [expr {-$first_side}]
    set last_end [expr {$n % 2 == 0 ? -$first_side : $first_side}]
    foreach net [list $first $last] i [list 0 [expr {$n - 1}]] end [list $first_end $last_end] {
        set channel [expr {$end > 0 ? $above : $below}]
        bar_end $net [expr {$x0 + $i * $pitch}] [expr {$y + $end * $head}] $channel
    }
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

# DRAWING
proc build {} {
    global core_rows top_row cascode_row well_nets spine_nets spine_span track_pitch array_gap

    load autia_bias
    select top cell
    delete

    # rsil chains: the core's resistor, the kick's sense resistor, then the threshold branch's
    # between its dummy bars
    set core_bars [instances CORE_RESISTOR*]
    set kick_bars [instances KICK_RESISTOR*]
    set threshold_bars [instances THRESHOLD_RESISTOR*]
    set core_l [size [lindex $core_bars 0] l]
    set core_w [size [lindex $core_bars 0] w]
    set kick_l [size [lindex $kick_bars 0] l]
    set kick_w [size [lindex $kick_bars 0] w]
    set threshold_l [size [lindex $threshold_bars 0] l]
    set threshold_w [size [lindex $threshold_bars 0] w]
    set core_pitch [expr {$core_w + 1.2}]
    set kick_pitch [expr {$kick_w + 1.1}]
    set threshold_pitch [expr {$threshold_w + 1.1}]
    set longest [expr {max($core_l, $kick_l, $threshold_l)}]
    set ring_low 0
    set y_bars [expr {$ring_low + $longest / 2.0 + 2.0}]
    set ring_high [expr {$y_bars + $longest / 2.0 + 2.0}]
    set x_core 2.5
    set x_kick [expr {$x_core + [llength $core_bars] * $core_pitch + 1.5}]
    set x_threshold [expr {$x_kick + ([llength $kick_bars] - 1) * $kick_pitch + $array_gap + $threshold_pitch}]
    set bars_right [expr {$x_threshold + [llength $threshold_bars] * $threshold_pitch + 2.5}]

    # Right of the chains, from the bottom: the small NMOS, the small PMOS in their own n-well,
    # the cascode and detector row, the threshold row. Their tracks cross the chains, which have
    # no metal3 but their own channel.
    set x_right [expr {$bars_right + 3}]
    set small_nmos {
        {NCASCODE_DIODE ncascode ncascode vss} {PCASCODE_SINK pcascode ncascode vss}
        {KICK pgate sense st_a} {KICK_SWITCH st_b sense kick_enable}
        {KICK_ENABLE kick_enable on vss} {OFF_NGATE ngate onb vss} {OFF_IBC ibc onb vss}
        {OFF_IBP ibp onb vss} {OFF_IBF ibf onb vss} {OFF_IBD ibd onb vss}
        {OFF_NCASCODE ncascode onb vss} {OFF_THRESHOLD_DRAIN threshold_drain onb vss}
    }
    set nlow_top [channel nlow 1.6 {pgate ncascode pcascode st_a st_b kick_enable ngate ibc ibp ibf ibd
        threshold_drain}]
    set shift [expr {$nlow_top + 1.5 - [lindex [small_ring $x_right 0 $small_nmos] 1]}]
    set box [small_ring $x_right $shift $small_nmos]
    set nhigh_top [channel nhigh [expr {[lindex $box 3] + 1.8}] {ncascode sense on onb}]
    small_row nmos $x_right $shift $small_nmos nlow nhigh
    channel_draw nlow
    channel_draw nhigh

    set small_pmos {{PCASCODE_DIODE pcascode pcascode vdd} {SENSE_PULLUP sense vss vdd}
        {OFF_PGATE pgate on vdd} {OFF_THRESHOLD threshold_mirror on vdd}}
    set plow_top [channel plow [expr {$nhigh_top + 2.0}] {pcascode sense pgate threshold_mirror}]
    set shift [expr {$plow_top + 2.5 - [lindex [small_ring $x_right 0 $small_pmos] 1]}]
    set box [small_ring $x_right $shift $small_pmos]
    set phigh_top [channel phigh [expr {[lindex $box 3] + 2.5}] {pcascode vss on}]
    small_row pmos $x_right $shift $small_pmos plow phigh
    lassign $box x1 y1 x2 y2
    rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    set pmos_free [list [expr {$y1 + 1.1}] [expr {$phigh_top - 1.0 - 0.7}]]
    channel_draw plow
    channel_draw phigh

    set middle_row {MULTIPLE_CASCODE SENSE_DETECTOR}
    set y_middle [expr {$phigh_top + 2.0 + [ring_half $middle_row]}]
    set box [fet_row nmos [expr {$x_right + 4}] $y_middle $middle_row \
        {MULTIPLE_CASCODE {pgate right_bottom} SENSE_DETECTOR {sense vss}} \
        {MULTIPLE_CASCODE {1 ncascode} SENSE_DETECTOR {-1 ngate}} \
        {pgate 0.75 right_bottom 0.25 sense -0.25 vss -0.75} {}]

    set threshold_row {THRESHOLD THRESHOLD_FOLLOWER}
    set y_threshold [expr {[lindex $box 3] + 1.0 + [ring_half $threshold_row]}]
    set box [fet_row nmos [expr {$x_right + 2.5 + [half_width THRESHOLD]}] $y_threshold $threshold_row \
        {THRESHOLD {threshold_drain vss} THRESHOLD_FOLLOWER {threshold_mirror threshold_gate}} \
        {THRESHOLD {1 threshold_gate} THRESHOLD_FOLLOWER {-1 threshold_drain}} \
        {threshold_drain 0.75 vss 0.25 threshold_mirror -0.25 threshold_gate -0.75} {}]
    set stack_top [lindex $box 3]

    # The chains' ends drop over their own bars to a channel at the small PMOS row's height, the
    # one band that no row's tracks cross, so that the core need not clear a channel above them.
    lassign $pmos_free low_y free_top
    set low_top [channel low $low_y {nr st_a st_b threshold_gate} vss [expr {$ring_high - 0.4}]]
    if {$low_top > $free_top} {error "the chains' channel does not fit beside the small PMOS row"}
    channel ring_below 0 {} vss [expr {$ring_low + 0.4}]
    set core_cell [device rsil w $core_w l $core_l guard 0 bar 0]
    bar_chain $core_cell $core_l $core_pitch [llength $core_bars] $x_core $y_bars -1 nr vss ring_below low
    set kick_cell [device rsil w $kick_w l $kick_l guard 0 bar 0]
    bar_chain $kick_cell $kick_l $kick_pitch [llength $kick_bars] $x_kick $y_bars -1 st_a st_b ring_below low
    set threshold_cell [device rsil w $threshold_w l $threshold_l guard 0 bar 0]
    bar_dummies $threshold_cell $x_threshold [llength $threshold_bars] $threshold_pitch $y_bars \
        [expr {$threshold_l / 2.0 + 0.2}] ring_below
    bar_chain $threshold_cell $threshold_l $threshold_pitch [llength $threshold_bars] $x_threshold $y_bars -1 \
        threshold_gate vss ring_below low
    ring psc -1 $ring_low $bars_right $ring_high
    channel_draw low

    # core: unit and multiple, common-centroid
    set core_half [ring_half [concat {*}$core_rows]]
    set y [expr {max($ring_high, $stack_top) + 2.0 + $core_half}]
    set core_nets {UNIT {ngate vss}}
    set core_rails {UNIT {1 ngate}}
    foreach name [instances MULTIPLE?] {
        dict set core_nets $name {right_bottom nr}
        dict set core_rails $name {1 ngate}
    }
    foreach row $core_rows {
        set box [fet_row nmos 2 $y $row $core_nets $core_rails \
            {right_bottom 0.75 nr 0.25 ngate -0.25 vss -0.75} [list [finger_w UNIT] [size UNIT l]]]
        set y [expr {$y + 2 * $core_half}]
    }
    set core_top [lindex $box 3]

    # n-well: cascodes with the threshold mirror's and ibp's tops, then the tops on pgate
    set well_low [expr {$core_top + 2.0}]
    set y [expr {$well_low + 1.0 + [ring_half $cascode_row]}]
    set cascode_nets {}
    set cascode_rails {}
    foreach name $cascode_row {
        if {$name eq "x"} continue
        dict set cascode_nets $name [dict get $well_nets [string trimright $name 12]]
        dict set cascode_rails $name [expr {[string match *_TOP? $name] ? {-1 threshold_mirror} : {1 pcascode}}]
    }
    set bus_nets {ibp ibc ibf ngate pgate threshold_drain threshold_mirror right_top left_top threshold_top
        ibf_top ibc_top ibp_top threshold_mirror_top vdd}
    set cascode_buses {}
    set k 0
    foreach net $bus_nets {
        dict set cascode_buses $net [expr {0.91 - $k * 1.82 / ([llength $bus_nets] - 1)}]
        incr k
    }
    set box [fet_row pmos 2 $y $cascode_row $cascode_nets $cascode_rails $cascode_buses \
        [list [finger_w THRESHOLD_MIRROR_TOP1] [size THRESHOLD_MIRROR_TOP1 l]]]
    set well_left [lindex $box 0]
    set well_right [lindex $box 2]

    set y [expr {$y + [ring_half $cascode_row] + [ring_half $top_row]}]
    set top_nets {}
    set top_rails {}
    foreach name $top_row {
        if {$name eq "x"} continue
        # ibd's cascode stands in the top row, where the cascode row has no room for its buses
        dict set top_rails $name [expr {$name eq "IBD_CASCODE" ? {-1 pcascode} : {1 pgate}}]
        dict set top_nets $name [dict get $well_nets [string trimright $name 12]]
    }
    set box [fet_row pmos 2 $y $top_row $top_nets $top_rails \
        {threshold_top 0.75 ibc_top 0.5 ibf_top 0.25 left_top 0 right_top -0.25 ncascode -0.5 vdd -0.75
            ibd_top 0.9 ibd -0.9} \
        [list [finger_w LEFT_TOP] [size LEFT_TOP l]]]
    set well_left [expr {min($well_left, [lindex $box 0]) - 1.0}]
    set well_right [expr {max($well_right, [lindex $box 2]) + 1.0}]
    rect nwell $well_left $well_low $well_right [expr {[lindex $box 3] + 1.0}]

    # SPINES AND LABELS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    # ports in the schematic's order; the inner nets that benches probe or set are labels only
    foreach net {vdd vss on onb ibc ibp ibf ibd nr ngate pgate st_a st_b} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        if {$net in {vdd vss on onb ibc ibp ibf ibd}} {
            port make
        }
    }
}

if {[catch build error]} {
    puts stderr "autia_bias.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_bias.gds
quit -noprompt
