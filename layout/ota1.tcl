# ==============================================================================
# ota1.tcl                     layout of the chopped folded-cascode OTA
# ==============================================================================

# ------------------------------------------------------------------------------
# Input chopper sizes
# ------------------------------------------------------------------------------
# Each finger is drawn as its own device of width w/nf, so the extracted
# devices merge back into the schematic's one in LVS.

set chop_n_w   12
set chop_n_l   0.15
set chop_n_nf  1

# ------------------------------------------------------------------------------
# Grid and wiring rules (um)
# ------------------------------------------------------------------------------

set track_pitch  0.8
set track_width  0.4
set stub_width   0.2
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

# Vias are painted after every wire, because paint over a contact replaces it.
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
# A slot is one generated device: model, width, length and its left column,
# gate and right column nets. The guard rings of a row abut into one ring of
# local interconnect, which is tied to the body net at both ends of the row.
# The generator's own metal on the rings is left off, because its contacts
# land too close together where two rings abut.

set cells [dict create]

proc device_cell {model w l} {
    set key "$model $w $l"
    if {![dict exists $::cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 botc 0]
        dict set ::cells $key $name
    }
    return [dict get $::cells $key]
}

proc slot {name model w l left gate right} {
    dict set ::slots $name [dict create model $model w $w l $l \
        left $left gate $gate right $right cell [device_cell $model $w $l]]
    return $name
}

# Fingers of one device, each drawn as a device of its own.
proc fingers {name model w l nf left gate right} {
    set names {}
    for {set i 1} {$i <= $nf} {incr i} {
        lappend names [slot ${name}_$i $model [expr {double($w) / $nf}] $l $left $gate $right]
    }
    return $names
}

set slots [dict create]

# folded cascode, tail and common-mode sinks
slot M10  nfet_01v8      2    2    vss  cmfb  sn
slot M8   nfet_01v8      2    0.5  sn   vbcn  on
slot M3   nfet_01v8      4.8  2    tail vbn   vss
slot M9   nfet_01v8      2    0.5  op   vbcn  sp
slot M11  nfet_01v8      2    2    sp   cmfb  vss
slot M4   pfet_01v8      15   2    vdd  vbp   fn
slot M6   pfet_01v8      6    0.5  fn   vbcp  on
slot M7   pfet_01v8      6    0.5  op   vbcp  fp
slot M5   pfet_01v8      15   2    fp   vbp   vdd

# input pair, four units each, in two rows of ABBA and BAAB
foreach unit {1 2} {
    slot M1_$unit nfet_01v8_lvt 5 1 fn   gp tail
    slot M2_$unit nfet_01v8_lvt 5 1 fp   gn tail
}
foreach unit {3 4} {
    slot M1_$unit nfet_01v8_lvt 5 1 tail gp fn
    slot M2_$unit nfet_01v8_lvt 5 1 tail gn fp
}

# choppers, the b side mirrors the a side. In the n row the output devices
# turn op and on to the ends of the row, so that the columns beside the input
# devices are outputs, which stay on one side of the OTA in both states.
set chop_n_a [concat \
    [fingers Mco0an nfet_01v8_lvt 2 0.15 1 op ch0d outp] \
    [fingers Mco1an nfet_01v8_lvt 2 0.15 1 op ch1d outn] \
    [fingers Mci0an nfet_01v8_lvt $chop_n_w $chop_n_l $chop_n_nf inp ch0 gp] \
    [fingers Mci1an nfet_01v8_lvt $chop_n_w $chop_n_l $chop_n_nf inp ch1 gn]]
set chop_n_b [concat \
    [fingers Mci1bn nfet_01v8_lvt $chop_n_w $chop_n_l $chop_n_nf gp ch1 inn] \
    [fingers Mci0bn nfet_01v8_lvt $chop_n_w $chop_n_l $chop_n_nf gn ch0 inn] \
    [fingers Mco1bn nfet_01v8_lvt 2 0.15 1 outp ch1d on] \
    [fingers Mco0bn nfet_01v8_lvt 2 0.15 1 outn ch0d on]]
set chop_p_a [concat \
    [fingers Mco0ap pfet_01v8_lvt 4 0.35 1 outp ch0db op] \
    [fingers Mco1ap pfet_01v8_lvt 4 0.35 1 outn ch1db op]]
set chop_p_b [concat \
    [fingers Mco1bp pfet_01v8_lvt 4 0.35 1 on ch1db outp] \
    [fingers Mco0bp pfet_01v8_lvt 4 0.35 1 on ch0db outn]]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom, each centred on the axis, with its body net.

set rows [list \
    [list vss {M10 M8 M3 M9 M11}] \
    [list vss {M1_1 M2_1 M2_3 M1_3}] \
    [list vss {M2_2 M1_2 M1_4 M2_4}] \
    [list vss [concat $chop_n_a $chop_n_b]] \
    [list vdd [concat $chop_p_a $chop_p_b]] \
    [list vdd {M4 M6 M7 M5}]]

# Nets that both halves use get a spine on each side, innermost, and their
# tracks run from one to the other. The pairs take the spines outside them, so
# that the tracks of both halves of a pair cross the same nets.
# The two phases of each chopper clock run side by side, so that the chopped
# gate nodes, which change summing node at every chop, pick up the same charge
# from the falling phase as from the rising one.
set shared_low  {vbcp vbp vdd}
set shared_high {vss vbn vbcn cmfb tail ch0 ch1 ch0d ch1d ch0db ch1db}
set shared [concat $shared_low $shared_high]

