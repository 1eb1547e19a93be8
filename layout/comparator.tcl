# SETUP
set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) comparator
load comparator
snap internal

# DRAWING HELPERS
source layout/common/wires.tcl

# Met2 to met4 at one point
proc stack24 {x y} { via2 $x $y; via3 $x $y }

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

# Supply track over a tap strip, tied to it at the listed places
proc supply_track {type x1 x2 y {ties {}}} {
    tapstrip $type $x1 $x2 $y
    m2 $y [expr {$x1+0.2}] [expr {$x2-0.2}]
    foreach x $ties { mcon $x $y; via1 $x $y }
}

# Port label; a small square of the label's metal is painted under it, in this cell.
proc pin_label {name layer x y} {
    rect $layer [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    port make
}
# Port label over a whole rectangle of metal
proc pin_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# DEVICES
# Every transistor is the kit's generator cell, placed by the centre of its diffusion, and
# devices of equal size share one generated cell. gate is the side of its poly contact
# (top or bottom); flip puts the drain on the east.
array set dev {}
array set gencells {}
proc device {name model w l nf x ybot gate {flip 0}} {
    global dev gencells
    set type [string index $model 0]
    # One cell for each size, gate contact on top; a device with its contact below is the same
    # cell turned over, so that matched halves facing each other are drawn identically.
    set key "$model $w $l $nf"
    if {![info exists gencells($key)]} {
        set gencells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
                                guard 0 topc 1 botc 0]
    }
    load comparator
    set y [expr {$ybot + $w/2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    set orientation [expr {$gate eq "top" ? ($flip ? "h" : "0") : ($flip ? "180" : "v")}]
    getcell $gencells($key) $orientation child 0 0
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

# Drain or source strip to a supply track, tied to the tap strip under it
proc sd_supply {name term ytrack} {
    sd_track $name $term $ytrack
    foreach xs [strips $name $term] { mcon $xs $ytrack }
}

# Drain or source strip onto a tap strip (with its track) on the side opposite the gate
proc sd_tap {name term ytap} {
    global dev
    lassign $dev($name) type w l nf x ybot gate
    foreach xs [strips $name $term] {
        if {$gate eq "top"} { m1 $xs [expr {$ytap-0.15}] [expr {$ybot+0.1}] } else {
            m1 $xs [expr {$ybot+$w-0.1}] [expr {$ytap+0.15}] }
        mcon $xs $ytap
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

# TRANSISTOR ROWS (bottom of each row's diffusion) AND THE TRACKS BETWEEN THEM
# Second stage and control buffers on the substrate (vss) and in the n-well (vdd)
set rail7 19.0
array set t7 {a 19.6 b 20.05}
set row7 20.6
array set g7 {a 23.35 b 23.85}
set vss6 24.4
array set t6 {a 24.9 b 25.4 c 25.9 d 26.4}
set row6 26.9
array set t56 {a 29.7 b 30.15 c 30.6 d 31.3 e 31.75}
set row5 32.6
array set t45 {a 35.0 b 35.5 c 36.0 d 36.5 vdd 37.0 e 37.55 f 38.05 g 38.55 h 39.05}
set row4b 39.55
array set k {1 42.35 2 42.85 3 43.35 4 43.85 vdd 44.4 first 44.9 mirror 45.4}
set row4 45.9
set nwell_bottom 31.0
set nwell_top 48.3

# First stage's p-well (vssa) inside the deep n-well, from the T-switches up to the tail sources
array set ta {mirror_gate 47.75 vssa 48.9 2 49.4 3 49.9 4 50.4}
set rowtr 50.9
array set tf {az 53.75 shield1 54.25 hold 54.75 shield2 55.25 sum 55.75}
array set tg {vssa 56.5 gate 57.0}
set rowpb 57.85
array set band {mirror_b 62.25 tail 62.75 first 63.25 mirror_a 63.85}
set rowpa 66.25
array set th {sum 69.1 hold 69.1 vssa 69.6 tail_mid 70.65 tail 71.15}
set rowc1 71.65
array set td {gate 76.5 vssa 77.0 tail_mid 77.5 replica_mid 78.0 quiet 78.5 tail 79.0}
set rowc2 79.5
array set tc {gate 84.35 vssa 84.85 tail_mid 85.35}
set rowt1 85.85
array set tb {gate 94.7 vssa 95.2 tail_mid 95.7 replica_mid 96.2}
set rowt2 96.7
set tp_gate 105.55
set dnw_x1 3.2
set dnw_x2 16.8
set dnw_bottom 47.2
set dnw_top 106.65
set rise 4.25 ;# array and top edge raised with the first stage
set pwell_x1 4.6
set pwell_x2 15.4

# ROW 7: HELD LEVEL REPLICA'S DIODE AND ITS SWITCH (substrate)
device second_m11 nfet_01v8_lvt 0.42 0.15 1 11.0 $row7 top
device second_m13 nfet_01v8 2 2 1 14.0 $row7 top

# ROWS 5 AND 6: CONTROL BUFFERS AND SECOND STAGE, PMOS ABOVE NMOS
# Facing gates that carry the same net are joined straight across the channel.
device pd_p pfet_01v8 0.5 0.5 1 1.5 $row5 bottom
device pdb_p pfet_01v8 0.5 0.5 1 2.9 $row5 bottom
device az_p pfet_01v8 1 0.5 1 4.3 $row5 bottom
device azb_p pfet_01v8 1 0.5 1 5.7 $row5 bottom
device tie_p pfet_01v8 0.5 0.5 1 7.1 $row5 bottom
device second_m4 pfet_01v8_lvt 1 0.35 1 10.9 $row5 bottom
device second_m10 pfet_01v8_lvt 1 0.35 1 12.1 $row5 bottom
device second_m1 pfet_01v8_lvt 2 2 1 14.2 $row5 bottom
device second_m7 pfet_01v8 1 0.5 1 16.4 $row5 bottom

device pd_n nfet_01v8 0.5 0.5 1 1.5 $row6 top
device pdb_n nfet_01v8 0.5 0.5 1 2.9 $row6 top
device az_n nfet_01v8 0.5 0.5 1 4.3 $row6 top
device azb_n nfet_01v8 0.5 0.5 1 5.7 $row6 top
device tie_n nfet_01v8 0.5 0.5 1 7.1 $row6 top
device second_m5 nfet_01v8 0.5 0.5 1 8.5 $row6 top
device second_m3 nfet_01v8_lvt 2 0.15 1 10.9 $row6 top 1
device second_m9 nfet_01v8_lvt 2 0.15 1 12.1 $row6 top 1
device second_m2 nfet_01v8 2 2 1 14.2 $row6 top
device second_m8 nfet_01v8 0.5 0.5 1 16.4 $row6 top
device second_m6 nfet_01v8 0.5 0.5 1 17.8 $row6 top

# ROW 4B: PMOS HALVES OF THE T-SWITCHES, MIRRORED ABOUT THE AXIS, AND THE FIRST STAGE'S OTHER PMOS
device m15 pfet_01v8_lvt 0.42 0.35 1 1.4 $row4b top
device m14 pfet_01v8_lvt 1 0.35 1 2.6 $row4b top 1
device m12 pfet_01v8_lvt 1 0.35 1 3.8 $row4b top
device m21 pfet_01v8 0.5 0.5 1 6.1 $row4b top
device m23 pfet_01v8 0.5 0.5 1 7.75 $row4b top
device m24 pfet_01v8_lvt 1.34 2 1 10.0 $row4b top
device second_m12 pfet_01v8_lvt 2 2 1 13.0 $row4b top
device m17 pfet_01v8_lvt 1 0.35 1 16.2 $row4b top 1
device m19 pfet_01v8_lvt 1 0.35 1 17.4 $row4b top
device m20 pfet_01v8_lvt 0.42 0.35 1 18.6 $row4b top 1

# ROW 4: MIRROR, HALVES A B B A BETWEEN DUMMIES
device dummy_mirror_w pfet_01v8_lvt 1 2 1 2.75 $row4 top
device m3a pfet_01v8_lvt 1 2 1 5.65 $row4 top
device m4a pfet_01v8_lvt 1 2 1 8.55 $row4 top
device m4b pfet_01v8_lvt 1 2 1 11.45 $row4 top 1
device m3b pfet_01v8_lvt 1 2 1 14.35 $row4 top 1
device dummy_mirror_e pfet_01v8_lvt 1 2 1 17.25 $row4 top 1

# T ROW: NMOS HALVES OF THE T-SWITCHES, MIRRORED, AND THE PD INVERTER'S NMOS
device m13 nfet_01v8_lvt 2 0.15 1 5.2 $rowtr top 1
device m11 nfet_01v8_lvt 2 0.15 1 6.4 $rowtr top 1
device m22 nfet_01v8 0.5 0.5 1 10.0 $rowtr top
device m16 nfet_01v8_lvt 2 0.15 1 13.6 $rowtr top
device m18 nfet_01v8_lvt 2 0.15 1 14.8 $rowtr top

# INPUT PAIR, CROSS-COUPLED IN TWO ROWS BETWEEN DUMMIES
# Row b has its gates below, so that the pair's drains and sources of both rows share the
# channel between them. The drains face each other and the sources face the dummies, which
# are on vssa.
device dummy_pair_bw nfet_01v8_lvt 2 1 1 6.85 $rowpb bottom
device m2b nfet_01v8_lvt 2 1 1 8.95 $rowpb bottom 1
device m1b nfet_01v8_lvt 2 1 1 11.05 $rowpb bottom
device dummy_pair_be nfet_01v8_lvt 2 1 1 13.15 $rowpb bottom 1
device dummy_pair_aw nfet_01v8_lvt 2 1 1 6.85 $rowpa top
device m1a nfet_01v8_lvt 2 1 1 8.95 $rowpa top 1
device m2a nfet_01v8_lvt 2 1 1 11.05 $rowpa top
device dummy_pair_ae nfet_01v8_lvt 2 1 1 13.15 $rowpa top 1

# TAIL CASCODES AND SOURCES, TWO ROWS EACH
device dummy_cascode_1w nfet_01v8 4 0.5 2 6.7 $rowc1 top
device m5 nfet_01v8 4 0.5 2 8.9 $rowc1 top
device m7 nfet_01v8 4 0.5 2 11.1 $rowc1 top
device dummy_cascode_1e nfet_01v8 4 0.5 2 13.3 $rowc1 top
device dummy_cascode_2w nfet_01v8 4 0.5 2 6.7 $rowc2 top
device m9 nfet_01v8 4 0.5 2 8.9 $rowc2 top
device m25 nfet_01v8 4 0.5 2 11.1 $rowc2 top
device dummy_cascode_2e nfet_01v8 4 0.5 2 13.3 $rowc2 top
device dummy_tail_1 nfet_01v8 8 2 1 7.0 $rowt1 top
device m6 nfet_01v8 8 2 1 10.0 $rowt1 top
device m8 nfet_01v8 8 2 1 13.0 $rowt1 top
device m10 nfet_01v8 8 2 1 7.0 $rowt2 top
device m26 nfet_01v8 8 2 1 10.0 $rowt2 top
device dummy_tail_2 nfet_01v8 8 2 1 13.0 $rowt2 top

# WELLS
# The deep n-well stays 3.2 um inside both side edges, so that it keeps its spacing to the
# neighbour's. The PMOS rows' n-well runs across the strip and closes the ring below.
rect dnwell $dnw_x1 $dnw_bottom $dnw_x2 $dnw_top
rect nwell 0.0 $nwell_bottom 20.0 $nwell_top
rect nwell [expr {$dnw_x1-0.4}] $nwell_top [expr {$dnw_x1+1.03}] [expr {$dnw_top+0.4}]
rect nwell [expr {$dnw_x2-1.03}] $nwell_top [expr {$dnw_x2+0.4}] [expr {$dnw_top+0.4}]
rect nwell [expr {$dnw_x1-0.4}] [expr {$dnw_top-1.03}] [expr {$dnw_x2+0.4}] [expr {$dnw_top+0.4}]
# An n-well band between the pair rows, on vdd through the ring, keeps the drains and first's
# crossing off the p-well, which is vssa. It splits the p-well in two, and each part has its
# own taps. It lies within the pair's surroundings, so it is symmetric about both axes.
rect nwell [expr {$dnw_x1-0.4}] [expr {$rowpb+2.5}] [expr {$dnw_x2+0.4}] [expr {$rowpa-0.5}]

# SUPPLY TRACKS OVER TAPS
# vss: the row-7 tap and a track under row 6; vdd: one track under row 4b and one under row 4;
# vssa: one track in each channel of the p-well.
tapstrip p 13.5 19.0 $rail7
supply_track p 0.9 19.1 $vss6 18.65
supply_track n 0.9 19.1 $t45(vdd) {0.95 9.2}
supply_track n 0.9 19.1 $k(vdd) 9.2
supply_track p $pwell_x1 $pwell_x2 $ta(vssa)
foreach y [list $tg(vssa) $th(vssa) $td(vssa)] { supply_track p $pwell_x1 $pwell_x2 $y 6.0 }
foreach y [list $tc(vssa) $tb(vssa)] { supply_track p $pwell_x1 $pwell_x2 $y }

# ROW 7
sd_tap second_m13 s $rail7
sd_track second_m13 d $t7(b)
sd_track second_m11 s $t7(b)
m2 $t7(b) 11.22 14.6
sd_track second_m11 d $t7(a)
m2 $t7(a) 10.2 10.78
gate_track second_m11 $g7(a)
m2 $g7(a) 6.705 11.0
gate_track second_m13 $g7(b)
m2 $g7(b) 14.0 14.6

# ROW 6: SOURCES TO VSS, DRAINS BELOW
foreach name {pd_n pdb_n az_n azb_n tie_n second_m5 second_m2 second_m8 second_m6} {
    sd_supply $name s $vss6
}
foreach {name term} {pd_n d pdb_n d az_n d azb_n d tie_n d second_m8 d} { sd_track $name $term $t6(a) }
foreach {name term} {second_m3 d second_m2 d second_m6 d} { sd_track $name $term $t6(b) }
m2 $t6(b) 11.12 17.405
foreach {name term} {second_m5 d second_m9 s} { sd_track $name $term $t6(c) }
m2 $t6(c) 8.105 11.88
foreach {name term} {second_m3 s second_m9 d} { sd_track $name $term $t6(d) }
m2 $t6(d) 10.2 12.32

# BETWEEN ROWS 5 AND 6: GATES OF BOTH
foreach {upper lower} {pd_p pd_n pdb_p pdb_n az_p az_n azb_p azb_n tie_p tie_n second_m7 second_m8} {
    gate_pair $upper $lower
}
via1 2.9 $t56(a)
m2 $t56(a) 1.105 2.9
via1 7.1 $t56(a)
foreach name {second_m3 second_m9} { gate_track $name $t56(a) }
m2 $t56(a) 5.305 12.1
via1 16.4 $t56(a)
m2 $t56(a) 13.055 16.4
gate_track second_m5 $t56(b)
gate_track second_m6 $t56(b)
m2 $t56(b) 2.505 17.8
via1 1.5 $t56(c)
m2 $t56(c) 1.5 1.805
gate_track second_m1 $t56(c) 0.6
m2 $t56(c) 7.5 14.8
gate_track second_m2 $t56(d) -0.5
m2 $t56(d) 11.405 13.7
via1 4.3 $t56(d)
m2 $t56(d) 4.3 4.605
via1 5.7 $t56(e)
foreach name {second_m4 second_m10} { gate_track $name $t56(e) }
m2 $t56(e) 3.905 12.1

# BETWEEN ROWS 4B AND 5: DRAINS AND SOURCES OF BOTH, VDD BETWEEN
foreach name {pd_p pdb_p az_p azb_p tie_p second_m1 second_m7 m21 m23 m24 second_m12} {
    sd_supply $name s $t45(vdd)
}
foreach {name term} {pd_p d pdb_p d az_p d azb_p d tie_p d second_m7 d} { sd_track $name $term $t45(a) }
m2 $t45(a) 3.905 4.605
m2 $t45(a) 5.305 6.005
foreach {name term} {second_m4 s second_m1 d} { sd_track $name $term $t45(b) }
m2 $t45(b) 11.22 13.055
sd_track second_m10 s $t45(c)
m2 $t45(c) 11.405 12.42
foreach {name term} {second_m4 d second_m10 d} { sd_track $name $term $t45(d) }
m2 $t45(d) 10.2 11.78
m2 $t45(d) 2.505 8.4
foreach {name term} {m15 d m24 d m20 d} { sd_track $name $term $t45(e) }
m2 $t45(e) 1.08 18.92
foreach {name term} {m12 s m23 d} { sd_track $name $term $t45(f) }
m2 $t45(f) 4.12 7.5
sd_track m17 s $t45(f)
m2 $t45(f) 12.5 15.88
sd_track m14 d $t45(g)
m2 $t45(g) 1.7 2.92
sd_track m21 d $t45(g)
m2 $t45(g) 5.705 6.8
sd_track m19 d $t45(g)
m2 $t45(g) 17.08 18.3
foreach {name term} {m15 s m14 s m12 d} { sd_track $name $term $t45(h) }
m2 $t45(h) 1.72 3.48
sd_track second_m12 d $t45(h)
m2 $t45(h) 11.855 14.6
foreach {name term} {m20 s m19 s m17 d} { sd_track $name $term $t45(h) }
m2 $t45(h) 16.52 18.28

# BETWEEN ROWS 4 AND 4B: GATES OF ROW 4B, DRAINS AND SOURCES OF ROW 4
# az_bar and az_buffered cross the whole row, so both switch halves see the same lines.
foreach name {m14 m12 m17 m19} { gate_track $name $k(1) }
m2 $k(1) 2.6 17.4
foreach name {m15 m20} { gate_track $name $k(2) }
m2 $k(2) 1.4 18.6
gate_track m21 $k(3)
m2 $k(3) 5.1 8.4
foreach name {m24 second_m12} { gate_track $name $k(3) }
m2 $k(3) 10.0 13.0
gate_track m23 $k(4)
m2 $k(4) 6.8 7.75
foreach {name term} {m3a s m4a s m4b s m3b s dummy_mirror_w s dummy_mirror_e s} { sd_supply $name $term $k(vdd) }
foreach {name term} {m4a d m4b d} { sd_track $name $term $k(first) }
m2 $k(first) 7.405 12.595
foreach {name term} {m3a d m3b d} { sd_track $name $term $k(mirror) }
m2 $k(mirror) 4.505 15.495

# M24 DIODE
set yg [gate_y m24]
rect m1 [expr {[lindex [strips m24 d] 0]-0.13}] [expr {$row4b+1.04}] 10.0 [expr {$yg+0.115}]

# ABOVE ROW 4: MIRROR GATES, DRAINS AND SOURCES OF THE T ROW
foreach name {m3a m4a m4b m3b} { gate_track $name $ta(mirror_gate) }
m2 $ta(mirror_gate) 5.65 14.35
foreach name {dummy_mirror_w dummy_mirror_e} { short_dummy $name }
sd_supply m22 s $ta(vssa)
sd_track m13 s $ta(2)
m2 $ta(2) 1.7 4.98
sd_track m22 d $ta(2)
m2 $ta(2) 6.8 9.605
sd_track m18 s $ta(2)
m2 $ta(2) 15.02 18.3
sd_track m16 d $ta(3)
m2 $ta(3) 13.38 13.9
foreach {name term} {m13 d m11 s} { sd_track $name $term $ta(4) }
m2 $ta(4) 2.4 6.18
foreach {name term} {m16 s m18 d} { sd_track $name $term $ta(4) }
m2 $ta(4) 13.82 17.6

# BETWEEN THE T ROW AND PAIR ROW B: SWITCH GATES, SHIELDS, PAIR GATES
foreach name {m13 m11} { gate_track $name $tf(az) }
m2 $tf(az) 3.1 6.4
foreach name {m16 m18} { gate_track $name $tf(az) }
m2 $tf(az) 13.6 16.9
gate_track m22 $tf(az)
m2 $tf(az) 8.4 10.0
foreach y [list $tf(shield1) $tf(shield2)] { m2 $y $pwell_x1 $pwell_x2 }
m2 $tf(hold) 4.5 16.7
m2 $tf(sum) 3.3 15.1

# BELOW PAIR ROW B: THE IMAGE OF ROW A'S GATES AND VSSA TRACK
# Row b is row a turned over north to south, and so is all that lies within 2 um of its
# gates. Its gates leave on split tracks at one height, hold west and sum east, and cross to
# their own sides on the tracks above the T row, clear of the pair.
gate_track m2b $tg(gate)
m2 $tg(gate) 4.5 8.95
gate_track m1b $tg(gate)
m2 $tg(gate) 11.05 15.1
foreach y [list $tf(hold) $tg(gate)] { via1 4.5 $y }
m1 4.5 $tf(hold) $tg(gate)
trunk 15.1 [list $tf(sum) $tg(gate)] ;# sum
foreach name {dummy_pair_bw dummy_pair_be} { short_dummy $name; gate_track $name $tg(vssa) }
# The cascode dummies' taps reach into row a's surroundings, so their image is drawn here.
foreach x {6.7 13.3} {
    mcon $x $tg(vssa)
    m1 $x 55.85 [expr {$tg(vssa)+0.15}]
}

# BETWEEN THE PAIR ROWS: DRAINS AND SOURCES OF BOTH
# Every drain and source leaves its row's surroundings before it meets a track, so that first
# and mirror change sides in the band between them. The sources of both rows share one met1
# strip each.
sd_track m2b d $band(mirror_b)
sd_track m1b d $band(first)
sd_track m1a d $band(first)
sd_track m2a d $band(mirror_a)
foreach x [concat [strips m1a s] [strips m2a s]] {
    m1 $x [expr {$rowpb+1.9}] [expr {$rowpa+0.1}]
    via1 $x $band(tail)
}
m2 $band(mirror_b) 9.595 13.9
m2 $band(tail) 8.305 14.6
m2 $band(first) 5.8 10.405
m2 $band(mirror_a) 10.405 13.9
foreach name {dummy_pair_aw dummy_pair_ae} { short_dummy $name }

# ABOVE PAIR ROW A: PAIR GATES, CASCODE DRAINS AND SOURCES
gate_track m1a $th(sum)
m2 $th(sum) 3.3 8.95
gate_track m2a $th(hold)
m2 $th(hold) 11.05 18.3
foreach name {dummy_pair_aw dummy_pair_ae} { gate_track $name $th(vssa) }
foreach name {m5 m7} { sd_track $name s $th(tail_mid) }
m2 $th(tail_mid) 8.9 12.9
foreach name {m5 m7} { sd_track $name d $th(tail) }
m2 $th(tail) 8.11 14.6
foreach name {dummy_cascode_1w dummy_cascode_1e} { short_dummy $name; sd_tap $name s $th(vssa) }

# ABOVE THE FIRST CASCODE ROW
foreach name {m5 m7} { gate_track $name $td(gate) }
m2 $td(gate) 8.9 14.9
sd_track m9 s $td(tail_mid)
m2 $td(tail_mid) 8.9 12.9
sd_track m25 s $td(replica_mid)
m2 $td(replica_mid) 10.6 11.1
sd_track m25 d $td(quiet)
m2 $td(quiet) 10.31 11.89
sd_track m9 d $td(tail)
m2 $td(tail) 8.11 9.69
foreach name {dummy_cascode_2w dummy_cascode_2e} { short_dummy $name; sd_tap $name s $td(vssa) }

# ABOVE THE SECOND CASCODE ROW
gate_track m9 $tc(gate)
gate_track m25 $tc(gate) -0.4
m2 $tc(gate) 8.9 14.9
foreach name {m6 m8} { sd_supply $name s $tc(vssa) }
foreach name {m6 m8} { sd_track $name d $tc(tail_mid) }
m2 $tc(tail_mid) 8.855 12.9
short_dummy dummy_tail_1
sd_tap dummy_tail_1 d $tc(vssa)

# ABOVE THE FIRST TAIL ROW
foreach name {m6 m8} { gate_track $name $tb(gate) }
m2 $tb(gate) 10.0 14.1
foreach name {m10 m26} { sd_supply $name s $tb(vssa) }
sd_track m10 d $tb(tail_mid)
m2 $tb(tail_mid) 5.855 12.9
sd_track m26 d $tb(replica_mid)
m2 $tb(replica_mid) 8.855 10.6
short_dummy dummy_tail_2
sd_tap dummy_tail_2 s $tb(vssa)

# ABOVE THE SECOND TAIL ROW
foreach name {m10 m26} { gate_track $name $tp_gate }
m2 $tp_gate 7.0 14.1

# TRUNKS
# Control buffers' outputs, each on its inverter's drains
trunk 1.105 [list $t6(a) $t56(a) $t45(a)] ;# pd_bar
trunk 2.505 [list $t6(a) $t56(b) $t45(a) $t45(d)] ;# pd_buffered
trunk 3.905 [list $t6(a) $t56(e) $t45(a)] ;# az_bar
trunk 5.305 [list $t6(a) $t56(a) $t45(a)] ;# az_buffered
trunk 6.705 [list $g7(a) $t6(a) $t45(a)] ;# tie
trunk 4.605 [list $t45(a) $k(1)] ;# az_bar to the T-switches
trunk 6.005 [list $t45(a) $k(2)] ;# az_buffered to the T-switches
trunk 8.4 [list $t45(d) $k(3) $tf(az)] ;# pd_buffered to M21 and M22
trunk 3.1 [list $k(2) $tf(az)] ;# az_buffered, west half
trunk 16.9 [list $k(2) $tf(az)] ;# az_buffered, east half
# Second stage
trunk 10.2 [list $t7(a) $t6(d) $t45(d)] ;# held_mid
trunk 11.405 [list $t6(c) $t56(d) $t45(c)] ;# held
trunk 13.055 [list $t6(b) $t56(a) $t45(b)] ;# amp
trunk 16.005 [list 19.8 $t6(a) $t45(a)] ;# out
trunk 14.6 [list $t7(b) $g7(b) $t45(h)] ;# held_ref
# First stage
trunk 6.8 [list $t45(g) $k(4) $ta(2)] ;# pdb
trunk 1.7 [list $t45(g) $ta(2) 64.6] ;# fb
trunk 2.4 [list $t45(h) $ta(4)] ;# fb_mid
trunk 18.3 [list $t45(g) $ta(2) $th(hold)] ;# hold
trunk 17.6 [list $t45(h) $ta(4)] ;# hold_mid
trunk 7.5 [list $t56(c) $t45(f) $k(first) 47.0] ;# first
trunk 13.9 [list $t45(f) $k(mirror) $ta(mirror_gate) $ta(3) $band(mirror_b) $band(mirror_a)] ;# mirror
trunk 11.5 [list $t45(e) $k(3)] ;# quiet
trunk 9.2 [list $t45(vdd) $k(vdd)] ;# vdd
trunk 14.6 [list $band(tail) $th(tail)] ;# tail
trunk 9.0 [list $th(tail) $td(tail)]
trunk 12.9 [list $th(tail_mid) $td(tail_mid) $tc(tail_mid) $tb(tail_mid)] ;# tail_mid
trunk 10.6 [list $td(replica_mid) $tb(replica_mid)] ;# replica_mid
trunk 18.65 [list $rail7 $vss6] ;# vss
mcon 18.65 $rail7
via1 18.65 $rail7

# LONG LINES IN MET4
# first leaves the T row in met4 west of the pair and reaches the band between the pair rows.
# Over the p-well it runs on a vdd strip in met3, so that its wire capacitance goes to vdd
# and not to the well, which is vssa.
via3 7.55 47.0
m4h 47.0 5.8 7.55 0.5
m4 5.8 47.0 $band(first)
stack24 5.8 $band(first)
set x [lindex [strips m11 d] 0]
set y [expr {$rowtr+0.85}]
m1 $x [expr {$rowtr+0.1}] [expr {$rowtr+1.6}]
via1 $x $y
stack24 $x $y
m4h $y 5.8 $x 0.5
rect m3 3.85 [expr {$k(vdd)-0.2}] 6.3 [expr {$y-0.6}]
rect m3 3.85 [expr {$y-0.6}] 6.1 [expr {$y+0.6}]
rect m3 3.85 [expr {$y+0.6}] 6.4 [expr {$band(first)-0.6}]
via2 5.7 $k(vdd)

# quiet comes down from the replica cascode to the diode M24. A stub of it at x = 8.5 is its
# image over both pair rows, joined above row a's surroundings.
via3 11.5 $k(3)
m4 11.5 $k(3) $td(quiet)
stack24 11.5 $td(quiet)
m4h 70.5 8.3 11.7
m4 8.5 55.9 70.8

# BUS BAND AT THE BOTTOM EDGE
# Lines shared by a row of channels cross the strip and join the neighbour's by abutment.
# vdd is on top, under the band-limiting units' sheet.
array set bus {vss {0.4 1.2} az {1.5 1.9} pd {2.2 2.6} vssa {2.9 3.7} vtail {4.1 4.5} vtailc {4.8 5.2} vdd {5.5 6.3}}
foreach name {vss az pd vssa vtail vtailc vdd} {
    lassign $bus($name) y1 y2
    pin_rect $name metal2 0.0 $y1 20.0 $y2
}
proc bus_y {name} { global bus; lassign $bus($name) y1 y2; expr {($y1+$y2)/2.0} }

# CAPACITOR UNITS
# One generated cell for every unit. The cell is placed by its MIM plate's centre; flip puts
# the bottom-plate contact on the west.
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load comparator
proc cap_unit {name x y flip} {
    global cap_cell
    if {$flip} {
        box [expr {$x-0.73}]um ${y}um [expr {$x-0.73}]um ${y}um
        getcell $cap_cell h child 0 0
    } else {
        box [expr {$x+0.73}]um ${y}um [expr {$x+0.73}]um ${y}um
        getcell $cap_cell child 0 0
    }
    identify $name
}

# BAND-LIMITING AND HELD CAPACITORS (beside the second stage)
# West column: vdd over first, so that the bottom plates' own capacitance adds to the band
# limit; east column: held over vss, whose bottom plates carry vss up from the bus band.
set small_w 4.86
set small_e 15.14
set small_rows {9.6 15.6}
cap_unit cband_a $small_w 9.6 1
cap_unit cband_b $small_w 15.6 1
cap_unit cheld_a $small_e 9.6 0
cap_unit cheld_b $small_e 15.6 0
rect m3 0.7 12.2 7.56 13.0
rect m3 12.44 12.2 19.3 13.0
rect m4 [expr {$small_w-2.305}] 11.8 [expr {$small_w+2.305}] 13.4
rect m4 [expr {$small_e-2.305}] 11.8 [expr {$small_e+2.305}] 13.4
rect m4 0.7 6.96 1.18 18.24
# vdd's via to met3 sits at the band's lower edge, and its via to met4 below the band, to keep
# their met3 clear of the units' bottom plates.
via2 3.3 [expr {[bus_y vdd]-0.35}]
m3 3.3 4.0 [expr {[bus_y vdd]-0.35}]
via3 3.3 4.0
m4 3.3 4.0 7.5
m4 3.3 17.8 $t45(vdd)
stack24 3.3 $t45(vdd)
rect m3 18.4 0.6 18.9 7.0
via2 18.65 [bus_y vss]
rect m3 18.4 18.2 18.9 19.2

# A vdd sheet in met2 under the band-limiting units shields first from az and pd, and its
# capacitance to first adds to the band limit. It joins the vdd band, the top one of the bus
# band, by touching it; on vssa it would carry first's swing at the trip onto hold's reference.
rect m2 0.8 6.0 7.4 18.2

# first from the band-limiting units' bottom plates, held from the held units
rect m3 7.0 18.0 7.7 18.6
rect m3 7.3 18.0 7.7 $t56(c)
m4h 15.6 12.0 13.0
m4 12.2 15.3 $t6(c)
stack24 12.2 $t6(c)
m2 $t6(c) 11.88 12.2

# vss beside held between the capacitors and the second stage
foreach x {11.3 13.1} {
    m4 $x 18.6 [expr {$vss6+0.25}] 0.3
    stack24 $x $vss6
}

# BIAS AND VSSA LINES UP FROM THE BUS BAND IN MET4
# vssa comes up the east side, clear of first's trunk and of out, amp and tie, and ties the
# p-well's lower tracks and the pair's shields through a met3 riser east of the pair. The
# line beside the sum spine starts above first's last track.
# Under the held units it runs in met2 near the east edge, below their vss bottom plates, so
# that it faces neither the held top plates nor out.
via1 19.5 [bus_y vssa]
m1 19.5 [bus_y vssa] 6.7
via1 19.5 6.7
m2v 19.5 6.7 21.65
m2 21.5 17.9 19.5
stack24 17.9 21.5
m4 17.9 21.5 37.3
m4h 37.3 15.7 18.1
# vss lines lie between out and the vssa feed, in met2 under the held units and in met4 beside
# out's trunk.
m2v 17.6 6.8 21.0
m2 6.8 17.6 18.65
via2 18.65 6.8
m4 17.0 19.8 36.5
stack24 17.0 $vss6
m4 15.9 37.3 48.9
via3 15.9 $ta(vssa)
trunk 15.9 [list $ta(vssa) $tf(shield1) $tf(shield2) $tg(vssa) $th(vssa)]
foreach y [list $ta(vssa) $tf(shield1) $tf(shield2) $tg(vssa) $th(vssa)] { m2 $y 15.2 15.93 }
m4 6.0 [expr {$th(vssa)-0.25}] [expr {104.3+$rise}]
foreach y [list $th(vssa) $td(vssa) $tc(vssa) $tb(vssa)] { stack24 6.0 $y }
stack24 9.5 [bus_y vtail]
m4 9.5 [bus_y vtail] 34.3
m4h 34.0 9.3 14.3
m4 14.1 34.0 $tp_gate
foreach y [list $tb(gate) $tp_gate] { stack24 14.1 $y }
stack24 10.3 [bus_y vtailc]
m4 10.3 [bus_y vtailc] 33.3
m4h 33.0 10.1 15.1
m4 14.9 33.0 $tc(gate)
foreach y [list $td(gate) $tc(gate)] { stack24 14.9 $y }

# CONTROL INPUTS AND THE OUTPUT THROUGH THE BUS BAND IN MET1
trunk 4.605 [list 19.8 $t56(d)] ;# az
via1 4.605 19.8
m1 4.605 [bus_y az] 19.8
via1 4.605 [bus_y az]
trunk 1.805 [list 19.8 $t56(c)] ;# pd
via1 1.805 19.8
m1 1.805 [bus_y pd] 19.8
via1 1.805 [bus_y pd]
# out passes under the bands from az to vtailc in li, which couples far less to met2 than met1
# does, so that it keeps clear of vssa's band.
set li_bottom [expr {[lindex $bus(az) 0]-0.2}]
set li_top [expr {[lindex $bus(vtailc) 1]+0.2}]
via1 16.005 19.8
m1 16.005 0.0 [expr {$li_bottom+0.35}]
m1 16.005 [expr {$li_top-0.35}] 19.8
rect li 15.92 $li_bottom 16.09 $li_top
mcon 16.005 [expr {$li_bottom+0.165}]
mcon 16.005 [expr {$li_top-0.165}]
pin_rect out metal1 15.875 0.0 16.135 0.6

# CAPACITOR ARRAY
# Cpix and Cramp (top plates on sum) take the top and bottom rows, Chold (hold) the two
# middle rows, so all three share the array's centre. The bottom rows are the top rows turned
# over north to south, so that the array is symmetric about the hold bar and about the axis.
# The sum units' bottom-plate contacts face the side edges and the hold units' the middle.
set cap_w 4.86
set cap_e 15.14
set r0 [expr {109.0+$rise}]
set r1 [expr {$r0+6.54}]
set r2 [expr {$r0+13.08}]
set r3 [expr {$r0+19.62}]
set hold_bar [expr {($r1+$r2)/2.0}]
proc array_unit {name x y orientation} {
    global cap_cell
    set dx [expr {$orientation in {h 180} ? -0.73 : 0.73}]
    box [expr {$x+$dx}]um ${y}um [expr {$x+$dx}]um ${y}um
    getcell $cap_cell $orientation child 0 0
    identify $name
}
array_unit cramp_a $cap_w $r3 h
array_unit cpix_a $cap_e $r3 0
array_unit chold_a $cap_w $r2 0
array_unit chold_b $cap_e $r2 h
array_unit chold_c $cap_w $r1 v
array_unit chold_d $cap_e $r1 180
array_unit cpix_b $cap_w $r0 180
array_unit cramp_b $cap_e $r0 v

# Chold's bottom plates: one vssa sheet over the middle rows, carried down between the
# bottom units and over sum's join below the array
rect m3 0.7 [expr {$r1-2.7}] 19.3 [expr {$r2+2.7}]
set sheet_bottom [expr {103.6+$rise}]
rect m3 9.4 $sheet_bottom 10.6 [expr {$r1-2.6}]
rect m3 7.5 $sheet_bottom 12.0 [expr {$sheet_bottom+0.7}]
via3 8.0 [expr {$sheet_bottom+0.4}]
m4h [expr {$sheet_bottom+0.4}] 5.8 9.0

# vssa strips between the sum and hold rows' top plates, open only for the hold lane
rect m4 0.7 [expr {$r2+2.97}] 19.3 [expr {$r2+3.57}]
rect m4 0.7 [expr {$r1-3.57}] 9.4 [expr {$r1-2.97}]
rect m4 10.6 [expr {$r1-3.57}] 19.3 [expr {$r1-2.97}]
foreach x1 {8.52 11.0} {
    rect m4 $x1 [expr {$r2+2.5}] [expr {$x1+0.48}] [expr {$r3+4.8}]
    rect m4 $x1 [expr {$r0-4.8}] [expr {$x1+0.48}] [expr {$r1-2.5}]
}

# Chold's top plates: joined in each column, and across the middle between the contacts
rect m4 [expr {$cap_w-2.305}] [expr {$r1+2.2}] [expr {$cap_w+2.305}] [expr {$r2-2.2}]
rect m4 [expr {$cap_e-2.305}] [expr {$r1+2.2}] [expr {$cap_e+2.305}] [expr {$r2-2.2}]
rect m4 7.0 [expr {$hold_bar-0.33}] 13.0 [expr {$hold_bar+0.33}]

# hold lane: down the middle over the vssa strip, then east and down to the pair
set hold_turn [expr {103.0+$rise}]
rect m4 9.7 [expr {$hold_turn-0.3}] 10.3 $hold_bar
m4h $hold_turn 9.7 17.0
m4 16.7 $tf(hold) [expr {$hold_turn+0.3}] 0.6
stack24 16.7 $th(hold)
stack24 16.7 $tf(hold)

# sum: every unit's plate leaves by a met4 stub away from the hold bar, and the rows are
# joined in met2 above and below the array and down the middle under the vssa strip.
set sum_top [expr {$r3+5.0}]
set sum_bottom [expr {104.0+$rise}]
foreach x {5.0 15.0} {
    m4 $x [expr {$r3+2.0}] [expr {$sum_top+0.25}] 0.5
    stack24 $x $sum_top
    m4 $x [expr {$sum_bottom-0.25}] [expr {$r0-2.0}] 0.5
    stack24 $x $sum_bottom
}
m2 $sum_top 5.0 15.0
m2v 10.0 $sum_bottom $sum_top
m2 $sum_bottom 3.3 15.0
stack24 3.3 $sum_bottom
m4 3.3 $tf(sum) $sum_bottom 0.6
stack24 3.3 $th(sum)
stack24 3.3 $tf(sum)
via3 1.7 64.6

# Bottom plates of Cpix (col) and Cramp (ramp), each left in met2 away from the hold bar
foreach {x y} [list 1.72 $r3 1.72 $r0 18.28 $r3 18.28 $r0] { via2 $x $y }

# TOP EDGE: VSSA SHIELDS, RAMP AND VSS BANDS
# The ramp band carries a row of 1280 strips, so it is 2.2 um of met4 (547 ohm over the row).
# vssa shields in met4 keep it from sum's join below and the vss band above.
set top [expr {139.5+$rise}]
array set top_band {}
foreach {name y1 y2} {vssa_1 134.2 134.7 ramp 135.0 137.2 vssa_2 137.5 138.0 vss 138.3 139.5} {
    set top_band($name) [list [expr {$y1+$rise}] [expr {$y2+$rise}]]
}
foreach name {vssa_1 ramp vssa_2} {
    lassign $top_band($name) y1 y2
    pin_rect [lindex [split $name _] 0] metal4 0.0 $y1 20.0 $y2
}
pin_rect vss metal2 0.0 [lindex $top_band(vss) 0] 20.0 $top
proc top_y {name} { global top_band; lassign $top_band($name) y1 y2; expr {($y1+$y2)/2.0} }

# FEEDS PAST THE ARRAY
# Lines to the bottom row and the vss riser run down the side edges, more than 2 um from every
# unit. Each layer is used at one edge only, so that the neighbour's lines keep their spacing.
set west_edge 0.18
set east_edge 19.83
set feed_bottom [expr {103.3+$rise}]

# col enters at the top in met3, spreads in met1 under the upper vssa shield, and reaches
# cpix_b down the west edge in met2.
set col_y [top_y vssa_2]
rect m3 2.7 $col_y 3.3 $top
via2 3.0 $col_y
via1 3.0 $col_y
pin_rect col metal3 2.7 [expr {$top-0.6}] 3.3 $top
rect m1 0.37 [expr {$col_y-0.15}] 18.41 [expr {$col_y+0.15}]
via1 0.5 $col_y
rect m2 0.03 [expr {$col_y-0.15}] 0.7 [expr {$col_y+0.15}]
m2v $west_edge [expr {$feed_bottom-0.15}] $col_y
rect m2 0.03 [expr {$feed_bottom-0.15}] 1.87 [expr {$feed_bottom+0.15}]
m2v 1.72 $feed_bottom $r0
via1 18.28 $col_y
m2v 18.28 $r3 $col_y

# ramp drops from its band to cramp_a in met2 and to cramp_b down the east edge in met1.
m2v 1.72 $r3 [top_y ramp]
stack24 1.72 [top_y ramp]
set ramp_y [top_y ramp]
stack24 19.0 $ramp_y
via1 19.0 $ramp_y
rect m1 18.87 [expr {$ramp_y-0.15}] 19.96 [expr {$ramp_y+0.15}]
rect m1 [expr {$east_edge-0.13}] [expr {$feed_bottom-0.15}] [expr {$east_edge+0.13}] $ramp_y
rect m1 18.15 [expr {$feed_bottom-0.15}] 19.96 [expr {$feed_bottom+0.15}]
via1 18.28 $feed_bottom
m2v 18.28 $feed_bottom $r0

# vss from the top band down the east edge in met3 to the second stage's line
via2 19.5 [top_y vss]
rect m3 19.7 [expr {$feed_bottom-0.1}] 20.0 [expr {[top_y vss]+0.2}]
rect m3 18.43 [expr {$feed_bottom-0.1}] 20.0 [expr {$feed_bottom+0.2}]
via3 18.65 [expr {$feed_bottom+0.2}]
m4 18.65 $vss6 [expr {$feed_bottom+0.5}]
via3 18.65 $vss6

# vssa shields tied together, to Chold's sheet down the west edge in met4, and to the sink's
# vssa by a stub at x = 10
via3 7.98 [top_y vssa_1]
m3 7.98 [top_y vssa_1] [top_y vssa_2]
via3 7.98 [top_y vssa_2]
rect m4 0.03 [expr {$hold_bar-0.3}] 0.33 [lindex $top_band(vssa_1) 1]
rect m4 0.03 [expr {$hold_bar-0.3}] 1.25 [expr {$hold_bar+0.3}]
via3 1.0 $hold_bar
via3 10.0 [top_y vssa_2]
m3 10.0 [top_y vssa_2] [expr {$top-0.2}]

# SIDE EDGE SHIELDS
# fb and hold run their met3 trunks 1.7 um from the west and east edges, so a strip's fb
# faced its west neighbour's hold across the edge. A vssa track in met3 lines each edge beside
# them, fed from the p-well's vssa track, mirrored about the strip's axis.
set edge_shield_bottom 36.0
set edge_shield_top 72.5
foreach {x x_tap} {0.4 $pwell_x1 19.6 $pwell_x2} {
    set x_tap [expr $x_tap]
    m3 $x $edge_shield_bottom $edge_shield_top
    m2 $ta(vssa) $x $x_tap
    via2 $x $ta(vssa)
}

# PORT LABELS INSIDE THE STRIP
# fb sits beside sum, so that the column level joins them with a short strap.
pin_rect sum metal4 3.0 65.3 3.6 65.9
pin_rect fb metal4 1.45 64.35 1.95 64.85

# METAL-5 SUPPLY GRID
# A row of 1280 strips draws its supplies along 25.6 mm, far more than the met2 bands carry,
# so each supply also crosses the strip as a 4 um met5 strap, tapped in every strip onto its
# own met4 line. vss and vdd cross the second stage, vssa the first stage's tail rows, and
# none crosses the capacitor array's sum and hold plates.
proc via4 {x y} {
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect m5 [expr {$x-0.71}] [expr {$y-0.71}] [expr {$x+0.71}] [expr {$y+0.71}]
}
# vss's tap sits east of its met4 line, clear of the vssa riser at x = 17.9.
array set grid {vss {25.0 29.0 18.99} vdd {30.8 34.8 3.3} vssa {90.25 94.25 6.0}}
foreach name {vss vdd vssa} {
    lassign $grid($name) y1 y2 x_tap
    pin_rect $name metal5 0.0 $y1 20.0 $y2
    via4 $x_tap [expr {($y1+$y2)/2.0}]
}

# TWO MORE BAND-LIMITING UNITS
# Everything above the small capacitors is stretched up by two unit rows, and the wires that
# cross the cut are stretched with it, so every height above 18.7 um in this script ends up
# 12 um higher in the GDS. The box reaches past both side edges so that nothing is left
# behind. The two units sit in the gap on the west, on first's trunk and under the vdd line
# that reach the units below them, and are joined to those as they are to each other.
set lift 12.0
set cut 18.7
box -20um ${cut}um 40um ${top}um
select area
stretch n ${lift}um
select clear
set top [expr {$top + $lift}]
load comparator
cap_unit cband_c $small_w 21.6 1
cap_unit cband_d $small_w 27.6 1
foreach y {18.6 24.6} {
    rect m3 0.7 [expr {$y-0.4}] 7.56 [expr {$y+0.4}]
    rect m4 [expr {$small_w-2.305}] [expr {$y-0.8}] [expr {$small_w+2.305}] [expr {$y+0.8}]
}
rect m4 0.7 18.24 1.18 30.24
rect m2 0.8 18.2 7.4 30.2

# OUTPUT
select top cell
box 0um 0um 20um ${top}um
property FIXED_BBOX "0 0 [expr {int(20/0.005)}] [expr {int(round($top/0.005))}]"
gds write $out_dir/comparator.gds
lef write $out_dir/comparator.lef -pinonly
puts "area_um2 [expr {20.0*$top}]"
