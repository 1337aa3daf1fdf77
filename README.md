# Signalgain

Signalgain is a SKY130 hard macro for the baseband of a radio receiver. It is a differential variable-gain amplifier placed ahead of the channel ADC, with one analog control voltage that sets the gain continuously from +20 dB at 0.2 V to -20 dB at 1.2 V. The gain is tuned by pseudo-current steering (Kong et al., Wideband Variable-Gain Amplifiers Based on a Pseudo-Current-Steering Gain-Tuning Technique, Section III.C). A DC-offset-cancellation loop, a bias mirror, a low-threshold source-follower output for 2 pF per side, power-down and a synthesised wake-up sequencer complete it. The macro runs from one 1.62 to 1.98 V supply over -40 to 85 C.

The macro has two modes, chosen by AGC when EN rises. In VCTRL mode the VCTRL pin sets the gain, as in the first circuit. In loop mode an on-chip gain-control loop holds the output at the level of the HD3 row, 400 mVpp differential times VDD over 1.8 V, for 10 MHz inputs of 30 to 200 mVpp: a detector on the outputs, a synthesised controller and a DAC on the steering gates.

```
          VCTRL --> gain_dac (pass gate in VCTRL mode) --VG   SETTLE
                        ^ GAIN[7:0]                    |        |
 INP --> vga_stage --VP/VN--> post_amp --AP/AN--> out_buffer --+--> OUTP
 INN -->  (steering)           (R loads)           (LVT SF)    +--> OUTN
            ^                                                  |
            +-------------- dcoc (integrating OTA) <-----------+
                                                               |
         agc_ctrl <-- HIGH, LOW -- agc_det (AC-coupled comparators, flag latches)
 IBIAS --> bias_gen --> every tail and sink, off while EN is low
 CLK, EN --> wake_seq --> FAST, READY --> agc_ctrl (AGC, HOLD) --> GAIN, CLEAR, LOOP, SETTLE
```

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the macro for its users, with the worst figure of every row, the model's figures beside the transistors' and the main curves.

Every analog block is drawn, and every transistor bench below simulates its extracted layout (Magic, capacitance only). In these benches each block's parallel fingers are merged into multi-finger devices with their summed junctions (`scripts/merge_fingers.py`), which moved the `ac` figures at tt_027C_1v80 by under 0.15 % against the unmerged extraction in `signoff sim` runs of 2026-12-24 and halved the run time. The top level is the schematic with the capacitance that the extracted analog top puts on each of its nets typed in (section Layout), and the loop and power benches run the logic as its synthesised netlists. The figures were made by the sign-off run `signoff run signoff/signalgain.toml` of the clean-clone CI run of 2026-12-24, on the circuits, benches and configuration of this revision, which ended in SIGNOFF OPEN with `hd3_mid` and `agc_dc` failing, each listed in `signoff/pending`. The row `settle_cold_high_supply` stands in the ss_n40C_1v62 column but is run at 1.98 V. The table was generated from that run's `build/signoff/signalgain/spec/values.csv` by `scripts/results_table.py --extracted "every analog block" --rest "top-level wiring typed"`, with `--source` naming the rows that come from other sources. The offset and `_mismatch` rows are the range of 30 mismatch samples at the typical corner (3 sigma about the mean for offset, every sample for the trip rows), and the power rows are specified at the typical corner only.

Against the clean-clone CI run of 2026-12-23, in which only `vga_stage` and `post_amp` were drawn, drawing the other blocks moved the first mode's rows as follows (the four sign-off corners, both runs' `values.csv`). The bandwidth fell from 295 to 445 MHz to 255 to 383 MHz, the high-pass corner from 22.0 to 30.1 kHz to 20.7 to 28.2 kHz, and the common-mode margin from 68 to 76 degrees to 59 to 69 degrees. The settling error after wake-up rose from 0.07 to 0.63 mV to 0.89 to 13.6 mV, before the offset OTA's mend below.

The offset OTA's first-stage common-mode resistors are 250 kohm, so that stage's common mode follows its outputs through a wake from power-down (note on settling after a long power-down at slow devices and -40 C). Against the clean-clone CI run recorded before that mend, `settle` and `cmfb_margin` rose to the figures above, the offset's range moved from -3.51 to 3.26 mV to -3.52 to 3.83 mV and `wake_final` from -0.30 to 0.54 mV to 0.28 to 0.67 mV, and the loop margins, the noise, the powered-down current, the model's errors, `gain_max_hot_low`, `headroom` and the loop rows moved only in their last digits. `agc_dc` stays missed, with 135.4 mV at worst. Every other row gave the same figure to the printed digit.

