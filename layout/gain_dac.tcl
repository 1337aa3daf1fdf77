# Gain DAC layout

drc off
cellname create gain_dac
load gain_dac

source layout/draw.tcl

# Set the floor plan
set width 65.0
set height 78.8
set pitch 0.83
set array_x 8.0
set body_bottom 33.0

# Rows of diffusion, bottom to top
set buffer_n_y 1.8
set buffer_p_y 5.9
set vdd_y 7.9
set switch_p_y 15.75
set pass_p_y 18.6
set switch_n_y 25.5
set vss_y 27.5

# Gate bars between the rows, and the metal2 tracks under the array
set buffer_bar 3.15
set buffer_join 3.75
set switch_bar 23.6
set track(S) 28.5
set track(DAC) 29.3
set track(NODE) 30.1

# Offset of the diffusion centre from the centre of the generated cell, which
# also holds the poly pad and, for the PMOS, the well. These follow the kit
# generator's drawing of each size.
# Every multi-finger device of the schematic is drawn as single-finger units
# side by side, because the generator puts the gate pads of alternate fingers
# on opposite sides of the row. LVS merges the units again.
array set part {
    buffer_n {sky130_fd_pr__nfet_01v8 -0.155 {w 1 l 0.15 nf 1 topc 1 botc 0}}
    buffer_p {sky130_fd_pr__pfet_01v8 0.095 {w 2 l 0.15 nf 1 topc 0 botc 1}}
    switch_p {sky130_fd_pr__pfet_01v8 -0.095 {w 13.7 l 0.25 nf 1 topc 1 botc 0}}
    switch_n {sky130_fd_pr__nfet_01v8 0.155 {w 2 l 0.15 nf 1 topc 0 botc 1}}
    pass_p {sky130_fd_pr__pfet_01v8_lvt -0.095 {w 8 l 0.35 nf 1 topc 1 botc 0}}
    pass_n {sky130_fd_pr__nfet_01v8_lvt 0.155 {w 2 l 0.15 nf 1 topc 0 botc 1}}
}

# Place a transistor by the centre of its diffusion
proc unit {name kind x y} {
    global part
    lassign $part($kind) device offset parameters
    place $name $device $x [expr {$y - $offset}] {*}$parameters guard 0
}

# Return the metal1 end pad of a resistor segment as {y1 y2}
proc end_pad {l side} {
    global body_bottom
    if {$side eq "bottom"} {
        return [list [expr {$body_bottom - 2.13}] [expr {$body_bottom - 0.025}]]
    }
    set top [expr {$body_bottom + $l - 0.16}]
    return [list [expr {$top + 0.025}] [expr {$top + 2.13}]]
}

# Drop from a resistor end to a track in the channel
proc stub {x net} {
    global track
    set y $track($net)
    lassign [end_pad 42 bottom] pad_low
    draw m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$pad_low + 0.1}]
    via1 $x $y 0.26 0.26
}

# Draw the substrate ring and the VSS strip under the array. The ring's taps
# sit 0.33 um in from the edge, so that their implant ends on the outline.
puts "gain_dac: drawing rails"
set edge 0.33
set right [expr {$width - $edge}]
set top [expr {$height - $edge}]
tap $edge $edge $right $edge
tap $edge $top $right $top
tap $edge $edge $edge $top
tap $right $edge $right $top
draw m1 0 0 $width 0.5
draw m1 0 [expr {$height - 0.5}] $width $height
draw m1 0 0 0.5 $height
draw m1 [expr {$width - 0.5}] 0 $width $height
tap $edge $vss_y $right $vss_y
draw m1 0 [expr {$vss_y - 0.4}] $width [expr {$vss_y + 0.4}]

# Draw the well of every PMOS row with its VDD rail
draw nwell 0.9 4.2 [expr {$width - 0.9}] 23.2
ntap 1.3 [expr {$width - 1.3}] $vdd_y
draw m1 1.1 [expr {$vdd_y - 0.4}] [expr {$width - 1.1}] [expr {$vdd_y + 0.4}]

