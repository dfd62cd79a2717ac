drc off
load costherm_opamp -silent

# PAINT HELPERS
proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc at {x y} {box values [um $x] [um $y] [um $x] [um $y]}

# The generators draw at the origin, so every device is its own cell, drawn
# once and placed by its origin.
proc place {name generator params x y {turn 0}} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        load costherm_opamp -silent
    }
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

# DEVICE ROWS
# Each unit is {kind x gate drain source}, drain on the left. A row faces its
# gate busses, and its source and drain busses lie on the other side. A unit
# with one net on all three terminals is a dummy with its gate strapped to its
# source.
#
# Both poly contacts are drawn, so that the generator centres the gate on the
# cell origin, but without their metal1 (viagate 0). The source and drain
# straps then cross the far contact, and the gate strap lands on the near one
# through its own mcon. The last figure of a kind is the generator's gate to
# poly contact spacing.
set kinds {
    pair {pfet_01v8_lvt 2.475 3 0.32}
    load {pfet_01v8 3 4 0.32}
    mirror {nfet_01v8 3 1.5 0.275}
    pswitch {pfet_01v8 0.42 0.15 0.32}
    nswitch {nfet_01v8 0.42 0.15 0.275}
}

proc unit {kind x y face xoff gate drain source gatebus padbus} {
    lassign [dict get $::kinds $kind] device w l contact
    place costherm_opamp_$kind sky130_fd_pr__$device [dict create w $w l $l nf 1 guard 0 viagate 0] $x $y

    set s [expr {$face eq "up" ? 1 : -1}]
    set side [expr {$l / 2.0 + 0.145}]
    set half [expr {ceil($w / 0.01 - 1e-6) * 0.005}]
    set bar [expr {$y + $s * ($half + $contact)}]
    set gx [expr {$x + $xoff}]
    rect mcon [expr {$gx - 0.085}] [expr {$bar - 0.085}] [expr {$gx + 0.085}] [expr {$bar + 0.085}]
    if {$gate eq $drain && $gate eq $source} {
        rect m1 [expr {$gx - 0.145}] [expr {$bar - 0.115}] [expr {$x + $side + 0.115}] [expr {$bar + 0.115}]
        rect m1 [expr {$x + $side - 0.115}] $y [expr {$x + $side + 0.115}] $bar
    } else {
        set gy [dict get $gatebus $gate]
        rect m1 [expr {$gx - 0.145}] [expr {$bar - $s * 0.115}] [expr {$gx + 0.145}] $gy
        via1 $gate $gx $gy
    }
    foreach net [list $drain $source] sx [list [expr {$x - $side}] [expr {$x + $side}]] {
        set py [dict get $padbus $net]
        rect m1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $py
        via1 $net $sx $py
    }
}

proc row {y face xoff gatebus padbus units} {
    foreach entry $units {
        lassign $entry kind x gate drain source
        unit $kind $x $y $face $xoff $gate $drain $source $gatebus $padbus
    }
}

# Columns at a fixed pitch, centred on x = 0
proc columns {pitch kind nets} {
    set count [llength $nets]
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        lappend units [list $kind $x {*}[lindex $nets $index]]
    }
    return $units
}

proc ring {tap x1 y1 x2 y2} {
    if {$tap eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0.18}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    at [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types \
        {full_metal 1 viagl 100 viagr 100}]
}

# NETS OF THE UNITS
set A {inn d1 tail} ;# xm1
set B {inp o1 tail} ;# xm2
set T {tail tail tail} ;# pair dummy
set L {ibias out vdda} ;# xm7
set S {ibias tail vdda} ;# xm5
set D {ibias ibias vdda} ;# xm8
set V {vdda vdda vdda} ;# load dummy
set M6 {o1 out vssa} ;# xm6
set G {vssa vssa vssa} ;# NMOS dummy

# INPUT PAIR
# ABBA over BAAB with a dummy at each row end. The rows face each other on
# the gate busses, and their gate straps are offset so that they never cross.
set pairlow 11.2
set pairhigh 16.6
set gates {inn 13.5 inp 14.3}
row $pairlow up -0.6 $gates {d1 9.2 tail 8.4 o1 7.6} [columns 4.2 pair [list $T $A $B $B $A $T]]
row $pairhigh down 0.6 $gates {d1 18.6 tail 19.4 o1 20.2} [columns 4.2 pair [list $T $B $A $A $B $T]]
rect nwell -13.565 6.535 13.565 21.265
ring n -13.3 6.8 13.3 21.0
foreach y {8.4 19.4} {via1 tail -13.3 $y}

