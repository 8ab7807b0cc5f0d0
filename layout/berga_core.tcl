# BERGA core layout

units microns
drc off
snap internal

# Device generators
set cells [dict create]
proc devcell {type args} {
    global cells
    set key [list $type {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$args]
    }
    return [dict get $cells $key]
}

proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Vias, centred on a point
proc via {level x y} {
    if {$level == 5} {
        box values [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    units internal
    sg13g2::via${level}_draw
    units microns
}

# Stack from Metal1 to Metal4, with pads that meet the minimum areas
proc stack {x y} {
    via 1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 3 $x $y
}

# Row groups
# Each group is a row of NMOS over a ptap rail and, where it has one, a row of PMOS under an
# ntap rail. Metal2 stubs take each terminal to its net's Metal3 track: the channel below the
# NMOS for their drains and sources, the channel between the rows for gates, and the channel
# above the PMOS for theirs. Metal4 links join a net's tracks across channels and groups.
proc group {g y0 nb nm nt wn wp {pitch 0.5}} {
    global grp
    set grp($g,y0) $y0
    for {set i 0} {$i < $nb} {incr i} {set grp($g,B$i) [expr {$y0 + 0.4 + 0.5 * $i}]}
    set rail [expr {$y0 + 0.4 + 0.5 * $nb + 0.1}]
    set grp($g,railn) [expr {$rail + 0.15}]
    set grp($g,yn) [expr {$rail + 0.3 + 0.6 + $wn / 2.0 + 0.095}]
    set gate [expr {$grp($g,yn) + $wn / 2.0 + 0.27}]
    for {set i 0} {$i < $nm} {incr i} {set grp($g,M$i) [expr {$gate + 0.5 + $pitch * $i}]}
    set top [expr {$gate + 0.5 + $pitch * ($nm - 1)}]
    if {$wp > 0} {
        set grp($g,yp) [expr {$top + 0.5 + $wp / 2.0 + 0.27}]
        set grp($g,wellbottom) [expr {$grp($g,yp) + 0.095 - $wp / 2.0 - 0.31}]
        set rail [expr {$grp($g,yp) + 0.095 + $wp / 2.0 + 0.6}]
        set grp($g,railp) [expr {$rail + 0.15}]
        for {set i 0} {$i < $nt} {incr i} {set grp($g,T$i) [expr {$rail + 0.8 + 0.5 * $i}]}
        set top [expr {$rail + 0.3 + 0.5 * $nt}]
    }
    set grp($g,top) [expr {$top + 0.4}]
}

# Net on a track: track GROUP TRACK NET...
proc track {g t args} {
    global grp trk
    foreach net $args {set trk($g,$net,[string index $t 0]) $grp($g,$t)}
}

proc reach {g net chan x} {
    global trk ext
    if {![info exists trk($g,$net,$chan)]} {error "no $chan track for $net in $g"}
    set y $trk($g,$net,$chan)
    set key $g,$net,$chan
    if {[info exists ext($key)]} {
        lassign $ext($key) a b
        set ext($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}] $y]
    } else {
        set ext($key) [list $x $x $y]
    }
    return $y
}

proc stub {g net chan x y} {
    set t [reach $g $net $chan $x]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $t) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $t) + 0.1}]
    via 2 $x $t
}

# A terminal is a net, or NET/CHANNEL for a second track in the channel
proc terminal {term chan} {
    set parts [split $term /]
    if {[llength $parts] == 2} {return $parts}
    return [list $term $chan]
}

set supplies {VDD VVDD_S VVDD_R}

proc nfet {g x w l d gate s} {
    global grp
    set y $grp($g,yn)
    # A device narrower than 0.6 um gets no Via1 on its diffusion, because the generator's pads
    # there sit too close to its gate pad. Its drain reaches Metal2 through a Metal1 tail.
    set narrow [expr {$w < 0.55}]
    set vias [expr {$narrow ? 0 : 100}]
    place [devcell sg13_lv_nmos w $w l $l topc 1 botc 0 viagate 100 viasrc $vias viadrn $vias] $x $y
    set dx [expr {$l / 2.0 + 0.19}]
    set ys [expr {$y - 0.095}]
    set half [expr {$w < 0.4 ? 0.15 : 0.13}]
    foreach net [list $d $s] xt [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net eq "VSS"} {
            rect m1 [expr {$xt - $half}] [expr {$grp($g,railn) - 0.15}] [expr {$xt + $half}] $ys
            if {!$narrow} {
                rect m2 [expr {$xt - 0.1}] [expr {$ys - 0.62}] [expr {$xt + 0.1}] [expr {$ys + 0.1}]
            }
        } else {
            lassign [terminal $net B] net chan
            if {$narrow} {
                rect m1 [expr {$xt - $half}] [expr {$ys - 0.6}] [expr {$xt + $half}] $ys
                via 1 $xt [expr {$ys - 0.45}]
                stub $g $net $chan $xt [expr {$ys - 0.45}]
            } else {
                stub $g $net $chan $xt $ys
            }
        }
    }
    lassign [terminal $gate M] net chan
    stub $g $net $chan $x [expr {$y + $w / 2.0 + 0.125}]
}

