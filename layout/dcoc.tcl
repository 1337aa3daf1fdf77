# Offset cancellation layout

drc off
cellname create dcoc
load dcoc

source layout/draw.tcl

# Set the floor plan
set left 4.0
set bus_x 121.0
set bus_pitch 1.4
set pitch 0.66
set ports {SENSP SENSN INJP INJN FAST EN IBIAS PBIAS}
# Keep the ENB column between FASTB and AP, so that the end of the fast settle does
# not kick the integrator input.
set nets [concat $ports {VSS VDD FASTB ENB AP AN FP FN GP GN CS X1 X2 GL DCM DDUM
    ZP ZN CM CMG CT1 CT2 VREF SREF SP SN}]
set index 0
foreach net $nets {
    set column($net) [expr {$bus_x + $index * $bus_pitch}]
    set hits($net) {}
    incr index
}
set width [expr {$bus_x + $index * $bus_pitch + 1.6}]

# Run a metal2 track from x to the column of its net
proc track {net y x} {
    global column hits
    set end $column($net)
    draw m2 [expr {min($x, $end) - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.25}] [expr {$y + 0.2}]
    via2 $end $y 0.28 0.28
    lappend hits($net) $y
}

# Tie a contact at x down or up to a track with metal1 and a via1
proc tie {x from to} {
    draw m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
    via1 $x $to 0.26 0.26
}

# Place a transistor with the lower-left corner of its diffusion at (x, y). The
# stripe pitch and the offsets of the diffusion and gate pads here and in row are
# what the kit's generator draws with the bottom gate contacts left off, so the
# wiring lands on its contacts; recheck them if the generator changes.
proc mos {name device w l nf x y} {
    set step [expr {$l < 0.2 ? 0.44 : $l + 0.29}]
    set span [expr {$nf * $step + 0.29}]
    if {[string match *pfet* $device]} {
        set y [expr {$y - 0.31 + ($w + 0.81) / 2.0}]
    } else {
        set y [expr {$y - 0.13 + ($w + 0.57) / 2.0}]
    }
    place $name $device [expr {$x + $span / 2.0}] $y w $w l $l nf $nf guard 0 botc 0
    return $span
}