| Row | Unit | tt_027C_1v80 | ss_085C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 | Source |
|---|---|---|---|---|---|---|
| gain_max | dB | 25.27 | 26.67 | 28.46 | 23.88 | every analog block extracted, top-level wiring typed |
| gain_min | dB | -42.98 | -31.75 | -56.86 | -59.67 | every analog block extracted, top-level wiring typed |
| bandwidth | MHz | 311.6 | 254.6 | 312 | 382.5 | every analog block extracted, top-level wiring typed |
| bandwidth_stretch | MHz | 311.6 | 254.6 | 312 | 382.5 | every analog block extracted, top-level wiring typed |
| monotonic | dB | 0 | 0 | 0 | 0 | every analog block extracted, top-level wiring typed |
| range_stretch | dB | 68.26 | 58.42 | 85.32 | 83.55 | every analog block extracted, top-level wiring typed |
| hd3 | dBc | -52.77 | -53.38 | -53.74 | -50.7 | every analog block extracted, top-level wiring typed |
| noise | nV/rtHz | 3.314 | 3.929 | 2.613 | 2.662 | every analog block extracted, top-level wiring typed |
| offset | mV | -3.521 to 3.834 |  |  |  | every analog block extracted, top-level wiring typed |
| highpass | kHz | 23.86 | 20.7 | 23.77 | 28.19 | every analog block extracted, top-level wiring typed |
| settle | mV | 0.1169 | 0.03301 | 0.2241 | 0.2802 | every analog block extracted, top-level wiring typed |
| loop_margin | deg | 89.9 | 89.94 | 89.9 | 89.92 | every analog block extracted, top-level wiring typed |
| loop_margin_fast | deg | 82.88 | 82.31 | 82.93 | 83.35 | every analog block extracted, top-level wiring typed |
| cmfb_margin | deg | 88.02 | 91.56 | 91.67 | 85.21 | every analog block extracted, top-level wiring typed |
| function_typical | dB | 25.17 |  |  |  | every analog block extracted, top-level wiring typed |
| function_corners | dB | 25.17 | 26.58 | 28.31 | 23.73 | every analog block extracted, top-level wiring typed |
| power_active | mW | 4.576 |  |  |  | every analog block extracted, top-level wiring typed |
| power_down | uA | 0.1479 |  |  |  | every analog block extracted, top-level wiring typed |
| model_high | dB | 0.4932 | 0.5821 | 0.5985 | 0.5029 | model against the transistors |
| model_low | dB | 0.9416 | 0.9623 | 0.8217 | 0.8225 | model against the transistors |
| logic_bench |  | 0 |  |  |  | RTL and synthesised netlists, Icarus |
| logic_reset |  | 0 |  |  |  | RTL and synthesised netlists, Icarus |
| logic_route |  | 0 |  |  |  | routed layout, OpenROAD |
| logic_setup_slow | ns | 58.22 |  |  |  | routed layout, OpenROAD |
| logic_hold_slow | ns | 0.6282 |  |  |  | routed layout, OpenROAD |
| logic_setup_fast | ns | 59.21 |  |  |  | routed layout, OpenROAD |
| logic_hold_fast | ns | 0.1563 |  |  |  | routed layout, OpenROAD |
| wake_final | mV | 0.3075 | 0.6676 | 0.3818 | 0.2845 | every analog block extracted, top-level wiring typed |
| noise_load_counted | nV/rtHz | 0.7787 | 0.8767 | 0.572 | 0.6601 | every analog block extracted, top-level wiring typed |
| release | us | 1.638 | 1.638 | 1.638 | 1.637 | every analog block extracted, top-level wiring typed |
| settle_cold_high_supply | mV |  |  | 0.1907 |  | every analog block extracted, top-level wiring typed |
| gain_max_hot_low | dB | 24.28 | 26.67 | 26.67 | 21.8 | every analog block extracted, top-level wiring typed |
| headroom | mV | 189.2 | 83.36 | 122.1 | 92.96 | every analog block extracted, top-level wiring typed |
| gain_cm_max | dB | 25.22 | 26.6 | 28.37 | 23.83 | every analog block extracted, top-level wiring typed |
| gain_cm_min | dB | -31.55 | -22.23 | -42.59 | -45.48 | every analog block extracted, top-level wiring typed |
| agc_level_weak | dB | -0.848 | -0.553 | -0.77 | -0.527 | every analog block extracted, top-level wiring typed |
| agc_level_strong | dB | -0.643 | 0.682 | -0.29 | 0.114 | every analog block extracted, top-level wiring typed |
| agc_attack | us | 4.9 | 3.3 | 6.2 | 5.8 | every analog block extracted, top-level wiring typed |
| agc_decay | us | 8.8 | 7.6 | 10 | 7.2 | every analog block extracted, top-level wiring typed |
| agc_ripple | dB | 0.012 | 0.013 | 0.719 | 0.011 | every analog block extracted, top-level wiring typed |
| agc_code_gain_max | dB | 25.27 | 26.66 | 28.46 | 23.88 | every analog block extracted, top-level wiring typed |
| agc_code_gain_min | dB | -66.85 | -34.74 | -60.41 | -70.34 | every analog block extracted, top-level wiring typed |
| agc_step | dB | 0.7112 | 0.5477 | 0.8242 | 0.9577 | every analog block extracted, top-level wiring typed |
| agc_monotonic | dB | 0 | 0 | 0 | 0 | every analog block extracted, top-level wiring typed |
| agc_trip_high | dB | 0.006272 | 0.06651 | 0.0465 | -0.03389 | agc_det alone, extracted |
| agc_trip_low | dB | -0.003502 | 0.07651 | 0.0366 | -0.024 | agc_det alone, extracted |
| agc_trip_high_mismatch | dB | -0.09372 to 0.1663 |  |  |  | agc_det alone, extracted |
| agc_trip_low_mismatch | dB | -0.3036 to 0.2364 |  |  |  | agc_det alone, extracted |
| hd3_mid | dBc | -32.8 | -34.24 | -29.44 | -31.55 | every analog block extracted, top-level wiring typed |
| power_loop | mW | 4.763 |  |  |  | every analog block extracted, top-level wiring typed |
| agc_dc | mV | 75.77 | 91.84 | -135.4 | -103.2 | every analog block extracted, top-level wiring typed |
| agc_tone_low_level | dB | -0.067 | 0.267 | 0.346 | 0.084 | every analog block extracted, top-level wiring typed |
| agc_tone_low_ripple | dB | 0.001 | 0.004 | 0.002 | 0.003 | every analog block extracted, top-level wiring typed |
| agc_tone_high_level | dB | -0.225 | 0.117 | 0.809 | -0.073 | every analog block extracted, top-level wiring typed |
| agc_tone_high_ripple | dB | 0.043 | 0.049 | 0.047 | 0.045 | every analog block extracted, top-level wiring typed |
| dac_monotonic | mV | 2.85 | 2.53 | 2.558 | 3.16 | gain_dac alone, extracted |
| dac_code0 | V | 0.4819 | 0.4824 | 0.4817 | 0.4813 | gain_dac alone, extracted |
| dac_code255 | V | 1.215 | 1.215 | 1.215 | 1.215 | gain_dac alone, extracted |

