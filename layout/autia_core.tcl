# SIZES
# Every size comes from cells/autia_core.sp; the generators take the width of one finger.
source layout/netlist.tcl
source layout/draw.tcl
netlist_read cells/autia_core.sp
set cg_l [size M1s1 l];    set cg_nf [size M1s1 ng];    set cg_w [expr {[size M1s1 w] / $cg_nf}]
set bst_l [size M2s1 l];   set bst_nf [size M2s1 ng];   set bst_w [expr {[size M2s1 w] / $bst_nf}]
set unit_w [size M3s1 w];  set unit_l [size M3s1 l]
set rd_w [size Rds1 w];    set rd_l [size Rds1 l];      set rd_n [llength [instances Rds*]]
set rs_w [size Rss1 w];    set rs_l [size Rss1 l];      set rs_n [llength [instances Rss*]]
set rb_w [size Rbs1 w];    set rb_l [size Rbs1 l];      set rb_n [llength [instances Rbs*]]
set r0_w [size R01 w];     set r0_l [size R01 l];       set r0_n [llength [instances R0*]]
set rpd_w [size Rpd w];    set rpd_l [size Rpd l]
set cpd_side [size Cpd1 w]                               ;# four units, 2 x 2
set cnb_side [size Cnb1 w]
set shunt_w [size SHUNTs1 w]; set shunt_l [size SHUNTs1 l]
set header_l [size HEADERs1 l]; set header_nf [size HEADERs1 ng]
set header_w [expr {[size HEADERs1 w] / $header_nf}]
set pass_w [size PASS4 w];    set pass_l [size PASS4 l]
# the gate pull-downs share the shunts' row, the reference gate's pull-down the pass switch's
foreach {name unit} {PULLDOWNs SHUNTs1 PULLDOWNd SHUNTs1 PULLDOWN4 PASS4} {
    if {[size $name w] != [size $unit w] || [size $name l] != [size $unit l]} {
        error "X$name must be sized as X$unit, whose row it shares"
    }
}

# Mirror rows, read left to right. s: M3s, d: M3d, 0: M0, 4: M4, x: shorted dummy.
# The second row is the first reversed, so every group is common-centroid. M4's gates take the
# rail below the row, g4, and every other gate the rail above, ibc.
set mirror_row {x s d s d s d s d s d 0 4 d s d s d s d s d s x}
set mirror_rows [list $mirror_row [lreverse $mirror_row]]

# Switch rows: the shunts below the booster row, the rest above the mirror. a: signal, b: dummy,
# c and d: the signal's and the dummy's common-gate gate, p: the reference gate's pass switch,
# q: its pull-down.
set pass_row {x p q x}
set shunt_row {x a b b a c d a b b a x}
set header_row {x a b b a x}

# PLACEMENT
# Rows from the bottom: R0/R4 and Rs, Rpd with Rb and Rd, the input shunts, the booster row, the
# common-gate row, the mirror, the reference gate's switches, the Rb headers. Every net rises on
# its own metal4 spine left of the rows; the capacitors sit left of the spines. Row heights and
# positions follow the sizes above.
set wide_bar_pitch 3.2     ;# 2 um bars
set narrow_bar_pitch 1.6   ;# 0.5 um bars
set fet_gap 1.4            ;# between the diffusions of neighbouring devices
set track_pitch 1.0
set spine_pitch 2.0
set spine_nets {vss onb fixed adapt rbs_top rbd_top g4 dref ibc n0 n4 ns nd vdd din iin gd gs vor vos}
set spine_right -4

# SPINES
# Each spine is drawn at the end, from its lowest to its highest connection.
set spine_span [dict create]

# a metal1 strip from x left to the net's spine, with its vias up to metal4
proc tie {net x y} {
    set xs [spine $net]
    rect metal1 [expr {$xs - 0.2}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $xs $y 1 4
    reach $net $y
}

# tap ring: diffusion with a narrower strip of contacts and metal1 along its middle, so that
# the contact grid keeps its diffusion and implant enclosures; p taps on vss, n taps on vdd
proc ring {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd hvpsc hvpsd hvnsc hvnsd} $type]
    frame $diffusion $x1 $y1 $x2 $y2 0.8
    frame $type [expr {$x1 + 0.22}] [expr {$y1 + 0.22}] [expr {$x2 - 0.22}] [expr {$y2 - 0.22}] 0.36
    tie [expr {$type eq "hvnsc" ? "vdd" : "vss"}] [expr {$x1 + 0.8}] [expr {$y1 + 0.4}]
}

