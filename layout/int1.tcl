# ==============================================================================
# int1.tcl                     layout of the first integrator
# ==============================================================================

# ------------------------------------------------------------------------------
# Wiring rules (um)
# ------------------------------------------------------------------------------

set track_pitch  0.8
set track_width  0.4
set spine_width  0.4
set margin       1.0

# Coordinates are given in um, so that they do not depend on the internal grid
# that reading the leaves' GDS leaves behind.
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are painted after every wire, pads before cuts, because paint over a
# contact replaces it.
set vias {}

proc via {x y} {
    lappend ::vias [list $x $y]
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item x y
        square metal3 $x $y 0.40
        square metal4 $x $y 0.40
    }
    foreach item $::vias {
        lassign $item x y
        square via3 $x $y 0.32
    }
}

# Vertical metal4 at a spine's x, the spine's own width.
proc riser {x y1 y2} {
    set half [expr {$::spine_width / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------
# Both leaves are drawn about x = 0 with their ports labelled at the foot of a
# metal4 spine. Every port has a spine on each side of the axis, except the
# halves of a pair, which have one each, the p half on the left.

gds read ../layout/int1_sc.gds
gds read ../layout/ota1.gds

box values 0 0 1um 1um
set per_um [expr {double([lindex [box values] 2])}]

set ports(ota1) {vdd vss inp inn outp outn cmfb vbn vbp vbcn vbcp
                 ch0 ch0d ch0db ch1 ch1d ch1db}
set ports(int1_sc) {vdd vss vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb
                    vbn vbp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb}
set halves(ota1) {inp inn outp outn}
set halves(int1_sc) {sump sumn outp outn vinp vinn dacp dacn dacpb dacnb}

# Nets of int1 that a leaf's port sits on
set net_of(ota1,inp) sump
set net_of(ota1,inn) sumn

foreach cell {ota1 int1_sc} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set bottom($cell) [expr {$y1 / $per_um}]
    set top($cell) [expr {$y2 / $per_um}]
    foreach port $ports($cell) {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0 / $per_um}]
        set foot [expr {($y1 + $y2) / 2.0 / $per_um}]
        if {[lsearch -exact $halves($cell) $port] >= 0} {
            set xs [list $x]
        } else {
            set xs [list $x [expr {-$x}]]
        }
        set net $port
        if {[info exists net_of($cell,$port)]} { set net $net_of($cell,$port) }
        dict set spines $cell $net [dict create xs $xs foot $foot]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# int1_sc sits at the origin with ota1 below it, and the nets between them run
# in a channel of metal3 tracks under int1_sc. The summing nodes take the track
# next to int1_sc, where its switches are, and the quiet nets keep them apart
# from the outputs. The outputs cross the axis in the channel, because the
# integrating capacitor from sump goes to outn.

set channel {sum vdd vbp outn outp cmfb vbn vss}

set y [expr {$bottom(int1_sc) - $margin}]
foreach name $channel {
    set track_y($name) $y
    set y [expr {$y - $track_pitch}]
}
set ota1_y [expr {$y + $track_pitch - $margin - $top(ota1)}]
set edge_y [expr {$ota1_y + $bottom(ota1) - $margin}]

load int1
box values 0 0 0 0
getcell int1_sc child 0 0 parent 0um 0um
identify xsc
getcell ota1 child 0 0 parent 0um [um $ota1_y]
identify xota

proc spine {cell net} {
    set spine [dict get $::spines $cell $net]
    set offset [expr {$cell eq "ota1" ? $::ota1_y : 0.0}]
    return [list [dict get $spine xs] [expr {[dict get $spine foot] + $offset}]]
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# A net with a spine on each side in both leaves gets a track on each side, so
# that its two halves load the leaves alike. Risers of ota1 climb to their
# track, and those of int1_sc come down to it, or on to the edge for a port.

set int1_ports {vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbp vbcn vbcp
                p1 p1b p1d p1db p2 p2b p2d p2db ch0 ch0d ch0db
                ch1 ch1d ch1db dacp dacpb dacn dacnb}

set links {}
foreach name $channel {
    if {$name eq "sum"} {
        lappend links [list sump $track_y(sum)] [list sumn $track_y(sum)]
    } else {
        lappend links [list $name $track_y($name)]
    }
}

set half_track [expr {$track_width / 2.0}]
foreach link $links {
    lassign $link net ty
    lassign [spine ota1 $net] ota1_xs ota1_foot
    lassign [spine int1_sc $net] sc_xs sc_foot
    set sc_end [expr {[lsearch -exact $int1_ports $net] >= 0 ? $edge_y : $ty - $half_track}]
    foreach ota1_x $ota1_xs {
        # the int1_sc spine on the same side, or the only one
        set sc_x [lindex $sc_xs 0]
        if {[llength $sc_xs] > 1 && $sc_x * $ota1_x < 0} { set sc_x [lindex $sc_xs 1] }
        riser $ota1_x $ota1_foot [expr {$ty + $half_track}]
        rect metal3 [expr {min($ota1_x, $sc_x) - $half_track}] [expr {$ty - $half_track}] \
            [expr {max($ota1_x, $sc_x) + $half_track}] [expr {$ty + $half_track}]
        via $ota1_x $ty
        via $sc_x $ty
    }
    foreach sc_x $sc_xs {
        riser $sc_x $sc_foot $sc_end
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Every port comes down to the lower edge on metal4, from both spines where a
# leaf has two, so that the clocks load both halves alike.

foreach cell {ota1 int1_sc} {
    foreach net [dict keys [dict get $spines $cell]] {
        if {[lsearch -exact $int1_ports $net] < 0 || [lsearch -exact $channel $net] >= 0} {
            continue
        }
        lassign [spine $cell $net] xs foot
        foreach x $xs {
            riser $x $foot $edge_y
        }
        set port_x($net) [lindex $xs 0]
    }
}
foreach net $channel {
    if {[lsearch -exact $int1_ports $net] >= 0} {
        set port_x($net) [lindex [lindex [spine int1_sc $net] 0] 0]
    }
}

paint_vias

set index 1
foreach net $int1_ports {
    square metal4 $port_x($net) [expr {$edge_y + $spine_width / 2.0}] $spine_width
    label $net c metal4
    port make $index
    incr index
}

select top cell
gds write int1.gds
quit -noprompt
