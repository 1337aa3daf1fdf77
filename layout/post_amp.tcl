# Post amplifier layout

drc off
cellname create post_amp
load post_amp

source layout/draw.tcl

# Set the floor plan
set ring_x 17.6
set ring_top 41.0
set tail_lower_y 3.7
set tap_mid_y 7.3
set tail_upper_y 10.9
set tap_low_y 14.6
set pair_y 19.2
set tap_high_y 23.8
set load_y 31.6
set load_pitch 3.2
set out_x 14.4
set in_x 4.5
set dummy_x 3.36

# The wiring below lands on the generators' own contacts, so these pitches and
# pad heights must follow the device sizes: they are what the kit draws for them.
set pair_pitch 0.48
set pair_pad 2.16
set tail_pitch 0.79
set tail_pad 2.66
set load_pad 5.025

# Place the input pair and its dummies
puts "post_amp: placing devices"
place pair sky130_fd_pr__nfet_01v8_lvt 0 $pair_y w 4 l 0.15 nf 8 guard 0
place dummy_left sky130_fd_pr__nfet_01v8_lvt -$dummy_x $pair_y w 4 l 0.15 nf 2 guard 0
place dummy_right sky130_fd_pr__nfet_01v8_lvt $dummy_x $pair_y w 4 l 0.15 nf 2 guard 0

# Place the tail in two rows
place tail_upper sky130_fd_pr__nfet_01v8 0 $tail_upper_y w 5 l 0.5 nf 40 guard 0
place tail_lower sky130_fd_pr__nfet_01v8 0 $tail_lower_y w 5 l 0.5 nf 40 guard 0

# Place the load segments, RLP on even and RLN on odd positions
for {set i 0} {$i < 10} {incr i} {
    place load_$i sky130_fd_pr__res_generic_po [expr {($i - 4.5) * $load_pitch}] $load_y \
        w 2 l 10 guard 0
}

# Draw the substrate ring
puts "post_amp: drawing taps"
tap -$ring_x 0 $ring_x 0
tap -$ring_x $ring_top $ring_x $ring_top
tap -$ring_x 0 -$ring_x $ring_top
tap $ring_x 0 $ring_x $ring_top
set edge [expr {$ring_x + 0.25}]
draw m1 -$edge -0.25 $edge 0.25
draw m1 -$edge [expr {$ring_top - 0.25}] $edge [expr {$ring_top + 0.25}]
draw m1 -$edge -0.25 [expr {-$ring_x + 0.25}] [expr {$ring_top + 0.25}]
draw m1 [expr {$ring_x - 0.25}] -0.25 $edge [expr {$ring_top + 0.25}]

# Draw the taps between rows
tap -$ring_x $tap_low_y $ring_x $tap_low_y
tap -$ring_x $tap_high_y $ring_x $tap_high_y
# Leave metal1 off the tap between the tail rows, because the NBIAS lines cross it.
tap -$ring_x $tap_mid_y $ring_x $tap_mid_y 0

# Wire the pair drains and sources
puts "post_amp: wiring the pair"
set y $pair_y
set first [expr {-4 * $pair_pitch}]
draw m2 [expr {-$out_x - 0.6}] [expr {$y - 1.6}] [expr {-$first + 0.2}] [expr {$y - 1.0}]
draw m2 [expr {$first - 0.2}] [expr {$y - 0.3}] [expr {-$first + 0.2}] [expr {$y + 0.3}]
draw m2 [expr {$first - 0.2}] [expr {$y + 1.0}] [expr {$out_x + 0.6}] [expr {$y + 1.6}]
foreach {column net} {0 TAIL 1 OUTN 2 TAIL 3 OUTP 4 TAIL 5 OUTP 6 TAIL 7 OUTN 8 TAIL} {
    set offset [dict get {TAIL 0 OUTN 1.3 OUTP -1.3} $net]
    via1 [expr {$first + $pair_pitch * $column}] [expr {$y + $offset}] 0.26 0.5
}

# Wire the pair gates, INP on fingers 0 1 6 7 and INN on fingers 2 to 5
foreach {finger side net} {1 1 INP 7 1 INP 3 1 INN 5 1 INN 0 -1 INP 6 -1 INP 2 -1 INN 4 -1 INN} {
    set x [expr {$first + $pair_pitch * ($finger + 0.5)}]
    set reach [expr {$net eq "INP" ? 3.2 : 3.9}]
    set pad [expr {$y + $side * $pair_pad}]
    set end [expr {$y + $side * $reach}]
    draw m1 [expr {$x - 0.145}] [expr {min($pad, $end)}] [expr {$x + 0.145}] [expr {max($pad, $end)}]
    via1 $x [expr {$y + $side * ($reach - 0.2)}] 0.26 0.26
}
foreach side {1 -1} {
    set inner [expr {$y + $side * 3.0}]
    set outer [expr {$y + $side * 3.7}]
    set inner_end [expr {$first + $pair_pitch * ($side > 0 ? 7.5 : 6.5) + 0.2}]
    set outer_start [expr {$first + $pair_pitch * ($side > 0 ? 3.5 : 2.5) - 0.2}]
    draw m2 [expr {-$in_x - 0.4}] [expr {$inner - 0.2}] $inner_end [expr {$inner + 0.2}]
    draw m2 $outer_start [expr {$outer - 0.2}] [expr {$in_x + 0.4}] [expr {$outer + 0.2}]
    via2 -$in_x $inner 0.28 0.28
    via2 $in_x $outer 0.28 0.28
}
draw m3 [expr {-$in_x - 0.3}] [expr {$y - 3.2}] [expr {-$in_x + 0.3}] [expr {$y + 3.2}]
draw m3 [expr {$in_x - 0.3}] [expr {$y - 3.9}] [expr {$in_x + 0.3}] [expr {$y + 3.9}]

