# Peak detector layout

drc off
cellname create agc_det
load agc_det

source layout/draw.tcl

# Set the floor plan
# The high comparator is drawn left of the centre line and the low one right
# of it as its mirror image. Inside a half, u runs outward from the centre.
set width 128.0
set height 130.5
set mid [expr {$width / 2.0}]
set sides {-1 H 1 L}

# Rails, bottom to top
array set rail {
    vss_bottom {0.0 0.8} vdd_logic {15.3 16.1} vss_string {17.2 18.0}
    vdd_mirror {80.9 81.7} vss_middle {89.8 90.6} vss_top {102.6 103.4}
}
set vdd_spine {0.0 1.0}
set vss_spine [list [expr {$width - 1.0}] $width]

# Track heights of each channel
array set level {
    sd1_1 92.65 sd1_2 92.15 sd1_3 91.65 sd1_4 91.15
    g1_1 99.6 g1_2 100.1 g1_3 100.6 g1_4 101.1 g1_5 101.6 g1_6 102.1
    sd2_1 82.25 sd2_2 82.75 g2_1 88.25 g2_2 88.75 g2_3 89.25
    sdn_1 2.85 sdn_2 2.35 gm_1 5.3 gm_2 5.8 gm_3 6.3 gm_4 6.8 gm_5 7.3
    sdp_a 12.85 sdp_b 13.35 sdp_c 13.85
    rd_1 20.55 rd_2 20.05 rd_3 19.55
}

# Device edges: the comparator nFETs share a diffusion top, the mirror pFETs
# a diffusion bottom, and the latch rows sit either side of their gate channel.
set comparator_top 98.7
set mirror_bottom 83.3
set latch_n_top 4.4
set latch_p_bottom 8.3

# Resistor row: snake bottoms, load tops and the top-plate pads of the MIMs
set resistor_bottom 21.5
set resistor_top [expr {$resistor_bottom + 57.69}]
set cap_centre 115.4
set cap_pad {128.1 129.1}

# The generators put the pads of a one-sided gate contact 0.16 um (nFET) or
# 0.205 um (pFET) off the diffusion, and centre the cell on its drawn layers,
# so a device's place point is offset from its diffusion centre by these.
proc nfet_y {top w} {return [expr {$top - $w / 2.0 + 0.155}]}
proc pfet_up_y {top w} {return [expr {$top - $w / 2.0 + 0.095}]}
proc pfet_down_y {bottom w} {return [expr {$bottom + $w / 2.0 - 0.095}]}

# Map u on one side to x
proc side_x {side u} {
    global mid
    return [expr {$mid + $side * $u}]
}

# Paint a rectangle given in u
proc side_draw {side layer u1 y1 u2 y2} {
    set x1 [side_x $side $u1]
    set x2 [side_x $side $u2]
    draw $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Place a device at u, flipped on the left so both halves are mirror images
proc side_place {side name device u y flip args} {
    place $name $device [side_x $side $u] $y {*}$args
    if {($side < 0) != $flip} {
        select cell $name
        sideways
        select clear
    }
}

# Run a metal2 track between two points of one height
proc track {x1 x2 y} {
    draw m2 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]
}

# Run a metal3 column through its via2 landings
proc column {x y1 y2} {
    draw m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.165}]
}

# Extend a source, drain or gate stripe to a track and drop a via1 on it
proc stub {x from to} {
    draw m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
    via1 $x $to 0.26 0.26
}

# Extend a stripe onto a rail
proc rail_stub {x from to} {
    draw m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

# Contact a resistor end: mcon and metal1 over the kit's li pad
proc res_contact {x y1 y2} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.1}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.1}]]
    sky130::mcon_draw
}