# Resistor array: group, segments, segment lengths, left and right nets.
# Each unit and rung has an even count of segments, so both of its ends land
# at the bottom, next to the switches. XRA is split unevenly to keep both
# halves on the 5 nm grid.
set groups {
    XRB 2 {18.76 18.76} VSS DAC
    XRA 2 {15.37 15.36} DAC RA
    XRD0 1 {42} VSS VSS
    XR7A 4 {42 42 42 42} S7 DAC
    XR7B 4 {42 42 42 42} DAC S7
    XR7C 4 {42 42 42 42} S7 DAC
    XR7D 4 {42 42 42 42} DAC S7
    XR6A 4 {42 42 42 42} S6 DAC
    XR6B 4 {42 42 42 42} DAC S6
    XR5 4 {42 42 42 42} S5 DAC
    XRR4 2 {41.86 41.86} DAC N4
    XR4 4 {42 42 42 42} N4 S4
    XRR3 2 {41.86 41.86} N4 N3
    XR3 4 {42 42 42 42} N3 S3
    XRR2 2 {41.86 41.86} N3 N2
    XR2 4 {42 42 42 42} N2 S2
    XRR1 2 {41.86 41.86} N2 N1
    XR1 4 {42 42 42 42} N1 S1
    XRR0 2 {41.86 41.86} N1 N0
    XR0 4 {42 42 42 42} N0 S0
    XRT 4 {42 42 42 42} N0 ST
    XRD1 1 {42} VSS VSS
}

# Place the segments and join each group in series
puts "gain_dac: placing the resistor array"
set column 0
foreach {group count lengths left right_net} $groups {
    for {set i 0} {$i < $count} {incr i} {
        set l [lindex $lengths $i]
        set x [expr {$array_x + $column * $pitch}]
        place ${group}_$i sky130_fd_pr__res_high_po_0p35 $x [expr {$body_bottom + ($l - 0.16) / 2.0}] \
            w 0.35 l $l guard 0
        set column_x($group,$i) $x
        set column_l($group,$i) $l
        incr column
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? "bottom" : "top"}]
        set x1 $column_x($group,$i)
        set x2 $column_x($group,[expr {$i + 1}])
        lassign [end_pad [expr {min($column_l($group,$i), $column_l($group,[expr {$i + 1}]))}] $side] y1 y2
        draw m1 [expr {$x1 - 0.125}] [expr {$y1 + 0.3}] [expr {$x2 + 0.125}] [expr {$y2 - 0.3}]
    }
    set ends($group) [list $column_x($group,0) $left $column_x($group,[expr {$count - 1}]) $right_net]
}
puts "gain_dac: $column segments placed"

# Tie the dummies and the low end of XRB to VSS
lassign [end_pad 42 bottom] pad_low pad_high
lassign [end_pad 42 top] top_low top_high
set x [lindex $ends(XRB) 0]
draw m1 0.5 [expr {$pad_low + 0.3}] [expr {$x + 0.125}] [expr {$pad_high - 0.3}]
set x [lindex $ends(XRD0) 0]
draw m1 [expr {$x - 0.13}] [expr {$vss_y + 0.4}] [expr {$x + 0.13}] [expr {$pad_low + 0.1}]
draw m1 [expr {$x - 0.125}] [expr {$top_high - 0.1}] [expr {$x + 0.125}] [expr {$height - 0.5}]
set x [lindex $ends(XRD1) 0]
draw m1 [expr {$x - 0.125}] [expr {$pad_low + 0.3}] [expr {$width - 0.5}] [expr {$pad_high - 0.3}]
draw m1 [expr {$x - 0.125}] [expr {$top_high - 0.1}] [expr {$x + 0.125}] [expr {$height - 0.5}]

# Drop the other ends to their tracks
foreach group [array names ends] {
    foreach {x net} $ends($group) {
        switch -glob $net {
            VSS {}
            DAC {stub $x DAC}
            N? {stub $x NODE}
            default {stub $x S}
        }
        if {$net ne "VSS"} {
            lappend reach($net) $x
        }
    }
}