# TRANSISTOR ROWS
# A row of multi-finger devices: each entry is {x letter}. Columns alternate drain and source
# from the left; each letter names its drain and source nets and the side and net of its gate
# rail. Drains and sources reach metal3 buses across the row (at fractions of the half-width
# left inside the contact stripes), gates a metal3 rail over their pads. A PMOS row gets an
# n-well 1 um beyond its ring.
proc fet_row {cell w l nf y entries nets rails buses {type nmos}} {
    set pitch [expr {$l + 0.38}]
    set dummy [device sg13_hv_$type w $w l $l nf 1 guard 0]
    set pad_y [expr {$w / 2.0 + 0.22}]
    set pad_w [expr {$l - 0.22}]
    set reach [expr {$w / 2.0 - 0.6}]
    set xmin 1e9
    set xmax -1e9
    foreach entry $entries {
        lassign $entry x letter
        set xmin [expr {min($xmin, $x - 2)}]
        set xmax [expr {max($xmax, $x + 2)}]
        if {$letter eq "x"} {
            place $dummy $x $y
            # drain, source and gate in one metal2 piece, tied to the ring above
            set half [expr {$pitch / 2.0 + 0.15}]
            rect metal2 [expr {$x - $half}] [expr {$y - $pad_y - 0.15}] [expr {$x + $half}] [expr {$y + $pad_y + 0.8}]
            cbox via1 $x [expr {$y + $pad_y + 0.6}] 0.4 0.4
            rect metal1 [expr {$x - 0.2}] [expr {$y + $pad_y + 0.4}] [expr {$x + 0.2}] [expr {$y + $w / 2.0 + 1.4}]
            continue
        }
        place $cell $x $y
        lassign [dict get $nets $letter] drain source
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            cbox via2 $cx [expr {$y + [dict get $buses $net] * $reach}] 0.2 0.3
        }
        # gate pads grow outwards to the metal2 minimum area
        lassign [dict get $rails $letter] side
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
        track $net [expr {$xmax - 1.5}] [expr {$y + $offset * $reach}] 0.3
    }
    foreach letter [dict keys $rails] {
        lassign [dict get $rails $letter] side net
        set ry [expr {$y + $side * $pad_y}]
        rect metal3 [expr {[spine $net] - 0.2}] [expr {$ry - 0.145}] [expr {$xmax - 1.5}] [expr {$ry + 0.145}]
        cbox via3 [spine $net] $ry 0.4 0.29
        reach $net $ry
    }
    set edge [expr {$w / 2.0 + 1.0}]
    set box [list [expr {$xmin - 1}] [expr {$y - $edge - 0.8}] [expr {$xmax + 1}] [expr {$y + $edge + 0.8}]]
    if {$type eq "pmos"} {
        ring hvnsc {*}$box
        lassign $box x1 y1 x2 y2
        rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    } else {
        ring hvpsc {*}$box
    }
}

