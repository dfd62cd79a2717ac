drc off
load costherm_opamp -silent

# UNIT SIZES
# Device, w, l and column pitch (um) of each kind of unit
set kinds {
    pair {pfet_01v8_lvt 2.95 2 3.2}
    load {pfet_01v8 3 4 5.0}
    mirror {nfet_01v8 3 1.5 2.6}
    pswitch {pfet_01v8 0.42 0.15 1.2}
    nswitch {nfet_01v8 0.42 0.15 1.6}
}
set rz_length 39.5 ;# res_high_po_0p35
set cc_side 12.3 ;# cap_mim_m3_1, square

# UNITS
# Kind, gate, drain and source of every schematic device. A unit with one net
# on all three terminals is a dummy with its gate strapped to its source.
set units {
    xm1 {pair inn d1 tail}
    xm2 {pair inp o1 tail}
    pdummy {pair tail tail tail}
    xm5 {load ibias tail vdda}
    xm7 {load ibias out vdda}
    xm8 {load ibias ibias vdda}
    ldummy {load vdda vdda vdda}
    xm3 {mirror d1 d1 vssa}
    xm4 {mirror d1 o1 vssa}
    xm6 {mirror o1 out vssa}
    ndummy {mirror vssa vssa vssa}
    xmpinv {pswitch en enb vdda}
    xmoffb {pswitch en ibias vdda}
    xmninv {nswitch en enb vssa}
    xmoffq {nswitch enb out vssa}
    xmoffo {nswitch enb o1 vssa}
}

# ROW ORDERS
# Left to right, lower row first
set pair_rows {
    {pdummy xm1 xm2 xm2 xm1 pdummy}
    {pdummy xm2 xm1 xm1 xm2 pdummy}
}
set load_rows {
    {ldummy xm5 xm7 xm5 xm8 xm7 xm5 xm7 ldummy}
    {ldummy xm7 xm5 xm7 xm8 xm5 xm7 xm5 ldummy}
}
set load_switches {xmpinv xmoffb}
set stage_row {ndummy xm6 xm6 xm3 xm4 xm4 xm3 xm6 xm6 ndummy}
set stage_switches {xmninv xmoffq xmoffo}

# BUS TRACKS
# Metal2 tracks, from the row outward. Nets that share a track have spans
# that never meet.
set pair_gates {inn inp}
set pair_pads {d1 tail o1}
set load_gates {ibias en}
set load_pads {{vdda {out enb} tail ibias} {vdda out tail ibias}}
set stage_gates {d1 {o1 en} enb}
set stage_pads {d1 {o1 enb} vssa out}

# TRUNKS
# Metal3. d1, o1 and tail run straight down the middle of the cell to keep
# the first-stage nodes short. The bias and control trunks lie left of the
# arrays, innermost first, out lies right of them, and vssa drops from the
# second stage's last column to Rz's guard ring.
set middle_trunks {tail -5.5 d1 -1.5 o1 1.5}
set left_trunks {vdda ibias en enb}

set track 0.8 ;# bus pitch
set margin 0.75 ;# outermost track to its guard ring
set block_gap 2.0 ;# guard ring to guard ring

# PAINT HELPERS
proc um {value} {format %.3fum $value}

proc ongrid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc at {x y} {box values [um $x] [um $y] [um $x] [um $y]}

proc bounds {} {
    select top cell
    set scale [cif scale out]
    set values [lmap value [box values] {ongrid [expr {$value * $scale}]}]
    select clear
    return $values
}

# The generators draw at the origin, so every device is its own cell, drawn
# once and placed by its origin.
array set extents {}

proc device {name generator params} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        set ::extents($name) [bounds]
        load costherm_opamp -silent
    }
    return $::extents($name)
}

proc place {name generator params x y {turn 0}} {
    device $name $generator $params
    at $x $y
    getcell $name $turn child 0 0
}

