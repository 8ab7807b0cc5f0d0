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
proc group {g y0 nb nm nt wn wp} {
    global grp
    set grp($g,y0) $y0
    for {set i 0} {$i < $nb} {incr i} {set grp($g,B$i) [expr {$y0 + 0.4 + 0.5 * $i}]}
    set rail [expr {$y0 + 0.4 + 0.5 * $nb + 0.1}]
    set grp($g,railn) [expr {$rail + 0.15}]
    set grp($g,yn) [expr {$rail + 0.3 + 0.6 + $wn / 2.0 + 0.095}]
    set gate [expr {$grp($g,yn) + $wn / 2.0 + 0.27}]
    for {set i 0} {$i < $nm} {incr i} {set grp($g,M$i) [expr {$gate + 0.5 + 0.5 * $i}]}
    set top [expr {$gate + 0.5 * $nm}]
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
    place [devcell sg13_lv_nmos w $w l $l topc 1 botc 0 viagate 100] $x $y
    set dx [expr {$l / 2.0 + 0.19}]
    set ys [expr {$y - 0.095}]
    foreach net [list $d $s] xt [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net eq "VSS"} {
            rect m1 [expr {$xt - 0.13}] [expr {$grp($g,railn) - 0.15}] [expr {$xt + 0.13}] $ys
        } else {
            lassign [terminal $net B] net chan
            stub $g $net $chan $xt $ys
        }
    }
    lassign [terminal $gate M] net chan
    stub $g $net $chan $x [expr {$y + $w / 2.0 + 0.125}]
}

proc pfet {g x w l d gate s} {
    global grp supplies
    set y $grp($g,yp)
    place [devcell sg13_lv_pmos w $w l $l topc 0 botc 1 viagate 100] $x $y
    set dx [expr {$l / 2.0 + 0.19}]
    set ys [expr {$y + 0.095}]
    foreach net [list $d $s] xt [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net in $supplies} {
            rect m1 [expr {$xt - 0.13}] $ys [expr {$xt + 0.13}] [expr {$grp($g,railp) + 0.15}]
        } else {
            lassign [terminal $net T] net chan
            stub $g $net $chan $xt $ys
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
group ring $ring_y 2 9 4 1.0 2.0
track ring M0 OEN_S
track ring M1 OEN_R
track ring M2 EN_S
track ring M3 EN_R
track ring T2 VVDD_S
track ring T3 VVDD_R
track ring M6 n14_S
track ring M7 n14_R
set outputs {2 {out_s OUT_R} 3 {outb_s outb_r} 10 {outq_s outq_r} 11 {outqb_s outqb_r}}
set cap_y [expr {$ring_y + 7.0}]
set mim [devcell cap_cmim w 5.1 l 5.1]

foreach ring {S R} side {0 1} {
    for {set k 0} {$k < 15} {incr k} {
        set xc [expr {$x0 + 2 * $pitch * $k + $pitch * $side}]
        set node [expr {$k == 7 ? "tap_$ring" : "n${k}_$ring"}]
        set prev [expr {$k == 8 ? "tap_$ring" : "n[expr {$k - 1}]_$ring"}]
        set vdd VVDD_$ring
        track ring B0 $node tx${k}_$ring
        track ring B1 t${k}_$ring nx_$ring
        track ring M[expr {4 + $side}] $node
        track ring T0 $node
        track ring T1 t${k}_$ring
        set links [list {ring B} {ring T}]

        # stage
        if {$k == 0} {
            nfet ring [expr {$xc - 2.25}] 1.0 0.26 $node EN_$ring nx_$ring
            nfet ring [expr {$xc - 0.75}] 1.0 0.26 nx_$ring n14_$ring VSS
            pfet ring [expr {$xc - 2.25}] 2.0 0.26 $node EN_$ring $vdd
            pfet ring [expr {$xc - 0.75}] 2.0 0.26 $node n14_$ring $vdd
        } else {
            nfet ring [expr {$xc - 2.25}] 1.0 0.26 $node $prev VSS
            pfet ring [expr {$xc - 2.25}] 2.0 0.26 $node $prev $vdd
        }
        if {$k < 14} {lappend links {ring M}}
        if {$k == 14} {lappend links {ring M}}

        # output tap and driver
        if {[dict exists $outputs $k]} {
            set out [lindex [dict get $outputs $k] $side]
            set t t${k}_$ring
            track ring B0 $out
            track ring T0 $out
            track ring M8 $t
            set trk(ring,$node,L) $grp(ring,M8)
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
        set xd [expr {$xc - 1.5}]
        place $mim $xc $cap_y
        rect m6 [expr {$xd - 0.82}] [expr {$cap_y + 2.0}] [expr {$xd + 0.82}] [expr {$cap_y + 5.13}]
        rect m5 [expr {$xd - 0.7}] [expr {$cap_y + 3.75}] [expr {$xd + 0.7}] [expr {$cap_y + 5.1}]
        via 5 $xd [expr {$cap_y + 4.5}]
        via 4 $xd [expr {$cap_y + 3.95}]
        link $node $xd {*}$links [expr {$cap_y + 3.95}]
        set node_x($node) $xd

        # well and well tie
        ntap ring [expr {$xc - 2.0}] [expr {$xc + 2.0}] [expr {$xc - 3.1}] [expr {$xc + 3.05}] [expr {$xc - 3.0}] [expr {$xc + 3.15}]
        stub ring $vdd T [expr {$xc + 3.0}] $grp(ring,railp)
        via 1 [expr {$xc + 3.0}] $grp(ring,railp)
    }
}
set ring_right [expr {$x0 + 30 * $pitch - 3.5}]
ptap ring [expr {$x0 - 4.3}] $ring_right

# MIM bottom plates and the ring's VSS
rect m5 [expr {$x0 - 4.3}] [expr {$cap_y - 3.15}] $ring_right [expr {$cap_y + 3.15}]
set vss_x [expr {$x0 - 3.9}]
via 4 $vss_x [expr {$cap_y - 2.5}]

# Ring ports
set left [expr {$x0 - 4.3}]
foreach net {OEN_S OEN_R EN_S EN_R} {
    reach ring $net M $left
}
foreach net {VVDD_S VVDD_R} {
    reach ring $net T $left
}
tracks

foreach net {OEN_S OEN_R EN_S EN_R} {
    set y $trk(ring,$net,M)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}
foreach net {VVDD_S VVDD_R} {
    set y $trk(ring,$net,T)
    pin $net m3 [expr {$left - 0.145}] [expr {$y - 0.1}] $left [expr {$y + 0.1}]
}
link VSS $vss_x {ring railn} [expr {$cap_y - 2.5}]
pin VSS m1 [expr {$x0 - 4.3}] [expr {$grp(ring,railn) - 0.15}] [expr {$x0 - 4.0}] [expr {$grp(ring,railn) + 0.15}]

set x $output_x(OUT_R)
pin OUT_R m4 [expr {$x - 0.1}] [expr {$trk(ring,OUT_R,B) - 0.1}] [expr {$x + 0.1}] [expr {$trk(ring,OUT_R,B) + 0.1}]

# Output
file mkdir build/layout
select top cell
gds write build/layout/berga_core.gds
save build/layout/berga_core.mag
quit -noprompt