# Draw a row of transistors from y0 and return the top of the row.
# A part is {name device w l nf gates stripes}, with one gate net or one a
# finger, and one net a stripe; a number in the list is extra space.
proc row {label y0 well parts} {
    global left pitch gate_order
    set sd {}
    set gates {}
    set wmax 0
    foreach part $parts {
        if {[llength $part] == 1} continue
        lassign $part name device w l nf gate stripes
        set wmax [expr {max($wmax, $w)}]
        foreach net $stripes {
            if {[lsearch $sd $net] < 0} {lappend sd $net}
        }
        foreach net $gate {
            if {[lsearch $gates $net] < 0} {lappend gates $net}
        }
    }

    if {[info exists gate_order($label)]} {
        set gates $gate_order($label)
    }

    # Stack the source and drain tracks, the devices and the gate tracks, with the
    # substrate tap below or the well tap above, so no diffusion is 15 um from a tap.
    set low [expr {$well eq "" ? $y0 + 1.35 : $y0 + 0.45}]
    set base [expr {$low + ([llength $sd] - 1) * $pitch + 0.55}]
    set k 0
    foreach net $sd {
        set sd_y($net) [expr {$base - 0.55 - $k * $pitch}]
        set sd_x($net) 1e9
        incr k
    }
    set pad_top [expr {$base + $wmax + ($well eq "" ? 0.39 : 0.435)}]
    set k 0
    foreach net $gates {
        set gate_y($net) [expr {$pad_top + 0.45 + $k * $pitch}]
        set gate_x($net) 1e9
        incr k
    }

    # Place the parts and wire each stripe and gate
    set x $left
    foreach part $parts {
        if {[llength $part] == 1} {
            set x [expr {$x + $part}]
            continue
        }
        lassign $part name device w l nf gate stripes
        set step [expr {$l < 0.2 ? 0.44 : $l + 0.29}]
        set span [mos $name $device $w $l $nf $x $base]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $stripes $i]
            set sx [expr {$x + 0.145 + $i * $step}]
            draw m1 [expr {$sx - 0.115}] [expr {$sd_y($net) - 0.2}] [expr {$sx + 0.115}] [expr {$base + 0.1}]
            via1 $sx $sd_y($net) 0.26 0.26
            set sd_x($net) [expr {min($sd_x($net), $sx)}]
        }
        set pad_low [expr {$base + $w + ([string match *pfet* $device] ? 0.205 : 0.16)}]
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gate [expr {[llength $gate] == 1 ? 0 : $i}]]
            set middle [expr {$x + 0.145 + ($i + 0.5) * $step}]
            set half [expr {$l < 0.2 ? 0.145 : $l / 2.0 - 0.02}]
            draw m1 [expr {$middle - $half}] $pad_low [expr {$middle + $half}] [expr {$gate_y($net) + 0.2}]
            via1 $middle $gate_y($net) 0.26 0.26
            set gate_x($net) [expr {min($gate_x($net), $middle)}]
        }
        set x [expr {$x + $span + 0.6}]
    }
    set right [expr {$x - 0.6}]

    # Run every track to the bus
    foreach net $sd {
        track $net $sd_y($net) $sd_x($net)
    }
    foreach net $gates {
        track $net $gate_y($net) $gate_x($net)
    }

    # Tie the well or the substrate
    set top [expr {$gate_y([lindex $gates end]) + 0.7}]
    if {$well eq ""} {
        set tap_y [expr {$y0 + 0.5}]
        tap 0.5 $tap_y [expr {$right + 0.5}] $tap_y
    } else {
        set tap_y [expr {$top + 0.1}]
        set top [expr {$tap_y + 0.7}]
        draw nwell [expr {$left - 1.0}] [expr {$base - 0.5}] [expr {$right + 1.0}] [expr {$tap_y + 0.5}]
        ntap [expr {$left - 0.3}] [expr {$right + 0.3}] $tap_y
        for {set sx $left} {$sx < $right} {set sx [expr {$sx + 3.0}]} {
            via1 $sx $tap_y 0.26 0.26
        }
        track $well $tap_y [expr {$left - 0.3}]
    }
    puts "dcoc: row $label placed, [format %.2f [expr {$right - $left}]] um wide"
    return $top
}

# Repeat a net list
proc times {count args} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result {*}$args
    }
    return $result
}

# Draw the transistor rows from the bottom
puts "dcoc: placing transistors"
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# Place the enable inverters and the reset switches. Keep XMGL first, so the GL track
# runs beside VSS and not beside AP, which coupled onto it and cut the common-mode
# margin, and XMFSN ahead of XMENN, so the ENB track lies between FASTB and AP.
set y 2.0
set y [row switches $y "" [list \
    [list XMGL $nfet 1 0.15 1 ENB {GL VSS}] \
    [list XMFSN $nfet 1 0.15 1 FAST {FASTB VSS}] \
    [list XMENN $nfet 1 0.15 1 EN {ENB VSS}] \
    [list XMSPN $nfet 1 0.15 1 ENB {AP GN}] \
    [list XMSNN $nfet 1 0.15 1 ENB {AN GP}]]]

# Place the fast-path switches and the common-mode pair
set y [row sense $y "" [list \
    [list XMFPN $nfet 4 0.15 1 FAST {SENSP FP}] \
    [list XMFNN $nfet 4 0.15 1 FAST {SENSN FN}] \
    1.0 \
    [list XM9 $nlvt 4 1 1 CMG {DDUM CT1}] \
    [list XM10 $nlvt 4 1 1 VREF {DCM CT2}]]]

# Place the injection pair as A B B A, each half on its own sources
set y [row injection $y "" [list \
    [list DI1 $nlvt 5 0.5 1 VSS {VSS VSS}] \
    [list XM17_A $nlvt 5 0.5 4 GP {SP INJP SP INJP SP}] \
    [list XM18_A $nlvt 5 0.5 4 GN {SN INJN SN INJN SN}] \
    [list XM18_B $nlvt 5 0.5 4 GN {SN INJN SN INJN SN}] \
    [list XM17_B $nlvt 5 0.5 4 GP {SP INJP SP INJP SP}] \
    [list DI2 $nlvt 5 0.5 1 VSS {VSS VSS}] \
    [list XM16 $nlvt 5 0.5 1 VREF {VREF SREF}]]]

