# RECTANGLES
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# WIRES
# met1, met3 and met4 run vertically and met2 horizontally; m2v and m4h cross that way
proc m1 {x y1 y2 {w 0.26}} { rect m1 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m2 {y x1 x2 {w 0.3}} { rect m2 [expr {min($x1,$x2)-0.2}] [expr {$y-$w/2}] [expr {max($x1,$x2)+0.2}] [expr {$y+$w/2}] }
proc m2v {x y1 y2 {w 0.3}} { rect m2 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc m3 {x y1 y2 {w 0.4}} { rect m3 [expr {$x-$w/2}] [expr {min($y1,$y2)-0.2}] [expr {$x+$w/2}] [expr {max($y1,$y2)+0.2}] }
proc m4 {x y1 y2 {w 0.4}} { rect m4 [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}] }
proc m4h {y x1 x2 {w 0.6}} { rect m4 [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}] }

# CONTACTS AND VIAS
proc mcon {x y} { rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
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