# Draw the rails and spines
puts "agc_det: drawing rails"
foreach name {vss_bottom vss_string vss_middle vss_top} {
    lassign $rail($name) y1 y2
    draw m1 2.2 $y1 [lindex $vss_spine 1] $y2
    tap 2.6 [expr {($y1 + $y2) / 2.0}] [expr {$width - 2.0}] [expr {($y1 + $y2) / 2.0}]
}
foreach name {vdd_logic vdd_mirror} {
    lassign $rail($name) y1 y2
    draw m1 [lindex $vdd_spine 0] $y1 [expr {$width - 2.2}] $y2
}
draw m1 [lindex $vdd_spine 0] [lindex $rail(vdd_logic) 0] [lindex $vdd_spine 1] [lindex $rail(vdd_mirror) 1]
draw m1 [lindex $vss_spine 0] [lindex $rail(vss_bottom) 0] [lindex $vss_spine 1] [lindex $rail(vss_top) 1]

# Tie the latch well along the logic rail
set y [expr {([lindex $rail(vdd_logic) 0] + [lindex $rail(vdd_logic) 1]) / 2.0}]
draw nwell [expr {$mid - 57.2}] 7.3 [expr {$mid + 57.2}] 16.5
ntap [expr {$mid - 56.7}] [expr {$mid + 56.7}] $y

