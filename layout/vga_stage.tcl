# Variable-gain stage layout

set out build/layout/vga_stage.gds
file mkdir build/layout
cellname create vga_stage
load vga_stage
units microns
snap internal
drc off
puts "vga_stage: drawing"

# Paint one rectangle, corners in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Row pitch and vertical offsets from a row's centre
# Widths, pad heights and stripe offsets are the kit generator's own for 5 um fingers;
# recheck them against a generated cell if the generator changes.
set pitch 9.8
set height 5.88
set gap 0.5
set pad 2.66
set sdtracks {{1.3 2.1} {-0.4 0.4} {-2.1 -1.3}}
set gatetracks {{3.05 3.55} {3.85 4.35}}
set tap 4.9

# Edge columns: VSS on metal1, signals on metal3
set vss {12.5 13.3}
array set column {
    OUTN {-14.5 -13.7} INP {-15.8 -15.0} VCTRL {-17.1 -16.3}
    OUTP {13.7 14.5} INN {15.0 15.8} NBIAS {16.3 17.1}
    TAIL {-0.4 0.4}
}

# Device parts: generator, length, fingers, gate, even stripes, odd stripes
set lvt sky130_fd_pr__nfet_01v8_lvt
set svt sky130_fd_pr__nfet_01v8
array set part [list \
    D  [list $lvt 0.15 1 VSS VSS VSS] \
    M1 [list $lvt 0.15 5 INP OUTN TAIL] \
    M2 [list $lvt 0.15 5 INN OUTP TAIL] \
    M3 [list $lvt 0.15 10 VCTRL OUTP TAIL] \
    M4 [list $lvt 0.15 10 VCTRL OUTN TAIL] \
    MT [list $svt 0.5 20 NBIAS VSS TAIL]]

# Rows from the top: parts, drain tracks top to bottom, gate tracks near to far
set rows {
    {{D M3 M4 M4 M3 D} {OUTN TAIL OUTP} {VCTRL}}
    {{D M4 M3 M3 M4 D} {OUTN TAIL OUTP} {VCTRL}}
    {{D M1 M2 M2 M1 D} {OUTN TAIL OUTP} {INN INP}}
    {{D M2 M1 M1 M2 D} {OUTN TAIL OUTP} {INN INP}}
    {{MT} {VSS TAIL VSS} {NBIAS}}
    {{MT} {VSS TAIL VSS} {NBIAS}}
    {{MT} {VSS TAIL VSS} {NBIAS}}
    {{MT} {VSS TAIL VSS} {NBIAS}}
}

# Return the diffusion width of a part
proc part_width {l nf} {
    if {$nf == 1} {return 0.73}
    if {$l < 0.2} {return [expr {0.48 * $nf + 0.29}]}
    return [expr {0.79 * $nf + 0.29}]
}

# Paint a metal2 track, stretched to the column of its net
proc track {net x1 x2 y1 y2} {
    global column vss hits
    if {$net eq "VSS"} {
        set x1 [expr {-[lindex $vss 1]}]
        set x2 [lindex $vss 1]
    } elseif {$net ne "TAIL"} {
        lassign $column($net) c1 c2
        set x1 [expr {min($x1, $c1)}]
        set x2 [expr {max($x2, $c2)}]
    }
    rect m2 $x1 $y1 $x2 $y2
    lappend hits($net) [list $y1 $y2]
}

# Draw the rows
set index 0
set count 0
foreach row $rows {
    lassign $row names drains gates
    set order(1) $gates
    set order(-1) [lreverse $gates]
    set yc [expr {-$index * $pitch}]

    # Place the parts side by side about x = 0
    set total [expr {$gap * ([llength $names] - 1)}]
    foreach name $names {
        lassign $part($name) device l nf
        set total [expr {$total + [part_width $l $nf]}]
    }
    set x [expr {-$total / 2.0}]
    set rowleft $x
    foreach name $names {
        lassign $part($name) device l nf gate even odd
        set w [part_width $l $nf]

        # Mirror the stripes of odd parts right of centre
        if {$nf % 2 && $x > 0} {
            lassign [list $odd $even] even odd
        }
        box values ${x}um [expr {$yc - $height / 2.0}]um ${x}um [expr {$yc - $height / 2.0}]um
        magic::gencell sky130::$device ${name}_${index}_$count w 5 l $l nf $nf guard 0
        incr count

        if {$name eq "D"} {
            # Tie the dummy to the VSS column on metal1
            if {$x < 0} {
                rect m1 [expr {-[lindex $vss 1]}] [expr {$yc - 2.89}] [expr {$x + $w}] [expr {$yc + 2.89}]
            } else {
                rect m1 $x [expr {$yc - 2.89}] [lindex $vss 1] [expr {$yc + 2.89}]
            }
        } else {
            # Drop vias from each stripe to the track of its net
            set step [expr {$l < 0.2 ? 0.48 : 0.79}]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$x + 0.145 + $i * $step}]
                set net [expr {$i % 2 ? $odd : $even}]
                foreach track $sdtracks drain $drains {
                    if {$drain ne $net} continue
                    lassign $track t1 t2
                    rect m1 [expr {$sx - 0.13}] [expr {$yc + $t1}] [expr {$sx + 0.13}] [expr {$yc + $t2}]
                    rect via1 [expr {$sx - 0.13}] [expr {$yc + $t1 + 0.1}] [expr {$sx + 0.13}] [expr {$yc + $t2 - 0.1}]
                }
            }

            # Bring the gate pads out to the gate track above and below
            foreach sign {1 -1} {
                set k [lsearch $order($sign) $gate]
                lassign [lindex $gatetracks $k] t1 t2
                set y1 [expr {$yc + $sign * $pad}]
                set y2 [expr {$yc + $sign * $t2}]
                rect m1 $x [expr {min($y1, $y2)}] [expr {$x + $w}] [expr {max($y1, $y2)}]
                set v1 [expr {$yc + $sign * ($t1 + 0.1)}]
                set v2 [expr {$yc + $sign * ($t2 - 0.1)}]
                rect via1 [expr {$x + 0.1}] [expr {min($v1, $v2)}] [expr {$x + $w - 0.1}] [expr {max($v1, $v2)}]
            }
        }
        set x [expr {$x + $w + $gap}]
    }
    set rowright [expr {$x - $gap}]

    # Run the drain and source tracks to their columns
    foreach track $sdtracks net $drains {
        lassign $track t1 t2
        track $net $rowleft $rowright [expr {$yc + $t1}] [expr {$yc + $t2}]
    }

    # Run the gate tracks to their columns
    foreach sign {1 -1} {
        foreach track $gatetracks net $order($sign) {
            if {$net eq ""} continue
            lassign $track t1 t2
            set y1 [expr {$yc + $sign * $t1}]
            set y2 [expr {$yc + $sign * $t2}]
            track $net $rowleft $rowright [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
        }
    }

    puts "vga_stage: row $index placed, [llength $names] parts"
    incr index
}
set bottom [expr {-($index - 1) * $pitch - $tap - 0.25}]

