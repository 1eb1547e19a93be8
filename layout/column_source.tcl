# SETUP
set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) column_source
load column_source
snap internal

# DRAWING HELPERS
source layout/common/wires.tcl

# Horizontal substrate tap in the thick-oxide area: mv p+ diffusion under a li strip
proc tapstrip {x1 x2 y} {
    box ${x1}um [expr {$y-0.085}]um ${x2}um [expr {$y+0.085}]um
    paint mvpsc
    box grow e 0.08um; box grow w 0.08um; paint li
    box grow n 0.04um; box grow s 0.04um; box grow e 0.04um; box grow w 0.04um; paint mvpsd
}

# Port label over a whole band or line end, so that the LEF pin is exactly that piece
proc band_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# DEVICES
# Every transistor is the kit's generator cell, placed by the bottom of its diffusion and
# its centre. gate is the side of its poly contact; flip puts the drain on the east. The
# upper row is the same cells turned over, and the generator shifts the diffusion 0.155 um
# away from the contact.
array set dev {}
array set unit_cell {}
proc device {name w l x ybot gate {flip 0}} {
    global dev unit_cell
    if {![info exists unit_cell($w,$l)]} {
        set unit_cell($w,$l) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
                                  w $w l $l nf 1 guard 0 topc 1 botc 0]
        load column_source
    }
    set top [expr {$gate eq "top"}]
    set y [expr {$ybot + $w/2.0 + ($top ? 0.155 : -0.155)}]
    box ${x}um ${y}um ${x}um ${y}um
    set orientation [lindex {v 180 {} h} [expr {2*$top + $flip}]]
    if {$orientation eq ""} { getcell $unit_cell($w,$l) child 0 0 } else {
        getcell $unit_cell($w,$l) $orientation child 0 0 }
    identify $name
    set dev($name) [list $w $l $x $ybot $gate $flip]
}

# Centre of the drain or source strip
proc strip {name term} {
    global dev
    lassign $dev($name) w l x ybot gate flip
    set d [expr {$l/2.0 + 0.145}]
    if {($term eq "d") != $flip} { return [expr {$x - $d}] }
    return [expr {$x + $d}]
}

# Height of the gate contact strip's centre
proc gate_y {name} {
    global dev
    lassign $dev($name) w l x ybot gate flip
    if {$gate eq "top"} { return [expr {$ybot + $w + 0.275}] }
    return [expr {$ybot - 0.275}]
}

# Drain or source strip to a met2 track, leaving by the side opposite the gate
proc sd_track {name term ytrack} {
    global dev
    lassign $dev($name) w l x ybot gate flip
    set xs [strip $name $term]
    if {$gate eq "top"} { m1 $xs [expr {$ytrack-0.2}] [expr {$ybot+0.1}] } else {
        m1 $xs [expr {$ybot+$w-0.1}] [expr {$ytrack+0.2}] }
    via1 $xs $ytrack
}

# Gate contact to a met2 band
proc gate_band {name yband} {
    global dev
    lassign $dev($name) w l x ybot gate flip
    set yg [gate_y $name]
    if {$yband > $yg} { m1 $x [expr {$yg-0.115}] [expr {$yband+0.2}] } else {
        m1 $x [expr {$yband-0.2}] [expr {$yg+0.115}] }
    via1 $x $yband
}

# FLOORPLAN
# Bands run the whole width at fixed heights. Both rows turn their gates to the bias bands
# between them, and their drains and sources to the channels above and below.
set width 20.0
set height 17.4
array set band {vss_bottom 0.0 vss_top 1.2 vbias_bottom 8.2 vbias_top 8.8 vcasc_bottom 9.2 vcasc_top 9.8}
set vbias_y [expr {($band(vbias_bottom)+$band(vbias_top))/2}]
set vcasc_y [expr {($band(vcasc_bottom)+$band(vcasc_top))/2}]
set tap_low 1.65
set tap_high 16.6
array set track {vssa_low 1.75 col_low 2.4 mid_low 2.9 mid_high 15.0 col_high 15.5 vssa_high 16.0}
set row_low 3.4
set row_high 10.4
set col_x 3.0
set mid_x 17.0
set vssa_x 10.0

