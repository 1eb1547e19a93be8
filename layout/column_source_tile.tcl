# SETUP
set out_dir build/layout
gds read $out_dir/column_source.gds
cellname create column_source_tile
load column_source_tile
snap internal

proc port_label {name layer x y} {
    box [expr {$x-0.13}]um [expr {$y-0.13}]um [expr {$x+0.13}]um [expr {$y+0.13}]um
    paint $layer
    label $name center $layer
    port make
}

# STRIPS
# Placed by translation at the 20 um pitch, as in the array
foreach index {0 1 2} {
    set x [expr {20.0*$index}]
    box ${x}um 0um ${x}um 0um
    getcell column_source child 0 0
    identify strip_$index
}

# PORTS
# Each band is labelled once, in the middle strip, so LVS sees it join across the edges.
foreach index {0 1 2} { port_label col_$index metal3 [expr {20.0*$index + 3.0}] 17.1 }
port_label vss metal2 30.0 0.6
port_label vbias metal2 30.0 8.5
port_label vcasc metal2 30.0 9.5

# OUTPUT
select top cell
gds write $out_dir/column_source_tile.gds
puts "area_um2 [expr {[box width]*[box height]*0.005*0.005}]"