The model rows compare the Python model, built from simulations of each block alone, with the whole circuit's gain at 41 control steps. The logic rows run once, from the Icarus testbenches of both modules and from the kit's OpenROAD flow on both, and stand under tt_027C_1v80, where the specification places them. The `agc` and `agc_tone` rows come from the whole circuit with both logic netlists in Icarus (section Simulating the logic), the `agc_sweep` rows from the analog top with the code driven by the bench, and the `agc_trip` rows from the detector alone, on the out_buffer's output resistance.

In VCTRL mode the first mode's rows stay close to what they gave before the loop was added, and every one is still met. The loop's blocks load the circuit: the detector's coupling capacitors and the DAC's pass gates take the bandwidth from 366.4 to 362.1 MHz at tt_027C_1v80 and from 298.8 to 295.3 MHz at ss_085C_1v62, and the controller's cells and the loop's switches add 85 nA of leakage to the powered-down current (0.100 to 0.186 uA). The settling error moved by up to 0.007 mV (0.153 to 0.159 mV at tt_027C_1v80), the model's errors by up to 0.003 dB, and the high-pass corner, the offset, `wake_final`, `function_corners` and `gain_max_hot_low` in their third or fourth digit. The logic's slacks changed with the larger routed block (setup 76.05 to 57.58 ns at the slow corner). The other rows are the same to the printed digit.

Against the clean-clone CI run of the landed loop on 2026-12-23, the search controller, which drives the offset loop's fast-settle pin through SETTLE, and the `wake` bench's solver settings moved the first mode's rows only in their last digits: `settle` by at most 5.5 uV, `release` by at most 0.5 ns, `function_corners` by at most 0.006 dB and `wake_final` by at most 0.1 uV. `power_down` moved from 0.185 to 0.147 uA because its bench now starts powered down instead of averaging the outputs' drift 20 us after an active run (note on the power bench miscounting), and `power_loop` from 4.764 to 4.765 mW with the controller's 141 cells. Against the CI run recorded before this revision, with the 108-cell controller, every row of the first mode gave the same figure to the printed digit except `power_down` (0.1457 to 0.1471 uA, the leakage of the larger controller's cells in the `power` bench). The logic's slacks grew (setup 57.58 to 58.39 ns at the slow corner).

`signoff/pending` holds four items. `hd3_mid` is missed because at +6 dB the gain stage's steered input pair runs in weak inversion and distorts a 200 mVpp input, and three recorded attempts (the note on HD3 at mid gain in `doc/failures/`) came no closer than -34 dBc against -40 dBc. `agc_dc` is missed because every large code step on the slope of the gain curve moves its own tone period's mean, and three recorded controllers came no closer than -52 to -77 mV against 40 mV (section Loop mode, and the note on the gain loop step sized as a search). The `headroom` row misses its 50 mV at one crossing (`doc/crossings.rst`), 40.1 mV at fast devices, 85 C and 1.62 V with high resistors. The controller's 141 cells exceed the plan's budget of under 100.