# Lay the substrate tap strips between the rows
for {set i 0} {$i <= $index} {incr i} {
    set y [expr {$tap - $i * $pitch}]
    rect psubdiff [expr {-[lindex $vss 1]}] [expr {$y - 0.25}] [lindex $vss 1] [expr {$y + 0.25}]
    rect psubdiffcont [expr {-[lindex $vss 1] + 0.2}] [expr {$y - 0.085}] [expr {[lindex $vss 1] - 0.2}] [expr {$y + 0.085}]
    rect li [expr {-[lindex $vss 1] + 0.1}] [expr {$y - 0.165}] [expr {[lindex $vss 1] - 0.1}] [expr {$y + 0.165}]
    foreach sign {-1 1} {
        set x1 [expr {$sign * ([lindex $vss 0] + 0.1)}]
        set x2 [expr {$sign * ([lindex $vss 1] - 0.2)}]
        rect viali [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
    }
}
puts "vga_stage: taps laid"

# Place the loads as two series halves each, interleaved P N N P
set bottomjoin 6.5
set half [expr {41 / 2.0}]
set reslength [expr {$half + 4.3}]
set restop [expr {$bottomjoin + $reslength}]
foreach name {RLP_a RLN_a RLN_b RLP_b} xc {-4.5 -1.5 1.5 4.5} {
    box values [expr {$xc - 1}]um ${bottomjoin}um [expr {$xc - 1}]um ${bottomjoin}um
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w 2 l $half guard 0
}
puts "vga_stage: loads placed"

# Join the halves at the bottom, RLN inside RLP
set padlow [expr {$bottomjoin + 0.02}]
set padhigh [expr {$bottomjoin + 2.13}]
rect m1 -2.45 $padlow 2.45 $padhigh
rect m1 -5.45 [expr {$bottomjoin - 0.8}] -3.55 $padhigh
rect m1 3.55 [expr {$bottomjoin - 0.8}] 5.45 $padhigh
rect m1 -5.45 [expr {$bottomjoin - 0.8}] 5.45 [expr {$bottomjoin - 0.3}]

# Tie the outer ends to VDD and the outputs
set rail [expr {$restop + 0.7}]
rect m1 -17.1 $rail 17.1 [expr {$rail + 1.0}]
set padlow [expr {$restop - 2.13}]
foreach xc {-4.5 -1.5} {
    rect m1 [expr {$xc - 0.95}] $padlow [expr {$xc + 0.95}] $rail
}
set y1 [expr {$restop - 1.5}]
set y2 [expr {$restop - 0.7}]
foreach net {OUTN OUTP} xc {1.5 4.5} {
    rect via1 [expr {$xc - 0.75}] [expr {$y1 + 0.1}] [expr {$xc + 0.75}] [expr {$y2 - 0.1}]
    track $net [expr {$xc - 0.95}] [expr {$xc + 0.95}] $y1 $y2
}

# Drop the edge columns and their vias
set top [expr {$tap + 0.25}]
rect m1 -17.1 [expr {$bottom - 1.0}] 17.1 $bottom
foreach sign {-1 1} {
    set x1 [expr {$sign * [lindex $vss 0]}]
    set x2 [expr {$sign * [lindex $vss 1]}]
    rect m1 [expr {min($x1, $x2)}] [expr {$bottom - 1.0}] [expr {max($x1, $x2)}] $top
    foreach hit $hits(VSS) {
        lassign $hit y1 y2
        rect via1 [expr {min($x1, $x2) + 0.1}] [expr {$y1 + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {$y2 - 0.1}]
    }
}
foreach net [array names column] {
    lassign $column($net) x1 x2
    set low {}
    set high {}
    foreach hit $hits($net) {
        lassign $hit y1 y2
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        if {$low eq "" || $y1 < $low} {set low $y1}
        if {$high eq "" || $y2 > $high} {set high $y2}
    }
    rect m3 $x1 $low $x2 $high
    set ends($net) [list $x1 $low $x2 [expr {$low + 1.0}]]
}
puts "vga_stage: columns dropped"

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VDD m1 -17.1 $rail 17.1 [expr {$rail + 1.0}]
pin VSS m1 -17.1 [expr {$bottom - 1.0}] 17.1 $bottom
foreach net {INP INN VCTRL OUTP OUTN NBIAS} {
    pin $net m3 {*}$ends($net)
}

# Write the layout
gds write $out
puts "vga_stage: wrote $out"
quit -noprompt
