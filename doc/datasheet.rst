Signalgain datasheet
====================

Signalgain is a SKY130 hard macro for the baseband of a radio receiver. It is a
differential variable-gain amplifier placed ahead of the channel ADC, with one
analog control voltage that sets the gain continuously from +24 to +28 dB at
0.2 V, depending on the corner, to below -30 dB at 1.2 V. You drive it from a differential source at
0.9 V common mode and load each output with the ADC's 2 pF.

The gain is tuned by pseudo-current steering (Kong et al., Wideband
Variable-Gain Amplifiers Based on a Pseudo-Current-Steering Gain-Tuning
Technique, Section III.C). A second NMOS pair, whose gates are on VCTRL, shares
the tail of the gain stage's input pair and takes its current away as VCTRL
rises, so the input pair's transconductance falls while the load current, and
with it the output common mode, stays constant. A resistively loaded
post-amplifier and a low-threshold source follower complete the signal path.
An integrating offset-cancellation loop senses the outputs and injects a
correcting current at the gain stage outputs, which gives the path a high-pass
corner of 21 to 28 kHz. A bias mirror fed from IBIAS sets every tail current, and a
small synthesised sequencer holds the loop in fast-settle mode for the first
1.6 us after enable.

A second mode, selected by AGC when EN rises, closes a gain-control loop on the
chip. A detector on the outputs, a synthesised controller and an 8-bit DAC on
the steering gates then hold the output at 400 mVpp times VDD over 1.8 V for
10 MHz inputs of 30 to 200 mVpp, and the VCTRL pin is ignored.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, shared by the analog blocks and the logic
   * - INP, INN
     - in
     - differential input, 0.9 V common mode
   * - VCTRL
     - in
     - gain control, 0.2 V for maximum gain to 1.2 V for minimum gain
   * - OUTP, OUTN
     - out
     - to the ADC, 2 pF per side
   * - IBIAS
     - in
     - 20 uA sunk into an NMOS diode, from the system's reference
   * - EN
     - in
     - high enables, low powers every block down, stops the clock and resets the sequencer
   * - CLK
     - in
     - 10 MHz from the system
   * - READY
     - out
     - high once the offset loop is released
   * - AGC
     - in
     - mode select, latched when EN rises: high for loop mode, low for VCTRL mode
   * - HOLD
     - in
     - high freezes the loop's gain code
   * - GAIN_7_ to GAIN_0_
     - out
     - the loop's gain code (GAIN[7:0] of the logic), 0 at maximum gain, 0 while EN is low, in VCTRL mode and until READY rises

The macro is 542 x 432 um. Every signal pin is a metal4 pin at an edge: OUTP
and OUTN at the top, all others at the bottom. VDD and VSS are metal5 rails
along the top edge and above the bottom channel. ``make layout`` writes the
GDS (``build/layout/signalgain.gds``), the LEF (``build/layout/signalgain.lef``)
and a Verilog view with the ports only (``build/layout/signalgain.v``), whose
pins are checked against the SPICE top.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Bias current into IBIAS
     - 20 uA
   * - Clock
     - 10 MHz, 1 ns edges
   * - Source
     - 100 ohm per side
   * - Load
     - 2 pF per side
   * - Input common mode
     - 0.85 to 0.95 V for the gain limits, see below
   * - Input offset
     - up to 15 mV differential, the offset that the benches apply
   * - Output common mode
     - 0.36 V (ss, 85 C, 1.62 V), 0.62 V (tt, 27 C, 1.8 V) to 0.88 V (ff, -40 C,
       1.98 V)

The output common mode comes from the ``headroom`` bench of the sign-off run
named below. It follows the supply and the corner, so the ADC must accept 0.36
to 0.88 V.

The gain curve moves one for one with the input common mode, because the
steering pair's gates are set against the input pair's. Raising the common mode
by 50 mV shifts the curve to higher VCTRL by about 50 mV. The specification's gain
limits therefore hold over an input common mode of 0.85 to 0.95 V: the rows
``gain_cm_max`` (0.2 V control at 0.85 V of common mode) and ``gain_cm_min``
(1.2 V control at 0.95 V) check both ends at every corner. Every biased device
keeps 50 mV of saturation margin from 0.825 V (ss, -40 C, 1.62 V) up to at
least 1.6 V of common mode, but outside 0.85 to 0.95 V the gain range moves.
Case C6 of the design review found -13.1 dB at 1.2 V control with 1.0 V of
common mode at ss, 85 C, 1.62 V, in the ``ac`` bench.