# UNITS
# Cascodes (W 4 L 2) and sources (W 2 L 4) alternate in both rows, C S S C over S C C S, so
# each kind has its centroid at the middle of the strip. Every unit is the same cell.
device m1 4 2 2.63 $row_high bottom 1
device m2 2 4 7.21 $row_high bottom
device m4 2 4 12.79 $row_high bottom 1
device m3 4 2 17.37 $row_high bottom

device m6 2 4 3.63 $row_low top 1
device m5 4 2 8.21 $row_low top 1
device m7 4 2 11.79 $row_low top
device m8 2 4 16.37 $row_low top

# GATES TO THE BIAS BANDS
foreach name {m1 m3 m5 m7} { gate_band $name $vcasc_y }
foreach name {m2 m4 m6 m8} { gate_band $name $vbias_y }
rect m2 0 $band(vbias_bottom) $width $band(vbias_top)
rect m2 0 $band(vcasc_bottom) $width $band(vcasc_top)

# LOWER CHANNEL
foreach name {m5 m7} { sd_track $name d $track(col_low) }
m2 $track(col_low) $col_x [strip m7 d]
foreach {name term} {m6 d m5 s m7 s m8 d} { sd_track $name $term $track(mid_low) }
m2 $track(mid_low) [strip m6 d] $mid_x

# UPPER CHANNEL
foreach name {m1 m3} { sd_track $name d $track(col_high) }
m2 $track(col_high) $col_x [strip m3 d]
foreach {name term} {m1 s m2 d m4 d m3 s} { sd_track $name $term $track(mid_high) }
m2 $track(mid_high) [strip m1 s] [strip m3 s]
foreach name {m2 m4} { sd_track $name s $track(vssa_high) }
m2 $track(vssa_high) [strip m2 s] [strip m4 s]

# VSS AND VSSA
# The sources return on vssa, the comparator input's quiet ground, through a track above the
# bottom band and a met3 riser that meets the comparator's vssa stub at the bottom edge. The
# taps hold the substrate, the devices' bodies, on the vss band.
rect m2 0 $band(vss_bottom) $width $band(vss_top)
set vss_y [expr {($band(vss_bottom)+$band(vss_top))/2}]
m2 $track(vssa_low) 0.2 19.8
tapstrip 1.3 18.7 $tap_low
tapstrip 1.3 18.7 $tap_high
foreach name {m6 m8} {
    set xs [strip $name s]
    m1 $xs [expr {$track(vssa_low)-0.2}] [expr {$row_low+0.1}]
    via1 $xs $track(vssa_low)
}
foreach x {6.0 10.0 14.0} {
    m1 $x [expr {$vss_y-0.2}] [expr {$tap_low+0.15}]
    via1 $x $vss_y
    mcon $x $tap_low
}
m2 $track(vssa_high) 6.0 14.0

# VERTICAL JOINS IN MET3
# col runs the whole height, so the comparator below meets it at the bottom edge.
rect m3 [expr {$col_x-0.3}] 0 [expr {$col_x+0.3}] $height
via2 $col_x $track(col_low)
via2 $col_x $track(col_high)
m3 $mid_x $track(mid_low) $track(mid_high)
via2 $mid_x $track(mid_low)
via2 $mid_x $track(mid_high)
rect m3 [expr {$vssa_x-0.2}] 0 [expr {$vssa_x+0.2}] [expr {$track(vssa_high)+0.2}]
via2 $vssa_x $track(vssa_low)
via2 $vssa_x $track(vssa_high)

# PORTS
band_label vss metal2 0 $band(vss_bottom) $width $band(vss_top)
band_label vssa metal2 0 [expr {$track(vssa_low)-0.15}] $width [expr {$track(vssa_low)+0.15}]
band_label vbias metal2 0 $band(vbias_bottom) $width $band(vbias_top)
band_label vcasc metal2 0 $band(vcasc_bottom) $width $band(vcasc_top)
band_label col metal3 [expr {$col_x-0.3}] [expr {$height-0.6}] [expr {$col_x+0.3}] $height
# The comparator's col pin meets the line's lower end, which is a second piece of the same port.
box [expr {$col_x-0.3}]um 0um [expr {$col_x+0.3}]um 0.6um
label col center metal3
port make [port col index]

# OUTPUT
box 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]
select top cell
gds write $out_dir/column_source.gds
lef write $out_dir/column_source.lef -pinonly
puts "area_um2 [expr {$width*$height}]"