proc pfet {g x w l d gate s} {
    global grp supplies
    set y $grp($g,yp)
    set narrow [expr {$w < 0.55}]
    set vias [expr {$narrow ? 0 : 100}]
    place [devcell sg13_lv_pmos w $w l $l topc 0 botc 1 viagate 100 viasrc $vias viadrn $vias] $x $y
    set dx [expr {$l / 2.0 + 0.19}]
    set ys [expr {$y + 0.095}]
    set half [expr {$w < 0.4 ? 0.15 : 0.13}]
    foreach net [list $d $s] xt [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net in $supplies} {
            rect m1 [expr {$xt - $half}] $ys [expr {$xt + $half}] [expr {$grp($g,railp) + 0.15}]
            if {!$narrow} {
                rect m2 [expr {$xt - 0.1}] [expr {$ys - 0.1}] [expr {$xt + 0.1}] [expr {$ys + 0.62}]
            }
        } else {
            lassign [terminal $net T] net chan
            if {$narrow} {
                rect m1 [expr {$xt - $half}] $ys [expr {$xt + $half}] [expr {$ys + 0.6}]
                via 1 $xt [expr {$ys + 0.45}]
                stub $g $net $chan $xt [expr {$ys + 0.45}]
            } else {
                stub $g $net $chan $xt $ys
            }
        }
    }
    lassign [terminal $gate M] net chan
    stub $g $net $chan $x [expr {$y - $w / 2.0 - 0.125}]
}

# Substrate and well ties
proc ptap {g x1 x2} {
    global grp
    set y $grp($g,railn)
    box values $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    sg13g2::subconn_draw
}

proc ntap {g x1 x2 w1 w2 m1 m2} {
    global grp
    set y $grp($g,railp)
    rect nsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect m1 $m1 [expr {$y - 0.15}] $m2 [expr {$y + 0.15}]
    rect nwell $w1 $grp($g,wellbottom) $w2 [expr {$y + 0.6}]
}

# Metal4 link of one net at x: link NET X {GROUP CHANNEL}... with rail points as {GROUP railn}
# or {GROUP railp}, and bare numbers for Metal4 ends that a Via4 lands on
proc link {net x args} {
    global grp
    set ys {}
    foreach point $args {
        if {[llength $point] == 1} {
            lappend ys $point
        } elseif {[lindex $point 1] in {railn railp}} {
            set y $grp([lindex $point 0],[lindex $point 1])
            stack $x $y
            lappend ys $y
        } else {
            set y [reach [lindex $point 0] $net [lindex $point 1] $x]
            via 3 $x $y
            lappend ys $y
        }
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.145}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.145}]
}

