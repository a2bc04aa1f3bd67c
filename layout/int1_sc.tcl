# ==============================================================================
# int1_sc.tcl                  layout of the first integrator's capacitors
# ==============================================================================

# ------------------------------------------------------------------------------
# Switch sizes (w l nf)
# ------------------------------------------------------------------------------
# As in the schematic. The PMOS of p2d (sum_p) and of the p1 top-plate switch
# (top_p) are 1 um wide, because at ss_cold and -20 C they alone conduct and
# must settle Cs and Cdac within their phase.

set size(top_n)       {0.42 0.15 1}
set size(top_p)       {1    0.35 1}
set size(sum_n)       {0.42 0.15 1}
set size(sum_p)       {1    0.35 1}
set size(input_n)     {1    0.15 1}
set size(input_p)     {2    0.35 1}
set size(bottom_n)    {2    0.15 1}
set size(bottom_p)    {4    0.35 1}
set size(dac_vcm_n)   {1    0.15 1}
set size(dac_vcm_p)   {2    0.35 1}
set size(dac_ref_n)   {1    0.15 1}
set size(dac_ref_p)   {2    0.15 1}
set size(cmfb_n)      {0.42 0.15 1}
set size(cmfb_p)      {0.42 0.35 1}

# ------------------------------------------------------------------------------
# Capacitors (um)
# ------------------------------------------------------------------------------

set unit_side   15
set cmfb_side   15
set reset_side  10.5
set unit_pitch  18.5

# ------------------------------------------------------------------------------
# Grid and wiring rules (um)
# ------------------------------------------------------------------------------

set track_pitch  0.8
set track_width  0.4
set stub_width   0.2
set plate_stub   0.4
set spine_pitch  0.8
set spine_width  0.4
set row_margin   0.7
set well_margin  0.3

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias are painted after every wire, pads before cuts, because paint over a
# contact replaces it.
set vias {}

proc via {level x y} {
    lappend ::vias [list $level $x $y]
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item level x y
        switch $level {
            0 { square metal1 $x $y 0.32 }
            1 { square metal1 $x $y 0.32; square metal2 $x $y 0.32 }
            2 { square metal2 $x $y 0.37; square metal3 $x $y 0.37 }
            3 { square metal3 $x $y 0.40; square metal4 $x $y 0.40 }
        }
    }
    foreach item $::vias {
        lassign $item level x y
        switch $level {
            0 { square mcon $x $y 0.17 }
            1 { square via1 $x $y 0.26 }
            2 { square via2 $x $y 0.28 }
            3 { square via3 $x $y 0.32 }
        }
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A MOS slot is one generated finger with its left column, gate and right
# column nets. The guard rings of a row abut into one ring of local
# interconnect, tied to the body net at both ends of the row. A capacitor
# slot is one MIM unit with its top and bottom plate nets.

set cells [dict create]
set slots [dict create]

proc device_cell {model args} {
    set key "$model $args"
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
    }
    return [dict get $::cells $key]
}

proc transistor {name model sizes left gate right} {
    lassign $sizes w l nf
    set names {}
    for {set i 1} {$i <= $nf} {incr i} {
        set finger [expr {double($w) / $nf}]
        dict set ::slots ${name}_$i [dict create kind mos model $model w $finger l $l \
            left $left gate $gate right $right \
            cell [device_cell $model w $finger l $l nf 1 m 1 botc 0]]
        lappend names ${name}_$i
    }
    return $names
}

proc capacitor {name side top bottom} {
    dict set ::slots $name [dict create kind cap w $side top $top bottom $bottom \
        cell [device_cell cap_mim_m3_1 w $side l $side nx 1 ny 1]]
    return $name
}