# Busses are metal2 and grow to cover every via placed on them. Trunks are
# metal3 and do the same vertically.
array set busses {}
array set trunks {}

proc reach {table key value} {
    upvar #0 $table spans
    if {[info exists spans($key)]} {
        lassign $spans($key) low high
        set spans($key) [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        set spans($key) [list $value $value]
    }
}

proc via1 {net x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    reach busses $net@$y $x
}

proc link {net x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    reach busses $net@$y $x
    reach trunks $net@$x $y
}

proc draw_busses {} {
    global busses trunks
    foreach key [array names busses] {
        set y [lindex [split $key @] 1]
        lassign $busses($key) low high
        rect m2 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    }
    foreach key [array names trunks] {
        set x [lindex [split $key @] 1]
        lassign $trunks($key) low high
        rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
    }
}

# UNIT GEOMETRY
# Both poly contacts are drawn, so that the generator centres the gate on the
# cell origin, but without their metal1 (viagate 0). The source and drain
# straps then cross the far contact, and the gate strap lands on the near one
# through its own mcon. The contact (bar) is placed from the width rounded up
# to 0.01 um, because a half width off the 5 nm grid misses the local
# interconnect. Reach is the generator's half height, flank its half width.
proc size {kind} {
    lassign [dict get $::kinds $kind] device w l pitch
    set half [expr {ceil($w / 0.01 - 1e-6) * 0.005}]
    set contact [expr {[string match nfet* $device] ? 0.275 : 0.32}]
    dict create device $device w $w l $l pitch $pitch \
        bar [expr {$half + $contact}] reach [expr {$half + $contact + 0.165}] \
        side [expr {$l / 2.0 + 0.145}] flank [expr {$l / 2.0 + 0.29}]
}

proc unit {name x y face xoff gates pads} {
    lassign [dict get $::units $name] kind gate drain source
    set geometry [size $kind]
    dict with geometry {}
    place costherm_opamp_$kind sky130_fd_pr__$device [dict create w $w l $l nf 1 guard 0 viagate 0] $x $y

    set s [expr {$face eq "up" ? 1 : -1}]
    set bar [expr {$y + $s * $bar}]
    set gx [expr {$x + $xoff}]
    rect mcon [expr {$gx - 0.085}] [expr {$bar - 0.085}] [expr {$gx + 0.085}] [expr {$bar + 0.085}]
    if {$gate eq $drain && $gate eq $source} {
        rect m1 [expr {$gx - 0.145}] [expr {$bar - 0.115}] [expr {$x + $side + 0.115}] [expr {$bar + 0.115}]
        rect m1 [expr {$x + $side - 0.115}] $y [expr {$x + $side + 0.115}] $bar
    } else {
        set gy [dict get $gates $gate]
        rect m1 [expr {$gx - 0.145}] [expr {$bar - $s * 0.115}] [expr {$gx + 0.145}] $gy
        via1 $gate $gx $gy
    }
    foreach net [list $drain $source] sx [list [expr {$x - $side}] [expr {$x + $side}]] {
        set py [dict get $pads $net]
        rect m1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $py
        via1 $net $sx $py
    }
}

# PLACEMENT HELPERS
proc kind_of {name} {lindex [dict get $::units $name] 0}

# Net to y, from the first track outward
proc tracks {first direction nets} {
    set ys {}
    set index 0
    foreach shared $nets {
        foreach net $shared {
            dict set ys $net [ongrid [expr {$first + $direction * $index * $::track}]]
        }
        incr index
    }
    return $ys
}

# Name and x of each unit, the row centred on x = 0 and its switches to the left
proc columns {row {switches {}}} {
    set pitch [dict get [size [kind_of [lindex $row 0]]] pitch]
    set count [llength $row]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        lappend places [lindex $row $index] [ongrid [expr {($index - ($count - 1) / 2.0) * $pitch}]]
    }
    set edge [expr {[lindex $places 1] - [dict get [size [kind_of [lindex $row 0]]] flank]}]
    set count [llength $switches]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $switches $index]
        set places [linsert $places [expr {2 * $index}] $name \
            [ongrid [expr {$edge - ($count - $index) * [dict get [size [kind_of $name]] pitch]}]]]
    }
    return $places
}