The sign-off plants eight faults, each a patch in `tests/faults/` applied to a copy of the project, and the CI run recorded below caught each one. In the circuits, `steering_standard_vt` (the steering pair drawn and simulated as the standard-threshold device) fails `gain_min`, `buffer_skips_post_amp` (the output buffer wired to the gain stage outputs at the level above the blocks) fails `model_high`, because the model built from the blocks alone still counts the lost post-amplifier, and `dac_bits_swapped` (bits 5 and 6 of the gain DAC swapped at their buffers) fails `dac_monotonic` on the DAC alone. In the layout, `steering_part_swapped` (one steering part on the wrong output) fails LVS in `signoff/vga_stage.toml`, and `dcoc_input_fingers_swapped` (one gate finger of the offset OTA's input pair driven from the other input) fails LVS in `signoff/dcoc.toml`. In the logic, `wake_seq_count_short` (the sequencer's terminal count one short), `agc_hold_ignored` (the controller stepping the code while HOLD is high) and `agc_settle_never` (the controller's fast-settle pulse never issued) fail `logic_bench`.

| Row | Limit |
|---|---|
| gain_max, function_typical, function_corners | at least 20 dB |
| gain_min | at most -20 dB |
| bandwidth | at least 80 MHz (stretch 150 MHz) |
| monotonic | at least 0 dB per 25 mV step, at 0.001 dB resolution |
| range_stretch | at least 50 dB (stretch) |
| hd3 | at most -40 dBc at 400 mVpp differential output, 10 MHz |
| noise | at most 15 nV/rtHz input-referred at 10 MHz |
| offset | within 10 mV at 3 sigma |
| highpass | at most 50 kHz |
| settle | at most 5 mV from the final value, from 2 us after EN |
| settle_cold_high_supply | the same at slow devices with high resistors and capacitors, -40 C and 1.98 V, waking from a long power-down |
| loop_margin, loop_margin_fast, cmfb_margin | at least 45 degrees |
| model_high, model_low | model gain within 1 dB of the transistors where their gain is above -10 dB, within 2 dB at or below it |
| logic_bench, logic_reset, logic_route | no testbench failure, no unknown output after reset, no routing violation |
| logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast | no negative slack at the slow and fast corners with a 5% derate |
| power_active, power_down | at most 6 mW, at most 1 uA |
| wake_final | within 10 mV, with a 15 mV input offset |
| noise_load_counted | above 0.1 nV/rtHz, so the gain stage loads are simulated as noisy |
| release | FAST falls and READY rises 1.6 to 1.7 us after EN |
| gain_max_hot_low | at least 21 dB at 85 C and 1.62 V with each corner's devices and passives, 1 dB above the specification's limit |
| headroom | at least 50 mV of saturation margin (vds less vdsat) in every biased device of the signal path, tails, sinks and OTA |
| gain_cm_max, gain_cm_min | at least 20 dB at 0.2 V control with 0.85 V input common mode, at most -20 dB at 1.2 V with 0.95 V |
| agc_level_weak, agc_level_strong | settled output within 2.5 dB of 400 mVpp times VDD over 1.8 V, for 30 and 200 mVpp inputs at 10 MHz with a 15 mV input offset |
| agc_attack, agc_decay | at most 10 us after the 30 to 200 mVpp step, at most 40 us after the step back, to within 2.5 dB of the target |
| agc_ripple | at most 1 dB peak to peak over 5 us of settled output |
| agc_code_gain_max, agc_code_gain_min | at least 20 dB at code 0, at most -20 dB at code 255 |
| agc_step, agc_monotonic | at most 1 dB between adjacent codes where the gain lies within 20 and -20 dB, at least 0 dB drop per code at 0.001 dB resolution |
| agc_trip_high, agc_trip_low | each comparator's trip within 0.5 dB of +1 dB and -1 dB of 200 mV times VDD over 1.8 V, differential peak, at every corner, and the `_mismatch` rows over 30 samples at tt |
| hd3_mid | at most -40 dBc at 400 mVpp differential output, 10 MHz, with the gain set to +6 dB |
| power_loop | at most 6 mW active in loop mode, typical corner |
| agc_dc | outputs' DC difference, mean over each tone period, at most 40 mV either way outside the 2 us after each input step, in the `agc` bench |
| agc_tone_low_level, agc_tone_high_level | settled output within 2.5 dB of the target for a 200 mVpp tone at 2 and at 20 MHz, on from READY |
| agc_tone_low_ripple, agc_tone_high_ripple | at most 1 dB peak to peak over the last 5 us of those runs |
| dac_monotonic | every step of the gain DAC alone at least 0 mV |
| dac_code0, dac_code255 | code 0 at most 0.5 V and code 255 at least 1.2 V at 1.62 V supply |

## Loop mode

In loop mode the gain is set by an 8-bit code instead of the VCTRL pin. The detector compares the output's peak with two thresholds, the controller steps the code from the detector's flags once every evaluation window, and the DAC turns the code into the steering gates' voltage. The loop holds the output within the detector's 2 dB window around 400 mVpp times VDD over 1.8 V, for 10 MHz inputs of 30 to 200 mVpp.

| Block | Function |
|---|---|
| `gain_dac` | 8-bit DAC referenced to VDD by resistor ratios alone: bits 7 and 6 drive binary legs and bits 5 to 0 an R-2R ladder of one 168 kohm unit, with a divider that places code 0 at 0.30 VDD and code 255 at 0.75 VDD. A low-threshold pass gate joins the VCTRL pin to the steering gates in VCTRL mode, when the DAC draws no current. 60 devices. |
| `agc_det` | OUTP and OUTN AC-coupled through MIM capacitors onto bias points that differ by a resistor-ratio fraction of VDD, one pair per threshold. Each of the two continuous-time comparators sets a flag latch, HIGH at +1 dB and LOW at -1 dB of a 200 mV differential peak at 1.8 V, which the controller clears. Off with LOOP low. |
| `agc_ctrl` | Synthesised to 141 of the kit's cells, with its own clock gate and a mode latch. Runs only while EN, READY and the latched AGC are high, so in VCTRL mode and in power-down no register toggles. Its SETTLE output, the sequencer's FAST OR-ed with the controller's own fast-settle pulse, drives the offset loop. |

The controller's window is four CLK cycles. CLEAR holds both flags reset for the first two cycles, the cycle that ends as the code moves and the one after it, so the detector sees the new gain for a whole cycle before the flags are armed for the last two (200 ns). At the window's last edge both flags are sampled into one flip-flop each, and on the next edge the code is updated.

| Window seen | Code change |
|---|---|
| HIGH set | up by the step |
| LOW set, HIGH clear | none; the second such window since the last move ends a search |
| neither flag, in three windows in a row | down by the step |

The step is sized as a search. It starts at one code and doubles on each move that continues a run of two or more moves in one direction, up to 32 codes, so the flat top of the gain curve is crossed in about 4 us. A move against the last one halves the step and starts a search, in which every move halves it again until it is one code. A move of the search starts no run, so after a search the step grows again only after a further one-code move, because two codes on the steepest slope (0.81 dB a code at ss_n40C_1v62, `agc_step` in the CI run recorded below) jumped the window in a scratch run whose trips lay closer than 2 dB (note on the gain loop step sized as a search). A decay waits for three quiet windows, which hold a negative peak of a 2 MHz tone at any phase, while two can miss it. HOLD freezes the code and every count. The code is 0 while EN is low, in VCTRL mode and until READY rises, so the offset loop's fast settle sees the same gain in both modes. A flag that can't move the code (HIGH at 255, a decay at 0) changes no count.

A gain change moves the output's DC by the input offset at the pair times the change of the gain stage's gain, and the slow offset loop removes it with its time constant of about 6 us. The controller therefore holds the offset loop in its fast settle (time constant near 0.12 us) for four CLK cycles after each growing step of 8 codes or more, so a run of them holds it throughout the crossing of the flat top or the response to a large input step. Steps of a search get no pulse. They land near the target, and at a low tone the fast loop follows the tone, so a release there holds up to 0.6 of a 2 MHz output's peak as DC, which the detector's AC coupling passes to the next flags. The `agc_dc` row (40 mV) is not met. Each large step on the slope of the gain curve moves the mean of the tone period in which it falls by the step of the output's DC and by up to the step of its amplitude over pi, and the search from code 0 to the weak input's code (55 to 140) takes longer than the row's 2 us guard, so its last large steps fall outside it. The controller reads 72 to 127 mV in magnitude in the CI run recorded below (gain stage and post-amplifier extracted, rest schematic). The previous controller, whose growing steps stopped at 8 codes, read -52 to -77 mV in the previous clean-clone CI run, and the landed loop without pulses -160 to -182 mV in the review's run. In the settled windows, the last 5 us before each input step, the outputs' DC reads at most 20 mV at three corners and up to 62 mV at ss_n40C_1v62, where the search's last decays come within 10 us of the window's end and the slow loop is still removing their DC (the CI run's `agc` waveforms, read period by period).

