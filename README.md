# Signalgain

Signalgain is a SKY130 hard macro for the baseband of a radio receiver. It is a differential variable-gain amplifier placed ahead of the channel ADC, with one analog control voltage that sets the gain continuously from +20 dB at 0.2 V to -20 dB at 1.2 V. The gain is tuned by pseudo-current steering (Kong et al., Wideband Variable-Gain Amplifiers Based on a Pseudo-Current-Steering Gain-Tuning Technique, Section III.C). A DC-offset-cancellation loop, a bias mirror, a low-threshold source-follower output for 2 pF per side, power-down and a synthesised wake-up sequencer complete it. The macro runs from one 1.62 to 1.98 V supply over -40 to 85 C.

```
          VCTRL                                         FAST
            |                                             |
 INP --> vga_stage --VP/VN--> post_amp --AP/AN--> out_buffer --+--> OUTP
 INN -->  (steering)           (R loads)           (LVT SF)    +--> OUTN
            ^                                                  |
            +-------------- dcoc (integrating OTA) <-----------+
 IBIAS --> bias_gen --> every tail and sink, off while EN is low
 CLK, EN --> wake_seq (sky130_fd_sc_hd cells) --> FAST, READY
```

## Results

Every figure below is from the schematic (transistors with junction areas, and plain capacitors for the estimated wire loads between blocks, as no layout is drawn yet). They were made by the sign-off run `signoff run signoff/signalgain.toml` that `make test` starts, run on 2026-12-22 on this revision. The table was generated from that run's `build/signoff/signalgain/spec/values.csv` by `scripts/results_table.py`. The offset row is the 3-sigma range about the mean of 30 mismatch samples at the typical corner, and the power rows are specified at the typical corner only.

| Row | Unit | tt_027C_1v80 | ss_085C_1v62 | ss_n40C_1v62 | ff_n40C_1v98 | Source |
|---|---|---|---|---|---|---|
| gain_max | dB | 23.51 | 25.31 | 26.71 | 22.28 | schematic |
| gain_min | dB | -44.64 | -32.94 | -58.63 | -61.23 | schematic |
| bandwidth | MHz | 438.3 | 364 | 454.6 | 528.9 | schematic |
| bandwidth_stretch | MHz | 438.3 | 364 | 454.6 | 528.9 | schematic |
| monotonic | dB | 0 | 0 | 0 | 0 | schematic |
| range_stretch | dB | 68.15 | 58.26 | 85.34 | 83.51 | schematic |
| hd3 | dBc | -51.78 | -51.94 | -52.35 | -49.6 | schematic |
| noise | nV/rtHz | 4.479 | 4.699 | 3.509 | 4.563 | schematic |
| offset | mV | -3.178 to 3.019 |  |  |  | schematic |
| highpass | kHz | 20.71 | 18.82 | 20.7 | 24.96 | schematic |
| settle | mV | 0.03408 | 0.9361 | 0.8181 | 0.05423 | schematic |
| loop_margin | deg | 89.9 | 89.9 | 89.89 | 89.9 | schematic |
| loop_margin_fast | deg | 84.56 | 83.79 | 84.56 | 84.85 | schematic |
| cmfb_margin | deg | 67.02 | 70.69 | 74.6 | 63.87 | schematic |
| function_typical | dB | 23.39 |  |  |  | schematic |
| function_corners | dB | 23.39 | 25.22 | 26.55 | 22.12 | schematic |
| power_active | mW | 4.569 |  |  |  | schematic |
| power_down | uA | 0.1257 |  |  |  | schematic |
| wake_final | mV | 0.06972 | 0.2697 | 0.04761 | 0.06194 | schematic |
| noise_load_counted | nV/rtHz | 0.8671 | 0.9764 | 0.6371 | 0.7347 | schematic |

The model rows (`model_high`, `model_low`) and the sequencer's bench and flow rows (`logic_*`) are not measured yet, because those parts are not built. They stand in `signoff/pending` with every other open item, and CI prints that list.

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
| loop_margin, loop_margin_fast, cmfb_margin | at least 45 degrees |
| power_active, power_down | at most 6 mW, at most 1 uA |
| wake_final | within 10 mV, with a 15 mV input offset |
| noise_load_counted | above 0.1 nV/rtHz, so the gain stage loads are simulated as noisy |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog blocks and wake_seq |
| INP, INN | in | differential input at 0.9 V common mode, from the driving stage |
| VCTRL | in | gain control, 0.2 V for maximum gain to 1.2 V for minimum gain |
| OUTP, OUTN | out | to the ADC, 2 pF per side; the common mode follows VDD and the corner, from about 0.35 V (ss, 1.62 V) to 0.9 V (ff, 1.98 V) in scratch operating points of the schematic |
| IBIAS | in | 20 uA sunk into an NMOS diode; it comes from the system's reference, so it is not part of the supply figures |
| EN | in | high enables; low powers every block down, stops the clock and resets wake_seq; must be low until VDD is valid |
| CLK | in | 10 MHz from the system |
| READY | out | high once the offset loop is released, 1.6 to 1.7 us after EN rises over every phase of EN against CLK (scratch runs of the synthesised netlist, schematic; the wake bench reads 1.64 us) |

The source must hold INP and INN at their DC level, without signal, from the rise of EN until READY rises. During fast settle the offset loop follows in-band signals, and whatever correction it holds at release decays only with the slow loop's 8 us time constant. A 400 mVpp output tone held until release left 7.5 mV of error 2 us after EN, against its value at 12 us, in a scratch run of the wake bench on the schematic at tt_027C_1v80.

## Using the project

You need ngspice, Yosys with `read_slang`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command, which is installed on the project's machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Set up the Python packages, then run the whole circuit at the typical corner:

```
python3 -m pip install -r requirements.txt
make typical
```

`make typical` synthesises the sequencer and runs every bench at tt_027C_1v80 with `signoff sim`, printing each bench's figures. `make test` runs the project's own unit tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI runs `.ci/run`, which installs the packages it uses and calls `make test`. On 8 cores a whole `.ci/run` took 79 s of wall time on 2026-12-22, of which `signoff run` took about 70 s.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the two levels above them (`signalgain_analog`, `signalgain`) |
| `rtl/`, `synth/` | the wake-up sequencer and its Yosys script |
| `benches/` | the ngspice testbenches that the sign-off configuration runs |
| `scripts/` | the HD3 and sweep measurements, the netlist converter and the results table |
| `signoff/` | the sign-off configuration, the copied limits and the pending list |
| `tests/` | unit tests of the scripts, with their inputs in `tests/cases/` |
| `doc/` | the design review table and notes on each design failure |
