# Signalgain macro layout

drc off
source layout/draw.tcl
source build/layout/ports.tcl

# Read the drawn blocks and the logic as they are
puts "signalgain: reading the blocks"
gds readonly true
foreach block {vga_stage post_amp out_buffer dcoc bias_gen gain_dac agc_det} {
    gds read build/layout/$block.gds
}
gds read $::env(LOGIC_GDS)

# Set the floor plan
# The logic sits in the lower left corner with every pin on its right edge. Its pins run
# right on metal3 through the channel below the analog blocks, at the heights that the flow
# gave them, and rise on metal4 to each pad. The analog nets that meet the offset loop and
# the detector use free metal3 tracks in the same channel. Every other join is metal4 up and
# down and metal5 across. VDD and VSS rails on metal5 run above the channel and along the top.
set width 542.0
set height 432.0
set vdd_low 50.0
set vss_low 54.8
set vdd_high [expr {$height - 2.0}]
set rail 3.2
set signal 0.4
set start 150.0
set rail_start 71.0
set vdd_x 78.0
set vss_x 76.5
array set origin {
    signalgain_logic {0 0}
    gain_dac {80 58}
    bias_gen {151 62.55}
    vga_stage {190 132.75}
    post_amp {190 176}
    out_buffer {190 223}
    dcoc {225 60}
    agc_det {410 60}
}

# Give each analog net in the channel its metal3 track
array set track {VP 16.0 VN 17.2 INNER 18.4 OUTP 19.6 OUTN 20.8 OUTER 22.0 IBIAS 23.2 PBIAS 24.4}

# Return a pad's place in the macro as {x y metal}
proc pad {block port} {
    global ports origin
    lassign [lindex [dict get $ports $block/$port] 0] x y metal
    lassign $origin($block) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}] $metal]
}

# Rise from a pad to metal4 and run vertically to a height on another metal
# A pad that the block already carries up to metal4 is joined there, without a stack.
proc drop {block port y {metal m4} {width 0.4} {from ""}} {
    lassign [pad $block $port] x pad_y pad_metal
    if {$from ne ""} {
        set pad_metal $from
    }
    stack $x $pad_y $pad_metal m4
    wire m4 $width $x $pad_y $x $y
    stack $x $y m4 $metal
    return $x
}

# Place a block with its origin at its floor-plan point
proc place_block {block} {
    global origin
    lassign $origin($block) x y
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $block child 0 0
}

# Label a port on a rectangle of metal, and keep it for the macro unless told otherwise
proc pin {name layer x1 y1 x2 y2 {macro 1}} {
    global macro_pins
    draw $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    if {$macro} {
        dict set macro_pins $name [list $layer $x1 $y1 $x2 $y2]
    }
}

# Build the analog top
puts "signalgain: placing the analog blocks"
cellname create signalgain_analog
load signalgain_analog
foreach block {vga_stage post_amp out_buffer dcoc bias_gen gain_dac agc_det} {
    place_block $block
}

# Lay the supply rails
puts "signalgain: drawing the supplies"
# The rails start clear of the logic, and the VDD rails meet on a metal4 line beside it.
foreach y [list $vdd_low $vss_low $vdd_high] {
    draw m5 $rail_start [expr {$y - $rail / 2}] $width [expr {$y + $rail / 2}]
}
wire m4 2.0 $vdd_x $vdd_low $vdd_x $vdd_high
foreach y [list $vdd_low $vdd_high] {
    draw via4 [expr {$vdd_x - 0.6}] [expr {$y - 0.6}] [expr {$vdd_x + 0.6}] [expr {$y + 0.6}]
}

# Drop each block's supply pads to the nearest rail
foreach {block port x y} [list gain_dac VSS 140.0 {} gain_dac VDD 143.0 {} vga_stage VSS 182.0 {} \
        post_amp VSS 182.0 {} vga_stage VDD 198.0 {} post_amp VDD 198.0 {}] {
    lassign [pad $block $port] pad_x pad_y metal
    set rail_y [expr {$port eq "VSS" ? $vss_low : ($pad_y < 100 ? $vdd_low : $vdd_high)}]
    stack $x $pad_y $metal m4
    wire m4 1.0 $x $pad_y $x $rail_y
    stack $x $rail_y m4 m5
}
foreach {block port} {out_buffer VSS bias_gen VSS dcoc VSS agc_det VSS} {
    drop $block $port $vss_low m5 1.0
}
foreach {block port} {out_buffer VDD bias_gen VDD dcoc VDD} {
    drop $block $port $vdd_high m5 1.0
}
drop agc_det VDD $vdd_low m5 1.0