The DAC's span is fixed to VDD: code 0 lies at 0.486 V and code 255 at 1.2145 V at 1.62 V supply at every corner, and the least step between codes is 2.82 to 3.49 mV (`dac` bench, rows `dac_code0`, `dac_code255` and `dac_monotonic`, the DAC alone on its schematic). At 1.62 V about half of the codes lie on the flat top of the gain curve.

The loop regulates tones from 2 to 20 MHz: with a 200 mVpp tone on from READY the settled level lies within the rows' 2.5 dB and its ripple within 1 dB at both ends at every corner (`agc_tone` bench, rows `agc_tone_low_level`, `agc_tone_low_ripple`, `agc_tone_high_level` and `agc_tone_high_ripple`). The 2 MHz runs end at 22 us and the 20 MHz runs at 18 us, because at 2 MHz each decay of the search waits 1.2 us for its three quiet windows and the last one came as late as 16 us (ss_n40C_1v62, an 18 us `signoff sim` run of 2026-12-23, core extracted). The notes on the gain loop with fast-settle pulses and on the gain loop step sized as a search in `doc/failures/` record the controller's earlier cuts. At the three crossings where the landed loop had not settled (fast devices at 85 C and 1.62 V, and slow devices at 85 C and 1.62 V and at -40 C and 1.98 V, each with low resistors) every loop row but `agc_dc` is met: the settled ripple reads at most 0.011 dB at 10 MHz, 0.003 dB at 2 MHz and 0.044 dB at 20 MHz (`signoff sim benches/crossings.toml` runs of 2026-12-23, recorded in `doc/crossings.rst`).

### Simulating the logic

A 2 us run of the whole circuit in loop mode at ss_085C_1v62 was timed before the DAC's form was chosen, with stand-ins for the DAC and for about 80 cells of clocked logic (scratch decks on 2026-12-23, one ngspice thread each, CPU seconds of the transient analysis).

| Whole circuit with | CPU s per 2 us |
|---|---|
| nothing added | 20.2 |
| 84 kit cells toggling every CLK cycle | 176 |
| the same 84 cells held idle in reset | 145 |
| 84 cells and a tree-decoded 256-tap string DAC (767 devices) | 268 |
| 84 cells and an R-2R DAC (55 devices) | 202 |
| 42 cells toggling | 101 |
| 42 cells toggling, KLU solver | 79 |
| the R-2R DAC and the 42-cell logic's netlist in Icarus through d_cosim | 72 |

The DAC is therefore the segmented R-2R ladder. The cost of the kit's cells as transistors grows with their number whether they toggle or not, so the controller as transistors would have made the 50 us `agc` bench take over an hour a corner. The `agc` and `agc_tone` benches therefore run the gate-level netlists of both the sequencer and the controller, with the kit's cell models, in Icarus through ngspice's d_cosim, and the logic's outputs reach the analog blocks through one kit buffer each as transistors (`synth/signalgain_logic.tcl` joins the two netlists under the RTL top without synthesising them again, `scripts/cosim_wrapper.py` writes the wrapper, and `make seq` writes the copy of the top that uses it). The sequencer's 21 cells alone had taken three fifths of the run: an 8 us `agc` run at tt_027C_1v80 took 125 CPU s with them as transistors and 50 CPU s with FAST and READY from sources (scratch runs of the CI deck on 2026-12-23, core extracted), and the whole 55 us bench now takes about 430 s a corner against about 950 s (`signoff sim` runs of 2026-12-23, core extracted), with the same code sequence at every corner and the same figures to 0.001 dB, 0.01 us and 0.1 mV. The `wake` bench runs the controller in Icarus and the sequencer's cells as transistors, and the `power` bench runs both as transistors, so their leakage and switching count in both power rows. The loop benches use ngspice's default tolerance and the KLU solver, which took a whole-circuit run with the detector active from about 40 to about 20 CPU seconds per simulated microsecond (the default tolerance halved it, and KLU saved about a further sixth). Their half-step runs are recorded in the note on the loop's code sequence at half the step, in `doc/failures/`.