proc most {key names} {
    set value 0
    foreach name $names {set value [expr {max($value, [dict get [size [kind_of $name]] $key])}]}
    return $value
}

proc row {places y face xoff gates pads} {
    foreach {name x} $places {unit $name $x $y $face $xoff $gates $pads}
}

# Guard ring sides of a row
proc span {places} {
    set low 1e9
    set high -1e9
    foreach {name x} $places {
        set flank [dict get [size [kind_of $name]] flank]
        set low [expr {min($low, $x - $flank)}]
        set high [expr {max($high, $x + $flank)}]
    }
    list [ongrid [expr {$low - 1.0}]] [ongrid [expr {$high + 1.0}]]
}

proc ring {tap x1 y1 x2 y2} {
    if {$tap eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0.18}
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types \
        {full_metal 1 viagl 100 viagr 100}]
}

# Two rows facing each other across their gate tracks, inside a ring whose
# bottom is at base. Returns the rows' y, the tracks and the ring.
proc pair_of_rows {base rows switches gates pads xoff} {
    set lower [columns [lindex $rows 0] $switches]
    set upper [columns [lindex $rows 1]]
    set names [concat {*}$rows $switches]
    set bar [most bar $names]
    set reach [most reach $names]
    lassign $pads low_pads high_pads

    set y1 [ongrid [expr {$base + $::margin + ([llength $low_pads] - 1) * $::track + 0.3 + $reach}]]
    set y2 [ongrid [expr {$y1 + 2 * ($bar + 0.75) + ([llength $gates] - 1) * $::track}]]
    set plan [dict create low $y1 high $y2 \
        gates [tracks [expr {$y1 + $bar + 0.75}] 1 $gates] \
        low_pads [tracks [expr {$y1 - $reach - 0.3}] -1 $low_pads] \
        high_pads [tracks [expr {$y2 + $reach + 0.3}] 1 $high_pads]]
    row $lower $y1 up [expr {-$xoff}] [dict get $plan gates] [dict get $plan low_pads]
    row $upper $y2 down $xoff [dict get $plan gates] [dict get $plan high_pads]

    lassign [span $lower] x1 x2
    lassign [span $upper] left right
    set top [dict get $plan high_pads [lindex $high_pads end 0]]
    dict set plan ring [list [expr {min($x1, $left)}] [ongrid $base] \
        [expr {max($x2, $right)}] [ongrid [expr {$top + $::margin}]]]
    return $plan
}

# SECOND STAGE AND NMOS MIRROR
# One row at y = 0, with xm3 and xm4 at its centre between xm6's units
set places [columns $stage_row $stage_switches]
set names [concat $stage_row $stage_switches]
set stage [dict create \
    gates [tracks [expr {[most bar $names] + 0.75}] 1 $stage_gates] \
    low_pads [tracks [expr {-[most reach $names] - 0.3}] -1 $stage_pads] \
    high_pads {}]
row $places 0 up 0 [dict get $stage gates] [dict get $stage low_pads]
lassign [span $places] x1 x2
dict set stage ring [list $x1 [ongrid [expr {[dict get $stage low_pads [lindex $stage_pads end 0]] - $margin}]] \
    $x2 [ongrid [expr {[dict get $stage gates [lindex $stage_gates end 0]] + $margin}]]]
ring p {*}[dict get $stage ring]
foreach x [list $x1 $x2] {via1 vssa $x [dict get $stage low_pads vssa]}