# Place the injection tails A B B A twice, the common-mode tails at the ends
set y [row tails $y "" [list \
    [list DT1 $nfet 5 0.5 1 VSS {VSS VSS}] \
    [list XM19_20 $nfet 5 0.5 18 IBIAS [list CT2 {*}[times 2 VSS SP VSS SN VSS SN VSS SP] VSS CT1]] \
    [list DT2 $nfet 5 0.5 1 VSS {VSS VSS}]]]

# Place the output sinks A B B A twice, then the load pair A B B A, each group between dummies.
# Run the GL track between X1 and X2, so that both couple to it alike: beside X2 alone
# it took 19 fF more from X2 than from X1, and the fast settle rang.
set gate_order(sinks) {VSS X1 GL X2}
set y [row sinks $y "" [list \
    [list DS1 $nfet 5 2 1 VSS {VSS VSS}] \
    [list XM5_6 $nfet 5 2 16 [times 2 X1 X1 X2 X2 X2 X2 X1 X1] \
        [list {*}[times 2 VSS GP VSS GN VSS GN VSS GP] VSS]] \
    [list DS3 $nfet 5 2 1 VSS {VSS VSS}] \
    [list XM3_4 $nfet 5 2 4 GL {X1 VSS X2 VSS X1}] \
    [list DS2 $nfet 5 2 1 VSS {VSS VSS}]]]

# Place the PMOS halves of the switches
set y [row switches_p [expr {$y + 1.0}] VDD [list \
    [list XMENP $pfet 2 0.15 1 EN {ENB VDD}] \
    [list XMFSP $pfet 2 0.15 1 FAST {FASTB VDD}] \
    [list XMPD $pfet 1 0.15 1 EN {DCM VDD}] \
    [list XMSPP $pfet 2 0.15 1 EN {AP GN}] \
    [list XMSNP $pfet 2 0.15 1 EN {AN GP}] \
    [list XMFPP $pfet 8 0.15 1 FASTB {SENSP FP}] \
    [list XMFNP $pfet 8 0.15 1 FASTB {SENSN FN}]]]

# Place the output sources A B B A four times, then the common-mode diodes A B B A
set units {GP GN GN GP GP GN GN GP GP GN GN GP GP GN GN GP DCM DDUM DDUM DCM}
set drains {}
set gates {}
foreach unit $units {
    lappend drains VDD $unit
    lappend gates {*}[times 2 [expr {$unit eq "DDUM" ? "DDUM" : "DCM"}]]
}
lappend drains VDD
set y [row sources [expr {$y + 1.0}] VDD [list \
    [list XMT_15 $pfet 5 0.5 6 PBIAS {VDD CS VDD CS VDD VREF VDD}] \
    1.0 \
    [list DP1 $plvt 5 1 1 VDD {VDD VDD}] \
    [list XM7_8 $plvt 5 1 40 $gates $drains] \
    [list DP2 $plvt 5 1 1 VDD {VDD VDD}]]]

# Place the input pair A B B A three times in its own well
set drains {}
set gates {}
foreach unit [times 3 A B B A] {
    lappend drains CS [expr {$unit eq "A" ? "X1" : "X2"}]
    lappend gates {*}[times 2 [expr {$unit eq "A" ? "AP" : "AN"}]]
}
lappend drains CS
set y [row pair [expr {$y + 1.0}] CS [list \
    [list DA1 $plvt 10 2 1 CS {CS CS}] \
    [list XM1_2 $plvt 10 2 24 $gates $drains] \
    [list DA2 $plvt 10 2 1 CS {CS CS}]]]

puts "dcoc: rows end at [format %.2f $y]"