Operation
---------

With EN high and READY high, the gain at 1 MHz follows VCTRL as in the first
curve below. Below about 0.65 V the steering pair is off and the gain is flat.
From 0.8 to 1.2 V the steering pair takes over the tail and the gain falls
ever faster, up to about 290 dB/V near 1.2 V at -40 C in the model records,
since the input pair then runs in weak inversion. The
gain never rises as VCTRL rises.

When EN falls, every tail and sink turns off, the integrator capacitors are
reset, the clock is stopped at the port and the sequencer resets, so FAST goes
high and READY low at once. The powered-down supply current is 0.1 uA at the
typical corner, in the ``power`` bench of the sign-off run named under
Performance (transistors, every analog block extracted).

When EN rises, the bias starts at once and the offset loop runs in fast-settle
mode. The sequencer passes CLK through one clock-gate cell, synchronises the
release of its reset in two flip-flops and then counts 15 edges, so READY
rises and the loop is released on the 17th rising CLK edge after EN. That is
1.6 to 1.7 us after EN, depending on its phase against CLK. FAST and READY are
decoded from the counter alone, and the counter counts up to release from any
state, so a state left by a glitch on power-up cannot hold the loop in
fast-settle mode. EN must be low until VDD is valid.

Hold INP and INN at their DC level, without signal, from the rise of EN until
READY rises. During fast settle the loop follows in-band signals, and the
correction it holds at release decays only with the slow loop's time constant
of about 6 us.

Loop mode
---------

Hold AGC high while EN rises to select loop mode. The mode is latched at that
edge and held until EN falls, so AGC may change at any other time without
effect. In loop mode the VCTRL pin is ignored, and the gain is set by the code
on GAIN[7:0], which is 0 (maximum gain) until READY rises and then follows the
output level.

The loop holds the differential output at 400 mVpp times VDD over 1.8 V for
10 MHz inputs of 30 to 200 mVpp, so the target falls with the supply: 360 mVpp
at 1.62 V and 440 mVpp at 1.98 V. The detector's thresholds are +1 dB and -1 dB
of that level and are set by resistor ratios alone, so neither the resistor
corner nor the temperature moves them. Inside that 2 dB window the code stays
still. The detector's flags are armed for the last two of the four CLK cycles
of each window. Above the window the code rises, and below it, after three
quiet windows, it falls. The step starts at one code, doubles on each move that
continues a run in one direction, up to 32 codes, and halves on a reversal and
on every move of the search that follows, so the loop crosses the flat top of
the gain curve in about 4 us and then closes in on the target in halves. After
each growing step of 8 codes or more the offset loop runs in fast settle for
four CLK cycles, to remove the DC that the gain change leaves.
Raise HOLD to freeze the code, for example during a received burst.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Worst over the corners
     - Row
   * - Settled level, 30 mVpp input
     - -1.01 dB (ss_n40C_1v62)
     - ``agc_level_weak``, within 2.5 dB
   * - Settled level, 200 mVpp input
     - +0.50 dB (ss_085C_1v62)
     - ``agc_level_strong``, within 2.5 dB
   * - Attack, 30 to 200 mVpp, to within 2.5 dB
     - 6.2 us (ss_n40C_1v62)
     - ``agc_attack``, at most 10 us
   * - Decay, 200 to 30 mVpp, to within 2.5 dB
     - 10.0 us (ss_n40C_1v62)
     - ``agc_decay``, at most 40 us
   * - Settled ripple over 5 us
     - 0.74 dB (ss_n40C_1v62)
     - ``agc_ripple``, at most 1 dB
   * - Largest gain step per code, 20 to -20 dB
     - 0.95 dB (ff_n40C_1v98)
     - ``agc_step``, at most 1 dB
   * - Settled level, 200 mVpp at 2 MHz and at 20 MHz
     - +0.24 dB (tt_027C_1v80) and +0.52 dB (ss_n40C_1v62)
     - ``agc_tone_low_level`` and ``agc_tone_high_level``, within 2.5 dB
   * - Settled ripple at 2 MHz and at 20 MHz
     - 0.003 dB (ss_085C_1v62) and 0.045 dB (ff_n40C_1v98)
     - ``agc_tone_low_ripple`` and ``agc_tone_high_ripple``, at most 1 dB
   * - Outputs' DC, outside 2 us after each input step
     - -127.2 mV (ss_n40C_1v62), not met
     - ``agc_dc``, within 40 mV