# INPUT PAIR
# ABBA over BAAB with a dummy at each row end. The gate straps of the two rows
# are offset so that they never cross. The n-well is the pair's body, tapped
# to vdda beside each row.
set pair [pair_of_rows [expr {[lindex [dict get $stage ring] 3] + $block_gap}] $pair_rows {} \
    $pair_gates [list $pair_pads $pair_pads] 0.6]
ring n {*}[dict get $pair ring]
foreach key {low high} {via1 vdda [lindex [dict get $pair ring] 0] [dict get $pair $key]}

# MIRRORS AND LOADS
# Diode, tail and load units are interleaved in two rows, each the other
# turned about the centre, with vdda dummies at the ends. The PMOS power-down
# switches sit at the left end of the lower row.
set load [pair_of_rows [expr {[lindex [dict get $pair ring] 3] + $block_gap}] $load_rows $load_switches \
    $load_gates $load_pads 0]
ring n {*}[dict get $load ring]
foreach key {low_pads high_pads} {via1 vdda [lindex [dict get $load ring] 0] [dict get $load $key vdda]}

# TRUNK POSITIONS
set rings [list [dict get $stage ring] [dict get $pair ring] [dict get $load ring]]
set left_edge [tcl::mathfunc::min {*}[lmap box $rings {lindex $box 0}]]
set trunk_x $middle_trunks
set index 0
foreach net $left_trunks {
    dict set trunk_x $net [ongrid [expr {$left_edge - 1.5 - $index}]]
    incr index
}
dict set trunk_x vssa [lindex $places end]

# out clears the upper arrays, and Cc below it the second stage
set cc_params [dict create w $cc_side l $cc_side]
set half_width [lindex [device costherm_opamp_cc sky130_fd_pr__cap_mim_m3_1 $cc_params] 2]
dict set trunk_x out [ongrid [expr {max(max([lindex $rings 1 2], [lindex $rings 2 2]) + 1.5,
    [lindex $rings 0 2] + 1.5 + 2 * $half_width - 0.18)}]]

# COMPENSATION
# Cc stands right of the second stage, at y = 0, with the edge of its bottom
# plate (metal3) under the out trunk. Rz lies under both, its o1 end below
# the o1 trunk and its cz end past Cc, whose top plate (c0) is reached in
# metal4. Rz's end contacts lie 1 um beyond its body, and the metal1 of its
# guard ring 0.74 um from its axis.
set cc_x [ongrid [expr {[dict get $trunk_x out] + 0.18 - $half_width}]]
place costherm_opamp_cc sky130_fd_pr__cap_mim_m3_1 $cc_params $cc_x 0

set rz_end [ongrid [expr {$rz_length / 2.0 + 1.0}]]
set rz_x [ongrid [expr {[dict get $trunk_x o1] + $rz_end}]]
set rz_y [ongrid [expr {min([lindex $rings 0 1] - 1.9, -$cc_side / 2.0 - 2.1)}]]
place costherm_opamp_rz sky130_fd_pr__res_high_po_0p35 \
    [dict create w 0.35 l $rz_length viagl 100 viagr 100] $rz_x $rz_y 90
via1 o1 [dict get $trunk_x o1] $rz_y
link o1 [dict get $trunk_x o1] $rz_y
via1 vssa [dict get $trunk_x vssa] [expr {$rz_y + 0.74}]

# cz up to metal4, landing 2 um inside the top plate's right edge
set cz_x [expr {$rz_x + $rz_end}]
set plate_x [ongrid [expr {$cc_x + $cc_side / 2.0 - 2.9}]]
via1 cz $cz_x $rz_y
rect via2 [expr {$cz_x - 0.14}] [expr {$rz_y - 0.14}] [expr {$cz_x + 0.14}] [expr {$rz_y + 0.14}]
rect m3 [expr {$cz_x - 0.25}] [expr {$rz_y - 0.25}] [expr {$cz_x + 0.25}] [expr {$rz_y + 0.25}]
rect via3 [expr {$cz_x - 0.16}] [expr {$rz_y - 0.16}] [expr {$cz_x + 0.16}] [expr {$rz_y + 0.16}]
rect m4 [expr {$plate_x - 0.3}] [expr {$rz_y - 0.3}] [expr {$cz_x + 0.3}] [expr {$rz_y + 0.3}]
rect m4 [expr {$plate_x - 0.3}] [expr {$rz_y - 0.3}] [expr {$plate_x + 0.3}] [expr {-$cc_side / 2.0 + 0.9}]