# Lay out the resistor band. A segment is {name device l x}, and a chain is
# {nets segments}, its segments joined at alternate ends from the top.
puts "dcoc: placing resistors"
set high sky130_fd_pr__res_high_po_0p35
set poly sky130_fd_pr__res_generic_po
set segments {}
set chains {}
set x $left
set rip {}
set rin {}
for {set i 0} {$i < 20} {incr i} {
    set name [expr {$i % 2 ? "XRIN_[expr {$i / 2}]" : "XRIP_[expr {$i / 2}]"}]
    lappend segments [list $name $high 45.8 $x]
    if {$i % 2} {lappend rin $name} else {lappend rip $name}
    set x [expr {$x + 1.27}]
}
lappend chains [list {SENSP AP} $rip] [list {SENSN AN} $rin]
set x [expr {$x + 2.5}]
foreach {name l ends_of} {XRFP 7.9 {FP AP} XRFN 7.9 {FN AN} XRDC 39.4 {CT1 CT2} XRX 40.4 {SREF VSS}} {
    lappend segments [list $name $high $l $x]
    lappend chains [list $ends_of $name]
    set x [expr {$x + 1.27}]
}

# Draw each snake as 20 segments 1.69 um longer in sum than its schematic length,
# because the kit extracts a snake that much short. Keep the segments on the 10 nm
# grid, since a snake off it extracted 2 um long.
set x [expr {$x + 2.5 + 8.06 - 1.27}]
foreach {name snake_l ends_of} {XRL1 12.61 {X1 GL} XRL2 12.61 {X2 GL} XRSP 50.18 {GP CM} XRSN 50.18 {GN CM}} {
    lappend segments [list $name snake $snake_l $x]
    lappend chains [list $ends_of $name]
    set x [expr {$x + 17.04}]
}
set x [expr {$x - 8.06 - 0.46 + 2.5 + 0.5}]
foreach {name l ends_of} {XRZP 59 {X1 ZP} XRZN 59 {X2 ZN}} {
    lappend segments [list $name $poly $l $x]
    lappend chains [list $ends_of $name]
    set x [expr {$x + 2.0}]
}
lappend segments [list XRDG_0 $poly 47 $x] [list XRDG_1 $poly 47 [expr {$x + 2.0}]]
lappend chains [list {SP SN} {XRDG_0 XRDG_1}]
set x [expr {$x + 4.0}]
lappend segments [list XRJ $poly 2 $x]
lappend chains [list {CM CMG} XRJ]
set band_right [expr {$x + 1.0}]
if {$band_right > $bus_x - 1.5} {
    error "resistor band reaches the bus at $band_right"
}

# Find each segment's reach from the band centre. The head offsets here and in
# head_y are the kit generator's for these widths, and 7.885 um is the x offset
# of a 20-segment snake's two heads.
set reach 0
foreach segment $segments {
    lassign $segment name device l x
    set seg_x($name) $x
    set seg_l($name) $l
    set seg_device($name) $device
    switch -- $device {
        snake {set edge [expr {$l / 2.0}]}
        sky130_fd_pr__res_generic_po {set edge [expr {$l / 2.0 + 2.13}]}
        default {set edge [expr {$l / 2.0 + 2.05}]}
    }
    set reach [expr {max($reach, $edge)}]
}

# List the joints and the free ends at each side, sides 1 (top) and -1 (bottom)
set joints(1) {}
set joints(-1) {}
set ends(1) {}
set ends(-1) {}
foreach chain $chains {
    lassign $chain chain_nets names
    lassign $chain_nets first last
    set count [llength $names]
    if {$count == 1 && $seg_device($names) eq "snake"} {
        lappend ends(-1) [list $first [expr {$seg_x($names) - 7.885}] $names]
        lappend ends(-1) [list $last [expr {$seg_x($names) + 7.885}] $names]
        continue
    }
    if {$count == 1} {
        lappend ends(-1) [list $first $seg_x($names) $names]
        lappend ends(1) [list $last $seg_x($names) $names]
        continue
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        set a [lindex $names $k]
        set b [lindex $names [expr {$k + 1}]]
        lappend joints($side) [list [expr {min($seg_x($a), $seg_x($b))}] [expr {max($seg_x($a), $seg_x($b))}] $a $b]
    }
    set tail [lindex $names end]
    lappend ends(-1) [list $first $seg_x([lindex $names 0]) [lindex $names 0]]
    lappend ends([expr {$count % 2 ? 1 : -1}]) [list $last $seg_x($tail) $tail]
}