proc tracks {} {
    global ext
    foreach key [array names ext] {
        lassign $ext($key) a b y
        rect m3 [expr {$a - 0.145}] [expr {$y - 0.1}] [expr {$b + 0.145}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

load berga_core
box values 0 0 0 0

# Rings
# Stages alternate between the rings, so a column of ring S is followed by the same stage of ring R.
# Each column holds its stage, the output tap and driver where the node has one, and the node's MIM
# above them all.
set x0 5.0
set pitch 7.0
set ring_y 0.0
# The gate tracks of the rings are spread to 1 um, which halves the coupling between ring nodes.
set stage_wn 1.15
set stage_wp 2.3
group ring $ring_y 2 9 5 $stage_wn $stage_wp 1.0
# Static tracks and the local track sit between ring S's tracks and ring R's. With the two rings'
# chain and feedback tracks side by side, the extracted rings locked to one frequency.
track ring M2 OEN_S
track ring M3 EN_S
track ring M5 EN_R
track ring M6 OEN_R
track ring T2 VVDD_S
# A VSS track between the two virtual supplies, which ran side by side with 31.8 fF between them
track ring T4 VVDD_R
track ring M0 n14_S
track ring M8 n14_R
# Each feedback net goes back to stage 0 on a row above the supplies, where no link of the other ring
# reaches. Along the gate channel it crossed every node link of the other ring. Both rows have a
# static neighbour 1.5 um away on each side, and ring R's risers run on to ring S's row, so the two
# feedback nets carry the same wiring.
set feedback_pitch 1.5
set trk(ring,n14_R,U) [expr {$grp(ring,T4) + $feedback_pitch}]
set guard_y [list [expr {$grp(ring,T4) + 2 * $feedback_pitch}] [expr {$grp(ring,T4) + 4 * $feedback_pitch}]]
set trk(ring,n14_S,U) [expr {$grp(ring,T4) + 3 * $feedback_pitch}]
set outputs {2 {out_s OUT_R} 3 {outb_s outb_r} 10 {outq_s outq_r} 11 {outqb_s outqb_r}}
# The MIMs' VSS sheet covers every gate track, so that both rings' tracks see the same shield.
# The node MIM is 4.1 by 6.35 um, the area of a 5.1 um square, narrow enough that a VSS TopMetal1
# strip fits between two plates 0.6 um from each (MIM.e).
set mim_width 4.1
set mim_length 6.35
set mim_half [expr {$mim_length / 2.0}]
set cap_y [expr {$grp(ring,M8) + 0.5 - $mim_half - 0.6}]
# The plate's TopVia1 and TopMetal1 cover a 1.64 um stripe down its middle (ccov), which leaves room
# for a VSS TopMetal1 strip between two plates. Full TopMetal1 plates faced each other 2.3 um apart.
set mim_contact [expr {int(ceil(100.0 * 1.645 / ($mim_width - 0.4)))}]
set mim [devcell cap_cmim w $mim_width l $mim_length ccov $mim_contact]

foreach ring {S R} side {0 1} {
    for {set k 0} {$k < 15} {incr k} {
        set xc [expr {$x0 + 2 * $pitch * $k + $pitch * $side}]
        set node [expr {$k == 7 ? "tap_$ring" : "n${k}_$ring"}]
        set prev [expr {$k == 8 ? "tap_$ring" : "n[expr {$k - 1}]_$ring"}]
        set vdd VVDD_$ring
        track ring B0 $node tx${k}_$ring
        track ring B1 t${k}_$ring nx_$ring
        if {$k < 14} {track ring M[expr {$side ? 7 : 1}] $node}
        track ring T0 $node
        track ring T1 t${k}_$ring
        set links [list {ring B} {ring T}]

        # stage
        if {$k == 0} {
            nfet ring [expr {$xc - 2.25}] $stage_wn 0.26 $node EN_$ring nx_$ring
            nfet ring [expr {$xc - 0.75}] $stage_wn 0.26 nx_$ring n14_$ring VSS
            pfet ring [expr {$xc - 2.25}] $stage_wp 0.26 $node EN_$ring $vdd
            pfet ring [expr {$xc - 0.75}] $stage_wp 0.26 $node n14_$ring $vdd
            link n14_$ring [expr {$xc + 0.75}] {ring M} {ring U} $trk(ring,n14_S,U)
        } else {
            nfet ring [expr {$xc - 2.25}] $stage_wn 0.26 $node $prev VSS
            pfet ring [expr {$xc - 2.25}] $stage_wp 0.26 $node $prev $vdd
        }
        if {$k < 14} {lappend links {ring M}}
        if {$k == 14} {lappend links {ring U} $trk(ring,n14_S,U)}

        # output tap and driver
        if {[dict exists $outputs $k]} {
            set out [lindex [dict get $outputs $k] $side]
            set t t${k}_$ring
            track ring B0 $out
            track ring T0 $out
            track ring M4 $t
            set trk(ring,$node,L) $grp(ring,M4)
            nfet ring [expr {$xc - 0.75}] 0.6 0.13 $t $node/L tx${k}_$ring
            nfet ring [expr {$xc + 0.75}] 0.6 0.13 tx${k}_$ring OEN_$ring VSS
            pfet ring [expr {$xc - 0.75}] 0.6 0.13 $t $node/L $vdd
            pfet ring [expr {$xc + 0.75}] 0.6 0.13 $t OEN_$ring $vdd
            nfet ring [expr {$xc + 2.25}] 0.6 0.13 $out $t VSS
            pfet ring [expr {$xc + 2.25}] 1.2 0.13 $out $t $vdd
            link $t [expr {$xc + 1.5}] {ring B} {ring T} {ring M}
            set output_x($out) [expr {$xc + 3.0}]
            link $out [expr {$xc + 3.0}] {ring B} {ring T}
            lappend links {ring L}
        }

        # node MIM, its top plate dropped to the node's link
        # The TopMetal1 drop lies within the plate's TopMetal1 stripe, because an overhang at their joint
        # makes a stub under 1.64 um (TM1.a). A Metal5 bar takes it across to the link.
        set xd [expr {$xc - 1.5}]
        set xs $xc
        place $mim $xc $cap_y
        rect m6 [expr {$xs - 0.82}] [expr {$cap_y + $mim_half - 0.55}] [expr {$xs + 0.82}] [expr {$cap_y + $mim_half + 2.58}]
        rect m5 [expr {$xd - 0.7}] [expr {$cap_y + $mim_half + 1.2}] [expr {$xs + 0.7}] [expr {$cap_y + $mim_half + 2.55}]
        via 5 $xs [expr {$cap_y + $mim_half + 1.95}]
        via 4 $xd [expr {$cap_y + $mim_half + 1.4}]
        link $node $xd {*}$links [expr {$cap_y + $mim_half + 1.4}]
        set node_x($node) $xd

        # well and well tie
        ntap ring [expr {$xc - 2.0}] [expr {$xc + 2.0}] [expr {$xc - 3.1}] [expr {$xc + 3.05}] [expr {$xc - 3.0}] [expr {$xc + 3.15}]
        stub ring $vdd T [expr {$xc + 3.0}] $grp(ring,railp)
        via 1 [expr {$xc + 3.0}] $grp(ring,railp)
    }
}
set ring_right [expr {$x0 + 30 * $pitch - 3.5}]

# Shields between columns
# Every two columns have a VSS Metal4 strip between their node links and a TopMetal1 strip between
# their plates and plate drops, both tied down to the MIMs' Metal5 sheet or its cover. Without them
# each node faced the other ring's links and plates 7 um away on either side, about 0.46 fF to each.
set shield_bottom [expr {$grp(ring,B0) - 0.3}]
set shield_top [expr {$grp(ring,T3) + 0.3}]
# The TopMetal1 strip runs from the plates' bottom edge up past their drops.
set strip_bottom [expr {$cap_y - $mim_half}]
set strip_top [expr {$cap_y + $mim_half + 3.95}]
for {set column 0} {$column < 29} {incr column} {
    set xc [expr {$x0 + $pitch * $column}]
    set xm [expr {$xc + 4.1}]
    set xt [expr {$xc + $pitch / 2.0}]
    rect m4 [expr {$xm - 0.1}] $shield_bottom [expr {$xm + 0.1}] $shield_top
    via 4 $xm [expr {$grp(ring,M0) + 0.5}]
    via 4 $xm [expr {$cap_y + $mim_half}]
    rect m6 [expr {$xt - 0.82}] $strip_bottom [expr {$xt + 0.82}] $strip_top
    via 5 $xt [expr {$cap_y + $mim_half + 2.58}]
    via 5 $xt $cap_y
    foreach y $guard_y {
        via 3 $xm $y
        rect m4 [expr {$xm - 0.2}] [expr {$y - 0.2}] [expr {$xm + 0.2}] [expr {$y + 0.2}]
        via 4 $xm $y
    }
    via 3 $xm $grp(ring,M0)
    via 3 $xm $grp(ring,T3)
    if {$column > 0} {via 3 $xm $grp(ring,M8)}
}

# VSS guard rows beside the feedback rows, between the supplies, and on the gate rows beyond each
# ring's stage 0
foreach y [list $grp(ring,T3) {*}$guard_y] {
    rect m3 [expr {$x0 - 4.3}] [expr {$y - 0.1}] $ring_right [expr {$y + 0.1}]
}
set guard_right [expr {$x0 + 28 * $pitch + 4.245}]
rect m3 [expr {$x0 + 3.955}] [expr {$grp(ring,M0) - 0.1}] $guard_right [expr {$grp(ring,M0) + 0.1}]
rect m3 [expr {$x0 + $pitch + 3.955}] [expr {$grp(ring,M8) - 0.1}] $guard_right [expr {$grp(ring,M8) + 0.1}]

# VSS cover over the PMOS rows, the supply channel and the feedback rows
# The MIMs' sheet is carried on above the gate channel, with a 0.6 um clearance around each plate's
# Metal5 bar, because node links left bare there still saw the neighbouring columns' MIMs.
set sheet_top [expr {$cap_y + $mim_half + 0.6}]
set bar_clear [expr {$cap_y + $mim_half + 3.15}]
set left [expr {$x0 - 4.3}]
for {set column 0} {$column < 30} {incr column} {
    set xc [expr {$x0 + $pitch * $column}]
    rect m5 $left $sheet_top [expr {$xc - 2.8}] $bar_clear
    set left [expr {$xc + 2.12}]
}
rect m5 $left $sheet_top $ring_right $bar_clear
rect m5 [expr {$x0 - 4.3}] $bar_clear $ring_right [expr {[lindex $guard_y end] + 0.5}]
ptap ring [expr {$x0 - 4.3}] $ring_right

# Trim banks
# Bank columns alternate between the two banks with two dummy columns between a column of one bank
# and the next of the other, so no top plate of one bank faces the other's. Each bank column holds
# four units of one bit (the last holds bits 1 and 0), and ring R's fixed offset columns follow at
# the end. Top plates join in Metal6 combs, ring S's bank from above and ring R's from below.
# Dummy columns hold no units. Each is a Metal6 strip over a 0.6 um Metal5 strip, both on VSS,
# because full dummy bottom plates beside a bank column add to the wiring that a bit's units see
# in series when the bit is off. The narrow Metal5 still keeps the two banks' bottom plates apart.
set bank_x 8.0
set bank_y -7.16
set bank_pitch 3.3
set row_pitch 3.0
# Draw each unit 1.14 by 1.145 um. A 1.14 um square is 1.2996 um2 and fails the deck's 1.30 um2
# area rule (MIM.f), and the longer side stays within LVS's 1 % of the schematic's area. The
# generator's 0.2 um contact surround is dropped so that one TopVia1 fits.
set unit [devcell cap_cmim w 1.14 l 1.145 wmin 1.14 lmin 1.14 cap_surround 0]
set bits {4 4 4 4 3 3 2 10}

# Each column has its own bottom plate and its own share of its bit's switch, right below it. The
# units of a bit that is off see their plate's wiring to VSS in series, and with the columns of a bit
# joined along the switch row that wiring kept a quarter of an off bit's capacitance.
set unit_switch {4 1.2 3 1.2 2 1.2 1 0.6 0 0.3}
set switch_y [expr {$bank_y - 20.0}]
group switch $switch_y 6 8 0 1.2 0
track switch M0 T4
track switch M1 T3
track switch M2 T2
track switch M3 T1
track switch M4 T0
track switch M5 HOLD_S
# A VSS track between HOLD_S and CLOSE_R, which ran side by side with 23.3 fF between them
track switch M6 VSS
track switch M7 CLOSE_R
set bottom_row [expr {$bank_y - 3 * $row_pitch}]
set tab_y [expr {$bottom_row - 1.6}]
set bar_top [expr {$bank_y + 3.9}]

# Place the columns
# Every metal line of a ring that passes down through the array (the two tap drops and the ring
# outputs' links to the comparators) runs in a dummy column of its own, under a Metal5 strip wide
# enough to cover it, so that no bank column of one ring faces a line of the other. Bank columns
# keep at least 3.3 um from every such line, with a dummy column between any two of them.
set offset_units 4
set ring_gap 3
set columns {}
for {set k 0} {$k < 16} {incr k} {
    lappend columns [list [expr {$k % 2 ? "R" : "S"}] [lindex $bits [expr {$k / 2}]]]
}
for {set remaining $offset_units} {$remaining > 0} {incr remaining -4} {
    lappend columns [list O [expr {min($remaining, 4)}]]
}
set passing [list $node_x(tap_S) $node_x(tap_R)]
foreach out {out_s outb_s outb_r outq_s outq_r outqb_s outqb_r} {lappend passing $output_x($out)}
set passing [lsort -real $passing]
set slots [list [list $bank_x D]]
set previous {}
foreach column $columns {
    set ring [string map {O R} [lindex $column 0]]
    lassign [lindex $slots end] last kind
    set x [expr {$last + $bank_pitch}]
    if {$previous ne ""} {
        lassign $previous previous_x previous_ring
        set x [expr {max($x, $previous_x + ($ring eq $previous_ring ? 2 : $ring_gap) * $bank_pitch)}]
    }

    # a line that would pass within 3.3 um of the column gets its own slot first
    while {[llength $passing] && [lindex $passing 0] < $x + $bank_pitch - 1e-6} {
        set line [lindex $passing 0]
        set passing [lrange $passing 1 end]
        lassign [lindex $slots end] last kind
        if {$kind eq "D" && $line - $last < $bank_pitch - 1e-6} {set slots [lrange $slots 0 end-1]}
        lappend slots [list $line P]
        set x [expr {max($x, $line + $bank_pitch)}]
    }

    # dummies fill the gap
    for {set d [expr {[lindex $slots end 0] + $bank_pitch}]} {$d < $x - $bank_pitch + 1e-6} {set d [expr {$d + $bank_pitch}]} {
        lappend slots [list $d D]
    }
    lappend slots [list $x $column]
    set previous [list $x $ring]
}
lappend slots [list [expr {[lindex $slots end 0] + $bank_pitch}] D]
set bank_left [expr {[lindex $slots 0 0] - 1.17}]
set bank_right [expr {[lindex $slots end 0] + 1.17}]

# Each comb bar keeps 4.92 um from the other bank's strip ends, with a VSS TopMetal1 strip between
# them. Bare strip ends 3.3 um from the other bar coupled the two taps by about 1 fF.
set comb 7.38
set low_bar [expr {$bottom_row - $comb + 0.82}]
set high_bar [expr {$bank_y + $comb - 0.82}]
foreach slot $slots {
    lassign $slot x kind

    # dummy columns
    if {$kind eq "D"} {
        rect m6 [expr {$x - 0.82}] [expr {$bottom_row - 0.82}] [expr {$x + 0.82}] [expr {$bank_y + 0.82}]
        rect m5 [expr {$x - 0.3}] [expr {$bottom_row - 1.17}] [expr {$x + 0.3}] $bar_top
        via 5 $x [expr {$bank_y - 1.5 * $row_pitch}]
        continue
    }

    # shields of the lines passing through
    # The strip also covers the line where it crosses the other ring's comb bar, and stops 0.6 um
    # short of the line's own landing on its bar.
    if {$kind eq "P"} {
        set top [expr {$high_bar + 1.2}]
        set bottom [expr {$low_bar - 1.2}]
        if {abs($x - $node_x(tap_S)) < 1e-6} {set top [expr {$high_bar - 1.2}]}
        if {abs($x - $node_x(tap_R)) < 1e-6} {set bottom [expr {$low_bar + 1.2}]}
        rect m6 [expr {$x - 0.82}] [expr {$bottom_row - 0.82}] [expr {$x + 0.82}] [expr {$bank_y + 0.82}]
        rect m5 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
        via 5 $x [expr {$bank_y - 1.5 * $row_pitch}]
        continue
    }

    # bank columns
    lassign $kind ring bit
    if {$ring eq "O"} {
        # fixed offset of ring R, its bottom plates tied straight to the VSS bar
        for {set r 0} {$r < $bit} {incr r} {place $unit $x [expr {$bank_y - $row_pitch * $r}]}
        set low [expr {$bank_y - $row_pitch * ($bit - 1)}]
        rect m5 [expr {$x - 1.17}] [expr {$low - 1.17}] [expr {$x + 1.17}] [expr {$bank_y + 1.17}]
        rect m5 [expr {$x - 0.4}] [expr {$bank_y + 1.17}] [expr {$x + 0.4}] $bar_top
        rect m6 [expr {$x - 0.82}] [expr {$bottom_row - $comb}] [expr {$x + 0.82}] [expr {$bank_y + 0.82}]
        continue
    }
    set pieces [expr {$bit eq "10" ? {1 {0 1} 0 {3}} : [list $bit {0 1 2 3}]}]
    foreach {b rows} $pieces {
        set xt [expr {$bit eq "10" ? $x + ($b == 1 ? -0.6 : 0.6) : $x}]
        foreach r $rows {place $unit $x [expr {$bank_y - $row_pitch * $r}]}
        set plate bot${b}_[incr plates($b,$ring)]_$ring
        track switch B5 $plate
        set top [expr {$bank_y - $row_pitch * [lindex $rows 0]}]
        set low [expr {$bank_y - $row_pitch * [lindex $rows end]}]
        rect m5 [expr {$x - 1.17}] [expr {$low - 1.17}] [expr {$x + 1.17}] [expr {$top + 1.17}]
        rect m5 [expr {$xt - 0.4}] [expr {$low - 2.0}] [expr {$xt + 0.4}] [expr {$low - 1.17}]
        via 4 $xt [expr {$low - 1.6}]
        link $plate $xt [expr {$low - 1.6}] {switch B}
        set gate [expr {$ring eq "S" ? "HOLD_S" : "T$b"}]
        nfet switch [expr {$xt + 0.9}] [dict get $unit_switch $b] 0.13 $plate $gate VSS
    }
    if {$ring eq "S"} {
        rect m6 [expr {$x - 0.82}] [expr {$bottom_row - 0.82}] [expr {$x + 0.82}] [expr {$bank_y + $comb}]
    } else {
        rect m6 [expr {$x - 0.82}] [expr {$bottom_row - $comb}] [expr {$x + 0.82}] [expr {$bank_y + 0.82}]
    }
}

# VSS bar above the array, tied down to the switches' VSS rail at both ends
set bar_ends [list [expr {$bank_left - 1.03}] [expr {$bank_right + 1.03}]]
set shield_low [expr {$bottom_row - 3.28}]
set shield_high [expr {$bank_y + 3.28}]
rect m5 [expr {[lindex $bar_ends 0] - 0.5}] [expr {$bar_top - 1.2}] [expr {[lindex $bar_ends 1] + 0.5}] $bar_top
rect m5 [expr {[lindex $bar_ends 0] - 0.5}] [expr {$shield_low - 0.62}] [expr {[lindex $bar_ends 1] + 0.5}] [expr {$shield_low + 0.62}]
foreach xv $bar_ends {
    rect m5 [expr {$xv - 0.5}] [expr {$shield_low - 0.62}] [expr {$xv + 0.5}] $bar_top
    via 4 $xv $tab_y
    link VSS $xv $tab_y {switch M} {switch railn}
}

# VSS strips between each bank's strip ends and the other bank's comb bar
foreach ring {S R} y [list $shield_high $shield_low] {
    set xs {}
    foreach slot $slots {
        lassign $slot x kind
        if {$kind ni {D P} && [string map {O R} [lindex $kind 0]] eq $ring} {lappend xs $x}
    }
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set x1 [expr {$a + 2.46}]
        set x2 [expr {$b - 2.46}]
        if {$x2 - $x1 < 1.64} continue
        rect m6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
        via 5 [expr {($x1 + $x2) / 2.0}] $y
    }
}

# comb bars and their drops to the ring taps
# Ring S's drop runs down as far as ring R's, so both taps carry the same Metal4.
foreach ring {S R} y [list $high_bar $low_bar] {
    set xs {}
    foreach slot $slots {
        lassign $slot x kind
        if {$kind ni {D P} && ([lindex $kind 0] eq $ring || ($ring eq "R" && [lindex $kind 0] eq "O"))} {lappend xs $x}
    }
    lappend xs $node_x(tap_$ring)
    rect m6 [expr {[tcl::mathfunc::min {*}$xs] - 0.82}] [expr {$y - 0.82}] [expr {[tcl::mathfunc::max {*}$xs] + 0.82}] [expr {$y + 0.82}]
    set xd $node_x(tap_$ring)
    rect m5 [expr {$xd - 0.6}] [expr {$y - 0.6}] [expr {$xd + 0.6}] [expr {$y + 0.6}]
    via 5 $xd $y
    via 4 $xd [expr {$y + ($ring eq "S" ? 0.35 : -0.35)}]
    rect m4 [expr {$xd - 0.1}] [expr {$low_bar - 0.5}] [expr {$xd + 0.1}] $grp(ring,B0)
}

ptap switch [expr {$x0 - 4.3}] $ring_right

# MIM bottom plates and the ring's VSS
rect m5 [expr {$x0 - 4.3}] [expr {$grp(ring,M0) - 0.5}] $ring_right [expr {$cap_y + $mim_half + 0.6}]
set vss_x [expr {$x0 - 3.9}]
via 4 $vss_x [expr {$cap_y - 2.5}]


# Comparators
# Each comparator is one row pair at a 1.2 um pitch, its PMOS offset by half a pitch so that no two
# gate stubs share a column. From the left come the clock gate and driver, the StrongARM core
# mirrored about its tail, and the SR latch, so that each net's terminals sit together. The dummies
# sit on ring R's outputs with their clocks held at VSS.
set comp_pitch 1.2
set comp_nmos {
    VSS RSTB g1 3.0 | g1 CLK clkb 3.0 | VSS clkb clki 0.6 |
    outp outn xp 1.0 | xp D tail 1.0 | xp clki tail 0.3 | tail clki VSS 3.0 |
    tail clki xn 0.3 | tail DB xn 1.0 | xn outp outn 1.0 |
    qb outn r1 0.9 | s1 outp Q 0.6 | VSS qb s1 0.6 | r1 Q r2 0.9 | r2 RSTB VSS 0.9
}
set comp_pmos {
    VDD RSTB clkb 0.6 | clkb CLK VDD 0.6 | VDD clkb clki 3.0 |
    VDD outn outp 1.0 | outp clki VDD 0.5 | xp clki VDD 0.5 |
    VDD clki xn 0.5 | VDD clki outn 0.5 | outn outp VDD 1.0 |
    VDD outp Q 0.6 | Q qb VDD 0.6 | VDD outn qb 0.6 | qb Q VDD 0.6 | qb RSTB VDD 0.6
}
set comp_local {clkb g1 clki tail xp xn outp outn Q s1 qb r1 r2}
set comp_fast {clkb clki xp xn outp outn}

# Place comparator Q 112 um right of comparator I, where ring S's quadrature outputs sit in the same
# place against it as the in-phase ones against comparator I. Each dummy's far input lands where
# the real ones' near inputs do. The last two columns pick the shared input row of D and of DB,
# and dummy Q's D has a row of its own because it passes over comparator Q.
set comparators {
    i 35.8 CLKD RSTB out_s outb_s PC_I 0 0
    di 56.8 VSS VSS VSS outb_r dummy_i 0 0
    q 147.8 CLKD RSTB outq_s outqb_s PC_Q 0 0
    dq 168.8 VSS VSS outq_r outqb_r dummy_q 1 0
}
set comp_ring_x {}
foreach {name c clk rstb d db q rd rdb} $comparators {
    foreach net [list $d $db] {
        if {[info exists output_x($net)]} {lappend comp_ring_x $output_x($net)}
    }
}

proc comp_devices {list} {
    return [split [string map {| ;} $list] ";"]
}

proc comp_span {net chan x} {
    global span
    if {[info exists span($net,$chan)]} {
        lassign $span($net,$chan) a b
        set span($net,$chan) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($net,$chan) [list $x $x]
    }
}

# Collect each local net's terminals by channel
foreach row {nmos pmos} sd {B T} offset {0.0 0.6} {
    set i 0
    foreach device [comp_devices [set comp_$row]] {
        lassign $device dn gn sn w
        set x [expr {$offset + $comp_pitch * $i}]
        if {$dn in $comp_local} {comp_span $dn $sd [expr {$x - 0.255}]}
        if {$sn in $comp_local} {comp_span $sn $sd [expr {$x + 0.255}]}
        if {$gn in $comp_local} {comp_span $gn M $x}
        incr i
    }
}

# Choose the links
# Each net's Metal4 link goes where it adds the least track. The core's pairs get links mirrored
# about the tail. Links keep 0.6 um from each other, 1.2 um between two fast nets, and 0.8 um from
# the ring outputs' links, which pass every comparator at the same places.
set comp_axis [expr {2 * 6 * $comp_pitch}]
set blocked {}
foreach x $comp_ring_x {
    foreach {name c clk rstb d db q rd rdb} $comparators {
        set offset [expr {$x - $c}]
        if {$offset > -1.0 && $offset < 18.0} {lappend blocked [list $offset 0.8 {}]}
    }
}

proc comp_cost {net x} {
    global span
    set cost 0.0
    foreach chan {B M T} {
        if {![info exists span($net,$chan)]} continue
        lassign $span($net,$chan) a b
        set cost [expr {$cost + max(0.0, $a - $x) + max(0.0, $x - $b)}]
    }
    return $cost
}

proc comp_free {net x} {
    global blocked comp_fast
    foreach item $blocked {
        lassign $item other gap owner
        if {$net in $comp_fast && $owner in $comp_fast} {set gap 1.2}
        if {abs($x - $other) < $gap - 1e-6} {return 0}
    }
    return 1
}

foreach nets {clki clkb {outp outn} {xp xn} Q qb} {
    set best {}
    for {set k -6} {$k <= 120} {incr k} {
        set xs [lrange [list [expr {0.15 * $k}] [expr {$comp_axis - 0.15 * $k}]] 0 [llength $nets]-1]
        set cost 0.0
        set free 1
        foreach net $nets x $xs {
            set cost [expr {$cost + [comp_cost $net $x]}]
            if {![comp_free $net $x]} {set free 0}
        }
        if {[llength $xs] == 2 && abs([lindex $xs 0] - [lindex $xs 1]) < 1.2} {set free 0}
        if {$free && ($best eq "" || $cost < [lindex $best 0] - 1e-6)} {set best [list $cost $xs]}
    }
    foreach net $nets x [lindex $best 1] {
        set comp_link($net) $x
        lappend blocked [list $x 0.6 $net]
        foreach chan {B M T} {
            if {[info exists span($net,$chan)]} {comp_span $net $chan $x}
        }
    }
}

# Lengthen short tracks to the Metal3 minimum area
foreach key [array names span] {
    lassign $span($key) a b
    if {$b - $a < 0.45} {set span($key) [list $a [expr {$a + 0.45}]]}
}

# Pack each channel's tracks
# Nets are taken from the left and each goes on the first row where it fits. Two fast nets never
# run side by side on neighbouring rows, because their coupling slows the decision.
proc comp_pack {chan} {
    global span comp_local comp_fast
    set nets {}
    foreach net $comp_local {
        if {[info exists span($net,$chan)]} {lappend nets [list [lindex $span($net,$chan) 0] $net]}
    }
    set rows {}
    set result [dict create]
    foreach item [lsort -real -index 0 $nets] {
        set net [lindex $item 1]
        lassign $span($net,$chan) a b
        for {set r 0} {1} {incr r} {
            if {$r >= [llength $rows]} {lappend rows {}}
            set fits 1
            foreach other [lindex $rows $r] {
                lassign $span($other,$chan) a2 b2
                if {$a < $b2 + 0.6 && $b > $a2 - 0.6} {set fits 0}
            }
            foreach near [list [expr {$r - 1}] [expr {$r + 1}]] {
                if {$near < 0 || $near >= [llength $rows] || $net ni $comp_fast} continue
                foreach other [lindex $rows $near] {
                    lassign $span($other,$chan) a2 b2
                    if {$other in $comp_fast && $a < $b2 + 0.3 && $b > $a2 - 0.3} {set fits 0}
                }
            }
            if {$fits} break
        }
        lset rows $r [concat [lindex $rows $r] [list $net]]
        dict set result $net $r
    }
    return [list [llength $rows] $result]
}
lassign [comp_pack B] comp_nb comp_rows(B)
lassign [comp_pack M] comp_nm comp_rows(M)
lassign [comp_pack T] comp_nt comp_rows(T)

# Shared rows above the gate nets
# A free row sets them off from the local tracks. RSTB and VSS stay quiet, so they keep the clock
# off the inputs.
set comp_shared {RSTB in0 VSS CLKD in1}
group comp 0.0 $comp_nb [expr {$comp_nm + 6}] $comp_nt 3.0 3.0
set comp_y [expr {$switch_y - 0.57 - $grp(comp,top)}]
group comp $comp_y $comp_nb [expr {$comp_nm + 6}] $comp_nt 3.0 3.0
set i [expr {$comp_nm + 1}]
foreach net $comp_shared {
    set comp_row($net) M$i
    incr i
}
track comp $comp_row(CLKD) CLKD
track comp $comp_row(RSTB) RSTB
track comp $comp_row(VSS) VSS

foreach {name c clk rstb d db q rd rdb} $comparators {
    set map [dict create CLK $clk RSTB $rstb D $d DB $db Q $q VSS VSS VDD VDD]
    foreach net {clkb g1 clki tail xp xn outp outn s1 qb r1 r2} {dict set map $net ${net}_$name}

    # tracks
    foreach chan {B M T} {
        dict for {net r} $comp_rows($chan) {
            set index [expr {$chan eq "B" ? $comp_nb - 1 - $r : $r}]
            set mapped [dict get $map $net]
            track comp $chan$index $mapped
            foreach x $span($net,$chan) {reach comp $mapped [string index $chan 0] [expr {$c + $x}]}
        }
    }
    if {$d ne "VSS"} {track comp $comp_row(in$rd) $d}
    track comp $comp_row(in$rdb) $db

    # devices
    set i 0
    foreach device [comp_devices $comp_nmos] {
        lassign $device dn gn sn w
        nfet comp [expr {$c + $comp_pitch * $i}] $w 0.13 [dict get $map $dn] [dict get $map $gn] [dict get $map $sn]
        incr i
    }
    set i 0
    foreach device [comp_devices $comp_pmos] {
        lassign $device dn gn sn w
        pfet comp [expr {$c + 0.6 + $comp_pitch * $i}] $w 0.13 [dict get $map $dn] [dict get $map $gn] [dict get $map $sn]
        incr i
    }

    # links
    foreach net [array names comp_link] {
        set points {}
        foreach chan {B M T} {
            if {[info exists span($net,$chan)]} {lappend points [list comp $chan]}
        }
        set x [expr {$c + $comp_link($net)}]
        link [dict get $map $net] $x {*}$points
        set link_x([dict get $map $net]) $x
    }
}
set comp_left [expr {[lindex $comparators 1] - 1.0}]
set comp_right [expr {[lindex $comparators end-7] + 18.0}]
ntap comp [expr {$comp_left + 0.6}] [expr {$comp_right - 0.6}] $comp_left $comp_right $comp_left $comp_right
ptap comp [expr {$x0 - 4.3}] $ring_right

# Output holds and their matching off devices
# Each sits in the switch row beside its output's line through the array. Ring R's three inner
# outputs are held by CLOSE_R, and ring S's four outputs carry the same device with its gate on VSS.
foreach out {out_s outb_s outq_s outqb_s outb_r outq_r outqb_r} {
    track switch B4 $out
    set gate [expr {[string match *_r $out] ? "CLOSE_R" : "VSS"}]
    nfet switch [expr {$output_x($out) - 0.9}] 1.0 0.13 $out $gate VSS
    link $out $output_x($out) {ring B} {switch B} {comp M}
}

# Ports
set left [expr {$x0 - 4.3}]
foreach net {OEN_S OEN_R EN_S EN_R} {
    reach ring $net M $left
}
foreach net {VVDD_S VVDD_R} {
    reach ring $net T $left
}
foreach net {T4 T3 T2 T1 T0 HOLD_S CLOSE_R} {
    reach switch $net M $left
}
foreach net {CLKD RSTB} {
    reach comp $net M $left
}
link VSS $vss_x {comp railn} {comp M} {switch railn} {ring railn} [expr {$cap_y - 2.5}]

# Draw every track, then label the ports
tracks
foreach net {CLKD RSTB} {
    set y $trk(comp,$net,M)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}
foreach net {PC_I PC_Q} {
    set x $link_x($net)
    set y $trk(comp,$net,B)
    pin $net m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
pin VDD m1 $comp_left [expr {$grp(comp,railp) - 0.15}] [expr {$comp_left + 0.3}] [expr {$grp(comp,railp) + 0.15}]
foreach net {T4 T3 T2 T1 T0 HOLD_S CLOSE_R} {
    set y $trk(switch,$net,M)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}

foreach net {OEN_S OEN_R EN_S EN_R} {
    set y $trk(ring,$net,M)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}
foreach net {VVDD_S VVDD_R} {
    set y $trk(ring,$net,T)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}
pin VSS m1 [expr {$x0 - 4.3}] [expr {$grp(ring,railn) - 0.15}] [expr {$x0 - 4.0}] [expr {$grp(ring,railn) + 0.15}]

set x $output_x(OUT_R)
pin OUT_R m4 [expr {$x - 0.1}] [expr {$trk(ring,OUT_R,B) - 0.1}] [expr {$x + 0.1}] [expr {$trk(ring,OUT_R,B) + 0.1}]

# Output
file mkdir build/layout
select top cell
gds write build/layout/berga_core.gds
save build/layout/berga_core.mag
quit -noprompt