# Join the gain stage outputs to the post amplifier and to the offset loop, mirrored
puts "signalgain: joining the signal path"
foreach {net from to inject y} {VP OUTP INP INJP 168.5 VN OUTN INN INJN 172.3} {
    set x [drop vga_stage $from $y m5]
    set post_x [drop post_amp $to $y m5]
    wire m5 1.6 $x $y $post_x $y
    wire m4 $signal $x $y $x $track($net)
    stack $x $track($net) m4 m3
    set loop_x [drop dcoc $inject $track($net) m3]
    wire m3 $signal $x $track($net) $loop_x $track($net)
}

# Join the post amplifier to the buffer, mirrored
foreach {from to} {OUTP INP OUTN INN} {
    set x [drop post_amp $from 222.0 m5]
    set buffer_x [drop out_buffer $to 222.0 m5]
    wire m5 1.6 $x 222.0 $buffer_x 222.0
}

# Take the outputs to the top edge, above the offset loop's capacitors to the detector, and
# down the channel to the offset loop
foreach {net sense y} {OUTP SENSP 421.5 OUTN SENSN 425.1} {
    set x [drop out_buffer $net $height]
    pin $net m4 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
    stack $x $y m4 m5
    # The detector's OUTP pad sits on its capacitor's metal4 top-plate stub
    set far [drop agc_det $net $y m5 0.4 [expr {$net eq "OUTP" ? "m4" : ""}]]
    wire m5 1.6 $x $y $far $y
    wire m4 $signal $x [lindex [pad out_buffer $net] 1] $x $track($net)
    stack $x $track($net) m4 m3
    set loop_x [drop dcoc $sense $track($net) m3]
    wire m3 $signal $x $track($net) $loop_x $track($net)
}

# Run grounded lines either side of the outputs in the channel, against VN and IBIAS
set shield_end [expr {[lindex [pad dcoc SENSP] 0] - 3.0}]
foreach {side first} [list INNER [expr {[lindex [pad vga_stage OUTN] 0] + 4.0}] OUTER [lindex [pad out_buffer OUTP] 0]] {
    wire m3 $signal $first $track($side) $shield_end $track($side)
    stack $shield_end $track($side) m3 m4
}
wire m4 $signal $shield_end $track(INNER) $shield_end $vss_low
stack $shield_end $vss_low m4 m5

# Distribute IBIAS from a spine left of the column
puts "signalgain: distributing the bias"
set spine 167.5
set top [lindex [pad out_buffer NBIAS] 1]
wire m4 $signal $spine 0 $spine $top
pin IBIAS m4 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] 1.0
foreach {block port} {bias_gen IBIAS post_amp NBIAS out_buffer NBIAS} {
    lassign [pad $block $port] x y metal
    stack $x $y $metal m5
    wire m5 1.6 $x $y $spine $y
    stack $spine $y m4 m5
}
stack $spine $track(IBIAS) m4 m3
set far [drop agc_det IBIAS $track(IBIAS) m3]
drop vga_stage NBIAS $track(IBIAS) m3
drop dcoc IBIAS $track(IBIAS) m3
wire m3 $signal $spine $track(IBIAS) $far $track(IBIAS)

# Take PBIAS down the channel to the offset loop
set x [drop bias_gen PBIAS $track(PBIAS) m3]
set loop_x [drop dcoc PBIAS $track(PBIAS) m3]
wire m3 $signal $x $track(PBIAS) $loop_x $track(PBIAS)

# Join the DAC to the steering gates on metal5, clear of the outputs
lassign [pad vga_stage VCTRL] gate_x gate_y gate_metal
set x [drop gain_dac VG $gate_y m5]
wire m5 1.6 $x $gate_y $gate_x $gate_y
stack $gate_x $gate_y m5 $gate_metal

# Bring the inputs, VCTRL and the code bits down to the bottom edge
puts "signalgain: joining the pins and the logic nets"
foreach {block port net} {vga_stage INP INP vga_stage INN INN gain_dac VCTRL VCTRL
        gain_dac D0 GAIN_0_ gain_dac D1 GAIN_1_ gain_dac D2 GAIN_2_ gain_dac D3 GAIN_3_
        gain_dac D4 GAIN_4_ gain_dac D5 GAIN_5_ gain_dac D6 GAIN_6_ gain_dac D7 GAIN_7_} {
    set x [drop $block $port 0]
    pin $net m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
}

