# SETUP
set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) comparator
load comparator
snap internal

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# Wires: met1 and met3 vertical, met2 horizontal
proc m1 {x y1 y2 {w 0.26}} { rect m1 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m2 {y x1 x2 {w 0.3}} { rect m2 [expr {min($x1,$x2)-0.2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+0.2}] [expr {$y+$w/2}] }
proc m3 {x y1 y2 {w 0.4}} { rect m3 [expr {$x-$w/2}] [expr {min($y1,$y2)-0.2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+0.2}] }
proc m4 {x y1 y2 {w 1.0}} { rect m4 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.23}] [expr {$y-0.15}] [expr {$x+0.23}] [expr {$y+0.15}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m3 [expr {$x-0.22}] [expr {$y-0.3}] [expr {$x+0.22}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
proc via4 {x y} {
    box [expr {$x-0.59}]um [expr {$y-0.59}]um [expr {$x+0.59}]um [expr {$y+0.59}]um
    sky130::via4_draw
}

# Vertical met3 line with a via2 at each listed height
proc trunk {x ys} {
    m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $x $y }
}

# Horizontal tap strip: p+ (psc) or n+ (nsc) diffusion under a li strip
proc tapstrip {type x1 x2 y} {
    box ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
    if {$type eq "p"} { sky130::subconn_draw } else {
        paint nsc
        box grow e 0.08um; box grow w 0.08um; paint li
        box grow e 0.04um; box grow w 0.04um; paint nsd
    }
}

# Port label; a small square of the label's metal is painted under it, in this cell.
proc pin_label {name layer x y} {
    rect $layer [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    port make
}

# DEVICES
# Every transistor is the kit's generator cell, placed by the centre of its diffusion.
# gate is the side of its poly contact (top or bottom); flip puts the drain on the east.
array set dev {}
proc device {name model w l nf x ybot gate {flip 0}} {
    global dev
    set type [string index $model 0]
    set topc [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
                  guard 0 topc $topc botc [expr {1-$topc}]]
    load comparator
    set y [expr {$ybot + $w/2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
    identify $name
    set dev($name) [list $type $w $l $nf $x $ybot $gate $flip]
}

# Centres of the drain and source strips
proc strips {name term} {
    global dev
    lassign $dev($name) type w l nf x ybot gate flip
    if {$nf == 1} {
        set d [expr {$l/2.0 + 0.145}]
        set west [expr {$x - $d}]; set east [expr {$x + $d}]
        if {($term eq "d") != $flip} { return [list $west] } else { return [list $east] }
    }
    set pitch [expr {$l + 0.29}]
    if {$term eq "d"} { return [list [expr {$x-$pitch}] [expr {$x+$pitch}]] }
    return [list $x]
}

# Height of the gate contact strip's centre
proc gate_y {name} {
    global dev
    lassign $dev($name) type w l nf x ybot gate flip
    set offset [expr {$type eq "n" ? 0.275 : 0.32}]
    if {$gate eq "top"} { return [expr {$ybot + $w + $offset}] }
    return [expr {$ybot - $offset}]
}

# Drain or source strip to a met2 track, leaving by the side opposite the gate
proc sd_track {name term ytrack} {
    global dev
    lassign $dev($name) type w l nf x ybot gate flip
    foreach xs [strips $name $term] {
        if {$gate eq "top"} { m1 $xs [expr {$ytrack-0.2}] [expr {$ybot+0.1}] } else {
            m1 $xs [expr {$ybot+$w-0.1}] [expr {$ytrack+0.2}] }
        via1 $xs $ytrack
    }
}

# Gate contact to a met2 track; dx moves the stub along a long gate
proc gate_track {name ytrack {dx 0}} {
    global dev
    lassign $dev($name) type w l nf x ybot gate flip
    set yg [gate_y $name]
    if {$nf > 1} {
        set pitch [expr {$l + 0.29}]
        rect m1 [expr {$x-$pitch/2}] [expr {$yg-0.115}] [expr {$x+$pitch/2}] [expr {$yg+0.115}]
    }
    set xg [expr {$x + $dx}]
    if {$ytrack > $yg} { m1 $xg [expr {$yg-0.115}] [expr {$ytrack+0.2}] } else {
        m1 $xg [expr {$ytrack-0.2}] [expr {$yg+0.115}] }
    via1 $xg $ytrack
}

# Gate contacts of two devices facing each other, joined by met1
proc gate_pair {upper lower} {
    global dev
    set x [lindex $dev($upper) 4]
    m1 $x [expr {[gate_y $lower]-0.1}] [expr {[gate_y $upper]+0.1}]
}

# A dummy with gate, drain and source joined by one met1 plate on the gate side
proc short_dummy {name} {
    global dev
    lassign $dev($name) type w l nf x ybot gate flip
    set yg [gate_y $name]
    set xs [concat [strips $name d] [strips $name s]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs]-0.115}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs]+0.115}]
    if {$gate eq "top"} { rect m1 $x1 [expr {$ybot+$w-0.2}] $x2 [expr {$yg+0.115}] } else {
        rect m1 $x1 [expr {$yg-0.115}] $x2 [expr {$ybot+0.2}] }
}

