# SETUP
set out_dir build/layout
set pitch 20.0
set strips 3

drc off
gds read $out_dir/comparator.gds
gds read $out_dir/column_source.gds
snap internal
box 0 0 1um 1um
set per_um [lindex [box values] 2]

# HEIGHTS
# Each block's origin is its lower-left corner; the sink's bottom vss band lands on the
# comparator's top one.
load comparator
select top cell
set comparator_height [expr {[lindex [box values] 3] / double($per_um)}]

# Place of a block's port label, as {x y layer} in um
proc port_place {cell name} {
    global per_um
    load $cell
    select top cell
    if {[catch {findlabel $name}]} { error "$cell has no port $name" }
    lassign [box values] x1 y1 x2 y2
    select area label
    set label [lsearch -inline -index 0 [lindex [what -list] 1] $name]
    if {$label eq ""} { error "$cell: no label $name under its own place" }
    list [expr {($x1 + $x2) / 2.0 / $per_um}] [expr {($y1 + $y2) / 2.0 / $per_um}] [lindex $label 1]
}
set comparator_ports {ramp az pd vtail vtailc vdd vss vssa out sum fb}
set source_ports {vbias vcasc col}
foreach name $comparator_ports { set place(comparator,$name) [port_place comparator $name] }
foreach name $source_ports { set place(column_source,$name) [port_place column_source $name] }

# STRIPS
# Placed by translation at the 20 um pitch, as in the array
load column_tile_strips
for {set strip 0} {$strip < $strips} {incr strip} {
    set x [expr {$strip * $pitch}]
    box ${x}um 0um ${x}um 0um
    getcell comparator child 0 0
    identify comparator$strip
    box ${x}um ${comparator_height}um ${x}um ${comparator_height}um
    getcell column_source child 0 0
    identify source$strip
}

# FLAT CELL WITH THE TILE'S OWN PORTS
# The blocks' own labels are dropped, so that the three strips' sum, out and col are not
# taken for one net. The tile labels each shared line once, on the middle strip, so LVS
# matches only if every band joins across both of that strip's edges.
select top cell
flatten -nolabels column_tile
load column_tile
proc tile_label {name x y layer} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    port make
}
set middle [expr {($strips / 2) * $pitch}]
foreach name {ramp az pd vtail vtailc vdd vss vssa} {
    lassign $place(comparator,$name) x y layer
    tile_label $name [expr {$middle + $x}] $y $layer
}
foreach name {vbias vcasc} {
    lassign $place(column_source,$name) x y layer
    tile_label $name [expr {$middle + $x}] [expr {$y + $comparator_height}] $layer
}

# fb and sum are joined beside their pins, as the column does.
lassign $place(comparator,sum) sum_x sum_y sum_layer
lassign $place(comparator,fb) fb_x fb_y fb_layer
if {$sum_layer ne $fb_layer} { error "sum is on $sum_layer and fb on $fb_layer" }
for {set strip 0} {$strip < $strips} {incr strip} {
    set x [expr {$strip * $pitch}]
    box [expr {$x + min($sum_x, $fb_x) - 0.15}]um [expr {min($sum_y, $fb_y) - 0.15}]um \
        [expr {$x + max($sum_x, $fb_x) + 0.15}]um [expr {max($sum_y, $fb_y) + 0.15}]um
    paint $sum_layer
    lassign $place(column_source,col) col_x col_y col_layer
    tile_label col$strip [expr {$x + $col_x}] [expr {$col_y + $comparator_height}] $col_layer
    lassign $place(comparator,out) out_x out_y out_layer
    tile_label out$strip [expr {$x + $out_x}] $out_y $out_layer
}

# OUTPUT
select top cell
gds write $out_dir/column_tile.gds
puts "area_um2 [expr {[box width] * [box height] / double($per_um * $per_um)}]"