# Run the logic nets along the channel at the logic pins' heights
foreach {net logic_pin pads} {
    EN EN {bias_gen EN dcoc EN}
    FAST SETTLE {dcoc FAST}
    LOOP LOOP {gain_dac LOOP agc_det LOOP}
    CLEAR CLEAR {agc_det CLEAR}
    HIGH HIGH {agc_det HIGH}
    LOW LOW {agc_det LOW}
} {
    set y [lindex [pad signalgain_logic $logic_pin] 1]
    set xs {}
    foreach {block port} $pads {
        lappend xs [drop $block $port $y m3]
    }
    set left [expr {$net eq "LOOP" ? [lindex $xs 0] : $start}]
    wire m3 $signal $left $y [tcl::mathfunc::max {*}$xs] $y
    pin $net m3 $left [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}] 0
}
set en_x [lindex [pad bias_gen EN] 0]
wire m4 $signal $en_x 0 $en_x [lindex [pad signalgain_logic EN] 1]
pin EN m4 [expr {$en_x - 0.3}] 0 [expr {$en_x + 0.3}] 1.0

# Label the supplies on their rails
pin VDD m5 [expr {$width - 2.0}] [expr {$vdd_high - $rail / 2}] $width [expr {$vdd_high + $rail / 2}]
pin VSS m5 [expr {$width - 2.0}] [expr {$vss_low - $rail / 2}] $width [expr {$vss_low + $rail / 2}]

# Write the analog top
puts "signalgain: writing build/layout/signalgain_analog.gds"
select top cell
gds write build/layout/signalgain_analog.gds

# Build the macro from the analog top and the logic
puts "signalgain: assembling the macro"
cellname create signalgain
load signalgain
foreach cell {signalgain_analog signalgain_logic} {
    box values 0 0 0 0
    getcell $cell child 0 0
}

# Run the logic pins to their analog nets on metal3
set edge [lindex [pad signalgain_logic CLK] 0]
foreach {logic_pin block port} {
    GAIN[0] gain_dac D0 GAIN[1] gain_dac D1 GAIN[2] gain_dac D2 GAIN[3] gain_dac D3
    GAIN[4] gain_dac D4 GAIN[5] gain_dac D5 GAIN[6] gain_dac D6 GAIN[7] gain_dac D7
    LOOP gain_dac LOOP
} {
    set y [lindex [pad signalgain_logic $logic_pin] 1]
    set x [lindex [pad $block $port] 0]
    wire m3 $signal $edge $y $x $y
    stack $x $y m3 m4
}
foreach logic_pin {EN SETTLE CLEAR HIGH LOW} {
    set y [lindex [pad signalgain_logic $logic_pin] 1]
    wire m3 $signal $edge $y [expr {$start + 0.6}] $y
}

# Take the logic's own pins down to the bottom edge
foreach logic_pin {CLK READY AGC HOLD} x {71.5 72.7 73.9 75.1} {
    set y [lindex [pad signalgain_logic $logic_pin] 1]
    wire m3 $signal $edge $y $x $y
    stack $x $y m3 m4
    wire m4 $signal $x 0 $x $y
    draw m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0
    dict set macro_pins $logic_pin [list m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0]
}

# Join the logic's supply straps to the rails
foreach {net x rail_y} [list VDD $vdd_x $vdd_low VSS $vss_x $vss_low] {
    set y [lindex [pad signalgain_logic $net] 1]
    draw m5 [expr {$edge - 6.0}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    stack $x $y m4 m5
    wire m4 1.0 $x $y $x $rail_y
    stack $x $rail_y m4 m5
}

# Label the macro's pins
puts "signalgain: labelling the macro pins"
dict for {name shape} $macro_pins {
    lassign $shape layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
foreach name [dict keys $macro_pins] {
    set direction input
    set use signal
    switch -glob $name {
        VDD {set direction inout; set use power}
        VSS {set direction inout; set use ground}
        OUT* - READY - GAIN_* {set direction output}
    }
    if {$name in {INP INN VCTRL OUTP OUTN IBIAS}} {
        set use analog
    }
    lassign [dict get $macro_pins $name] layer x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    port class $direction
    port use $use
}

# Write the macro and its LEF
# Give the LEF the drawn outline, in the kit's 10 nm units
property FIXED_BBOX [format "0 0 %.0f %.0f" [expr {$width * 100}] [expr {$height * 100}]]
puts "signalgain: writing build/layout/signalgain.gds and build/layout/signalgain.lef"
select top cell
gds write build/layout/signalgain.gds
lef write build/layout/signalgain.lef -hide
quit -noprompt