# Drain or source straight down to the vss rail
proc sd_rail {name term} {
    global dev rail
    lassign $dev($name) type w l nf x ybot
    foreach xs [strips $name $term] { m1 $xs [expr {$rail-0.1}] [expr {$ybot+0.1}] }
}

# Drain or source to a tap strip under it
proc sd_tap {name term ytap} {
    global dev
    lassign $dev($name) type w l nf x ybot gate
    set xs [lindex [strips $name $term] 0]
    if {$gate eq "top"} { m1 $xs [expr {$ytap-0.15}] [expr {$ybot+0.1}] } else {
        m1 $xs [expr {$ybot+$w-0.1}] [expr {$ytap+0.15}] }
    rect mcon [expr {$xs-0.085}] [expr {$ytap-0.085}] [expr {$xs+0.085}] [expr {$ytap+0.085}]
}

# Tap strip to a met2 track or met3 trunk through a stack at x
proc tap_stack {x ytap {trunk 0}} {
    rect mcon [expr {$x-0.085}] [expr {$ytap-0.085}] [expr {$x+0.085}] [expr {$ytap+0.085}]
    via1 $x $ytap
    if {$trunk} { via2 $x $ytap }
}

# CAPACITOR UNITS
# Columns left to right: dummy, Cpix/Cramp (sum), Chold (hold), dummy. The left half is
# mirrored, so every bottom-plate contact faces away from the held line between the columns.
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load comparator
array set cap_x {west 4.23 sum 12.23 hold 18.77 east 26.77}
array set cap_flip {west 1 sum 1 hold 0 east 0}
set cap_pitch 6.54
set cap_row6 48.4
proc cap_y {row} { global cap_pitch cap_row6; expr {$cap_row6 + (6-$row)*$cap_pitch} }

# Strip of the bottom-plate contact, as {x1 x2}
proc cap_strip {column} {
    global cap_x cap_flip
    set x $cap_x($column)
    if {$cap_flip($column)} { return [list [expr {$x-4.14}] [expr {$x-3.66}]] }
    return [list [expr {$x+3.66}] [expr {$x+4.14}]]
}
proc cap_plate {column} {
    global cap_x cap_flip
    set x $cap_x($column)
    if {$cap_flip($column)} { return [list [expr {$x-4.16}] [expr {$x+2.7}]] }
    return [list [expr {$x-2.7}] [expr {$x+4.16}]]
}