# Give each joint the nearest level that it does not overlap, then each net a level beyond
foreach side {1 -1} {
    set level_end {}
    set placed {}
    foreach joint [lsort -real -index 0 $joints($side)] {
        lassign $joint x1 x2
        set level 0
        while {$level < [llength $level_end] && [lindex $level_end $level] > $x1 - 1.0} {
            incr level
        }
        if {$level == [llength $level_end]} {lappend level_end $x2} else {lset level_end $level $x2}
        lappend placed [list {*}$joint $level]
    }
    set joints($side) $placed
    set levels($side) [llength $level_end]
    set end_nets($side) {}
    foreach end $ends($side) {
        set net [lindex $end 0]
        if {[lsearch $end_nets($side) $net] < 0} {lappend end_nets($side) $net}
    }
    set levels($side) [expr {$levels($side) + [llength $end_nets($side)]}]
}
set band_y [expr {$y + 1.0 + ($levels(-1) - 1) * $pitch + 0.5 + $reach}]

# Return the height of a level at one side
proc level_y {side level} {
    global band_y reach pitch
    return [expr {$band_y + $side * ($reach + 0.5 + $level * $pitch)}]
}

# Return the height of a segment's contact head at one side
proc head_y {name side} {
    global seg_l seg_device band_y
    set l $seg_l($name)
    switch -- $seg_device($name) {
        snake {set middle [expr {$l / 2.0 - 1.08}]}
        sky130_fd_pr__res_generic_po {set middle [expr {$l / 2.0 + 1.08}]}
        default {set middle [expr {$l / 2.0 + 1.0}]}
    }
    return [expr {$band_y + $side * $middle}]
}

# Place the segments
foreach segment $segments {
    lassign $segment name device l x
    if {$device eq "snake"} {
        place $name $high $x $band_y w 0.35 l $l nx 20 snake 1 guard 0
        foreach head {-7.885 7.885} {
            box values [um [expr {$x + $head - 0.085}]] [um [expr {$band_y - $l / 2.0 + 0.3}]] \
                [um [expr {$x + $head + 0.085}]] [um [expr {$band_y - $l / 2.0 + 1.86}]]
            sky130::mcon_draw
        }
    } elseif {$device eq $poly} {
        place $name $device $x $band_y w 1 l $l guard 0
    } else {
        place $name $device $x $band_y w 0.35 l $l guard 0
    }
}

# Join the segments in series
foreach side {1 -1} {
    foreach joint $joints($side) {
        lassign $joint x1 x2 a b level
        set level_at [level_y $side $level]
        draw m2 [expr {$x1 - 0.2}] [expr {$level_at - 0.2}] [expr {$x2 + 0.2}] [expr {$level_at + 0.2}]
        tie $seg_x($a) [head_y $a $side] $level_at
        tie $seg_x($b) [head_y $b $side] $level_at
    }
}

# Run the free ends to their tracks
foreach side {1 -1} {
    set first_level [expr {$levels($side) - [llength $end_nets($side)]}]
    set start_x {}
    foreach end $ends($side) {
        lassign $end net x name
        set level_at [level_y $side [expr {$first_level + [lsearch $end_nets($side) $net]}]]
        tie $x [head_y $name $side] $level_at
        if {![dict exists $start_x $net] || [dict get $start_x $net] > $x} {
            dict set start_x $net $x
        }
    }
    foreach net $end_nets($side) {
        set level_at [level_y $side [expr {$first_level + [lsearch $end_nets($side) $net]}]]
        track $net $level_at [dict get $start_x $net]
    }
}
set y [expr {[level_y 1 [expr {$levels(1) - 1}]] + 0.7}]
puts "dcoc: resistors end at [format %.2f $y]"