# CMFB switches, the n side mirrors the p side
proc cmfb_row {kind phase_a phase_b} {
    set model [expr {$kind eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
    set sizes $::size(cmfb_$kind)
    set suffix [expr {$kind eq "n" ? "" : "b"}]
    set left [concat \
        [transistor Mrp2po$kind $model $sizes rp2pt $phase_a$suffix outp] \
        [transistor Mrp2pc$kind $model $sizes rp2pb $phase_a$suffix cmfb] \
        [transistor Mrp2pv$kind $model $sizes rp2pt $phase_b$suffix vcm] \
        [transistor Mrp2pr$kind $model $sizes rp2pb $phase_b$suffix vbn] \
        [transistor Mrp1po$kind $model $sizes rp1pt $phase_b$suffix outp] \
        [transistor Mrp1pc$kind $model $sizes rp1pb $phase_b$suffix cmfb] \
        [transistor Mrp1pv$kind $model $sizes rp1pt $phase_a$suffix vcm] \
        [transistor Mrp1pr$kind $model $sizes rp1pb $phase_a$suffix vbn]]
    set right [concat \
        [transistor Mrp1nr$kind $model $sizes vbn  $phase_a$suffix rp1nb] \
        [transistor Mrp1nv$kind $model $sizes vcm  $phase_a$suffix rp1nt] \
        [transistor Mrp1nc$kind $model $sizes cmfb $phase_b$suffix rp1nb] \
        [transistor Mrp1no$kind $model $sizes outn $phase_b$suffix rp1nt] \
        [transistor Mrp2nr$kind $model $sizes vbn  $phase_b$suffix rp2nb] \
        [transistor Mrp2nv$kind $model $sizes vcm  $phase_b$suffix rp2nt] \
        [transistor Mrp2nc$kind $model $sizes cmfb $phase_a$suffix rp2nb] \
        [transistor Mrp2no$kind $model $sizes outn $phase_a$suffix rp2nt]]
    return [concat $left $right]
}

# sampling, DAC and summing-node switches, the summing-node pair on the axis
set main_n [concat \
    [transistor Mrpdacp nfet_01v8     $size(dac_ref_n)   cdbp  dacp  vrefn] \
    [transistor Md1pn   nfet_01v8_lvt $size(dac_vcm_n)   cdbp  p1d   vcm] \
    [transistor Mb1pn   nfet_01v8_lvt $size(input_n)     csbp  p1d   vinn] \
    [transistor Mb2pn   nfet_01v8_lvt $size(bottom_n)    csbp  p2    vcm] \
    [transistor Mt1pn   nfet_01v8_lvt $size(top_n)       topp  p1    vcm] \
    [transistor Mt2pn   nfet_01v8_lvt $size(sum_n)       topp  p2d   sump] \
    [transistor Mt2nn   nfet_01v8_lvt $size(sum_n)       sumn  p2d   topn] \
    [transistor Mt1nn   nfet_01v8_lvt $size(top_n)       vcm   p1    topn] \
    [transistor Mb2nn   nfet_01v8_lvt $size(bottom_n)    vcm   p2    csbn] \
    [transistor Mb1nn   nfet_01v8_lvt $size(input_n)     vinp  p1d   csbn] \
    [transistor Md1nn   nfet_01v8_lvt $size(dac_vcm_n)   vcm   p1d   cdbn] \
    [transistor Mrndacn nfet_01v8     $size(dac_ref_n)   vrefn dacn  cdbn]]
set main_p [concat \
    [transistor Mrpdacn pfet_01v8     $size(dac_ref_p)   cdbp  dacnb vrefp] \
    [transistor Md1pp   pfet_01v8_lvt $size(dac_vcm_p)   cdbp  p1db  vcm] \
    [transistor Mb1pp   pfet_01v8_lvt $size(input_p)     csbp  p1db  vinn] \
    [transistor Mb2pp   pfet_01v8_lvt $size(bottom_p)    csbp  p2b   vcm] \
    [transistor Mt1pp   pfet_01v8_lvt $size(top_p)       topp  p1b   vcm] \
    [transistor Mt2pp   pfet_01v8_lvt $size(sum_p)       topp  p2db  sump] \
    [transistor Mt2np   pfet_01v8_lvt $size(sum_p)       sumn  p2db  topn] \
    [transistor Mt1np   pfet_01v8_lvt $size(top_p)       vcm   p1b   topn] \
    [transistor Mb2np   pfet_01v8_lvt $size(bottom_p)    vcm   p2b   csbn] \
    [transistor Mb1np   pfet_01v8_lvt $size(input_p)     vinp  p1db  csbn] \
    [transistor Md1np   pfet_01v8_lvt $size(dac_vcm_p)   vcm   p1db  cdbn] \
    [transistor Mrndacp pfet_01v8     $size(dac_ref_p)   vrefp dacpb cdbn]]

# CMFB and reset capacitors
set small_caps [list \
    [capacitor Crp2p $reset_side rp2pb rp2pt] \
    [capacitor Crp1p $reset_side rp1pb rp1pt] \
    [capacitor Ccp   $cmfb_side  cmfb  outp] \
    [capacitor Ccn   $cmfb_side  cmfb  outn] \
    [capacitor Crp1n $reset_side rp1nb rp1nt] \
    [capacitor Crp2n $reset_side rp2nb rp2nt]]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Six rows of eight units, Cs (S), Cdac (D) and Cint (I) of both sides, with a
# ring of dummies whose plates both go to vss. One quarter is chosen and the
# rest follows by point symmetry about the centre, which puts every group's
# centroid there, and by mirroring about the axis with the sides swapped.
# The two bottom corners of the ring hold the output load in place of dummies,
# because no active unit has a corner as an edge neighbour.

set quarter {
    {I I I I}
    {I I S D}
    {I I D S}
}
set plates(S,p) {topp csbp}
set plates(D,p) {topp cdbp}
set plates(I,p) {sump outn}
set plates(S,n) {topn csbn}
set plates(D,n) {topn cdbn}
set plates(I,n) {sumn outp}

# output load, cross-connected
set load(-1,-1) {Cl0 outp outn}
set load(-1,8)  {Cl1 outn outp}

for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set group [lindex $quarter $r $c]
        set side [expr {($r + $c) % 2 ? "n" : "p"}]
        set other [expr {$side eq "p" ? "n" : "p"}]
        set unit($r,$c) $group,$side
        set unit([expr {5 - $r}],[expr {7 - $c}]) $group,$side
        set unit($r,[expr {7 - $c}]) $group,$other
        set unit([expr {5 - $r}],$c) $group,$other
    }
}