The `wake` bench now uses the same solver settings. With the controller in Icarus only the sequencer's cells are transistors there, and scratch runs at tt_027C_1v80 and ss_085C_1v62 on 2026-12-23 gave the same count sequence and release, and the settling error and final value to within 0.03 uV, in half the time (178 against 360 s a corner). At half its step at the four corners (note on the loop's code sequence at half the step) the settling error moved by at most 0.3 uV and the release by 0.02 ns. The `power` bench keeps reltol=1e-4, because at the default tolerance its count skipped from 6 to 15 (note on the power bench miscounting). At half its step (2.5 ns, `signoff sim` at tt_027C_1v80 on 2026-12-23, core extracted) it gave the same count sequence and release in both modes, both active powers to 0.0001 mW and the power-down current to 0.3 %. It takes the power-down current from a second run that starts powered down, with CLK running, instead of waiting 20 us for the outputs' drift after an active run. The two agree to within the drift that is left after 40 us (note on the power bench miscounting), and the powered-down start reads 0.147 uA at tt_027C_1v80 where the old bench read 0.186 uA after 20 us of drift.

## Layout

Every analog block is drawn by one Magic Tcl script in `layout/`, which places the kit's own device generators in rows and wires them with straight metal that the script writes. `layout/draw.tcl` holds the drawing steps that the scripts share. The matched devices are arranged as follows:

- `vga_stage`: the input pair and the steering pair are each split into four parts in two rows, placed ABBA over BAAB with a dummy at each end of every row, with the tail below them on the same centre line. The two 1 kohm loads are two segments each, interleaved ABBA above the pairs.
- `post_amp`: the input pair is one eight-finger device wired ABBA with dummies at both ends, the tail below it, and the two loads five segments each, interleaved.
- `out_buffer`: the followers in one row and the sinks in two rows below, each row mirrored about the centre line with a dummy at each end.
- `dcoc`: the OTA's input pair common-centroid with dummies, its load and output pairs matched the same way, the integrator resistors interleaved segment by segment, and the four 5 pF integrating capacitors in one array, P and N halves interleaved (P N over N P). Their top plates are on AP and AN, the integrator inputs.
- `bias_gen`: the reference diode beside its NMOS copy with a dummy at each end, and the PMOS diode in its own well row above.
- `gain_dac`: the resistor units in the ladder's order in one array with a dummy at each end, each leg's switches below its tap, and the bit buffers in a row below them.
- `agc_det`: each comparator's input pair placed dummy, AB, BA, dummy under its two coupling capacitors, and the two comparators mirrored about the block's centre line.

Each block has its own configuration of kind analog, `signoff/BLOCK.toml`, with the kit's KLayout DRC deck and Magic's full rules, LVS by Magic and netgen, and one row on the extracted block, loaded by its next stage, at tt_027C_1v80, ss_085C_1v62 and ff_n40C_1v98. The figures below are from the clean-clone CI run of this revision on 2026-12-24 (`signoff run -j 2 signoff/BLOCK.toml`, extracted layout).

| Block | Row | Limit | tt_027C_1v80 | ss_085C_1v62 | ff_n40C_1v98 | DRC | LVS | Area | Wiring |
|---|---|---|---|---|---|---|---|---|---|
| vga_stage | vga_gain, gain into the post_amp input at 0.2 V control, 1 MHz | at least 12.5 dB | 14.32 dB | 14.99 dB | 13.70 dB | clean | match | 3685 um2 (34.2 x 107.8 um) | 413 fF |
| post_amp | post_gain, gain into the out_buffer input, 1 MHz | at least 10 dB | 12.05 dB | 12.76 dB | 11.37 dB | clean | match | 1494 um2 (35.9 x 41.7 um) | 174 fF |
| out_buffer | buffer_bw, -3 dB bandwidth into 2 pF per side, driven by the post_amp | at least 320 MHz | 494.1 MHz | 417.9 MHz | 593.0 MHz | clean | match | 1280 um2 (42.8 x 29.9 um) | 158 fF |
| dcoc | dcoc_gm, SENS to INJ transconductance at 10 kHz into the vga_stage outputs | at most 2.68 mS | 0.947 mS | 0.610 mS | 1.519 mS | clean | match | 61087 um2 (170.2 x 358.9 um) | 3745 fF |
| bias_gen | bias_pmos_copy, current of the offset OTA's tail copy at PBIAS | 17 to 23 uA | 19.82 uA | 19.70 uA | 19.85 uA | clean | match | 302 um2 (15.3 x 19.8 um) | 37 fF |
| gain_dac | dac_step, least rise between adjacent codes into the steering gates | at least 1.43 mV | 2.85 mV | 2.53 mV | 3.16 mV | clean | match | 5122 um2 (65.0 x 78.8 um) | 350 fF |
| agc_det | det_trip_high, high trip against the nominal on the out_buffer's impedance | -0.5 to 0.5 dB | 0.006 dB | 0.067 dB | -0.014 dB | clean | match | 16704 um2 (128.0 x 130.5 um) | 712 fF |

### The macro