# Bring the plates of a capacitor out to tracks, on metal3 for the bottom plate
# and through a short metal4 stub and a via3 for the top plate. Offsets are from
# the capacitor's centre x0, mirrored when flip is -1, and edge is the distance
# from y0 to the generator's metal3 edge.
proc plates {x0 y0 flip side edge tops bottoms} {
    global track_at
    set m3_edge [expr {$y0 + $side * $edge}]
    foreach {offset net} $tops {
        set x [expr {$x0 + $flip * $offset}]
        set from [expr {$m3_edge - $side * 0.8}]
        set to [expr {$m3_edge + $side * 2.0}]
        draw m4 [expr {$x - 0.4}] [expr {min($from, $to)}] [expr {$x + 0.4}] [expr {max($from, $to)}]
        set via_low [expr {$m3_edge + $side * 1.4}]
        set via_high [expr {$m3_edge + $side * 1.8}]
        draw via3 [expr {$x - 0.2}] [expr {min($via_low, $via_high)}] [expr {$x + 0.2}] [expr {max($via_low, $via_high)}]
        set pad [expr {$m3_edge + $side * 1.3}]
        set end [expr {$track_at($net) + $side * 0.2}]
        draw m3 [expr {$x - 0.3}] [expr {min($pad, $end)}] [expr {$x + 0.3}] [expr {max($pad, $end)}]
        via2 $x $track_at($net) 0.28 0.28
    }
    foreach {offset net} $bottoms {
        set x [expr {$x0 + $flip * $offset}]
        set from [expr {$m3_edge - $side * 0.3}]
        set end [expr {$track_at($net) + $side * 0.2}]
        draw m3 [expr {$x - 0.3}] [expr {min($from, $end)}] [expr {$x + 0.3}] [expr {max($from, $end)}]
        via2 $x $track_at($net) 0.28 0.28
    }
}

# Set the tracks of a capacitor group beyond the edge at one side
proc cap_tracks {edge side nets} {
    global track_at pitch
    set k 0
    foreach net $nets {
        set track_at($net) [expr {$edge + $side * (2.4 + $k * $pitch)}]
        incr k
    }
}

# Return the offsets of the plate stubs of a 2 x 2 array of side w, measured from
# the generator's metal4 and metal3 edges
proc array_tops {w top} {
    return [list [expr {-($w + 2.065) + 0.9}] $top [expr {0.995 + 0.9}] $top]
}
proc array_bottoms {w bottom} {
    return [list -1.7 $bottom [expr {$w + 2.46 - 1.1}] $bottom]
}

# Place the compensation and sense capacitors, each pair mirrored. The CM track runs
# between GP and GN to balance its coupling to the two outputs.
puts "dcoc: placing capacitors"
set cap_mim sky130_fd_pr__cap_mim_m3_1
set w_cc 15.9
set w_cs 10
set top_edge [expr {$y + 0.5 + 2 * $w_cc + 2.0}]
set cc_y [expr {$top_edge - $w_cc - 1.0}]
set cs_y [expr {$top_edge - $w_cs / 2.0 - 0.2}]
cap_tracks $top_edge 1 {ZP ZN GP CM GN}
set x [expr {$left + $w_cc + 2.46}]
foreach {name flip top bottom} {XCCP 1 ZP GP XCCN -1 ZN GN} {
    place $name $cap_mim $x $cc_y w $w_cc l $w_cc nx 2 ny 2
    if {$flip < 0} {
        select cell $name
        sideways
        select clear
    }
    plates $x $cc_y $flip 1 [expr {$w_cc + 1.0}] \
        [array_tops $w_cc $top] [array_bottoms $w_cc $bottom]
    set x [expr {$x + 2 * ($w_cc + 2.46) + 2.0}]
}
set x [expr {$x - ($w_cc + 2.46) + $w_cs / 2.0 + 0.93 + 1.0}]
set cs_x $x
foreach {name flip top} {XCSP 1 GP XCSN -1 GN} {
    place $name $cap_mim $x $cs_y w $w_cs l $w_cs
    if {$flip < 0} {
        select cell $name
        sideways
        select clear
    }
    plates $x $cs_y $flip 1 [expr {$w_cs / 2.0 + 0.2}] \
        [list [expr {-($w_cs / 2.0 + 0.535) + 0.9}] $top] [list [expr {$w_cs / 2.0 + 0.93 - 1.1}] CM]
    set x [expr {$x + $w_cs + 1.86 + 2.0}]
}
foreach net {ZP ZN GP CM GN} {
    track $net $track_at($net) $left
}