# {x letter} for each letter of a row, x from 2 um: devices of nf fingers, dummies (x) of one
proc row_entries {letters l nf} {
    global fet_gap
    set entries {}
    set x 2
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
# Two chains of n bars interleaved ABBA. Links alternate bottom and top (first_side is the
# first link's); a link between neighbours is metal2, one that jumps over the other chain's
# pair is metal3. Each chain's ends (nets_a, nets_b: first, last) go by metal2 stubs to tracks
# in the channels below and above the row, or vss ends to the row's ring.
proc bar_pair {cell l pitch n x0 y first_side nets_a nets_b below above} {
    set head [expr {$l / 2.0 + 0.2}]
    set positions(a) {}
    set positions(b) {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        set letter [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
        lappend positions($letter) $i
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        # heads grow outwards to the metal2 minimum area
        foreach side {-1 1} {
            rect metal2 [expr {$x - 0.18}] [expr {$y + $side * ($head - 0.145)}] \
                [expr {$x + 0.18}] [expr {$y + $side * ($head + 0.345)}]
        }
    }
    # dummy bars at both ends, shorted along their length and tied to vss below the row, so
    # that the end bars of both chains see the same neighbours
    foreach i [list -1 [expr {2 * $n}]] {
        set x [expr {$x0 + $i * $pitch}]
        place $cell $x $y
        rect metal2 [expr {$x - 0.18}] [expr {$y - $head - 0.345}] [expr {$x + 0.18}] [expr {$y + $head + 0.345}]
        bar_end vss $x [expr {$y - $head}] $below
    }
    foreach letter {a b} {
        set p $positions($letter)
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
        lassign [set nets_$letter] first last
        set first_end [expr {-$first_side}]
        set last_end [expr {$n % 2 == 0 ? -$first_side : $first_side}]
        foreach net [list $first $last] i [list [lindex $p 0] [lindex $p end]] end [list $first_end $last_end] {
            set channel [expr {$end > 0 ? $above : $below}]
            bar_end $net [expr {$x0 + $i * $pitch}] [expr {$y + $end * $head}] $channel
        }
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

# DRAWING
proc build {} {
    global cg_w cg_l cg_nf bst_w bst_l bst_nf unit_w unit_l rd_w rd_l rd_n rs_w rs_l rs_n
    global rb_w rb_l rb_n r0_w r0_l r0_n rpd_w rpd_l cpd_side cnb_side mirror_rows
    global shunt_w shunt_l header_w header_l header_nf pass_w pass_l pass_row shunt_row header_row
    global wide_bar_pitch narrow_bar_pitch fet_gap track_pitch spine_nets spine_span

    load autia_core
    select top cell
    delete

    # x of the resistor groups; Rs starts right of Rb so that no two stubs meet in the channel
    # each array carries a dummy bar at either end, one pitch beyond its first and last bar
    set x_rpd 2.5
    set x_rb [expr {$x_rpd + $rpd_w / 2.0 + 2.5 + $narrow_bar_pitch}]
    set x_rd [expr {$x_rb + 2 * $rb_n * $narrow_bar_pitch + 3.6 + $wide_bar_pitch}]
    set ra_right [expr {$x_rd + 2 * $rd_n * $wide_bar_pitch + 2.5}]
    set x_rs [expr {$x_rd + 1}]
    set x_r0 [expr {$x_rs + (2 * $rs_n + 1) * $wide_bar_pitch + 4 + $narrow_bar_pitch}]
    set rb_right [expr {$x_r0 + 2 * $r0_n * $narrow_bar_pitch + 2.5}]

    # y of the rows: each ring clears its bars' heads, each channel its rings
    set ring_low 6.8
    set rb_half [expr {max($rs_l, $r0_l) / 2.0 + 2.0}]
    set y_rb [expr {$ring_low + $rb_half}]
    set ring_high [expr {$y_rb + $rb_half}]
    set between_nets {n0 n4 ns nd rbs_top rbd_top dref}
    set between_y [expr {$ring_high + 1.8}]
    set ra_half [expr {max($rd_l, $rb_l, $rpd_l) / 2.0 + 2.0}]
    set ra_low [expr {$between_y + ([llength $between_nets] - 1) * $track_pitch + 1.5}]
    set y_ra [expr {$ra_low + $ra_half}]
    set ra_high [expr {$y_ra + $ra_half}]
    set above_nets {gs gd vos vor vdd din}
    set above_y [expr {$ra_high + 1.4}]
    set fets_low [expr {$above_y + ([llength $above_nets] - 1) * $track_pitch + 1.4}]
    set y_shunt [expr {$fets_low + $shunt_w / 2.0 + 1.8}]
    set y_bst [expr {$y_shunt + ($shunt_w + $bst_w) / 2.0 + 3.6}]
    set y_cg [expr {$y_bst + ($bst_w + $cg_w) / 2.0 + 3.6}]
    set y_mirror [expr {$y_cg + ($cg_w + $unit_w) / 2.0 + 3.6}]
    lappend y_mirror [expr {$y_mirror + $unit_w + 3.6}]
    set y_pass [expr {[lindex $y_mirror 1] + ($unit_w + $pass_w) / 2.0 + 3.6}]
    # the n-well 2 um above the pass row's ring, the headers' ring 1 um inside it
    set y_header [expr {$y_pass + ($pass_w + $header_w) / 2.0 + 3.6 + 3.0}]

    # resistor row B: Rs pair, then R0 with R4
    channel rb_ring_low 0 {} [expr {$ring_low + 0.4}]
    channel between $between_y $between_nets [expr {$ring_high - 0.4}]
    set rs [device rsil w $rs_w l $rs_l guard 0 bar 0]
    bar_pair $rs $rs_l $wide_bar_pitch $rs_n $x_rs $y_rb -1 {ns vss} {nd vss} rb_ring_low between
    set r0 [device rsil w $r0_w l $r0_l guard 0 bar 0]
    bar_pair $r0 $r0_l $narrow_bar_pitch $r0_n $x_r0 $y_rb -1 {n0 vss} {n4 vss} rb_ring_low between
    ring psc -1 $ring_low $rb_right $ring_high

    # resistor row A: Rpd, Rb pair, Rd pair
    channel above $above_y $above_nets
    set rpd [device rsil w $rpd_w l $rpd_l guard 0 bar 0]
    place $rpd $x_rpd $y_ra
    bar_end dref $x_rpd [expr {$y_ra - $rpd_l / 2.0 - 0.2}] between
    bar_end din $x_rpd [expr {$y_ra + $rpd_l / 2.0 + 0.2}] above
    set rb [device rsil w $rb_w l $rb_l guard 0 bar 0]
    bar_pair $rb $rb_l $narrow_bar_pitch $rb_n $x_rb $y_ra -1 {gs rbs_top} {gd rbd_top} between above
    set rd [device rsil w $rd_w l $rd_l guard 0 bar 0]
    bar_pair $rd $rd_l $wide_bar_pitch $rd_n $x_rd $y_ra -1 {vos vdd} {vor vdd} between above
    ring psc -1 $ra_low $ra_right $ra_high
    channel_draw between
    channel_draw above
    set between_dref [expr {$between_y + [lsearch $between_nets dref] * $track_pitch}]

    # input shunts and common-gate gate pull-downs, all on onb; vss keeps iin's bus off the gates'
    set shunt [device sg13_hv_nmos w $shunt_w l $shunt_l nf 1 guard 0]
    fet_row $shunt $shunt_w $shunt_l 1 $y_shunt [row_entries $shunt_row $shunt_l 1] \
        {a {iin vss} b {din vss} c {gs vss} d {gd vss}} \
        {a {1 onb} b {1 onb} c {1 onb} d {1 onb}} {iin 1 vss 0.5 gs 0 gd -0.5 din -1}

    # booster row: signal halves (a) outside, dummy halves (b) inside
    set bst [device sg13_hv_nmos w $bst_w l $bst_l nf $bst_nf guard 0]
    fet_row $bst $bst_w $bst_l $bst_nf $y_bst [row_entries {x a b b a x} $bst_l $bst_nf] \
        {a {gs vss} b {gd vss}} {a {1 iin} b {-1 din}} {gs 0.8 gd 0.34 vss -0.57}

    # common-gate row
    set cg [device sg13_hv_nmos w $cg_w l $cg_l nf $cg_nf guard 0]
    fet_row $cg $cg_w $cg_l $cg_nf $y_cg [row_entries {x a b b a x} $cg_l $cg_nf] \
        {a {vos iin} b {vor din}} {a {1 gs} b {-1 gd}} {vos 0.85 iin 0.28 din -0.28 vor -0.85}

    # mirror: unit drains and sources on metal3 buses, gates on the top rail
    set unit [device sg13_hv_nmos w $unit_w l $unit_l nf 1 guard 0]
    set unit_nets {s {iin ns} d {din nd} 0 {ibc n0} 4 {din n4}}
    set unit_buses {iin 1 ns 0.667 n0 0.333 ibc 0 n4 -0.333 nd -0.667 din -1}
    foreach row $mirror_rows y $y_mirror {
        fet_row $unit $unit_w $unit_l 1 $y [row_entries $row $unit_l 1] $unit_nets \
            {s {1 ibc} d {1 ibc} 0 {1 ibc} 4 {-1 g4}} $unit_buses
    }

    # SWITCHES ABOVE THE MIRROR
    # reference gate: pass switch on fixed above, pull-down on adapt below
    set pass [device sg13_hv_nmos w $pass_w l $pass_l nf 1 guard 0]
    fet_row $pass $pass_w $pass_l 1 $y_pass [row_entries $pass_row $pass_l 1] \
        {p {ibc g4} q {g4 vss}} {p {1 fixed} q {-1 adapt}} {ibc 1 g4 0 vss -1}

    # Rb headers in their n-well
    set header [device sg13_hv_pmos w $header_w l $header_l nf $header_nf guard 0]
    fet_row $header $header_w $header_l $header_nf $y_header [row_entries $header_row $header_l $header_nf] \
        {a {rbs_top vdd} b {rbd_top vdd}} {a {1 onb} b {1 onb}} {rbs_top 0.8 vdd 0 rbd_top -0.8} pmos

    # PHOTODIODE COPY AND GATE BYPASS CAPACITORS
    # The kit's array joins each column's plates; the columns are joined here, top plates on
    # TopMetal1 above the array and bottom plates on Metal5 below it.
    set cpd [device cap_cmim w $cpd_side l $cpd_side nx 2 ny 2]
    set pitch [expr {$cpd_side + 1.8}]
    set cx [expr {[spine vss] - 4 - ($pitch - 0.3)}]
    set cy $between_dref
    place $cpd $cx $cy
    set top_edge [expr {$cy + $pitch}]
    foreach dx {-1 1} {
        set tx [expr {$cx + $dx * $pitch / 2.0}]
        rect metal6 [expr {$tx - 0.82}] [expr {$top_edge - 0.1}] [expr {$tx + 0.82}] [expr {$top_edge + 1.0}]
    }
    set strip_y [expr {$top_edge + 1.75}]
    set via_x [expr {$cx + $pitch - 1.4}]
    rect metal6 [expr {$cx - $pitch / 2.0 - 0.82}] [expr {$strip_y - 0.85}] [expr {$via_x + 0.9}] [expr {$strip_y + 0.85}]
    top_plate_down dref $via_x $strip_y
    set bottom [expr {$cy - $pitch + 0.3}]
    rect metal5 [expr {$cx - $pitch + 0.3}] [expr {$bottom - 1.2}] [expr {[spine vss] + 0.3}] $bottom
    cbox via4 [spine vss] [expr {$bottom - 0.6}] 0.4 0.4
    reach vss [expr {$bottom - 0.6}]

    set cnb [device cap_cmim w $cnb_side l $cnb_side]
    set half [expr {$cnb_side / 2.0 + 0.6}]
    set nx [expr {[spine vss] - 4 - $half}]
    set ny [expr {[lindex $y_mirror 0] - 4}]
    place $cnb $nx $ny
    set plate [expr {$cnb_side / 2.0 - 0.2}]
    rect metal6 [expr {$nx - 0.82}] [expr {$ny + $plate - 0.3}] [expr {$nx + 0.82}] [expr {$ny + $plate + 3.4}]
    top_plate_down ibc $nx [expr {$ny + $plate + 2.1}]
    set bottom [expr {$ny - $half + 0.3}]
    rect metal5 [expr {$nx - 2}] [expr {$bottom - 0.9}] [expr {[spine vss] + 0.3}] $bottom
    cbox via4 [spine vss] [expr {$bottom - 0.45}] 0.4 0.4
    reach vss [expr {$bottom - 0.45}]

    # SPINES AND PORTS
    foreach net $spine_nets {
        set x [spine $net]
        lassign [dict get $spine_span $net] low high
        set high [expr {$high + 1.0}]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.5}] [expr {$x + 0.3}] $high
    }
    foreach net {vdd vss onb fixed adapt iin dref ibc vos vor din gs gd} {
        set x [spine $net]
        set high [expr {[lindex [dict get $spine_span $net] 1] + 1.0}]
        box [expr {$x - 0.3}] [expr {$high - 0.8}] [expr {$x + 0.3}] $high
        label $net center metal4
        if {$net in {vdd vss onb fixed adapt iin dref ibc vos vor}} {
            port make
        }
    }
}

if {[catch build error]} {
    puts stderr "autia_core.tcl: $error"
    exit 1
}
file mkdir build/layout
gds write build/layout/autia_core.gds
quit -noprompt