# Tie the dummies to the tap below
foreach x [list -$dummy_x $dummy_x] {
    draw m1 [expr {$x - 0.625}] [expr {$y - 2.39}] [expr {$x + 0.625}] [expr {$y + 2.39}]
    draw m1 [expr {$x - 0.26}] $tap_low_y [expr {$x + 0.26}] [expr {$y - 2.39}]
}

# Wire each tail row, sources to VSS, drains to TAIL, gates to NBIAS
puts "post_amp: wiring the tail"
set first [expr {-20 * $tail_pitch}]
foreach y [list $tail_upper_y $tail_lower_y] {
    draw m2 [expr {$first - 0.2}] [expr {$y + 1.0}] [expr {-$first + 0.2}] [expr {$y + 2.0}]
    draw m2 -$edge [expr {$y - 2.0}] $edge [expr {$y - 1.0}]
    for {set column 0} {$column <= 40} {incr column} {
        set x [expr {$first + $tail_pitch * $column}]
        if {$column % 2} {
            via1 $x [expr {$y + 1.5}] 0.26 0.9
        } else {
            via1 $x [expr {$y - 1.5}] 0.26 0.9
        }
    }
    foreach x [list -$ring_x $ring_x] {
        via1 $x [expr {$y - 1.5}] 0.26 0.9
    }
    foreach side {1 -1} {
        set near [expr {$y + $side * $tail_pad}]
        set far [expr {$y + $side * ($tail_pad + 0.23)}]
        draw m1 -16.9 [expr {min($near, $far)}] 16.9 [expr {max($near, $far)}]
    }
    via2 0 [expr {$y + 1.5}] 0.8 0.8
}
set bottom [expr {$tail_lower_y - $tail_pad - 0.23}]
set top [expr {$tail_upper_y + $tail_pad + 0.23}]
draw m1 -16.9 $bottom -16.5 $top
draw m1 16.5 $bottom 16.9 $top

# Join the tail rows to the pair sources
via2 0 $pair_y 0.8 0.28
draw m3 -0.5 [expr {$tail_lower_y + 1.0}] 0.5 [expr {$pair_y + 0.3}]

# Join the load segments in series, jumpers on two tracks at each end
puts "post_amp: wiring the loads"
set top_outer [expr {$load_y + 6.6}]
set top_inner [expr {$load_y + 5.6}]
set bottom_outer [expr {$load_y - 6.6}]
set bottom_inner [expr {$load_y - 5.6}]
foreach {from to track} [list 0 2 $top_outer 4 6 $top_outer 3 5 $top_inner 7 9 $top_inner \
        2 4 $bottom_inner 6 8 $bottom_inner 1 3 $bottom_outer 5 7 $bottom_outer] {
    set x1 [expr {($from - 4.5) * $load_pitch}]
    set x2 [expr {($to - 4.5) * $load_pitch}]
    draw m2 [expr {$x1 - 0.6}] [expr {$track - 0.25}] [expr {$x2 + 0.6}] [expr {$track + 0.25}]
    via1 $x1 $track 1.0 0.26
    via1 $x2 $track 1.0 0.26
}

# Feed both loads from the VDD rail
set rail [expr {$ring_top - 1.65}]
draw m1 -15.6 $rail 15.6 [expr {$rail + 0.8}]
foreach i {1 8} {
    set x [expr {($i - 4.5) * $load_pitch}]
    draw m1 [expr {$x - 0.95}] [expr {$load_y + $load_pad}] [expr {$x + 0.95}] $rail
}

# Take the outputs up to the free ends of segments 0 and 9
foreach {x bus} [list -$out_x [expr {$pair_y - 1.3}] $out_x [expr {$pair_y + 1.3}]] {
    set pad [expr {$load_y - 6.0}]
    via2 $x $bus 0.8 0.28
    draw m3 [expr {$x - 0.5}] [expr {$bus - 0.3}] [expr {$x + 0.5}] [expr {$pad + 0.35}]
    draw m2 [expr {$x - 0.6}] [expr {$pad - 0.35}] [expr {$x + 0.6}] [expr {$pad + 0.35}]
    via1 $x $pad 0.9 0.4
    via2 $x $pad 0.8 0.3
}

# Label the ports
puts "post_amp: labelling ports"
port_label VDD metal1 -1.0 [expr {$rail + 0.15}] 1.0 [expr {$rail + 0.65}]
port_label VSS metal1 -1.0 -0.2 1.0 0.2
port_label INP metal3 [expr {-$in_x - 0.2}] [expr {$pair_y - 0.5}] [expr {-$in_x + 0.2}] [expr {$pair_y + 0.5}]
port_label INN metal3 [expr {$in_x - 0.2}] [expr {$pair_y - 0.5}] [expr {$in_x + 0.2}] [expr {$pair_y + 0.5}]
port_label OUTP metal3 [expr {-$out_x - 0.3}] [expr {$tap_high_y - 2.3}] [expr {-$out_x + 0.3}] [expr {$tap_high_y - 1.3}]
port_label OUTN metal3 [expr {$out_x - 0.3}] [expr {$tap_high_y - 2.3}] [expr {$out_x + 0.3}] [expr {$tap_high_y - 1.3}]
port_label NBIAS metal1 -16.85 [expr {$tap_mid_y - 1.0}] -16.55 [expr {$tap_mid_y + 1.0}]

write_block post_amp