# Join a gate pad that faces up to the one above it that faces down
proc gate_link {x y1 y2} {
    draw m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# Place the bit buffers and leg switches
puts "gain_dac: placing the buffers and switches"
# bit, first buffer x, buffer units, first switch x, switch units
set bits {
    7 14.2 3 17.62 4
    6 24.4 3 27.82 2
    5 32.4 1 33.42 1
    4 37.98 1 39.0 1
    3 42.98 1 44.0 1
    2 47.98 1 49.0 1
    1 52.98 1 54.0 1
    0 57.98 1 59.0 1
}
foreach {bit buffer_x buffers switch_x switches} $bits {
    # Place the buffer units and join their gates and drains
    set input_x [expr {$buffer_x - 0.8}]
    for {set i 0} {$i < $buffers} {incr i} {
        set x [expr {$buffer_x + 1.2 * $i}]
        unit XMB${bit}N_$i buffer_n $x $buffer_n_y
        unit XMB${bit}P_$i buffer_p $x $buffer_p_y
        draw m1 [expr {$x - 0.335}] 0.4 [expr {$x - 0.105}] 1.4
        draw m1 [expr {$x - 0.335}] 6.8 [expr {$x - 0.105}] [expr {$vdd_y - 0.3}]
        gate_link $x 2.46 4.695
        via1 [expr {$x + 0.22}] $buffer_n_y 0.26 0.26
        via1 [expr {$x + 0.22}] $buffer_p_y 0.26 0.26
        draw m2 [expr {$x + 0.06}] [expr {$buffer_n_y - 0.13}] [expr {$x + 0.38}] [expr {$buffer_p_y + 0.13}]
    }
    set drain_x [expr {$x + 0.22}]
    draw m1 [expr {$input_x - 0.13}] [expr {$buffer_bar - 0.15}] [expr {$x + 0.145}] [expr {$buffer_bar + 0.15}]
    if {$buffers > 1} {
        draw m2 [expr {$buffer_x + 0.06}] [expr {$buffer_join - 0.15}] [expr {$drain_x + 0.16}] [expr {$buffer_join + 0.15}]
    }

    # Bring the input up from its pad at the lower edge
    draw m3 [expr {$input_x - 0.5}] 0 [expr {$input_x + 0.5}] 1.0
    draw m3 [expr {$input_x - 0.2}] 0 [expr {$input_x + 0.2}] [expr {$buffer_bar + 0.2}]
    via1 $input_x $buffer_bar 0.26 0.26
    via2 $input_x $buffer_bar 0.28 0.28
    set input($bit) $input_x

    # Place the switch units, sources to the rails, drains up to the track
    for {set i 0} {$i < $switches} {incr i} {
        set x [expr {$switch_x + 1.6 * $i}]
        unit XMS${bit}P_$i switch_p $x $switch_p_y
        unit XMS${bit}N_$i switch_n $x $switch_n_y
        draw m1 [expr {$x - 0.385}] [expr {$vdd_y + 0.3}] [expr {$x - 0.155}] 9.0
        draw m1 [expr {$x - 0.335}] 26.4 [expr {$x - 0.105}] [expr {$vss_y - 0.3}]
        gate_link $x 22.805 24.34
        via1 [expr {$x + 0.27}] 21.9 0.26 0.26
        via1 [expr {$x + 0.22}] $switch_n_y 0.26 0.26
        draw m2 [expr {$x + 0.06}] 21.77 [expr {$x + 0.43}] [expr {$track(S) + 0.2}]
        lappend reach(S$bit) [expr {$x + 0.245}]
    }

    # Carry the buffer output to the switch gates
    draw m2 [expr {$drain_x - 0.16}] $buffer_p_y [expr {$drain_x + 0.16}] [expr {$switch_bar + 0.13}]
    draw m1 [expr {$drain_x - 0.13}] [expr {$switch_bar - 0.15}] [expr {$x + 0.145}] [expr {$switch_bar + 0.15}]
    via1 $drain_x $switch_bar 0.26 0.26
}

# Place the switch that stands in for the termination
set x 62.3
unit XMSTN switch_n $x $switch_n_y
draw m1 [expr {$x - 0.335}] 26.4 [expr {$x - 0.105}] [expr {$vss_y - 0.3}]
gate_link $x [expr {$vdd_y + 0.3}] 24.34
via1 [expr {$x + 0.22}] $switch_n_y 0.26 0.26
draw m2 [expr {$x + 0.06}] [expr {$switch_n_y - 0.13}] [expr {$x + 0.38}] [expr {$track(S) + 0.2}]
lappend reach(ST) [expr {$x + 0.22}]

# Place the mode inverter, LOOP in and LOOPB out
puts "gain_dac: placing the mode inverter and pass gates"
set x 2.48
set loop_x 11.9
unit XMLN buffer_n $x $buffer_n_y
unit XMLP buffer_p $x $buffer_p_y
draw m1 [expr {$x - 0.335}] 0.4 [expr {$x - 0.105}] 1.4
draw m1 [expr {$x - 0.335}] 6.8 [expr {$x - 0.105}] [expr {$vdd_y - 0.3}]
gate_link $x 2.46 4.695
draw m1 [expr {$x - 0.145}] [expr {$buffer_bar - 0.15}] [expr {$loop_x + 0.13}] [expr {$buffer_bar + 0.15}]
via1 [expr {$x + 0.22}] $buffer_n_y 0.26 0.26
via1 [expr {$x + 0.22}] $buffer_p_y 0.26 0.26
draw m2 [expr {$x + 0.06}] [expr {$buffer_n_y - 0.13}] [expr {$x + 0.38}] [expr {$switch_bar + 0.13}]
via1 [expr {$x + 0.22}] $switch_bar 0.26 0.26

# Place the offset switch, gate on LOOPB, drain up to RA
foreach i {0 1} x {1.8 3.4} {
    unit XMA_$i switch_p $x $switch_p_y
    draw m1 [expr {$x - 0.385}] [expr {$vdd_y + 0.3}] [expr {$x - 0.155}] 9.0
    gate_link $x 22.805 [expr {$switch_bar + 0.15}]
    via1 [expr {$x + 0.27}] 21.9 0.26 0.26
    draw m2 [expr {$x + 0.06}] 21.77 [expr {$x + 0.43}] [expr {$track(S) + 0.2}]
    lappend reach(RA) [expr {$x + 0.245}]
}

# Place the output pass gate (DAC to VG) and the VCTRL pass gate. Units gated
# by LOOPB stand left of x = 7 and units gated by LOOP right of it.
# unit, kind, x, left net, right net
set passes {
    XMOP_0 pass_p 5.0 DAC VG
    XMOP_1 pass_p 6.4 DAC VG
    XMCP pass_p 7.8 VCTRL VG
    XMCN_0 pass_n 5.0 VCTRL VG
    XMCN_1 pass_n 6.2 VCTRL VG
    XMON_0 pass_n 7.8 DAC VG
    XMON_1 pass_n 9.0 DAC VG
    XMON_2 pass_n 10.2 DAC VG
    XMON_3 pass_n 11.4 DAC VG
}
array set pass_bus {
    pass_p,VG 21.6 pass_p,DAC 19.6 pass_p,VCTRL 17.6
    pass_n,VG 26.0 pass_n,DAC 25.0 pass_n,VCTRL 25.0
}
foreach {name kind x left_net right_net} $passes {
    if {$kind eq "pass_p"} {
        unit $name $kind $x $pass_p_y
        set stripe 0.32
        gate_link $x 22.805 [expr {$switch_bar + 0.15}]
    } else {
        unit $name $kind $x $switch_n_y
        set stripe 0.22
        gate_link $x [expr {$switch_bar - 0.15}] 24.34
    }
    foreach net [list $left_net $right_net] side {-1 1} {
        set y $pass_bus($kind,$net)
        via1 [expr {$x + $side * $stripe}] $y 0.26 0.26
        lappend bus($kind,$net) [expr {$x + $side * $stripe}]
    }
}

# Join the gates on two bars, LOOPB to the left and LOOP to the right
draw m1 1.655 [expr {$switch_bar - 0.15}] 6.555 [expr {$switch_bar + 0.15}]
draw m1 7.645 [expr {$switch_bar - 0.15}] [expr {$loop_x + 0.13}] [expr {$switch_bar + 0.15}]

# Run the pass gate buses and join the rows on metal3
set column_m3 {VCTRL 5.7 VG 7.1 DAC 8.6}
foreach key [array names bus] {
    lassign [split $key ,] kind net
    set xs [concat $bus($key) [dict get $column_m3 $net]]
    set y $pass_bus($key)
    draw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    via2 [dict get $column_m3 $net] $y 0.28 0.28
}
foreach net {VCTRL VG} {
    set x [dict get $column_m3 $net]
    draw m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    draw m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$pass_bus(pass_n,$net) + 0.2}]
}
set x [dict get $column_m3 DAC]
draw m3 [expr {$x - 0.2}] [expr {$pass_bus(pass_p,DAC) - 0.2}] [expr {$x + 0.2}] [expr {$track(DAC) + 0.2}]
via2 $x $track(DAC) 0.28 0.28
lappend reach(DAC) $x