# MIRRORS AND LOADS
# Diode, tail and load units are interleaved in two rows with vdda dummies at
# the ends. The PMOS power-down switches sit at the left end of the lower row.
set loadlow 28.5
set loadhigh 34.5
set gates {ibias 31.1 en 31.9}
set pads {vdda 26.2 out 25.4 tail 24.6 ibias 23.8 enb 25.4}
row $loadlow up 0 $gates $pads [concat \
    [list {pswitch -24.6 en enb vdda} {pswitch -23.4 en ibias vdda}] \
    [columns 5.0 load [list $V $L $L $S $D $S $L $L $V]]]
row $loadhigh down 0 $gates {vdda 36.8 out 37.6 tail 38.4 ibias 39.2} \
    [columns 5.0 load [list $V $L $L $S $D $S $L $L $V]]
rect nwell -26.265 22.735 23.465 40.265
ring n -26.0 23.0 23.2 40.0
foreach y {26.2 36.8} {via1 vdda -26.0 $y}

# SECOND STAGE AND NMOS MIRROR
# xm3 and xm4 share the centre of the second-stage row.
set gates {d1 2.5 o1 3.3 en 3.3 enb 4.1}
set pads {d1 -2.2 o1 -3.0 vssa -3.8 out -4.6 enb -3.0}
row 0 up 0 $gates $pads [concat \
    [list {nswitch -15.0 en enb vssa} {nswitch -13.4 enb out vssa} {nswitch -11.8 enb o1 vssa}] \
    [columns 2.6 mirror [list $G $M6 $M6 {d1 d1 vssa} {d1 o1 vssa} $M6 $M6 $G]]]
ring p -16.3 -5.3 11.0 4.8
foreach x {-16.3 11.0} {via1 vssa $x -3.8}

# COMPENSATION
# Rz lies under the second stage with its o1 end below the o1 trunk and its
# cz end next to Cc, whose top plate (c0) is reached in metal4.
place costherm_opamp_cc sky130_fd_pr__cap_mim_m3_1 {w 9.8 l 9.8} 23.0 0
place costherm_opamp_rz sky130_fd_pr__res_high_po_0p35 {w 0.35 l 31.3 viagl 100 viagr 100} 18.15 -7.2 90
via1 o1 1.5 -7.2
via1 vssa 9.0 -6.46
link vssa 9.0 -6.46
link vssa 9.0 -3.8

# cz up to metal4
via1 cz 34.8 -7.2
rect via2 34.66 -7.34 34.94 -7.06
rect m3 34.55 -7.45 35.05 -6.95
rect via3 34.64 -7.36 34.96 -7.04
rect m4 24.7 -7.5 35.1 -6.9
rect m4 24.7 -7.5 25.3 -4.0

# TRUNKS
# d1, o1 and tail run straight through the middle of the cell to keep the
# first-stage nodes short.
foreach {net x ys} {
    vdda -27.5 {26.2 36.8}
    ibias -28.5 {23.8 31.1 39.2}
    en -30.5 {31.9 3.3}
    enb -31.5 {25.4 4.1 -3.0}
    tail -5.5 {24.6 38.4 8.4 19.4}
    d1 -1.5 {9.2 18.6 2.5 -2.2}
    o1 1.5 {7.6 20.2 3.3 -3.0 -7.2}
    out 28.65 {25.4 37.6 -4.6}
} {
    foreach y $ys {link $net $x $y}
}
reach busses inn@13.5 -15.0
reach busses inp@14.3 14.2
reach busses vssa@-3.8 -16.9
draw_busses

# PORTS
foreach {name layer x y} {
    vdda m3 -27.5 35.0
    ibias m3 -28.5 27.0
    en m3 -30.5 20.0
    out m3 28.65 15.0
    vssa m2 -16.9 -3.8
    inn m2 -15.0 13.5
    inp m2 14.2 14.3
} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

select top cell
file mkdir build/layout
gds write build/layout/costherm_opamp.gds
quit -noprompt