# The p half of each pair lies left of the axis, and the pairs take spines from
# the axis out in the order below.
#
# The chopper swaps gp and gn between the summing nodes (inp, inn), and op and
# on between the outputs (outp, outn), at every chop. A capacitance from a
# chopped node to a fixed one on the other side of the OTA, gp to outp or inp to
# op, turns from feedback into positive feedback at each chop, so that the
# integrator's gain changes with the chopper state, and one from gp to op moves
# charge onto the summing nodes at each chop in proportion to x1. The inputs
# therefore take the outermost spines, so that no other track passes under
# them or under the risers that take them up past the cell in int1, the outputs
# the next ones in, and fn keeps the spines of gp and op apart.
set pairs {
    sn   sp
    gp   gn
    fn   fp
    op   on
    outp outn
    inp  inn
}

set ports {vdd vss inp inn outp outn cmfb vbn vbp vbcn vbcp
           ch0 ch0d ch0db ch1 ch1d ch1db}

# Tracks from the bottom of each channel up. A stub crosses every track above
# its own, and in the chopper row the input and output halves of the chopper
# share one channel, so the input side takes the lower tracks, vss runs between
# the two sides, and op and on, whose stubs would cross the input tracks, take
# the top. The input tracks, whose stubs cross outp and outn alike, stay
# mirrored about the middle of their group.
set net_order [concat $shared_low {sn fn gp inp inn gn fp sp vss outp outn op on} \
    [lsearch -all -inline -not -exact $shared_high vss]]
if {[lsort $net_order] ne [lsort [concat $shared $pairs]]} {
    error "net_order does not hold every net once"
}

# ------------------------------------------------------------------------------
# Row geometry
# ------------------------------------------------------------------------------

proc half_size {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]]
}

# Column x offset of a one-finger device, from the generator's pitch.
proc column_offset {l} {
    return [expr {($l + 0.29) / 2.0}]
}

# Nets that a row brings down to the channel below it (columns and body) and
# up to the channel above it (gates).
set row_count [llength $rows]
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] body names
    set width 0
    set half_height 0
    foreach name $names {
        lassign [half_size [dict get $slots $name cell]] hx hy
        set width [expr {$width + 2 * $hx}]
        set half_height [expr {max($half_height, $hy)}]
    }
    set x [expr {-$width / 2.0}]
    set down [list $body]
    set up {}
    foreach name $names {
        lassign [half_size [dict get $slots $name cell]] hx hy
        dict set slots $name x [expr {$x + $hx}]
        dict set slots $name row $r
        set x [expr {$x + 2 * $hx}]
        lappend down [dict get $slots $name left] [dict get $slots $name right]
        lappend up [dict get $slots $name gate]
    }
    set row_width($r) $width
    set row_half($r) [expr {$half_height + $well_margin}]
    set down_nets($r) [lsort -unique $down]
    set up_nets($r) [lsort -unique $up]
}

proc ordered {nets} {
    set result {}
    foreach net $::net_order {
        if {[lsearch -exact $nets $net] >= 0} { lappend result $net }
    }
    return $result
}

# Channel c lies below row c. Gate tracks of row c-1 take its lower part and
# column tracks of row c its upper part, so their stubs never overlap.
set y 0.0
for {set c 0} {$c <= $row_count} {incr c} {
    set y [expr {$y + $row_margin}]
    if {$c > 0} {
        foreach net [ordered $up_nets([expr {$c - 1}])] {
            set track_y(up,[expr {$c - 1}],$net) $y
            set y [expr {$y + $track_pitch}]
        }
    }
    if {$c < $row_count} {
        foreach net [ordered $down_nets($c)] {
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

load ota1
box values 0 0 0 0

# x extent of each track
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

dict for {name slot} $slots {
    dict with slot {
        set yc $row_y($row)
        getcell $cell child 0 0 parent [internal $x] [internal $yc]
        identify $name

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

# Body ties at both ends of each row, reached through the bottom of the ring.
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] body names
    foreach name [list [lindex $names 0] [lindex $names end]] sign {-1 1} {
        set slot [dict get $slots $name]
        lassign [half_size [dict get $slot cell]] hx hy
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

# Spines of the shared nets from the axis outwards: the chopper clocks
# innermost and vss outermost, beside the spines of the inputs, so that no
# clock spine, nor the riser that takes its port down past the cell in int1,
# runs next to an input.
set spine_order {ch0 ch1 ch0d ch1d ch0db ch1db tail cmfb vbcn vbn vbcp vbp vdd vss}
if {[lsort $spine_order] ne [lsort $shared]} { error "spine_order is not the shared nets" }

set spine_index 0
foreach net $spine_order {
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

# The output spines reach down as far as the input spines, so that they stand
# between each input spine and op or on over its whole length.
foreach output {outp outn} input {inp inn} {
    lappend spine_ys($output) [lindex [lsort -real $spine_ys($input)] 0]
}

# A port that no device uses still gets a short spine for its label.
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
gds write ota1.gds
quit -noprompt