# Place the coupling MIMs, A1 outer and A2 inner on each side
puts "agc_det: placing the MIMs"
foreach {side suffix} $sides {
    set names [dict get {H {XCHP XCHN} L {XCLN XCLP}} $suffix]
    foreach name $names u {48.0 22.0} {
        side_place $side $name sky130_fd_pr__cap_mim_m3_1 $u $cap_centre 0 w 22.4 l 22.4

        # Bring the top plate out through via3 to a metal3 pad above the cap
        lassign $cap_pad y1 y2
        side_draw $side m4 [expr {$u - 1.505}] 126.0 [expr {$u + 0.505}] [expr {$y2 + 0.005}]
        set x1 [side_x $side [expr {$u - 1.5}]]
        set x2 [side_x $side [expr {$u + 0.5}]]
        box values [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
        sky130::via3_draw
        set top_pad($name) [side_x $side [expr {$u - 0.5}]]
    }
}

# Join the outputs over the MIM row, OUTP on metal2 under OUTN on metal3
set outp_y 128.6
foreach name {XCHP XCLP} {
    via2 $top_pad($name) $outp_y 1.0 0.7
}
draw m2 [expr {$top_pad(XCHP) - 0.6}] [expr {$outp_y - 0.5}] [expr {$top_pad(XCLP) + 0.6}] [expr {$outp_y + 0.5}]
foreach name {XCHN XCLN} {
    draw m3 [expr {$top_pad($name) - 0.5}] 128.9 [expr {$top_pad($name) + 0.5}] 129.7
}
draw m3 [expr {$top_pad(XCHN) - 0.5}] 129.5 [expr {$top_pad(XCLN) + 0.5}] $height

# Place the string at the centre
# The kit has no 1 um high_po generator, so the 0.69 um one is given that
# width. Its snakes come out 2.68 um longer than l, and each l here is what
# makes the extracted length equal the schematic's.
puts "agc_det: placing the resistors"
set string {
    XRS1 47.56 10 14.32
    XRS2 13.92 2 2.48
    XRS3 27.75 4 5.44
    XRS4 51.51 12 17.28
}
set resistor_gap 0.3
set string_half [expr {(14.32 + 2.48 + 5.44 + 17.28 + 3 * $resistor_gap) / 2.0}]
set x [expr {$mid - $string_half}]
foreach {name l nx span} $string {
    set y [expr {$resistor_bottom + ($l + 2.68) / 2.0}]
    place $name sky130_fd_pr__res_high_po_0p69 [expr {$x + $span / 2.0}] $y \
        w 1 wmax 1 l $l nx $nx snake 1 guard 0
    set ends($name) [list [expr {$x + 0.5}] [expr {$x + $span - 0.5}]]
    set x [expr {$x + $span + $resistor_gap}]
}

# Contact the string ends and join its taps
set contact_top [expr {$resistor_bottom + 2.16}]
foreach name {XRS1 XRS2 XRS3 XRS4} {
    foreach x $ends($name) {
        res_contact $x $resistor_bottom $contact_top
    }
}
foreach {left right} {XRS1 XRS2 XRS2 XRS3 XRS3 XRS4} {
    draw m1 [expr {[lindex $ends($left) 1] - 0.115}] [expr {$resistor_bottom + 0.04}] \
        [expr {[lindex $ends($right) 0] + 0.115}] [expr {$resistor_bottom + 0.44}]
}

# Place each half of the resistor row: A2 snakes, loads about a common centre, A1 snakes
# Neighbours of unequal height stand 0.3 um apart so that their rpm layers
# merge, and the rest 1.8 um so that they stay clear. Ends that meet at a
# narrower gap leave notches in rpm.
set resistors {
    R22 0p35 0.35 50.46 8 6.16 0 bottom 0.3
    R21 0p35 0.35 57.69 7 5.33 0 odd 1.8
    R1 0p69 0.69 41.98 4 4.20 0 top 0.48
    R3 0p35 0.35 16.59 2 1.18 0 top 1.8
    R4 0p35 0.35 16.59 2 1.18 0 top 0.48
    R2 0p69 0.69 41.98 4 4.20 0 top 1.8
    R11 0p35 0.35 57.69 7 5.33 1 odd 0.3
    R12 0p35 0.35 50.46 8 6.16 0 bottom 0
}
array set resistor_names {
    H,R22 XRHN2 H,R21 XRHN1 H,R1 XRH1 H,R2 XRH2 H,R3 XRH3 H,R4 XRH4 H,R11 XRHP1 H,R12 XRHP2
    L,R22 XRLP2 L,R21 XRLP1 L,R1 XRL1 L,R2 XRL2 L,R3 XRL3 L,R4 XRL4 L,R11 XRLN1 L,R12 XRLN2
}
foreach {side suffix} $sides {
    set start [expr {$string_half + $resistor_gap}]
    foreach {key kind w l nx span flip ends_at gap} $resistors {
        set name $resistor_names($suffix,$key)
        set drawn [expr {$kind eq "0p35" ? $l : $l + 2.68}]
        if {$ends_at eq "top"} {
            set y [expr {$resistor_top - $drawn / 2.0}]
        } else {
            set y [expr {$resistor_bottom + $drawn / 2.0}]
        }
        side_place $side $name sky130_fd_pr__res_high_po_$kind [expr {$start + $span / 2.0}] $y $flip \
            w $w wmax $w l $l nx $nx snake 1 guard 0
        if {$ends_at eq "top"} {
            select cell $name
            upsidedown
            select clear
        }
        set inner [expr {$start + $w / 2.0}]
        set outer [expr {$start + $span - $w / 2.0}]
        set segment($suffix,$key) [list $inner $outer]

        # Contact each end
        set low_y1 $resistor_bottom
        set low_y2 [expr {$resistor_bottom + 2.16}]
        set high_y1 [expr {$resistor_top - 2.16}]
        set high_y2 $resistor_top
        switch $ends_at {
            bottom {
                res_contact [side_x $side $inner] $low_y1 $low_y2
                res_contact [side_x $side $outer] $low_y1 $low_y2
            }
            top {
                res_contact [side_x $side $inner] $high_y1 $high_y2
                res_contact [side_x $side $outer] $high_y1 $high_y2
            }
            odd {
                set low [expr {$flip ? $outer : $inner}]
                set high [expr {$flip ? $inner : $outer}]
                res_contact [side_x $side $low] $low_y1 $low_y2
                res_contact [side_x $side $high] $high_y1 $high_y2
            }
        }
        set start [expr {$start + $span + $gap}]
    }
}

# Join the snake pairs at their middle nodes
foreach {side suffix} $sides {
    foreach {a b} {R22 R21 R11 R12} {
        set ua [lindex $segment($suffix,$a) 1]
        set ub [lindex $segment($suffix,$b) 0]
        side_draw $side m1 [expr {$ua - 0.115}] [expr {$resistor_bottom + 0.04}] \
            [expr {$ub + 0.115}] [expr {$resistor_bottom + 0.44}]
    }
}

# Run the string taps under the resistor row
puts "agc_det: wiring the string"
set low_end [expr {$resistor_bottom + 0.2}]
set tnh_x [side_x -1 [lindex $segment(H,R22) 0]]
set tnl_x [side_x 1 [lindex $segment(L,R22) 0]]
set tp_left [side_x -1 [lindex $segment(H,R12) 1]]
set tp_right [side_x 1 [lindex $segment(L,R12) 1]]
foreach x [list $tnh_x [lindex $ends(XRS1) 1]] {
    stub $x $low_end $level(rd_1)
}
track $tnh_x [lindex $ends(XRS1) 1] $level(rd_1)
foreach x [list $tnl_x [lindex $ends(XRS2) 1]] {
    stub $x $low_end $level(rd_1)
}
track [lindex $ends(XRS2) 1] $tnl_x $level(rd_1)
foreach x [list $tp_left $tp_right [lindex $ends(XRS3) 1]] {
    stub $x $low_end $level(rd_2)
}
track $tp_left $tp_right $level(rd_2)

# Tie the string foot to the rail under it
rail_stub [lindex $ends(XRS4) 1] [expr {[lindex $rail(vss_string) 1] - 0.1}] $low_end

# Take the string top to the switch
set top_x [expr {$mid + 3.0}]
stub [lindex $ends(XRS1) 0] $low_end $level(rd_3)
track [lindex $ends(XRS1) 0] $top_x $level(rd_3)
via2 $top_x $level(rd_3) 0.28 0.28
column $top_x $level(sdp_a) $level(rd_3)

# Feed the loads from the mirror rail and raise their other ends
# Each riser jogs on metal2 over the pads to its column at its own height.
set risers {
    R21 1 30.0 77.4 R1 1 37.265 77.4 R11 0 58.5 77.4
    R2 0 39.2 77.9 R3 1 43.0 78.4 R4 0 44.605 78.9
}
foreach {side suffix} $sides {
    foreach {key end} {R1 0 R2 1 R3 0 R4 1} {
        set x [side_x $side [lindex $segment($suffix,$key) $end]]
        rail_stub $x [expr {$resistor_top - 0.2}] [expr {[lindex $rail(vdd_mirror) 0] + 0.1}]
    }
    foreach {key end u y} $risers {
        set x [side_x $side [lindex $segment($suffix,$key) $end]]
        via1 $x $y 0.26 0.26
        track $x [side_x $side $u] $y
        via2 [side_x $side $u] $y 0.28 0.28
    }
}

# Place the comparator nFETs, pair and dummies centred under the gap between the MIMs
puts "agc_det: placing the comparators"
set n_devices {
    dummy_inner 0.5 5 1 31.69
    pair_inner 0.5 5 2 33.765
    pair_outer 0.5 5 2 36.235
    dummy_outer 0.5 5 1 38.31
    M3 0.5 2 2 40.385
    second_inner 0.5 2 2 42.855
    second_outer 0.5 2 2 45.325
    M6 0.5 4 2 47.795
    M7_8 0.5 2 2 50.265
    M9 0.5 2 2 52.735
    M13 0.5 2 2 55.205
    M15 0.15 1 1 57.105
}
foreach {side suffix} $sides {
    foreach {key l w nf u} $n_devices {
        side_place $side X${key}_$suffix sky130_fd_pr__nfet_01v8 $u [nfet_y $comparator_top $w] 0 \
            w $w l $l nf $nf guard 0 botc 0
        set diff_bottom($suffix,$key) [expr {$comparator_top - $w}]
    }
}

# Stripes of the comparator nFETs: device, u, net, track
# Pair fingers run A1 A2 A2 A1, so the drains of A1 sit outside those of A2.
set n_stripes {
    dummy_inner 31.295 VSS - dummy_inner 32.085 VSS -
    pair_inner 32.975 D1N sd1_1 pair_inner 33.765 S1 sd1_2 pair_inner 34.555 D1P sd1_3
    pair_outer 35.445 D1P sd1_3 pair_outer 36.235 S1 sd1_2 pair_outer 37.025 D1N sd1_1
    dummy_outer 37.915 VSS - dummy_outer 38.705 VSS -
    M3 39.595 VSS - M3 40.385 S1 sd1_2 M3 41.175 VSS -
    second_inner 42.065 D2N sd1_1 second_inner 42.855 S2 sd1_2 second_inner 43.645 D2P sd1_3
    second_outer 44.535 D2P sd1_3 second_outer 45.325 S2 sd1_2 second_outer 46.115 D2N sd1_1
    M6 47.005 VSS - M6 47.795 S2 sd1_2 M6 48.585 VSS -
    M7_8 49.475 Y sd1_4 M7_8 50.265 S3 sd1_1 M7_8 51.055 X sd1_4
    M9 51.945 VSS - M9 52.735 S3 sd1_1 M9 53.525 VSS -
    M13 54.415 VSS - M13 55.205 SET sd1_2 M13 55.995 VSS -
    M15 56.885 SET sd1_2 M15 57.325 VSS -
}
set n_gates {
    dummy_inner 31.69 VSS - pair_inner 33.37 A1 g1_3 pair_inner 34.16 A2 g1_1 pair_outer 35.84 A2 g1_1 pair_outer 36.63 A1 g1_3 dummy_outer 38.31 VSS -
    M3 39.99 NB g1_2 M3 40.78 NB g1_2
    second_inner 42.46 D1P g1_5 second_inner 43.25 D1N g1_3 second_outer 44.93 D1N g1_3 second_outer 45.72 D1P g1_5
    M6 47.4 NB g1_2 M6 48.19 NB g1_2
    M7_8 49.87 D2N g1_1 M7_8 50.66 D2P g1_6
    M9 52.34 NB g1_2 M9 53.13 NB g1_2 M13 54.81 NB g1_2 M13 55.6 NB g1_2
    M15 57.105 LOOPB g1_4
}
set pad_bottom [expr {$comparator_top + 0.16}]
foreach {side suffix} $sides {
    foreach {key u net name} $n_stripes {
        set x [side_x $side $u]
        set from [expr {$diff_bottom($suffix,$key) + 0.1}]
        if {$net eq "VSS"} {
            rail_stub $x [expr {[lindex $rail(vss_middle) 1] - 0.1}] $from
        } else {
            stub $x $from $level($name)
        }
    }
    foreach {key u net name} $n_gates {
        set x [side_x $side $u]
        if {$net eq "VSS"} {
            rail_stub $x $pad_bottom [expr {[lindex $rail(vss_top) 0] + 0.1}]
        } else {
            stub $x $pad_bottom $level($name)
        }
    }
}

# Place the mirror pFETs in their well
set p_devices {
    M10 sky130_fd_pr__pfet_01v8_lvt 0.5 4 1 49.87
    M11 sky130_fd_pr__pfet_01v8_lvt 0.5 4 1 51.55
    M12 sky130_fd_pr__pfet_01v8_lvt 0.5 4 2 53.625
    M14 sky130_fd_pr__pfet_01v8 0.15 1 1 55.525
}
set p_stripes {
    M10 49.475 Y sd2_2 M10 50.265 VDD -
    M11 51.155 X sd2_2 M11 51.945 VDD -
    M12 52.835 VDD - M12 53.625 SET sd2_1 M12 54.415 VDD -
    M14 55.305 X sd2_2 M14 55.745 VDD -
}
set p_gates {
    M10 49.87 Y g2_1 M11 51.55 Y g2_1 M12 53.23 X g2_2 M12 54.02 X g2_2 M14 55.525 LOOP g2_3
}
foreach {side suffix} $sides {
    side_draw $side nwell 48.4 [expr {[lindex $rail(vdd_mirror) 0] - 0.4}] 56.6 88.0
    set y [expr {([lindex $rail(vdd_mirror) 0] + [lindex $rail(vdd_mirror) 1]) / 2.0}]
    set x1 [side_x $side 48.8]
    set x2 [side_x $side 56.2]
    ntap [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $y
    foreach {key device l w nf u} $p_devices {
        side_place $side X${key}_$suffix $device $u [pfet_up_y [expr {$mirror_bottom + $w}] $w] 0 \
            w $w l $l nf $nf guard 0 botc 0
        set diff_top($suffix,$key) [expr {$mirror_bottom + $w}]
    }
    foreach {key u net name} $p_stripes {
        set x [side_x $side $u]
        set from [expr {$mirror_bottom + 0.1}]
        if {$net eq "VDD"} {
            rail_stub $x [expr {[lindex $rail(vdd_mirror) 1] - 0.1}] $from
        } else {
            stub $x $from $level($name)
        }
    }
    foreach {key u net name} $p_gates {
        stub [side_x $side $u] [expr {$diff_top($suffix,$key) + 0.205}] $level($name)
    }
}

# Run the comparator tracks: net, track, u from, u to
puts "agc_det: wiring the comparators"
set comparator_tracks {
    S1 sd1_2 33.765 40.385 S2 sd1_2 42.855 47.795 SET sd1_2 55.205 56.885
    D1N sd1_1 32.975 37.265 D2N sd1_1 42.065 46.115 S3 sd1_1 50.265 52.735
    D1P sd1_3 34.555 39.2 D2P sd1_3 43.645 44.605
    Y sd1_4 48.9 49.475 X sd1_4 51.055 51.6
    A2 g1_1 30.0 35.84 D2N g1_1 43.0 49.87
    A1 g1_3 33.37 36.63 D1N g1_3 37.265 44.93
    D1P g1_5 39.2 45.72 D2P g1_6 44.605 50.66
    Y g2_1 48.9 51.55 X g2_2 51.6 54.02
    Y sd2_2 48.9 49.475 X sd2_2 51.155 55.305 SET sd2_1 53.625 56.25
}
foreach {side suffix} $sides {
    foreach {net name u1 u2} $comparator_tracks {
        track [side_x $side $u1] [side_x $side $u2] $level($name)
    }
}

# Run the shared gate lines across both halves
track [side_x -1 55.6] [side_x 1 55.6] $level(g1_2)
track [side_x -1 57.105] [side_x 1 57.105] $level(g1_4)
track [side_x -1 55.525] [side_x 1 55.525] $level(g2_3)

# Drop the metal3 columns of each half: net, u, landings
set comparator_columns {
    A2 30.0 {g1_1}
    A1 36.4 {g1_3}
    D1N 37.265 {sd1_1 g1_3}
    D1P 39.2 {sd1_3 g1_5}
    D2N 43.0 {sd1_1 g1_1}
    D2P 44.605 {sd1_3 g1_6}
    Y 48.9 {sd1_4 g2_1 sd2_2}
    X 51.6 {sd1_4 g2_2 sd2_2}
    SET 56.25 {sd1_2 sd2_1 gm_4}
}
# Drop a via2 at each named level and join them on one metal3 column
proc level_column {x names} {
    global level
    set ys {}
    foreach name $names {
        via2 $x $level($name) 0.28 0.28
        lappend ys $level($name)
    }
    column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

foreach {side suffix} $sides {
    foreach {net u names} $comparator_columns {
        level_column [side_x $side $u] $names
    }

    # Reach the MIM plates and the load and snake tops
    foreach {u from to} {30.0 77.4 104.2 36.4 100.6 104.2 58.5 77.4 104.2
            37.265 77.4 100.6 39.2 77.9 101.6 43.0 78.4 99.6 44.605 78.9 102.1} {
        set x [side_x $side $u]
        draw m3 [expr {$x - 0.15}] [expr {$from - 0.165}] [expr {$x + 0.15}] $to
    }
}

# Place the latches, n row under p row with a shared gate column each
puts "agc_det: placing the latches"
set latch {
    1 M28 OUT,VSS M29 OUT,VDD 2 QN gm_4
    2 M26 QN,VSS M27 QN,VDD 2 Q gm_3
    3 M20 VSS,Q M23 VDD,U2 3 CLEAR gm_5
    4 M21 Q,VSS M24 U2,U3 3 LOOPB gm_2
    5 M22 Q,VSS M25 U3,Q 3 QB gm_4
    6 M17 QB,VSS M19 QB,U1 2 Q gm_3
    7 M16 QB,VSS M18 U1,VDD 2 SET gm_4
}
array set latch_track {
    OUT sdp_a QN sdp_a U2 sdp_a U1 sdp_a Q sdp_b QB sdp_b U3 sdp_c
}
set n_pad [expr {$latch_n_top + 0.16}]
set p_pad [expr {$latch_p_bottom - 0.205}]
foreach {side suffix} $sides {
    foreach {column n_key n_nets p_key p_nets p_w gate name} $latch {
        set u [expr {45.0 + 1.5 * $column}]
        set x [side_x $side $u]
        side_place $side X${n_key}_$suffix sky130_fd_pr__nfet_01v8 $u [nfet_y $latch_n_top 1] 0 \
            w 1 l 0.15 nf 1 guard 0 botc 0
        side_place $side X${p_key}_$suffix sky130_fd_pr__pfet_01v8 $u [pfet_down_y $latch_p_bottom $p_w] 0 \
            w $p_w l 0.15 nf 1 guard 0 topc 0

        # Tie the gate pads together and to the gate track
        draw m1 [expr {$x - 0.13}] $n_pad [expr {$x + 0.13}] $p_pad
        via1 $x $level($name) 0.26 0.26

        # Take the nFET stripes down and the pFET stripes up
        foreach net [split $n_nets ,] offset {-0.22 0.22} {
            set stripe [side_x $side [expr {$u + $offset}]]
            set from [expr {$latch_n_top - 0.9}]
            if {$net eq "VSS"} {
                rail_stub $stripe [expr {[lindex $rail(vss_bottom) 1] - 0.1}] $from
            } else {
                stub $stripe $from $level(sdn_1)
            }
        }
        foreach net [split $p_nets ,] offset {-0.22 0.22} {
            set stripe [side_x $side [expr {$u + $offset}]]
            set from [expr {$latch_p_bottom + $p_w - 0.1}]
            if {$net eq "VDD"} {
                rail_stub $stripe $from [expr {[lindex $rail(vdd_logic) 0] + 0.1}]
            } else {
                stub $stripe $from $level($latch_track($net))
            }
        }
    }
}

# Run the latch tracks and columns
set latch_tracks {
    sdn_1 45.75 46.28 sdn_1 47.25 47.78 sdn_1 49.72 52.28 sdn_1 53.78 55.28
    sdp_a 45.75 46.28 sdp_a 47.25 47.78 sdp_a 49.72 50.78 sdp_a 54.22 55.28
    sdp_b 51.75 52.72 sdp_b 53.78 54.75 sdp_c 51.22 52.28
    gm_3 48.0 54.0 gm_4 46.5 47.25 gm_4 52.5 54.75 gm_4 55.5 56.25
}
set latch_columns {
    45.75 {sdn_1 sdp_a}
    47.25 {sdn_1 gm_4 sdp_a}
    51.75 {sdn_1 gm_3 sdp_b}
    54.75 {sdn_1 gm_4 sdp_b}
}
foreach {side suffix} $sides {
    foreach {name u1 u2} $latch_tracks {
        track [side_x $side $u1] [side_x $side $u2] $level($name)
    }
    foreach {u names} $latch_columns {
        level_column [side_x $side $u] $names
    }

    # Bring the flag down to its pad
    set x [side_x $side 45.75]
    column $x 0.7 $level(sdn_1)
}
track [side_x -1 51.0] [side_x 1 51.0] $level(gm_2)
track [side_x -1 49.5] [side_x 1 49.5] $level(gm_5)

# Place the shared inverter, sink switch and string switch at the centre
puts "agc_det: placing the shared logic"
set shared {
    -3.5 XMLN LOOPB,VSS XMLP LOOPB,VDD 2 LOOP
    -1.5 XMBN IBIAS,NB XMBP IBIAS,NB 2 -
    0.5 XMBC NB,VSS XMSW_1 TOP,VDD 4 LOOPB
    2.0 - - XMSW_2 VDD,TOP 4 -
}
array set shared_track {
    LOOPB,n sdn_1 IBIAS,n sdn_2 NB,n sdn_1
    LOOPB,p sdp_a IBIAS,p sdp_b NB,p sdp_a TOP,p sdp_a
}
foreach {offset n_name n_nets p_name p_nets p_w gate} $shared {
    set x [expr {$mid + $offset}]
    if {$n_name ne "-"} {
        place $n_name sky130_fd_pr__nfet_01v8 $x [nfet_y $latch_n_top 1] w 1 l 0.15 nf 1 guard 0 botc 0
        foreach net [split $n_nets ,] offset {-0.22 0.22} {
            set stripe [expr {$x + $offset}]
            set from [expr {$latch_n_top - 0.9}]
            if {$net eq "VSS"} {
                rail_stub $stripe [expr {[lindex $rail(vss_bottom) 1] - 0.1}] $from
            } else {
                stub $stripe $from $level($shared_track($net,n))
            }
        }
    }
    place $p_name sky130_fd_pr__pfet_01v8 $x [pfet_down_y $latch_p_bottom $p_w] w $p_w l 0.15 nf 1 guard 0 topc 0
    foreach net [split $p_nets ,] offset {-0.22 0.22} {
        set stripe [expr {$x + $offset}]
        set from [expr {$latch_p_bottom + $p_w - 0.1}]
        if {$net eq "VDD"} {
            rail_stub $stripe $from [expr {[lindex $rail(vdd_logic) 0] + 0.1}]
        } else {
            stub $stripe $from $level($shared_track($net,p))
        }
    }
    if {$gate ne "-"} {
        draw m1 [expr {$x - 0.13}] $n_pad [expr {$x + 0.13}] $p_pad
        via1 $x $level([dict get {LOOP gm_1 LOOPB gm_2} $gate]) 0.26 0.26
    }
}

# The sink switch gates differ, so its nFET rises to LOOP and its pFET drops to LOOPB.
stub [expr {$mid - 1.5}] $n_pad $level(gm_1)
stub [expr {$mid - 1.5}] $p_pad $level(gm_2)
stub [expr {$mid + 2.0}] $p_pad $level(gm_2)

# Run the shared tracks and columns
foreach {name x1 x2} {
    sdn_1 -4.5 -3.72 sdn_2 -2.5 -1.72 sdn_1 -1.28 0.28
    sdp_a -4.5 -3.72 sdp_b -2.5 -1.72 sdp_a -1.28 -0.5 sdp_a 0.28 3.0
    gm_1 -5.5 -1.5
} {
    track [expr {$mid + $x1}] [expr {$mid + $x2}] $level($name)
}
foreach {x names top} {
    -5.5 {gm_1 g2_3} 0.7
    -4.5 {sdn_1 gm_2 sdp_a g1_4} {}
    -2.5 {sdn_2 sdp_b} 0.7
    -0.5 {sdn_1 sdp_a g1_2} {}
    4.0 {gm_5} 0.7
    3.0 {sdp_a} {}
} {
    set x [expr {$mid + $x}]
    set ys {}
    foreach name $names {
        via2 $x $level($name) 0.28 0.28
        lappend ys $level($name)
    }
    if {$top ne ""} {
        lappend ys $top
    }
    column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Label the ports
puts "agc_det: labelling ports"
foreach {name x} [list HIGH [side_x -1 45.75] LOW [side_x 1 45.75] LOOP [expr {$mid - 5.5}] IBIAS [expr {$mid - 2.5}] CLEAR [expr {$mid + 4.0}]] {
    draw m3 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] 1.2
    port_label $name metal3 [expr {$x - 0.5}] 0.2 [expr {$x + 0.5}] 1.2
}
port_label OUTP metal2 [expr {$top_pad(XCHP) - 0.6}] [expr {$outp_y - 0.5}] [expr {$top_pad(XCHP) + 0.6}] [expr {$outp_y + 0.5}]
port_label OUTN metal3 [expr {$top_pad(XCHN) - 0.5}] 129.5 [expr {$top_pad(XCHN) + 0.5}] $height
port_label VDD metal1 [lindex $vdd_spine 0] 40.0 [lindex $vdd_spine 1] 41.0
port_label VSS metal1 10.0 [lindex $rail(vss_bottom) 0] 11.0 [lindex $rail(vss_bottom) 1]

write_block agc_det