set array_rows {}
for {set r -1} {$r <= 6} {incr r} {
    set names {}
    for {set c -1} {$c <= 8} {incr c} {
        set name C_[expr {$r + 1}]_[expr {$c + 1}]
        if {[info exists unit($r,$c)]} {
            lassign $plates($unit($r,$c)) top bottom
        } elseif {[info exists load($r,$c)]} {
            lassign $load($r,$c) name top bottom
        } else {
            set top vss
            set bottom vss
        }
        lappend names [capacitor $name $unit_side $top $bottom]
    }
    lappend array_rows $names
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom, each centred on the axis, with its body net.

set rows [list \
    [list vss [cmfb_row n p2 p1]] \
    [list vss $main_n] \
    [list vdd $main_p] \
    [list vdd [cmfb_row p p2 p1]] \
    [list {} $small_caps]]
foreach names $array_rows {
    lappend rows [list {} $names]
}

# Nets that both halves use get a spine on each side, innermost, and their
# tracks run from one to the other. The pairs take the spines outside them, so
# that the tracks of both halves of a pair cross the same nets.
set shared_low  {p1db p1d p1b p1 vbn vbp vrefn vdd}
set shared_high {vss vrefp vcm cmfb p2 p2b p2d p2db}
set shared [concat $shared_low $shared_high]

# Pairs from the inside out, the p half left of the axis.
set pairs {
    sump  sumn
    outn  outp
    csbp  csbn
    topp  topn
    cdbp  cdbn
    vinn  vinp
    rp2pt rp2nt
    rp2pb rp2nb
    rp1pt rp1nt
    rp1pb rp1nb
    dacp  dacn
    dacnb dacpb
}

set ports {vdd vss vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb vbn vbp
           p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb}

# The tracks of every channel mirror each other about the middle pair, so that
# both halves of a pair have the same neighbours and pick up the same clock
# charge, which would otherwise read as offset. Quiet nets sit next to the
# outermost pair.
set middle {}
foreach {left right} $pairs {
    set middle [concat [list $left] $middle [list $right]]
}
set net_order [concat $shared_low $middle $shared_high]

# A stub comes down from its row and crosses every track above its own, so in
# one channel the lower half of a pair crosses more tracks than the upper
# half. The rows of one side of each point-symmetric pair of rows (the p
# transistor rows and the upper half of the array) take the middle in the
# opposite order, which puts the other half of every pair lower there, so
# that over the cell each half crosses the same tracks.
set ring_row [expr {[llength $rows] - [llength $array_rows]}]
set turned_rows {}
for {set r 0} {$r < $ring_row} {incr r} {
    if {[lindex $rows $r 0] eq "vdd"} { lappend turned_rows $r }
}
for {set r 3} {$r < 6} {incr r} {
    lappend turned_rows [expr {$ring_row + 1 + $r}]
}
set turned_order [concat $shared_low [lreverse $middle] $shared_high]

# Under the dummy ring, the tracks of the output load take vss between them,
# so that each has vss on one side.
set channel_order($ring_row) {outn vss outp}

# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------

# Half width and height of a slot, from the generator's fixed box for a MOS
# finger and from the plate for a MIM unit. A bottom plate must keep 1.2 um
# from any other metal3 (capm.2b), tracks included.
proc half_size {slot} {
    if {[dict get $slot kind] eq "cap"} {
        set side [dict get $slot w]
        set half_height [expr {$side / 2.0 + 1.2}]
        if {$side == $::unit_side} {
            return [list [expr {$::unit_pitch / 2.0}] $half_height]
        }
        return [list [expr {$side / 2.0 + 1.75}] $half_height]
    }
    lassign [cellname list property [dict get $slot cell] FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

proc column_offset {l} {
    return [expr {($l + 0.29) / 2.0}]
}

set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] body names
    set width 0
    set half_height 0
    foreach name $names {
        lassign [half_size [dict get $slots $name]] hx hy
        set width [expr {$width + 2 * $hx}]
        set half_height [expr {max($half_height, $hy)}]
    }
    set x [expr {-$width / 2.0}]
    set down [expr {$body eq "" ? {} : [list $body]}]
    set up {}
    foreach name $names {
        set slot [dict get $slots $name]
        lassign [half_size $slot] hx hy
        dict set slots $name x [expr {$x + $hx}]
        dict set slots $name row $r
        set x [expr {$x + 2 * $hx}]
        if {[dict get $slot kind] eq "cap"} {
            lappend down [dict get $slot top] [dict get $slot bottom]
        } else {
            lappend down [dict get $slot left] [dict get $slot right]
            lappend up [dict get $slot gate]
        }
    }
    set row_width($r) $width
    set row_half($r) [expr {$half_height + $well_margin}]
    set down_nets($r) [lsort -unique $down]
    set up_nets($r) [lsort -unique $up]
}

proc ordered {nets row} {
    if {[info exists ::channel_order($row)]} {
        set order $::channel_order($row)
    } elseif {[lsearch -exact $::turned_rows $row] >= 0} {
        set order $::turned_order
    } else {
        set order $::net_order
    }
    if {[llength [lsort -unique $order]] != [llength [lsort -unique [concat $nets $order]]]} {
        error "row $row: nets outside its track order"
    }
    set result {}
    foreach net $order {
        if {[lsearch -exact $nets $net] >= 0} { lappend result $net }
    }
    return $result
}

# Channel c lies below row c. Gate tracks of row c-1 take its lower part and
# the tracks of row c its upper part, so their stubs never overlap.
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set y [expr {$y + $row_margin}]
    if {$c > 0} {
        foreach net [ordered $up_nets([expr {$c - 1}]) [expr {$c - 1}]] {
            set track_y(up,[expr {$c - 1}],$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }
    if {$c < $row_count} {
        foreach net [ordered $down_nets($c) $c] {
            set track_y(down,$c,$net) $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y - $track_pitch + $row_margin + $row_half($c)}]
        set row_y($c) $y
        set y [expr {$y + $row_half($c)}]
    }
}

# ------------------------------------------------------------------------------
# Devices and stubs
# ------------------------------------------------------------------------------

load int1_sc
box values 0 0 0 0

proc reach {key x} {
    if {[info exists ::reach_min($key)]} {
        set ::reach_min($key) [expr {min($::reach_min($key), $x)}]
        set ::reach_max($key) [expr {max($::reach_max($key), $x)}]
    } else {
        set ::reach_min($key) $x
        set ::reach_max($key) $x
    }
}

# Metal2 stub from a first-metal via to its track.
proc stub {x y1 key} {
    set y2 $::track_y($key)
    set half [expr {$::stub_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via 2 $x $y2
    reach $key $x
}

# Metal4 stub from a capacitor plate down to its track.
proc plate_stub {x y1 key} {
    set y2 $::track_y($key)
    set half [expr {$::plate_stub / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via 3 $x $y2
    reach $key $x
}

dict for {name slot} $slots {
    dict with slot {
        set yc $row_y($row)
        getcell $cell child 0 0 parent [internal $x] [internal $yc]
        identify $name

        if {$kind eq "cap"} {
            # Units right of the axis are flipped, so that both sides see the
            # same bottom-plate column on the same hand.
            set hand 1
            if {$x > 0.01} {
                select cell $name
                sideways
                select clear
                set hand -1
            }
            set half_side [expr {$w / 2.0}]
            plate_stub [expr {$x - $hand * 0.73}] [expr {$yc - $half_side + 0.6}] down,$row,$top
            plate_stub [expr {$x + $hand * ($half_side + 0.67)}] [expr {$yc - $half_side}] down,$row,$bottom
            continue
        }

        # Columns are taken below the finger, vias staggered so that their
        # pads clear each other on the narrowest fingers.
        set offset [column_offset $l]
        set bottom_y [expr {$yc - $w / 2.0}]
        set near [expr {$bottom_y - 0.3}]
        set far [expr {$bottom_y - 0.8}]
        if {$x > 0.01} {
            set left_y $far
            set right_y $near
        } else {
            set left_y $near
            set right_y $far
        }
        foreach side {left right} sign {-1 1} via_y [list $left_y $right_y] {
            set column_x [expr {$x + $sign * $offset}]
            rect metal1 [expr {$column_x - 0.115}] $via_y [expr {$column_x + 0.115}] [expr {$bottom_y + 0.1}]
            via 1 $column_x $via_y
            stub $column_x $via_y down,$row,[set $side]
        }

        # gate, from the top contact
        set gate_y [expr {$yc + $w / 2.0 + 0.55}]
        rect metal1 [expr {$x - 0.16}] [expr {$yc + $w / 2.0 + 0.16}] \
            [expr {$x + 0.16}] [expr {$gate_y + 0.16}]
        via 1 $x $gate_y
        stub $x $gate_y up,$row,$gate
    }
}

# One n-well under each PMOS row, because the wells of a short finger between
# two tall ones leave a notch narrower than the well spacing.
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] body names
    if {$body ne "vdd"} { continue }
    set half_width [expr {$row_width($r) / 2.0 + 0.265}]
    set half_height [expr {$row_half($r) - $well_margin + 0.265}]
    rect nwell -$half_width [expr {$row_y($r) - $half_height}] \
        $half_width [expr {$row_y($r) + $half_height}]
}

# Body ties at both ends of each transistor row, through the bottom of the ring.
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] body names
    if {$body eq ""} { continue }
    foreach name [list [lindex $names 0] [lindex $names end]] sign {-1 1} {
        set slot [dict get $slots $name]
        lassign [half_size $slot] hx hy
        set bar_y [expr {$row_y($r) - $hy}]
        set edge_x [expr {[dict get $slot x] + $sign * $hx}]
        set tie_x [expr {$edge_x + $sign * 0.6}]
        rect locali [expr {$edge_x - $sign * 0.3}] [expr {$bar_y - 0.085}] \
            [expr {$tie_x + $sign * 0.2}] [expr {$bar_y + 0.085}]
        square locali $tie_x $bar_y 0.4
        via 0 $tie_x $bar_y
        via 1 $tie_x $bar_y
        stub $tie_x $bar_y down,$r,$body
    }
}

# ------------------------------------------------------------------------------
# Tracks and spines
# ------------------------------------------------------------------------------

set widest 0
for {set r 0} {$r < $row_count} {incr r} {
    set widest [expr {max($widest, $row_width($r) / 2.0 + 1.0)}]
}

foreach key [array names track_y] {
    set net [lindex [split $key ,] 2]
    incr track_count($net)
}
foreach net $ports {
    if {![info exists track_count($net)]} { set track_count($net) 0 }
}

set spine_index 0
foreach net $shared {
    if {$track_count($net) > 1 || [lsearch -exact $ports $net] >= 0} {
        set offset [expr {$widest + 1.0 + $spine_index * $spine_pitch}]
        set spine_x($net) [list -$offset $offset]
        set spine_ys($net) {}
        incr spine_index
    }
}
foreach {left right} $pairs {
    set used 0
    foreach net [list $left $right] sign {-1 1} {
        if {$track_count($net) > 1 || [lsearch -exact $ports $net] >= 0} {
            set spine_x($net) [expr {$sign * ($widest + 1.0 + $spine_index * $spine_pitch)}]
            set spine_ys($net) {}
            set used 1
        }
    }
    incr spine_index $used
}

set half_track [expr {$track_width / 2.0}]
foreach key [array names track_y] {
    set net [lindex [split $key ,] 2]
    set ty $track_y($key)
    if {[info exists spine_x($net)]} {
        foreach x $spine_x($net) {
            reach $key $x
            via 3 $x $ty
        }
        lappend spine_ys($net) $ty
    }
    rect metal3 [expr {$reach_min($key) - $half_track}] [expr {$ty - $half_track}] \
        [expr {$reach_max($key) + $half_track}] [expr {$ty + $half_track}]
}

# A port that no device uses (vbp) still gets a short spine for its label.
set half_spine [expr {$spine_width / 2.0}]
foreach net [array names spine_x] {
    if {[llength $spine_ys($net)] == 0} { lappend spine_ys($net) $row_margin }
    set ys [lsort -real $spine_ys($net)]
    foreach x $spine_x($net) {
        rect metal4 [expr {$x - $half_spine}] [expr {[lindex $ys 0] - 2 * $half_spine}] \
            [expr {$x + $half_spine}] [expr {[lindex $ys end] + 2 * $half_spine}]
    }
}

paint_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set ys [lsort -real $spine_ys($net)]
    square metal4 [lindex $spine_x($net) 0] [lindex $ys 0] 0.4
    label $net c metal4
    port make $index
    incr index
}

select top cell
gds write int1_sc.gds
quit -noprompt