`layout/signalgain.tcl` places the drawn blocks and the logic's routed layout from the OpenROAD flow, joins them with straight metal that it writes, labels the pins and writes three views into `build/layout/`: `signalgain_analog.gds` (the analog top), `signalgain.gds` (the macro) and `signalgain.lef` (Magic's `lef write -hide`, so that everything but the pins is obstruction). `scripts/macro_views.py` then writes `build/layout/signalgain.v`, a Verilog view with the ports only, for a digital top, and fails if the LEF's pins differ from the ports of `cells/signalgain.spice`. `scripts/port_table.py` reads every block's port labels from its GDS for the top script.

The macro is 542 x 432 um (0.234 mm2). The logic sits in the lower left corner with every pin on its right edge. Its pins run right on metal3 through a channel along the bottom edge and rise on metal4 to the pads of the DAC, the detector and the offset loop, which all face the channel. The gain stage, post-amplifier and output buffer are stacked on one centre line, and the differential nets between them are side by side and mirrored about it. The steering gate net VG runs on metal5 on the far side of the column from the outputs, and in the channel grounded metal3 lines run either side of the outputs, against VN and IBIAS. The outputs reach the detector above the offset loop's capacitor array rather than across it. VDD and VSS run on metal5 rails above the channel and along the top edge.

| Pin | Layer | Edge | x (um) |
|---|---|---|---|
| INP, INN | metal4 | bottom | 174.6, 205.4 |
| VCTRL | metal4 | bottom | 85.7 |
| IBIAS | metal4 | bottom | 167.5 |
| EN | metal4 | bottom | 162.0 |
| CLK, READY, AGC, HOLD | metal4 | bottom | 71.5, 72.7, 73.9, 75.1 |
| GAIN_7_ to GAIN_0_ | metal4 | bottom | 93.4, 103.6, 111.6, 117.2, 122.2, 127.2, 132.2, 137.2 |
| OUTP, OUTN | metal4 | top | 187.5, 192.5 |
| VDD | metal5 | the rail along the top edge, y 428.4 to 431.6 | labelled at the right edge |
| VSS | metal5 | the rail above the channel, y 53.2 to 56.4 | labelled at the right edge |

The analog top has its own configuration, `signoff/signalgain_analog.toml`, with DRC and LVS of the whole analog layout and rows on the extracted analog path at the three corners: maximum gain, bandwidth and HD3 as in the specification's rows, and the gain at loop codes 0 and 255. Its LVS compares the layout with the leaf schematics and the top without its typed wire loads. The wire loads in `cells/signalgain_analog.spice`, which the benches of the whole circuit simulate, are the extracted top's capacitance of each net less that of its blocks' own extractions.

| Row | Limit | tt_027C_1v80 | ss_085C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|
| top_gain_max, gain at 0.2 V control, 1 MHz | at least 20 dB | 25.27 dB | 26.60 dB | 23.96 dB |
| top_bandwidth, -3 dB bandwidth at maximum gain | at least 80 MHz | 304.0 MHz | 247.6 MHz | 375.0 MHz |
| top_hd3, HD3 at 400 mVpp differential output, 10 MHz | at most -40 dBc | -52.77 dBc | -53.31 dBc | -50.92 dBc |
| top_agc_code_gain_max, gain at loop code 0 | at least 20 dB | 25.27 dB | 26.59 dB | 23.96 dB |
| top_agc_code_gain_min, gain at loop code 255 | at most -20 dB | -65.44 dB | -34.81 dB | -68.77 dB |

The analog top is DRC clean and LVS matched, with an area figure of 203472 um2 and 6393 fF of extracted wiring, in the same CI run (`signoff run -j 2 signoff/signalgain_analog.toml`, extracted layout). Its code-gain rows run only codes 0 and 255 of the `agc_sweep` deck.

