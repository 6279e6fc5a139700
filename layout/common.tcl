# Drawing helpers for the block layouts

proc layout_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc layout_place {cell name x y orient} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

# Via1 with its pads, centred on x y
proc layout_via1 {x y} {
    layout_paint m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    layout_paint m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    layout_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 to Metal5 stack under a MIM plate
proc layout_stack {x y} {
    foreach metal {m2 m3 m4 m5} {
        layout_paint $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach via {via2 via3 via4} {
        layout_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# TopVia1 island beside a MIM, for its top plate
proc layout_island {x y} {
    layout_paint via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc layout_pin {name x1 y1 x2 y2 {port 1}} {
    layout_paint m2 $x1 $y1 $x2 $y2
    label $name c m2
    if {$port} {
        select area label
        port make
        select clear
    }
}