# TRUNKS
foreach plan [list $stage $pair $load] {
    foreach key {gates low_pads high_pads} {
        dict for {net y} [dict get $plan $key] {
            if {[dict exists $trunk_x $net]} {link $net [dict get $trunk_x $net] $y}
        }
    }
}
foreach key {low high} {link vdda [dict get $trunk_x vdda] [dict get $pair $key]}
link vssa [dict get $trunk_x vssa] [expr {$rz_y + 0.74}]
draw_busses

# PORTS
# Each port carries its trunk (metal3, up or down) or bus (metal2, left or
# right) on to the edge of the cell, and its pin is the last micron there.
# The supplies leave above and below their arrays, out on the right, and the
# inputs, bias and enable on the left. Ports are made in the schematic's order.
#
# The kit's guard ring sets the FIXED_BBOX property of the cell that it is
# drawn in, which the LEF would take as the cell's size, so it is cleared.
property FIXED_BBOX {}
lassign [bounds] left bottom right top

proc pin {name side position} {
    global busses trunks left bottom right top
    switch $side {
        top {
            set high [lindex $trunks($name@$position) 1]
            rect m3 [expr {$position - 0.25}] $high [expr {$position + 0.25}] $top
            box values [um [expr {$position - 0.25}]] [um [expr {$top - 1.0}]] [um [expr {$position + 0.25}]] [um $top]
            set layer m3
        }
        bottom {
            set low [lindex $trunks($name@$position) 0]
            rect m3 [expr {$position - 0.25}] $bottom [expr {$position + 0.25}] $low
            box values [um [expr {$position - 0.25}]] [um $bottom] [um [expr {$position + 0.25}]] [um [expr {$bottom + 1.0}]]
            set layer m3
        }
        left {
            set low [lindex $busses($name@$position) 0]
            rect m2 $left [expr {$position - 0.2}] $low [expr {$position + 0.2}]
            box values [um $left] [um [expr {$position - 0.2}]] [um [expr {$left + 1.0}]] [um [expr {$position + 0.2}]]
            set layer m2
        }
        right {
            set high [lindex $busses($name@$position) 1]
            rect m2 $high [expr {$position - 0.2}] $right [expr {$position + 0.2}]
            box values [um [expr {$right - 1.0}]] [um [expr {$position - 0.2}]] [um $right] [um [expr {$position + 0.2}]]
            set layer m2
        }
    }
    label $name c $layer
    port make
}

pin vdda top [dict get $trunk_x vdda]
pin vssa bottom [dict get $trunk_x vssa]
pin en left [dict get $load gates en]
pin inp left [dict get $pair gates inp]
pin inn left [dict get $pair gates inn]
pin out right [dict get $load low_pads out]
pin ibias left [dict get $load gates ibias]

# INNER NET NAMES
dict for {net x} $trunk_x {
    if {$net ni {vdda vssa en inp inn out ibias}} {
        lassign $trunks($net@$x) low high
        at $x [ongrid [expr {($low + $high) / 2.0}]]
        label $net c m3
    }
}
at $plate_x $rz_y
label cz c m4

# OUTPUT
# The GDS is written last, so that it exists only if every step before it ran.
if {[info exists env(LAYOUT_GDS)]} {
    set gds $env(LAYOUT_GDS)
} else {
    set gds build/layout/costherm_opamp.gds
}
file mkdir [file dirname $gds]
select top cell
lef write [file rootname $gds].lef -hide -pinonly
gds write $gds
quit -noprompt