proc cap_unit {column row} {
    global cap_cell cap_x cap_flip
    set y [cap_y $row]
    if {$cap_flip($column)} {
        set x [expr {$cap_x($column) - 0.73}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cap_cell h child 0 0
    } else {
        set x [expr {$cap_x($column) + 0.73}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cap_cell child 0 0
    }
    identify c_${column}_$row
}

# Top plate to its own bottom-plate contact: a shorted dummy
proc cap_tie {column row} {
    global cap_x
    set y [cap_y $row]
    lassign [cap_strip $column] s1 s2
    set x $cap_x($column)
    if {$s1 < $x} { rect m4 [expr {$s1+0.05}] [expr {$y-0.5}] [expr {$x-2.0}] [expr {$y+0.5}] } else {
        rect m4 [expr {$x+2.0}] [expr {$y-0.5}] [expr {$s2-0.05}] [expr {$y+0.5}] }
}

# Bottom plates of the same net joined in met3
proc cap_join_rows {column row1 row2} {
    lassign [cap_plate $column] x1 x2
    rect m3 $x1 [expr {[cap_y $row2]+2.6}] $x2 [expr {[cap_y $row1]-2.6}]
}
proc cap_join_columns {column1 column2 row} {
    set y [cap_y $row]
    rect m3 [lindex [cap_plate $column1] 1] [expr {$y-2.7}] [lindex [cap_plate $column2] 0] [expr {$y+2.7}]
}

foreach column {west sum hold east} {
    for {set row 0} {$row <= 6} {incr row} { cap_unit $column $row }
}

# DUMMY RING
# West column on vss, east column on vssa. The bottom units under the sum and hold columns
# are shorted onto sum and hold, so the two spines pass through them.
for {set row 0} {$row <= 6} {incr row} {
    cap_tie west $row
    cap_tie east $row
    if {$row > 0} { cap_join_rows west [expr {$row-1}] $row; cap_join_rows east [expr {$row-1}] $row }
}
cap_tie sum 6
cap_tie hold 6

# BAND-LIMITING CAPACITOR (row 0, first over vdd)
# first leaves over the top of the array and comes down the east lane in met4. vdd comes
# down in met5 over the west dummies, apart from the Cramp link.
set band_y [cap_y 0]
cap_join_columns sum hold 0
rect m4 14.0 [expr {$band_y-0.5}] 17.0 [expr {$band_y+0.5}]
rect m4 20.2 $band_y 20.8 [expr {$band_y+3.7}]
rect m4 20.2 [expr {$band_y+3.1}] 23.8 [expr {$band_y+3.7}]
rect m4 23.4 41.0 23.8 [expr {$band_y+3.7}]
set band_pad [expr {[lindex [cap_strip sum] 0] + 0.24}]
via4 $band_pad $band_y
rect m5 0.9 [expr {$band_y-0.8}] [expr {$band_pad+0.71}] [expr {$band_y+0.8}]
rect m5 0.9 44.1 2.5 [expr {$band_y+0.8}]
via4 1.7 44.9

# SECOND STAGE'S HELD CAPACITOR (row 1, bottoms on vss through the west column)
cap_join_columns west sum 1
cap_join_columns sum hold 1
set held_y [cap_y 1]
rect m4 14.0 [expr {$held_y-0.5}] 17.0 [expr {$held_y+0.5}]

# CHOLD (rows 2 to 5, bottoms on vssa with the east column)
foreach row {2 3 4 5} { cap_join_columns hold east $row }
foreach row {3 4 5} { cap_join_rows hold [expr {$row-1}] $row }

# CPIX (rows 3 and 4) AND CRAMP (rows 2 and 5)
cap_join_rows sum 3 4
# The two Cramp units are joined in met5 over the west dummies, away from the sum plates.
set ramp_x 5.0
set ramp_pad [expr {[lindex [cap_strip sum] 0] - 0.49}]
foreach row {2 5} {
    set y [cap_y $row]
    rect m4 $ramp_pad [expr {$y-0.59}] [expr {[lindex [cap_strip sum] 0]+0.1}] [expr {$y+0.59}]
    via4 $ramp_pad $y
    rect m5 [expr {$ramp_x-0.8}] [expr {$y-0.8}] [expr {$ramp_pad+0.71}] [expr {$y+0.8}]
}
rect m5 [expr {$ramp_x-0.8}] [expr {[cap_y 5]-0.8}] [expr {$ramp_x+0.8}] [expr {[cap_y 2]+0.8}]

# ROWS (bottom of each row's diffusion) AND THE TRACKS OF THE CHANNELS BETWEEN THEM
set row6 3.1;   set row5 8.8;   set row4 15.75; set row3 21.15; set row2 33.0; set row1 40.35
set rail 0.45
array set track6 {a 1.1 b 1.6 c 2.1 d 2.6}
array set track56 {a 5.9 b 6.35 c 6.8 d 7.5 e 7.95}
array set track45 {a 11.2 b 11.7 c 12.2 d 12.7 vdd 13.2 e 13.75 f 14.25 g 14.75 h 15.25}
array set track3 {a 17.65 b 18.15 c 18.65 tap 19.15 d 19.65 e 20.15 f 20.65}
array set track2 {a 30.0 tap 30.5 b 31.0 c 31.5 d 32.0 e 32.5}
array set track1 {a 37.85 tap 38.35 b 38.85 c 39.35 d 39.85}
array set track0 {a 43.25 b 43.75 c 44.25}
set deep_nwell_top 43.8
set deep_nwell_bottom 5.9

# ROW 1: INPUT PAIR AND THE NMOS HALVES OF THE T-SWITCHES (deep n-well, vssa)
# Pair units A B B A between dummies, each half of M1 or M2; the hold side mirrors the fb side.
device m13 nfet_01v8_lvt 2 0.15 1 6.7 $row1 top 1
device m11 nfet_01v8_lvt 2 0.15 1 7.9 $row1 top 1
device pair_dummy_w nfet_01v8_lvt 2 1 1 10.25 $row1 top
device m1a nfet_01v8_lvt 2 1 1 12.35 $row1 top
device m2a nfet_01v8_lvt 2 1 1 14.45 $row1 top
device m2b nfet_01v8_lvt 2 1 1 16.55 $row1 top 1
device m1b nfet_01v8_lvt 2 1 1 18.65 $row1 top 1
device pair_dummy_e nfet_01v8_lvt 2 1 1 20.75 $row1 top 1
device m16 nfet_01v8_lvt 2 0.15 1 23.1 $row1 top
device m18 nfet_01v8_lvt 2 0.15 1 24.3 $row1 top

# ROW 2: TAIL CASCODES, THREE UNITS AND THE REPLICA'S (deep n-well, vssa)
device cascode_dummy_w nfet_01v8 4 0.5 2 10.0 $row2 top
device m5 nfet_01v8 4 0.5 2 12.2 $row2 top
device m25 nfet_01v8 4 0.5 2 14.4 $row2 top
device m7 nfet_01v8 4 0.5 2 16.6 $row2 top
device m9 nfet_01v8 4 0.5 2 18.8 $row2 top
device cascode_dummy_e nfet_01v8 4 0.5 2 21.0 $row2 top

# ROW 3: TAIL SOURCES, THREE UNITS AND THE REPLICA'S, AND THE PD INVERTER'S NMOS
device tail_dummy_w nfet_01v8 8 2 1 8.0 $row3 top
device m6 nfet_01v8 8 2 1 11.0 $row3 top
device m26 nfet_01v8 8 2 1 14.0 $row3 top
device m8 nfet_01v8 8 2 1 17.0 $row3 top
device m10 nfet_01v8 8 2 1 20.0 $row3 top
device tail_dummy_e nfet_01v8 8 2 1 23.0 $row3 top
device m22 nfet_01v8 0.5 0.5 1 26.0 $row3 top

# ROW 4: MIRROR AND THE PMOS HALVES OF THE T-SWITCHES (n-well inside the deep n-well)
device m15 pfet_01v8_lvt 0.42 0.35 1 3.5 $row4 top 1
device m14 pfet_01v8_lvt 1 0.35 1 4.7 $row4 top
device m12 pfet_01v8_lvt 1 0.35 1 5.9 $row4 top
device mirror_dummy_w pfet_01v8_lvt 1 2 1 8.25 $row4 top
device m3a pfet_01v8_lvt 1 2 1 11.15 $row4 top
device m4a pfet_01v8_lvt 1 2 1 14.05 $row4 top
device m4b pfet_01v8_lvt 1 2 1 16.95 $row4 top 1
device m3b pfet_01v8_lvt 1 2 1 19.85 $row4 top 1
device mirror_dummy_e pfet_01v8_lvt 1 2 1 22.75 $row4 top 1
device m17 pfet_01v8_lvt 1 0.35 1 25.1 $row4 top 1
device m19 pfet_01v8_lvt 1 0.35 1 26.3 $row4 top 1
device m20 pfet_01v8_lvt 0.42 0.35 1 27.5 $row4 top 1

# ROWS 5 AND 6: CONTROL BUFFERS AND SECOND STAGE, PMOS ABOVE NMOS
# Facing gates that carry the same net are joined straight across the channel.
device pd_p pfet_01v8 0.5 0.5 1 2.0 $row5 bottom
device pdb_p pfet_01v8 0.5 0.5 1 3.4 $row5 bottom
device az_p pfet_01v8 1 0.5 1 4.8 $row5 bottom
device azb_p pfet_01v8 1 0.5 1 6.2 $row5 bottom
device tie_p pfet_01v8 0.5 0.5 1 7.6 $row5 bottom
device second_m4 pfet_01v8_lvt 1 0.35 1 11.4 $row5 bottom
device second_m10 pfet_01v8_lvt 1 0.35 1 12.6 $row5 bottom
device second_m1 pfet_01v8_lvt 2 2 1 14.7 $row5 bottom
device second_m7 pfet_01v8 1 0.5 1 16.9 $row5 bottom
device m21 pfet_01v8 0.5 0.5 1 18.3 $row5 bottom
device m23 pfet_01v8 0.5 0.5 1 19.7 $row5 bottom
device m24 pfet_01v8_lvt 1.34 2 1 21.9 $row5 bottom
device second_m12 pfet_01v8_lvt 2 2 1 25.0 $row5 bottom

device pd_n nfet_01v8 0.5 0.5 1 2.0 $row6 top
device pdb_n nfet_01v8 0.5 0.5 1 3.4 $row6 top
device az_n nfet_01v8 0.5 0.5 1 4.8 $row6 top
device azb_n nfet_01v8 0.5 0.5 1 6.2 $row6 top
device tie_n nfet_01v8 0.5 0.5 1 7.6 $row6 top
device second_m5 nfet_01v8 0.5 0.5 1 9.0 $row6 top
device second_m11 nfet_01v8_lvt 0.42 0.15 1 22.5 $row6 top
device second_m3 nfet_01v8_lvt 2 0.15 1 11.4 $row6 top 1
device second_m9 nfet_01v8_lvt 2 0.15 1 12.6 $row6 top 1
device second_m2 nfet_01v8 2 2 1 14.7 $row6 top
device second_m8 nfet_01v8 0.5 0.5 1 16.9 $row6 top
device second_m6 nfet_01v8 0.5 0.5 1 18.3 $row6 top
device second_m13 nfet_01v8 2 2 1 25.0 $row6 top

# WELLS AND TAPS
# The deep n-well holds the first stage's p-well (vssa) and every PMOS; the ring's
# n-well is widened over rows 4 and 5.
box 0.4um ${deep_nwell_bottom}um 30.6um ${deep_nwell_top}um
sky130::deep_nwell_draw
rect nwell 0.0 [expr {$deep_nwell_bottom-0.4}] 31.0 17.4

tapstrip p 0.4 30.6 $rail
rect m1 0.2 [expr {$rail-0.2}] 30.8 [expr {$rail+0.2}]
for {set x 0.6} {$x < 30.5} {set x [expr {$x+1.0}]} {
    rect mcon [expr {$x-0.085}] [expr {$rail-0.085}] [expr {$x+0.085}] [expr {$rail+0.085}]
}
tapstrip n 1.8 29.2 $track45(vdd)
foreach y [list $track3(tap) $track2(tap) $track1(tap)] { tapstrip p 2.0 29.3 $y }


# POWER
# vss: bottom rail and the row-6 sources; vdd: one track between rows 4 and 5 over an
# n-tap strip; vssa: row-3 sources, the p-taps and the trunk from the east dummy column.
foreach {name term} {pd_n s pdb_n s az_n s azb_n s tie_n s second_m5 s second_m2 s second_m8 s second_m6 s second_m13 s} { sd_rail $name $term }
m2 $track45(vdd) 0.4 30.6
foreach {name term} {pd_p s pdb_p s az_p s azb_p s tie_p s second_m1 s second_m7 s m21 s m23 s m24 d second_m12 s
                     m3a s m4a s m4b s m3b s} {
    sd_track $name $term $track45(vdd)
    foreach xs [strips $name $term] {
        rect mcon [expr {$xs-0.085}] [expr {$track45(vdd)-0.085}] [expr {$xs+0.085}] [expr {$track45(vdd)+0.085}]
    }
}
foreach x {0.37 30.63} {
    rect li [expr {$x-0.085}] [expr {$track45(vdd)-0.2}] [expr {$x+0.085}] [expr {$track45(vdd)+0.2}]
    tap_stack $x $track45(vdd)
}
m3 29.1 $track3(d) [expr {[cap_y 6]-2.6}]
m2 $track3(d) 9.145 29.1
via2 29.1 $track3(d)
tap_stack 28.6 $track3(tap)
m2 $track3(d) 28.6 29.1
tap_stack 29.1 $track2(tap) 1
tap_stack 29.1 $track1(tap) 1
foreach {name term} {m6 s m26 s m8 s m10 s m22 s tail_dummy_w s tail_dummy_e d} { sd_track $name $term $track3(d) }
m3 0.6 $rail [expr {[cap_y 6]-2.6}]
via2 0.6 $rail
via1 0.6 $rail

# DUMMIES
foreach name {pair_dummy_w pair_dummy_e cascode_dummy_w cascode_dummy_e tail_dummy_w tail_dummy_e
              mirror_dummy_w mirror_dummy_e} { short_dummy $name }
sd_tap pair_dummy_w d $track1(tap)
sd_tap pair_dummy_e d $track1(tap)
sd_tap cascode_dummy_w s $track2(tap)
sd_tap cascode_dummy_e s $track2(tap)
sd_track mirror_dummy_w s $track45(vdd)
sd_track mirror_dummy_e s $track45(vdd)

# M24 DIODE
# M24's gate joins its source beside the device.
set yg [gate_y m24]
rect m1 22.3 [expr {$yg-0.115}] 23.16 [expr {$row5+0.3}]

# ABOVE ROW 1: ITS GATES, SUM AND HOLD FROM THE CAPACITOR SPINES
foreach name {m13 m11 m16 m18} { gate_track $name $track0(a) }
m2 $track0(a) 5.805 24.3
foreach name {m1a m1b} { gate_track $name $track0(b) }
m2 $track0(b) 12.23 18.77
foreach name {m2a m2b} { gate_track $name $track0(c) }
m2 $track0(c) 12.23 28.3
via2 12.23 $track0(b)
via3 12.23 $track0(b)
via2 18.77 $track0(c)
via3 18.77 $track0(c)

# BETWEEN ROWS 1 AND 2: DRAINS AND SOURCES OF ROW 1, GATES OF ROW 2
foreach name {m5 m25 m7 m9} { gate_track $name $track1(a) }
m2 $track1(a) 12.2 30.8
foreach {name term} {m2a d m2b d m16 d} { sd_track $name $term $track1(b) }
m2 $track1(b) 13.805 23.6
foreach {name term} {m13 s} { sd_track $name $term $track1(c) }
m2 $track1(c) 2.3 6.48
foreach {name term} {m11 d m1a d m1b d} { sd_track $name $term $track1(c) }
m2 $track1(c) 8.12 20.705
sd_track m18 s $track1(c)
m2 $track1(c) 24.52 28.3
foreach {name term} {m13 d m11 s} { sd_track $name $term $track1(d) }
m2 $track1(d) 6.92 7.68
foreach {name term} {m1a s m2a s m2b s m1b s} { sd_track $name $term $track1(d) }
m2 $track1(d) 11.9 18.005
foreach {name term} {m16 s m18 d} { sd_track $name $term $track1(d) }
m2 $track1(d) 23.32 24.7

# BETWEEN ROWS 2 AND 3: DRAINS AND SOURCES OF ROW 2, GATES OF ROW 3
foreach name {m6 m26 m8 m10} { gate_track $name $track2(a) }
m2 $track2(a) 11.0 30.8
foreach {name term} {m5 s m7 s m9 s} { sd_track $name $term $track2(b) }
m2 $track2(b) 12.2 18.8
sd_track m25 s $track2(c)
sd_track m25 d $track2(d)
m2 $track2(d) 10.7 15.19
foreach {name term} {m5 d m7 d m9 d} { sd_track $name $term $track2(e) }
m2 $track2(e) 11.41 19.59

# BETWEEN ROWS 3 AND 4: DRAINS AND SOURCES OF ROW 3, GATES OF ROW 4
foreach name {m3a m4a m4b m3b} { gate_track $name $track3(a) }
m2 $track3(a) 11.15 23.6
foreach name {m14 m12 m17 m19} { gate_track $name $track3(b) }
m2 $track3(b) 4.405 26.3
foreach name {m15 m20} { gate_track $name $track3(c) }
m2 $track3(c) 3.5 27.5
foreach {name term} {m6 d m8 d m10 d} { sd_track $name $term $track3(e) }
m2 $track3(e) 9.855 18.855
sd_track m26 d $track3(f)
m2 $track3(f) 12.855 14.4
sd_track m22 d $track3(f)
m2 $track3(f) 17.905 25.605
set yg [gate_y m22]
via1 26.0 $yg
m2 $yg 26.0 26.6

# BETWEEN ROWS 4 AND 5: DRAINS AND SOURCES OF BOTH
sd_track m15 s $track45(e)
sd_track m20 s $track45(e)
sd_track m24 s $track45(e)
m2 $track45(e) 3.18 27.18
foreach {name term} {m15 d m14 s m12 d} { sd_track $name $term $track45(f) }
m2 $track45(f) 3.82 7.2
foreach {name term} {m17 d m19 s m20 d} { sd_track $name $term $track45(f) }
m2 $track45(f) 24.7 27.82
sd_track m14 d $track45(g)
m2 $track45(g) 2.3 4.38
foreach {name term} {m12 s m4a d m4b d} { sd_track $name $term $track45(g) }
m2 $track45(g) 6.22 20.705
sd_track m19 d $track45(g)
m2 $track45(g) 26.62 28.3
foreach {name term} {m3a d m3b d m17 s} { sd_track $name $term $track45(h) }
m2 $track45(h) 10.005 24.78
foreach {name term} {pd_p d pdb_p d az_p d azb_p d tie_p d second_m7 d m21 d m23 d} { sd_track $name $term $track45(a) }
m2 $track45(a) 19.305 20.705
foreach {name term} {second_m4 s second_m1 d} { sd_track $name $term $track45(b) }
m2 $track45(b) 11.72 13.555
sd_track second_m10 d $track45(c)
m2 $track45(c) 11.9 12.28
foreach {name term} {second_m4 d second_m10 s} { sd_track $name $term $track45(d) }
m2 $track45(d) 10.7 12.92

# BETWEEN ROWS 5 AND 6: GATES OF BOTH
foreach {upper lower} {pd_p pd_n pdb_p pdb_n az_p az_n azb_p azb_n tie_p tie_n second_m7 second_m8 m21 second_m6} {
    gate_pair $upper $lower
}
via1 3.4 $track56(a)
m2 $track56(a) 1.605 3.4
via1 7.6 $track56(a)
foreach name {second_m3 second_m9} { gate_track $name $track56(a) }
m2 $track56(a) 5.805 12.6
via1 16.9 $track56(a)
m2 $track56(a) 13.555 16.9
via1 18.3 $track56(b)
gate_track second_m5 $track56(b)
m2 $track56(b) 3.005 26.6
gate_track second_m11 $track56(c)
m2 $track56(c) 7.205 22.5
gate_track second_m2 $track56(d) -0.5
m2 $track56(d) 11.9 14.2
gate_track second_m1 $track56(d) 0.6
m2 $track56(d) 15.3 20.705
via1 6.2 $track56(e)
foreach name {second_m4 second_m10} { gate_track $name $track56(e) }
m2 $track56(e) 4.405 12.6
gate_track m23 $track56(e)
m2 $track56(e) 17.905 19.7

# BELOW ROW 6: ITS DRAINS AND SOURCES
foreach {name term} {pd_n d pdb_n d az_n d azb_n d tie_n d second_m11 s second_m8 d} { sd_track $name $term $track6(a) }
foreach {name term} {second_m3 d second_m2 d second_m6 d} { sd_track $name $term $track6(b) }
m2 $track6(b) 11.62 17.905
foreach {name term} {second_m5 d second_m9 s} { sd_track $name $term $track6(c) }
m2 $track6(c) 8.605 12.38
foreach {name term} {second_m11 d second_m3 s second_m9 d} { sd_track $name $term $track6(d) }
m2 $track6(d) 10.7 22.28

# HELD LEVEL REPLICA (M12 into the M13 diode, tied to the held side's T-switch by M11)
sd_track second_m13 d $track6(a)
m2 $track6(a) 22.72 24.4
gate_track second_m13 $track56(a)
m2 $track56(a) 24.4 25.0
sd_track second_m12 d $track45(a)
m2 $track45(a) 23.855 24.4
gate_track second_m12 $track56(e)
m2 $track56(e) 25.0 25.6

# TRUNKS
trunk 1.605 [list $track6(a) $track56(a) $track45(a)] ;# pd_bar
trunk 3.005 [list $track6(a) $track56(b) $track45(a)] ;# pd_buffered
trunk 4.405 [list $track6(a) $track56(e) $track45(a) $track3(b)] ;# az_bar
trunk 5.805 [list $track6(a) $track56(a) $track45(a) $track3(c) $track0(a)] ;# az_buffered
trunk 7.205 [list $track6(a) $track56(c) $track45(a)] ;# tie
trunk 10.7 [list $track45(e) $track2(d)] ;# quiet
trunk 10.7 [list $track6(d) $track45(d)] ;# held_mid
trunk 11.9 [list $track6(c) $track56(d) $track45(c)] ;# held
trunk 13.555 [list $track6(b) $track56(a) $track45(b)] ;# amp
trunk 16.505 [list $track6(a) $track45(a)] ;# out
trunk 17.905 [list $track56(e) $track45(a) $track3(f)] ;# pdb
trunk 20.705 [list $track56(d) $track45(a) $track45(g) $track1(c)] ;# first
trunk 26.6 [list $track56(b) [gate_y m22]] ;# pd_buffered to M22
trunk 2.3 [list $track45(g) $track1(c)] ;# fb
trunk 7.2 [list $track45(f) $track1(d)] ;# fb_mid
trunk 23.6 [list $track45(h) $track3(a) $track1(b)] ;# mirror
trunk 24.7 [list $track45(f) $track1(d)] ;# hold_mid
trunk 28.3 [list $track45(g) $track1(c) $track0(c)] ;# hold
trunk 13.0 [list $track3(e) $track2(b)] ;# tail_mid
trunk 14.4 [list $track3(f) $track2(c)] ;# replica_mid
trunk 11.9 [list $track2(e) $track1(d)] ;# tail
trunk 24.4 [list $track6(a) $track56(a) $track45(a)] ;# held_ref
trunk 25.6 [list $track56(e) $track45(e)] ;# quiet to M12

# SPINES FROM THE CAPACITOR ARRAY
# held comes down the middle in met4 and turns onto its trunk above row 5.
m4 12.23 [expr {$track0(b)-0.25}] [cap_y 2] 1.2
m4 18.77 [expr {$track0(c)-0.25}] [cap_y 2] 1.2
m4 15.5 [expr {$track45(c)-0.3}] $held_y 0.6
rect m4 11.65 [expr {$track45(c)-0.3}] 15.8 [expr {$track45(c)+0.3}]
via3 11.9 $track45(c)
m4 1.7 [expr {$track45(vdd)-0.3}] 44.9 0.6
via3 1.7 $track45(vdd)
via2 1.7 $track45(vdd)
rect m4 20.405 40.7 23.8 41.3
m4 20.705 [expr {$track1(c)-0.3}] 41.3 0.6
via3 20.705 $track1(c)

# PORT LABELS
pin_label col metal4 [expr {[lindex [cap_strip sum] 0]+0.24}] [cap_y 3]
pin_label ramp metal5 $ramp_x [expr {([cap_y 2]+[cap_y 5])/2}]
pin_label sum metal4 12.23 [expr {[cap_y 6]-4.0}]
pin_label fb metal3 2.3 20.0
pin_label out metal3 16.505 5.0
pin_label az metal1 4.8 [expr {$track56(a)+0.2}]
pin_label pd metal1 2.0 [expr {$track56(a)+0.2}]
pin_label vtail metal2 30.6 $track2(a)
pin_label vtailc metal2 30.6 $track1(a)
pin_label vdd metal2 30.4 $track45(vdd)
pin_label vss metal1 30.5 $rail
pin_label vssa metal3 29.1 25.0

# OUTPUT
select top cell
gds write $out_dir/comparator.gds
puts "area_um2 [expr {[box width]*[box height]*0.005*0.005}]"
