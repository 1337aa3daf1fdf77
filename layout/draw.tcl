# Drawing steps for the block scripts

proc um {value} {
    return [format "%.3fum" $value]
}

# Paint one rectangle, corners in microns
proc draw {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Place a kit device centred on (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set half_width [magic::i2u [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]]
    set half_height [magic::i2u [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

# Draw a substrate tap along a centre line
proc tap {x1 y1 x2 y2 {metal 1}} {
    box values [um [expr {$x1 - 0.085}]] [um [expr {$y1 - 0.085}]] \
        [um [expr {$x2 + 0.085}]] [um [expr {$y2 + 0.085}]]
    sky130::subconn_draw
    if {$metal} {
        sky130::mcon_draw
    }
}

# Draw an n-well tap strip along a centre line, its contacts joined on metal1
proc ntap {x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# Every via1 sits on a vertical metal1 and a horizontal metal2, and every via2
# on a horizontal metal2, so each overlap is drawn in that one direction.
proc via1 {x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    draw m1 [expr {$x - $half_width}] [expr {$y - $half_height - 0.03}] \
        [expr {$x + $half_width}] [expr {$y + $half_height + 0.03}]
    draw m2 [expr {$x - $half_width - 0.03}] [expr {$y - $half_height}] \
        [expr {$x + $half_width + 0.03}] [expr {$y + $half_height}]
    draw via1 [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc via2 {x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    draw m2 [expr {$x - $half_width - 0.045}] [expr {$y - $half_height}] \
        [expr {$x + $half_width + 0.045}] [expr {$y + $half_height}]
    draw m3 [expr {$x - $half_width - 0.025}] [expr {$y - $half_height - 0.025}] \
        [expr {$x + $half_width + 0.025}] [expr {$y + $half_height + 0.025}]
    draw via2 [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# Write the top cell as GDS and leave Magic
proc write_block {cell} {
    file mkdir build/layout
    puts "$cell: writing build/layout/$cell.gds"
    select top cell
    gds write build/layout/$cell.gds
    quit -noprompt
}

# Paint a square centred on (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a via stack at (x, y) between two metals, with pads that meet each layer's minimum area
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low < 0 || $high < 0} {
        error "stack: unknown metal $from or $to"
    }
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    set cuts {{via1 0.4 0.52 0.52} {via2 0.4 0.52 0.6} {via3 0.4 0.6 0.6} {via4 1.2 1.4 1.6}}
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $cuts $level] cut size below above
        square [lindex $order $level] $x $y $below
        square [lindex $order [expr {$level + 1}]] $x $y $above
        square $cut $x $y $size
    }
}

# Run a straight wire between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        draw $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } elseif {$y1 == $y2} {
        draw $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    } else {
        error "wire: ($x1, $y1) to ($x2, $y2) is not straight"
    }
}