The figures are from the ``agc``, ``agc_tone`` and ``agc_sweep`` benches of
the sign-off run named under Performance, with a 15 mV input offset in the
``agc`` and ``agc_tone`` benches. Keep
the input within 30 to 200 mVpp. Below 30 mVpp the maximum gain can't reach
the target, and above 200 mVpp the loop sets the gain below +6 dB, where the
gain stage's input pair runs in weak inversion and HD3 grows quickly. HD3 at
400 mVpp of output against the gain, at 10 MHz and tt_027C_1v80, is given
below (``hd3`` bench with ``gain_set`` at each value, ``signoff sim`` of
2026-12-23, transistors, core extracted). The project row ``hd3_mid``, -40 dBc
at +6 dB, is not met at any corner (see ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Gain at 10 MHz
     - HD3
   * - 25.2 dB (VCTRL 0.2 V)
     - -52.8 dBc
   * - 20 dB
     - -52.4 dBc
   * - 15 dB
     - -60.9 dBc
   * - 10 dB
     - -43.2 dBc
   * - 6 dB
     - -32.8 dBc
   * - 3 dB
     - -28.0 dBc

Every gain change moves the outputs' DC, because the gain stage's share of the
input offset changes with its gain. The fast-settle pulses after large growing
steps remove most of it, but each large step on the slope of the gain curve
still moves the mean of its own tone period by the DC step and by up to the
amplitude step over pi. With the 15 mV input offset the worst tone period
outside 2 us after an input step reads 72 to 127 mV in magnitude over the
corners in the sign-off run named under Performance, against -160 to -182 mV before the pulses were added. In the last
5 us before each input step the DC reads at most 20 mV at three corners and up
to 62 mV at ss_n40C_1v62, where the slow loop is still removing the DC of the
search's last decays. The detector is AC-coupled, so the loop does not see
that transient, but the ADC does.

The loop holds the level of tones from 2 to 20 MHz within 2.5 dB of the target
with a ripple under 0.05 dB at every corner in the same run. At 2 MHz it
settles last, because each decay waits for three quiet windows (1.2 us), so
allow up to 16 us after READY there (``agc_tone`` runs of 2026-12-23 ending at
18 us, core extracted).

The gain DAC's span is fixed to VDD. At 1.62 V, code 0 lies at 0.486 V and code
255 at 1.2145 V at every corner, and the least step between codes is 2.82 mV
(``dac`` bench, the DAC alone).

Performance
-----------

Every row of the specification and of the project is listed below with its
worst figure over the corners. The table was generated by
``scripts/datasheet_table.py --extracted "every analog block" --rest
"top-level wiring typed"`` from ``spec/table.md`` of the sign-off run
``signoff run signoff/signalgain.toml`` of the clean-clone CI run of
2026-12-24 on this revision, which ended in SIGNOFF OPEN with ``hd3_mid``
and ``agc_dc`` failing. Transistor rows
simulate every analog block from its extracted layout (Magic, capacitance
only, parallel fingers merged into multi-finger devices), with the top-level
wiring typed in from the extracted analog top. The model rows compare the
Python model with those transistors. The logic rows come from the logic's
testbenches and from the kit's OpenROAD flow. The ``agc`` and ``agc_tone``
rows run both logic netlists in Icarus, the ``wake`` rows the controller, and
the ``power`` rows run both as transistors. The ``agc_trip`` rows simulate
the detector alone and the ``dac`` rows the DAC alone. Signoff reports a row
as "met on the schematic" whenever any cell of the run has no layout, here
the logic.

.. list-table::
   :header-rows: 1

   * - Row
     - Description
     - Limit
     - Worst
     - At
     - Status
     - Source
   * - gain_max
     - Gain at 0.2 V control, 1 MHz
     - at least 20 dB
     - 23.879 dB
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - gain_min
     - Gain at 1.2 V control, 1 MHz
     - at most -20 dB
     - -31.752 dB
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - bandwidth
     - -3 dB bandwidth at maximum gain
     - at least 80 MHz
     - 254.57 MHz
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - bandwidth_stretch
     - -3 dB bandwidth at maximum gain, stretch
     - at least 150 MHz
     - 254.57 MHz
     - ss_085C_1v62
     - met (stretch)
     - transistors, every analog block extracted, top-level wiring typed
   * - monotonic
     - Least gain drop between control steps 25 mV apart, 0.2 to 1.2 V
     - at least 0 dB
     - 0 dB
     - tt_027C_1v80
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - range_stretch
     - Gain range from 0.2 to 1.2 V control, stretch
     - at least 50 dB
     - 58.418 dB
     - ss_085C_1v62
     - met (stretch)
     - transistors, every analog block extracted, top-level wiring typed
   * - hd3
     - HD3 at 400 mVpp differential output, 10 MHz, maximum gain
     - at most -40 dBc
     - -50.704 dBc
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - noise
     - Input-referred noise at 10 MHz, maximum gain
     - at most 15 nV/rtHz
     - 3.9286 nV/rtHz
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - offset
     - Differential output offset after cancellation, maximum gain
     - at least -10, at most 10 mV
     - 3.8337 mV
     - tt_027C_1v80, 3sigma of 30 samples
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - highpass
     - High-pass corner with the loop released, maximum gain
     - at most 50 kHz
     - 28.191 kHz
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - settle
     - Worst output error 2 us after enable against its final value
     - at most 5 mV
     - 0.2802 mV
     - ff_n40C_1v98
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - loop_margin
     - Phase margin of the offset loop, released
     - at least 45 deg
     - 89.895 deg
     - ss_n40C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - loop_margin_fast
     - Phase margin of the offset loop, fast settle
     - at least 45 deg
     - 82.305 deg
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - cmfb_margin
     - Phase margin of the integrating OTA's common-mode loop
     - at least 45 deg
     - 85.207 deg
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - function_typical
     - Whole circuit with the sequencer: gain at 10 MHz after wake-up, maximum gain
     - at least 20 dB
     - 25.166 dB
     - tt_027C_1v80
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - function_corners
     - Whole circuit with the sequencer: gain at 10 MHz after wake-up, every corner
     - at least 20 dB
     - 23.733 dB
     - ff_n40C_1v98
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - power_active
     - Supply power, active
     - at most 6 mW
     - 4.5756 mW
     - tt_027C_1v80
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - power_down
     - Supply current, powered down
     - at most 1 uA
     - 0.14789 uA
     - tt_027C_1v80
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - model_high
     - Model gain error where gain is above -10 dB
     - at most 1 dB
     - 0.5985 dB
     - ss_n40C_1v62
     - met
     - model against transistors
   * - model_low
     - Model gain error where gain is at or below -10 dB
     - at most 2 dB
     - 0.9623 dB
     - ss_085C_1v62
     - met
     - model against transistors
   * - logic_bench
     - Sequencer bench failures against its model
     - at most 0
     - 0
     - tt_027C_1v80
     - met
     - RTL and synthesised netlist, Icarus
   * - logic_reset
     - Unknown sequencer outputs after reset
     - at most 0
     - 0
     - tt_027C_1v80
     - met
     - RTL and synthesised netlist, Icarus
   * - logic_route
     - Routing violations of the sequencer
     - at most 0
     - 0
     - tt_027C_1v80
     - met
     - routed layout, OpenROAD
   * - logic_setup_slow
     - Sequencer setup slack, slow corner, 5% derate
     - at least 0 ns
     - 58.223 ns
     - tt_027C_1v80
     - met
     - routed layout, OpenROAD
   * - logic_hold_slow
     - Sequencer hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.6282 ns
     - tt_027C_1v80
     - met
     - routed layout, OpenROAD
   * - logic_setup_fast
     - Sequencer setup slack, fast corner, 5% derate
     - at least 0 ns
     - 59.207 ns
     - tt_027C_1v80
     - met
     - routed layout, OpenROAD
   * - logic_hold_fast
     - Sequencer hold slack, fast corner, 5% derate
     - at least 0 ns
     - 0.1563 ns
     - tt_027C_1v80
     - met
     - routed layout, OpenROAD
   * - wake_final
     - Differential output after wake-up with the 3-sigma input offset
     - at least -10, at most 10 mV
     - 0.66757 mV
     - ss_085C_1v62
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - noise_load_counted
     - Input-referred noise of the gain stage loads, which must be simulated as noisy
     - at least 0.1 nV/rtHz
     - 0.57198 nV/rtHz
     - ss_n40C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - release
     - FAST falls and READY rises after EN, in the whole-circuit wake-up
     - at least 1.6, at most 1.7 us
     - 1.6374 us
     - ff_n40C_1v98
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - settle_cold_high_supply
     - Output within 5 mV of its final value from 2 us after EN, slow devices with high passives at -40 C and 1.98 V, waking from a long power-down
     - at most 5 mV
     - 0.1907 mV
     - ss_n40C_1v62 vdd=1.98
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - gain_max_hot_low
     - Gain at 0.2 V control, 1 MHz, at 85 C and 1.62 V with each corner's devices and passives, held 1 dB above the specification's 20 dB
     - at least 21 dB
     - 21.796 dB
     - ff_n40C_1v98 temp=85 vdd=1.62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - headroom
     - Least saturation margin (vds - vdsat) over the biased devices of the signal path, tails, sinks and OTA, at both ends of the control range
     - at least 50 mV
     - 83.36 mV
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - gain_cm_max
     - Gain at 0.2 V control, 1 MHz, with the input common mode at 0.85 V, the low end of the gain window
     - at least 20 dB
     - 23.834 dB
     - ff_n40C_1v98 cm_spread=0.05
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - gain_cm_min
     - Gain at 1.2 V control, 1 MHz, with the input common mode at 0.95 V, the high end of the gain window
     - at most -20 dB
     - -22.227 dB
     - ss_085C_1v62 cm_spread=0.05
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_level_weak
     - Settled output amplitude in loop mode for a 30 mVpp input at 10 MHz with the 15 mV input offset, against 400 mVpp times VDD over 1.8 V
     - at least -2.5, at most 2.5 dB
     - -0.848 dB
     - tt_027C_1v80
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_level_strong
     - Settled output amplitude in loop mode for a 200 mVpp input at 10 MHz with the 15 mV input offset, against 400 mVpp times VDD over 1.8 V
     - at least -2.5, at most 2.5 dB
     - 0.682 dB
     - ss_085C_1v62
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_attack
     - Time from the 30 to 200 mVpp step until the output stays within 2.5 dB of the target
     - at most 10 us
     - 6.2 us
     - ss_n40C_1v62
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_decay
     - Time from the 200 to 30 mVpp step until the output stays within 2.5 dB of the target
     - at most 40 us
     - 10 us
     - ss_n40C_1v62
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_ripple
     - Peak-to-peak variation of the settled output amplitude over 5 us, worst of the three settled windows
     - at most 1 dB
     - 0.719 dB
     - ss_n40C_1v62
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_code_gain_max
     - Gain at 1 MHz at loop code 0
     - at least 20 dB
     - 23.877 dB
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_code_gain_min
     - Gain at 1 MHz at loop code 255
     - at most -20 dB
     - -34.743 dB
     - ss_085C_1v62
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_step
     - Largest gain step between adjacent loop codes with an end between 20 and -20 dB
     - at most 1 dB
     - 0.9577 dB
     - ff_n40C_1v98
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_monotonic
     - Least gain drop between adjacent loop codes, at 0.001 dB resolution
     - at least 0 dB
     - 0 dB
     - tt_027C_1v80
     - met
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_trip_high
     - Trip amplitude of the high comparator against 200 mV times VDD over 1.8 V, +1 dB, differential peak at 10 MHz
     - at least -0.5, at most 0.5 dB
     - 0.066507 dB
     - ss_085C_1v62
     - met
     - transistors, agc_det alone, extracted
   * - agc_trip_low
     - Trip amplitude of the low comparator against 200 mV times VDD over 1.8 V, -1 dB, differential peak at 10 MHz
     - at least -0.5, at most 0.5 dB
     - 0.076511 dB
     - ss_085C_1v62
     - met
     - transistors, agc_det alone, extracted
   * - agc_trip_high_mismatch
     - Trip amplitude of the high comparator against its nominal, every one of 30 mismatch samples
     - at least -0.5, at most 0.5 dB
     - 0.16628 dB
     - tt_027C_1v80 sample 30
     - met
     - transistors, agc_det alone, extracted
   * - agc_trip_low_mismatch
     - Trip amplitude of the low comparator against its nominal, every one of 30 mismatch samples
     - at least -0.5, at most 0.5 dB
     - -0.3036 dB
     - tt_027C_1v80 sample 18
     - met
     - transistors, agc_det alone, extracted
   * - hd3_mid
     - HD3 at 400 mVpp differential output, 10 MHz, with the gain set to +6 dB at 10 MHz, where the loop holds a 200 mVpp input
     - at most -40 dBc
     - -29.443 dBc
     - ss_n40C_1v62 gain_set=6
     - missed
     - transistors, every analog block extracted, top-level wiring typed
   * - power_loop
     - Supply power, active, in loop mode
     - at most 6 mW
     - 4.7634 mW
     - tt_027C_1v80 agc=1
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed
   * - agc_dc
     - Largest DC difference of the outputs in loop mode, mean over each tone period, outside the 2 us after each input step, with the 15 mV input offset
     - at least -40, at most 40 mV
     - -135.38 mV
     - ss_n40C_1v62
     - missed on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_tone_low_level
     - Settled output amplitude in loop mode for a 200 mVpp input at 2 MHz, on from READY, against 400 mVpp times VDD over 1.8 V
     - at least -2.5, at most 2.5 dB
     - 0.346 dB
     - ss_n40C_1v62 stop=2.2e-05 tone=2000000.0
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_tone_low_ripple
     - Peak-to-peak variation of the settled output amplitude over the last 5 us, 200 mVpp input at 2 MHz
     - at most 1 dB
     - 0.004 dB
     - ss_085C_1v62 stop=2.2e-05 tone=2000000.0
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_tone_high_level
     - Settled output amplitude in loop mode for a 200 mVpp input at 20 MHz, on from READY, against 400 mVpp times VDD over 1.8 V
     - at least -2.5, at most 2.5 dB
     - 0.809 dB
     - ss_n40C_1v62 tone=20000000.0
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - agc_tone_high_ripple
     - Peak-to-peak variation of the settled output amplitude over the last 5 us, 200 mVpp input at 20 MHz
     - at most 1 dB
     - 0.049 dB
     - ss_085C_1v62 tone=20000000.0
     - met on the schematic
     - transistors, every analog block extracted, top-level wiring typed, controller in Icarus
   * - dac_monotonic
     - Least rise of the gain DAC's output between adjacent codes, the DAC alone on the steering gates' load
     - at least 0 mV
     - 2.53 mV
     - ss_085C_1v62
     - met
     - transistors, gain_dac alone, extracted
   * - dac_code0
     - Gain DAC output at code 0 with a 1.62 V supply, inside the flat top of the gain curve
     - at most 0.5 V
     - 0.48239 V
     - ss_085C_1v62 vdd=1.62
     - met
     - transistors, gain_dac alone, extracted
   * - dac_code255
     - Gain DAC output at code 255 with a 1.62 V supply, past the gain curve's -20 dB point
     - at least 1.2 V
     - 1.2153 V
     - ss_085C_1v62 vdd=1.62
     - met
     - transistors, gain_dac alone, extracted

Model and transistors
---------------------

The model (``model/signalgain.py``) takes its parameters from simulations of
each block alone at the same corner, with the same netlists, and never from
the gain curve that it is compared with. The gain stage's split of its tail
between the input and steering pairs is solved from a four-parameter
all-region law fitted to one finger of the pair device. The gain is the input
pair's gm times the stage's output resistance, times the post-amplifier's gain
and the follower's loss. The bandwidth follows from four poles, each a
resistance against a node's capacitance, and the noise from each
stage's input-referred density. HD3 comes from the static large-signal curves
of the three stages, so it leaves out every capacitance. The offset is the
integrator's own input offset, from 40 mismatch copies of its devices, plus
what the loop leaves of the gain stage pair's offset.

The figures below are from the ``model`` bench of the same sign-off run, with
the transistor figures of the same run beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - Gain at 0.2 V, model (dB)
     - 25.07
     - 26.35
     - 28.06
     - 23.64
   * - Gain at 0.2 V, transistors (dB)
     - 25.28
     - 26.53
     - 28.29
     - 24.05
   * - Bandwidth, model (MHz)
     - 365.3
     - 298.2
     - 366.4
     - 448.7
   * - Bandwidth, transistors (MHz)
     - 366.4
     - 298.8
     - 366.6
     - 450.3
   * - Input noise at 10 MHz, model (nV/rtHz)
     - 3.33
     - 3.99
     - 2.67
     - 2.68
   * - Input noise at 10 MHz, transistors (nV/rtHz)
     - 3.28
     - 3.94
     - 2.63
     - 2.59
   * - HD3 at 400 mVpp, model, static (dBc)
     - -50.8
     - -52.4
     - -52.2
     - -48.5
   * - HD3 at 400 mVpp and 10 MHz, transistors (dBc)
     - -52.8
     - -53.2
     - -53.4
     - -51.2
   * - Output offset, 3 sigma, model (mV)
     - 4.6
     - 4.5
     - 4.5
     - 4.7

The transistors' offset over 30 mismatch samples at tt_027C_1v80 spans -2.85
to 3.42 mV at 3 sigma about the mean. The model's HD3 reads about 2 dB worse
than the transistors' at every corner.

``make records`` runs the model bench at three corners and three temperatures
and records the agreement, gain at 5 mV steps, HD3 against swing and gain, and
noise against gain in ``doc/model_records.rst``.

Curves
------

Every curve below was drawn by ``make datasheet`` (``scripts/datasheet_plots.py``)
from the same sign-off run.

.. figure:: images/datasheet_gain.png
   :alt: Gain against VCTRL at the four corners

   Gain at 1 MHz against VCTRL, transistors (dots) and model (lines).

.. figure:: images/datasheet_response.png
   :alt: Frequency response at maximum and minimum gain

   Frequency response at VCTRL 0.2 V and 1.2 V, transistors.

.. figure:: images/datasheet_hd3.png
   :alt: HD3 against output swing

   HD3 at maximum gain against differential output swing, model (lines) and
   transistors at 400 mVpp and 10 MHz (dots).

.. figure:: images/datasheet_noise.png
   :alt: Input-referred noise against frequency

   Input-referred noise density at maximum gain, transistors.

.. figure:: images/datasheet_wake.png
   :alt: Wake-up transient with READY

   Differential output and READY after EN rises at 1.014 us, with a 15 mV
   input offset, transistors.

.. figure:: images/datasheet_agc.png
   :alt: Loop mode output level and gain code against time

   Output level against the target, one point per tone period (solid), and
   the gain code (dotted) in loop mode, transistors with the controller's
   netlist in Icarus. The grey band is the 2.5 dB of the level rows.

Logic
-----

The logic's testbenches run in Icarus against behavioural reference models, on
the RTL and on the netlists that Yosys makes from it. The sequencer's
(``benches/wake_seq_tb.sv``) raises and drops EN at 46 phases of CLK, at least
3 ns from either clock edge, drops EN during the count and after release,
forces every one of the 64 states of the synchroniser and counter with EN
high, and starts with every register unknown. The gain controller's
(``benches/agc_ctrl_tb.sv``) sets the detector's flags at any phase, checks the
attack and decay steps, saturation at 0 and 255, HOLD raised and dropped in
every cycle of the window, AGC changed while EN is high, the code held at 0
before READY and in VCTRL mode, and CLEAR's timing, and runs 400 windows of
random levels. In the sign-off run the sequencer's passed 203 cases on the RTL and 139 on
the netlist, and the controller's 36 on each, with no failure,
and saw no unknown output after EN first fell.

The flow (``scripts/seq_flow.py``) takes both modules under one wrapper
(``rtl/signalgain_logic.sv``) through the kit's stock OpenROAD flow for
sky130hd, repaired and timed at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners with a 10 MHz clock and a 5 % derate. It stops
after routing and the final reports, since the flow's own LVS target fails as
installed. In the sign-off run the routed block had no routing DRC marker,
antenna, slew, capacitance or fanout violation. Its worst setup slack was
57.58 ns (slow) and 58.98 ns (fast), and its worst hold slack 0.617 ns
(slow) and 0.152 ns (fast).

Usage notes
-----------

The -20 dB minimum gain holds at 1 MHz. At VCTRL 1.2 V the gain rises with
frequency through the pairs' gate-drain capacitance and crosses -20 dB between
159 MHz (ss, 85 C, 1.62 V) and 356 MHz (ff, -40 C, 1.98 V), peaking at -15 to
-18 dB near 0.5 to 0.75 GHz in the sign-off run's ``ac`` bench.

HD3 is specified at maximum gain. At gain settings near 0 dB the input pair
runs in weak inversion and its distortion grows quickly with swing, so the
model gives -30 dBc at 100 mVpp output at VCTRL 1.0 V (``doc/model_records.rst``,
model, static). The input-referred noise likewise rises as the gain falls.
