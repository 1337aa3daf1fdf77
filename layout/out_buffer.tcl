# Output buffer layout

drc off
cellname create out_buffer
load out_buffer

source layout/draw.tcl

# Set the floor plan
# Every part has 5 um fingers, so the stripe pitch, pad offset and row height are the
# kit generator's own for that width.
set pitch 9.8
set gap 0.5
set pad 2.66
set follower_y [expr {3 * $pitch}]
set sink_rows [list $pitch [expr {2 * $pitch}]]
set vss_x 18.1
set out_x 2.5
set in_x 19.4
set bias_x 20.7
set edge 21.4

# Return the diffusion width of a part
proc part_width {l nf} {
    set step [expr {$l < 0.2 ? 0.48 : 0.79}]
    return [expr {$step * $nf + 0.29}]
}

# Place a row of parts mirrored about x = 0
# Each part is {name device l nf}; the row's left half is given and the right half mirrors it.
proc place_row {y parts} {
    global gap
    set half [expr {-$gap / 2.0}]
    set lefts {}
    foreach part [lreverse $parts] {
        lassign $part name device l nf
        set width [part_width $l $nf]
        set left [expr {$half - $width}]
        place ${name}_left $device [expr {$left + $width / 2.0}] $y w 5 l $l nf $nf guard 0
        place ${name}_right $device [expr {-$left - $width / 2.0}] $y w 5 l $l nf $nf guard 0
        dict set lefts $name $left
        set half [expr {$left - $gap}]
    }
    return $lefts
}

# Drop a via1 from each stripe of a part onto a metal2 track
# Stripes alternate between the outer and inner tracks, starting with the outer one.
proc stripes {left l nf y outer inner} {
    set step [expr {$l < 0.2 ? 0.48 : 0.79}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$left + 0.145 + $i * $step}]
        set track [expr {$i % 2 ? $inner : $outer}]
        foreach sign {1 -1} {
            via1 [expr {$sign * $x}] [expr {$y + $track}] 0.26 0.5
        }
    }
}

# Join a part's gate pads to a metal2 gate track above and below the row
proc gates {x1 x2 y} {
    global pad
    foreach sign {1 -1} {
        set near [expr {$y + $sign * $pad}]
        set far [expr {$y + $sign * 3.55}]
        draw m1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
        set v1 [expr {$y + $sign * 3.15}]
        set v2 [expr {$y + $sign * 3.45}]
        draw via1 [expr {$x1 + 0.1}] [expr {min($v1, $v2)}] [expr {$x2 - 0.1}] [expr {max($v1, $v2)}]
    }
}

# Tie a dummy to the VSS column on metal1
proc dummy {left width y} {
    global vss_x
    foreach sign {1 -1} {
        set x1 [expr {$sign * ($left + $width)}]
        set x2 [expr {-$sign * $vss_x}]
        draw m1 [expr {min($x1, $x2)}] [expr {$y - 2.89}] [expr {max($x1, $x2)}] [expr {$y + 2.89}]
    }
}

# Place the followers with their dummies, XM1 left and XM2 right
puts "out_buffer: placing the followers"
set lvt sky130_fd_pr__nfet_01v8_lvt
set svt sky130_fd_pr__nfet_01v8
set lefts [place_row $follower_y [list [list dummy_follower $lvt 0.15 2] [list follower $lvt 0.15 8]]]
set follower_left [dict get $lefts follower]
set follower_dummy [dict get $lefts dummy_follower]

# Place each sink in two rows of 18 fingers, XMSP left and XMSN right
puts "out_buffer: placing the sinks"
foreach y $sink_rows index {1 2} {
    set lefts [place_row $y [list [list dummy_sink$index $svt 0.5 2] [list sink$index $svt 0.5 18]]]
}
set sink_left [dict get $lefts sink2]
set sink_dummy [dict get $lefts dummy_sink2]

# Wire the followers, drains on the top track to VDD and sources on the middle track
puts "out_buffer: wiring"
set y $follower_y
stripes $follower_left 0.15 8 $y 1.7 0
set right [expr {-$gap / 2.0}]
draw m2 [expr {-$edge}] [expr {$y + 1.3}] $edge [expr {$y + 2.1}]
foreach sign {1 -1} {
    set x1 [expr {$sign * ($follower_left - 0.2)}]
    set x2 [expr {$sign * $right}]
    draw m2 [expr {min($x1, $x2)}] [expr {$y - 0.4}] [expr {max($x1, $x2)}] [expr {$y + 0.4}]
    gates [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y
}
dummy $follower_dummy [part_width 0.15 2] $y

# Run each follower's gate tracks out to its input column, INP left and INN right
foreach sign {-1 1} {
    set x [expr {$sign * $in_x}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side * 3.05}]
        set y2 [expr {$y + $side * 3.55}]
        set x1 [expr {$x + $sign * 0.4}]
        set x2 [expr {$sign * $gap / 2.0}]
        draw m2 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
        via2 $x [expr {$y + $side * 3.3}] 0.28 0.28
    }
    draw m3 [expr {$x - 0.4}] [expr {$y - 3.8}] [expr {$x + 0.4}] [expr {$y + 3.8}]
}