# Bring LOOP up to the inverter and to its gate bar
draw m3 [expr {$loop_x - 0.5}] 0 [expr {$loop_x + 0.5}] 1.0
draw m3 [expr {$loop_x - 0.2}] 0 [expr {$loop_x + 0.2}] [expr {$switch_bar + 0.2}]
foreach y [list $buffer_bar $switch_bar] {
    via1 $loop_x $y 0.26 0.26
    via2 $loop_x $y 0.28 0.28
}

# Run the tracks under the array
puts "gain_dac: wiring the channel"
foreach net [array names reach] {
    switch -glob $net {
        DAC {set y $track(DAC)}
        N? {set y $track(NODE)}
        default {set y $track(S)}
    }
    draw m2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] [expr {$y + 0.2}]
}

# Label the ports
puts "gain_dac: labelling ports"
port_label VDD metal1 20.0 [expr {$vdd_y - 0.3}] 22.0 [expr {$vdd_y + 0.3}]
port_label VSS metal1 20.0 0.05 22.0 0.45
foreach bit {0 1 2 3 4 5 6 7} {
    set x $input($bit)
    port_label D$bit metal3 [expr {$x - 0.4}] 0.1 [expr {$x + 0.4}] 0.9
}
foreach {net x} [list LOOP $loop_x VCTRL [dict get $column_m3 VCTRL] VG [dict get $column_m3 VG]] {
    port_label $net metal3 [expr {$x - 0.4}] 0.1 [expr {$x + 0.4}] 0.9
}

write_block gain_dac