The pictures were drawn from the GDS by `make plots` (`scripts/layout_plot.py`, with the kit's KLayout layer colours).

| vga_stage | post_amp | out_buffer | bias_gen |
|---|---|---|---|
| ![vga_stage layout](doc/images/layout_vga_stage.png) | ![post_amp layout](doc/images/layout_post_amp.png) | ![out_buffer layout](doc/images/layout_out_buffer.png) | ![bias_gen layout](doc/images/layout_bias_gen.png) |

| dcoc | gain_dac | agc_det |
|---|---|---|
| ![dcoc layout](doc/images/layout_dcoc.png) | ![gain_dac layout](doc/images/layout_gain_dac.png) | ![agc_det layout](doc/images/layout_agc_det.png) |

![signalgain macro layout](doc/images/layout_signalgain.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| INP, INN | in | differential input at 0.9 V common mode, from the driving stage; the gain curve moves one for one with the input common mode, and the gain limits hold from 0.85 to 0.95 V (rows `gain_cm_max` and `gain_cm_min`); every biased device keeps 50 mV of saturation margin from 0.825 V (ss, -40 C, 1.62 V) up to at least 1.6 V, the top of the `headroom` sweep |
| VCTRL | in | gain control in VCTRL mode, 0.2 V for maximum gain to 1.2 V for minimum gain; ignored in loop mode |
| OUTP, OUTN | out | to the ADC, 2 pF per side; the common mode follows VDD and the corner, 0.36 V at ss, 85 C, 1.62 V, 0.37 V at ss, -40 C, 1.62 V, 0.62 V at tt, 27 C, 1.8 V and 0.88 V at ff, -40 C, 1.98 V |
| IBIAS | in | 20 uA sunk into an NMOS diode; it comes from the system's reference, so it is not part of the supply figures |
| EN | in | high enables; low powers every block down, stops the clock and resets wake_seq and agc_ctrl; must be low until VDD is valid |
| CLK | in | 10 MHz from the system |
| READY | out | high once the offset loop is released, after two synchroniser edges and 15 counted edges of CLK, so 1.6 to 1.7 us after EN rises depending on its phase against CLK |
| AGC | in | mode select, latched when EN rises and held until EN falls: high for loop mode, low for VCTRL mode |
| HOLD | in | high freezes the loop's gain code, for example during a received burst; taken through one synchroniser flip-flop |
| GAIN_7_ to GAIN_0_ | out | the loop's gain code (GAIN[7:0] of the logic), 0 at maximum gain; 0 while EN is low, in VCTRL mode and until READY rises |

The common-mode figures come from the `headroom` bench in the sign-off run above (vga_stage and post_amp extracted, the rest schematic). In that run READY rose 1.638 us after EN at every corner in the `wake` bench, and 1.651 us after EN in the `power` bench, whose EN edge comes 13 ns earlier against CLK. The convergence run in the note on flip-flops losing state gave the same count and release at half the time step at every corner.

The source must hold INP and INN at their DC level, without signal, from the rise of EN until READY rises. During fast settle the offset loop follows in-band signals, and whatever correction it holds at release decays only with the slow loop's time constant of about 6 us. A 400 mVpp output tone held until release left 7.5 mV of error 2 us after EN, against its value at 12 us, in a scratch run of the wake bench on the first circuit's schematic at tt_027C_1v80, before the gain stage loads were raised.

## Using the project

You need ngspice, Yosys with `read_slang`, Magic with the SKY130 technology files, Icarus Verilog, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with NumPy, pytest, Matplotlib and KLayout's Python module, and `signoff`, the project's sign-off command, which is installed on the project's machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Set up the Python packages, then run the whole circuit at the typical corner:

```
python3 -m pip install -r requirements.txt
make typical
```

`make typical` synthesises the logic, draws every block, assembles the macro and runs every bench at tt_027C_1v80 with `signoff sim`, printing each bench's figures. `make test` runs the project's own unit tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which installs the packages it uses and calls `make test`. CI is held to 30 minutes of wall time on 8 cores and 150 CPU minutes (user plus system time of `make test`), so that a 2-core machine stays within CI's two hours. `make test` draws every block and the macro (the logic's flow takes about 2 minutes of it), and `make signoff` runs the blocks' and the analog top's configurations one after another, two cores each, beside the whole circuit's. The clean-clone run recorded here, of this revision's circuits, from a clone under a path with capitals (`/tmp/CiRun/Signalgain/main`) with an empty HOME and nothing else running, passed in 33 min 38 s, and `make test` took 1990 s of wall time and 165.8 CPU minutes (9790 s user and 155 s system, as `.ci/run` prints). The whole `.ci/run` took 166.2 CPU minutes. That is over the 30 minutes and 150 CPU minutes, because the machine ran slower that day. A clean-clone run of the previous revision, whose record was 25 min 53 s and 118.5 CPU minutes, took 38 min 12 s and 191.0 CPU minutes (`make test`) on the same machine right after, with only a minute of plotting beside it. A second clean-clone run, of the revision that added only the notes and tables to those circuits, gave the same figures in 32 min 53 s, with `make test` taking 1938 s and 157.1 CPU minutes. The row `settle_cold_high_supply` adds one `wake` run of about 5.5 CPU minutes. Earlier clean-clone runs of the circuits before the offset OTA's mend passed in 25 min 53 s and 118.5 CPU minutes and in 21 min 42 s and 97.7 CPU minutes, and in those runs, as in the one recorded here, the `power` bench in loop mode ran last. The first clean-clone run with every block drawn, on the unmerged extractions, took 37 min 6 s and 215 CPU minutes: each extracted finger was a device of its own, and an `agc` corner took 800 to 900 s of wall time. Merging the fingers brought the circuit back to about the devices of its schematic. Every configuration ended in SIGNOFF PASS except `signoff/signalgain.toml`, which ended in SIGNOFF OPEN with the two rows `hd3_mid` and `agc_dc` failing, both listed in `signoff/pending`, and the tables above come from the run recorded here.

Four targets are kept out of CI. `make crossings` runs the shortest bench of each block at seven crossings of the specification's ranges that the sign-off corners leave out (`doc/crossings.rst` records the results). `make records` runs the model bench at three corners and three temperatures and writes `doc/model_records.rst` with its plot. `make datasheet` draws the datasheet's curves from the last sign-off run, and `make plots` redraws the layout pictures.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the two levels above them (`signalgain_analog`, `signalgain`) |
| `layout/` | the Magic Tcl scripts that draw each analog block and assemble the macro, and the drawing steps that they share |
| `rtl/`, `synth/` | the wake-up sequencer, the gain controller, their wrapper for the flow, and their Yosys scripts |
| `flow/` | the OpenROAD flow configuration, constraints and pin sides of the whole logic |
| `benches/` | the ngspice testbenches that the sign-off configurations run, the logic's testbenches and reference models, and the crossing configuration |
| `model/` | the Python model, the block simulations that give its parameters, the bench that compares it with the transistors, and the long records |
| `scripts/` | the HD3, sweep, loop, headroom and noise-group measurements, the logic's bench and flow commands, the netlist converter and the d_cosim wrapper, the macro's port table and Verilog view, the results and datasheet tables, and the pictures |
| `signoff/` | the sign-off configurations, the copied limits and the pending list |
| `tests/` | unit tests of the scripts and the model with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossing runs, the model records, notes on each design failure and the pictures |