# Wire the sinks, sources on the bottom track to VSS and drains on the middle track
foreach y $sink_rows {
    stripes $sink_left 0.5 18 $y -1.7 0
    draw m2 [expr {-$edge}] [expr {$y - 2.1}] $edge [expr {$y - 1.3}]
    foreach sign {1 -1} {
        set x1 [expr {$sign * ($sink_left - 0.2)}]
        set x2 [expr {$sign * $right}]
        draw m2 [expr {min($x1, $x2)}] [expr {$y - 0.4}] [expr {max($x1, $x2)}] [expr {$y + 0.4}]
    }
    gates $sink_left [expr {-$sink_left}] $y
    foreach side {1 -1} {
        draw m2 [expr {-$bias_x - 0.4}] [expr {$y + $side * 3.05}] [expr {-$sink_left}] [expr {$y + $side * 3.55}]
        via2 -$bias_x [expr {$y + $side * 3.3}] 0.28 0.28
    }
    dummy $sink_dummy [part_width 0.5 2] $y
    foreach sign {1 -1} {
        via1 [expr {$sign * ($vss_x - 0.25)}] [expr {$y - 1.7}] 0.26 0.5
    }
}
set low [expr {[lindex $sink_rows 0] - 3.8}]
set high [expr {[lindex $sink_rows 1] + 3.8}]
draw m3 [expr {-$bias_x - 0.4}] $low [expr {-$bias_x + 0.4}] $high

# Join the outputs of the follower and sink rows on one column each
foreach sign {1 -1} {
    set x [expr {$sign * $out_x}]
    foreach y [concat $sink_rows $follower_y] {
        via2 $x $y 0.28 0.28
    }
    draw m3 [expr {$x - 0.4}] [expr {[lindex $sink_rows 0] - 0.4}] [expr {$x + 0.4}] [expr {$follower_y + 0.4}]
}

# Lay the substrate taps between the rows and join them on the VSS columns
puts "out_buffer: drawing taps"
set top [expr {$follower_y + 4.9}]
set bottom [expr {[lindex $sink_rows 0] - 4.9}]
for {set y $bottom} {$y <= $top + 0.01} {set y [expr {$y + $pitch}]} {
    tap [expr {-$vss_x + 0.25}] $y [expr {$vss_x - 0.25}] $y
}
foreach sign {1 -1} {
    set x1 [expr {$sign * $vss_x}]
    set x2 [expr {$sign * ($vss_x - 0.5)}]
    draw m1 [expr {min($x1, $x2)}] [expr {$bottom - 0.25}] [expr {max($x1, $x2)}] [expr {$top + 0.25}]
}
draw m1 -$vss_x [expr {$bottom - 0.25}] $vss_x [expr {$bottom + 0.25}]

# Bring VDD and VSS up to metal3 pads at the block's right edge
via1 [expr {$vss_x - 0.25}] [expr {$bottom + 1.0}] 0.26 0.5
draw m2 [expr {$vss_x - 0.5}] [expr {$bottom + 0.6}] $edge [expr {$bottom + 1.4}]
via2 [expr {$edge - 0.5}] [expr {$bottom + 1.0}] 0.28 0.28
draw m3 [expr {$edge - 1.0}] [expr {$bottom + 0.5}] $edge [expr {$bottom + 1.5}]
via2 [expr {$edge - 0.5}] [expr {$follower_y + 1.7}] 0.28 0.28
draw m3 [expr {$edge - 1.0}] [expr {$follower_y + 1.2}] $edge [expr {$follower_y + 2.2}]

# Label the ports
puts "out_buffer: labelling ports"
port_label VDD metal3 [expr {$edge - 1.0}] [expr {$follower_y + 1.2}] $edge [expr {$follower_y + 2.2}]
port_label VSS metal3 [expr {$edge - 1.0}] [expr {$bottom + 0.5}] $edge [expr {$bottom + 1.5}]
port_label INP metal3 [expr {-$in_x - 0.4}] [expr {$follower_y + 2.8}] [expr {-$in_x + 0.4}] [expr {$follower_y + 3.8}]
port_label INN metal3 [expr {$in_x - 0.4}] [expr {$follower_y + 2.8}] [expr {$in_x + 0.4}] [expr {$follower_y + 3.8}]
port_label OUTP metal3 [expr {-$out_x - 0.4}] [expr {[lindex $sink_rows 0] - 0.4}] [expr {-$out_x + 0.4}] [expr {[lindex $sink_rows 0] + 0.6}]
port_label OUTN metal3 [expr {$out_x - 0.4}] [expr {[lindex $sink_rows 0] - 0.4}] [expr {$out_x + 0.4}] [expr {[lindex $sink_rows 0] + 0.6}]
port_label NBIAS metal3 [expr {-$bias_x - 0.4}] [expr {$low}] [expr {-$bias_x + 0.4}] [expr {$low + 1.0}]

write_block out_buffer
