# Bias generator layout

drc off
cellname create bias_gen
load bias_gen

source layout/draw.tcl

# Set the floor plan
# The 5 um parts have stripes 0.79 um apart and gate pads 2.66 um off their centre line.
# The logic-sized parts have stripes 0.22 um either side of centre.
set nrow 0.0
set prow 10.0
set left -0.6
set right 14.3
set port_x 13.9
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8

# Place the reference diode beside its copy, with dummies
puts "bias_gen: placing devices"
place dummy_n1 $nmos 0.935 $nrow w 5 l 0.5 nf 2 guard 0
place ref $nmos 3.305 $nrow w 5 l 0.5 nf 2 guard 0
place copy $nmos 5.675 $nrow w 5 l 0.5 nf 2 guard 0
place dummy_n2 $nmos 8.045 $nrow w 5 l 0.5 nf 2 guard 0
place clamp_n $nmos 10.0 $nrow w 2 l 0.15 nf 1 guard 0
place enable_n $nmos 12.0 $nrow w 1 l 0.15 nf 1 guard 0

# Place the PMOS diode and the logic-sized PMOS in one well
place dummy_p1 $pmos 0.935 $prow w 5 l 0.5 nf 2 guard 0
place diode_p $pmos 4.095 $prow w 5 l 0.5 nf 4 guard 0
place dummy_p2 $pmos 7.255 $prow w 5 l 0.5 nf 2 guard 0
place clamp_p $pmos 10.0 $prow w 2 l 0.15 nf 1 guard 0
place enable_p $pmos 12.0 $prow w 2 l 0.15 nf 1 guard 0
draw nwell -1.0 6.0 13.5 15.2

# Lay the substrate taps and the well tap
puts "bias_gen: drawing taps"
tap -0.3 -4.3 13.0 -4.3
tap -0.3 4.3 9.0 4.3
ntap -0.3 13.0 14.6
draw m1 -0.55 -4.55 0.0 4.55
draw m1 -0.55 11.4 0.0 14.85

# Tie the dummies to their rails
foreach {x y} [list 0.935 $nrow 8.045 $nrow 0.935 $prow 7.255 $prow] {
    draw m1 [expr {$x - 0.935}] [expr {$y - 2.94}] [expr {$x + 0.935}] [expr {$y + 2.94}]
}

# Wire the rails on metal2
puts "bias_gen: wiring"
draw m2 $left -2.1 $right -1.3
draw m2 $left 11.3 $right 12.1
foreach x {-0.275 0.935 8.045 2.515 4.095 4.885 6.465} {
    via1 $x -1.7 0.26 0.5
}
foreach x {-0.275 0.935 7.255 2.515 4.095 5.675} {
    via1 $x 11.7 0.26 0.5
}

# Join the NMOS gates to IBIAS and the reference drain to its gate
draw m1 2.37 2.66 6.61 3.55
draw via1 2.47 3.15 6.51 3.45
draw m2 2.37 3.05 10.38 3.55
draw m1 3.19 2.4 3.42 2.7

# Join the PMOS diode's gate and drains
draw m1 2.37 6.45 5.82 7.34
draw m1 3.19 7.3 3.42 7.6
draw m1 4.77 7.3 5.0 7.6

# Run PBIAS from the copy up to the PMOS drains and the clamp
via1 5.675 0 0.26 0.5
via2 5.675 0 0.28 0.28
draw m3 5.275 -0.4 6.075 9.95
draw m2 3.1 9.3 10.38 9.8
foreach x {3.305 4.885 10.22} {
    via1 $x 9.55 0.26 0.26
}
via2 5.675 9.55 0.28 0.28

# Wire the IBIAS clamp, source to VSS and drain to IBIAS
via1 9.78 -0.45 0.26 0.26
draw m2 9.62 -2.1 9.94 -0.3
via1 10.22 0.45 0.26 0.26
draw m2 10.06 0.3 10.38 3.55

# Wire the enable inverter's NMOS, source to VSS and drain to ENB
via1 11.78 -0.2 0.26 0.26
draw m2 11.62 -2.1 11.94 -0.07
via1 12.22 0.2 0.26 0.26
draw m2 12.09 0.07 12.95 0.33
via2 12.75 0.2 0.28 0.28

# Wire the PMOS sources to VDD
foreach x {9.78 11.78} {
    via1 $x 10.45 0.26 0.26
    draw m2 [expr {$x - 0.16}] 10.32 [expr {$x + 0.16}] 12.1
}

# Run ENB up to the inverter's PMOS drain and down to the clamp's gate
via1 12.22 9.95 0.26 0.26
draw m2 12.09 9.82 12.95 10.08
via2 12.75 9.95 0.28 0.28
draw m3 12.35 -3.7 13.15 10.35
draw m1 9.855 -3.55 10.145 -1.205
via1 10.0 -3.3 0.26 0.26
draw m2 9.8 -3.55 12.95 -3.05
via2 12.75 -3.3 0.28 0.28

# Join every EN gate on one track
draw m1 11.855 0.66 12.145 8.795
draw m1 9.855 6.45 10.145 8.795
foreach x {10.0 12.0} {
    via1 $x 6.7 0.26 0.26
}
draw m2 9.8 6.45 $right 6.95

# Grow the spare gate pads of the logic-sized parts to the metal1 minimum area
draw m1 9.855 1.205 10.145 1.52
draw m1 11.855 -0.97 12.145 -0.66
draw m1 9.855 11.205 10.145 11.52
draw m1 11.855 11.205 12.145 11.52

# Bring the rails, EN and IBIAS up to metal3 pads
foreach y {-1.7 11.7} {
    via2 $port_x $y 0.28 0.28
    draw m3 [expr {$port_x - 0.4}] [expr {$y - 0.5}] [expr {$port_x + 0.4}] [expr {$y + 0.5}]
}
via2 11.0 6.7 0.28 0.28
draw m3 10.6 6.2 11.4 7.2
via2 8.0 3.3 0.28 0.28
draw m3 7.6 2.8 8.4 3.8

# Label the ports
puts "bias_gen: labelling ports"
port_label VSS metal3 [expr {$port_x - 0.4}] -2.2 [expr {$port_x + 0.4}] -1.2
port_label VDD metal3 [expr {$port_x - 0.4}] 11.2 [expr {$port_x + 0.4}] 12.2
port_label EN metal3 10.6 6.2 11.4 7.2
port_label IBIAS metal3 7.6 2.8 8.4 3.8
port_label PBIAS metal3 5.275 4.5 6.075 5.5

write_block bias_gen