set y [expr {$track_at(GN) + 0.7}]

# Place the integrating capacitors as P N over N P, the right column mirrored
set w_ci 24.9
set half_x [expr {$w_ci + 2.46}]
set half_y [expr {$w_ci + 1.0}]
set low_edge [expr {$y + 0.5 + 3 * $pitch + 2.4}]
set low_y [expr {$low_edge + $half_y}]
set high_y [expr {$low_y + 2 * $half_y + 2.0}]
set left_x [expr {$left + $half_x}]
set right_x [expr {$left_x + 2 * $half_x + 2.0}]
foreach {side row_y caps} [list \
        -1 $low_y [list XCN2 $left_x 1 AN GP XCP2 $right_x -1 AP GN] \
        1 $high_y [list XCP1 $left_x 1 AP GN XCN1 $right_x -1 AN GP]] {
    cap_tracks [expr {$row_y + $side * $half_y}] $side {AP AN GP GN}
    foreach net {AP AN GP GN} {
        track $net $track_at($net) $left
    }
    foreach {name x0 flip top bottom} $caps {
        place $name $cap_mim $x0 $row_y w $w_ci l $w_ci nx 2 ny 2
        if {$flip < 0} {
            select cell $name
            sideways
            select clear
        }
        plates $x0 $row_y $flip $side $half_y \
            [array_tops $w_ci $top] [array_bottoms $w_ci $bottom]
    }
}
set y [expr {$track_at(GN) + 0.7}]
puts "dcoc: capacitors end at [format %.2f $y]"

# Close the outline with the VDD rail and the VSS ring
set height [expr {$y + 2.6}]
set rail [expr {$height - 2.1}]
draw m1 1.6 [expr {$rail - 0.5}] [expr {$width - 1.6}] [expr {$rail + 0.5}]
tap 0.5 0.5 [expr {$width - 0.5}] 0.5
tap 0.5 [expr {$height - 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]
tap 0.5 0.5 0.5 [expr {$height - 0.5}]
tap [expr {$width - 0.5}] 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]
draw m1 0 0 $width 1.0
draw m1 0 [expr {$height - 1.0}] $width $height
draw m1 0 0 1.0 $height
draw m1 [expr {$width - 1.0}] 0 $width $height

# Drop the bus columns, the ports to pads at the bottom edge
puts "dcoc: dropping the bus"
foreach net $nets {
    set x $column($net)
    set bottom [expr {[tcl::mathfunc::min {*}$hits($net)] - 0.3}]
    set top [expr {[tcl::mathfunc::max {*}$hits($net)] + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        draw m3 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] 1.2
        set bottom 0.2
    } elseif {$net eq "VSS"} {
        draw m2 [expr {$x - 0.2}] 0.2 [expr {$x + 0.2}] 1.0
        via1 $x 0.35 0.26 0.26
        via2 $x 0.85 0.28 0.28
        set bottom 0.7
    } elseif {$net eq "VDD"} {
        draw m2 [expr {$x - 0.2}] [expr {$rail - 0.4}] [expr {$x + 0.2}] [expr {$rail + 0.4}]
        via1 $x [expr {$rail - 0.25}] 0.26 0.26
        via2 $x [expr {$rail + 0.25}] 0.28 0.28
        set top [expr {$rail + 0.4}]
    }
    draw m3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
}

# Label the ports
puts "dcoc: labelling ports"
port_label VDD metal1 1.6 [expr {$rail - 0.4}] [expr {$width - 1.6}] [expr {$rail + 0.4}]
port_label VSS metal1 1.0 0.1 [expr {$width - 1.0}] 0.9
foreach net $ports {
    set x $column($net)
    port_label $net metal3 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] 1.1
}
puts "dcoc: outline [format %.2f $width] x [format %.2f $height] um, origin at the lower-left corner"

write_block dcoc
