Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan added cases S1 to S3,
and a review of the first whole circuit, which simulated it, added C1 to C5.
A review of the signed-off circuit added C6 and C7, and a review of the gain
loop's plan, by hand calculation, added A1 to A5, and a review of the landed
gain loop, which simulated it at further corners and inputs, added C8 to C13.
The layout findings L1 to L6 came from simulating every block and the analog
top as extracted layout.
Each finding below is kept with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. The covering runs are the
benches of the sign-off configurations in ``signoff/``, which CI runs at every
corner with ``make test``, and the crossing runs recorded in the crossings
note.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - Minimum gain at 1.2 V control. The stage budgets summed to about -17 dB
       against the -20 dB limit, and a long steering device left about -4 dB
       at 85 C.
     - high
     - The steering pair is the same low-threshold device as the input pair at
       twice its width, so it takes the whole tail at a small overdrive.
     - Row ``gain_min`` of bench ``ac`` at every corner, and bench ``sweep``
   * - R2
     - Maximum gain at ss, 1.62 V, 85 C with low resistors, a crossing that the
       locked corners do not reach.
     - medium
     - Nominal maximum gain above 25 dB, with res_generic_po loads whose
       positive temperature coefficient offsets part of the loss of gm.
     - The ``ac`` bench at ss_085C_1v62_low in the crossing run of 2026-12-22
       read 23.2 dB on the extracted core (crossings note)
   * - R3
     - Power-down current with CLK running. Registers and a clock buffer
       clocked in power-down take about 0.94 uA before any analog leakage.
     - high
     - CLK passes one glitch-free clock gate at the port, whose enable is EN.
       No register toggles while EN is low.
     - Row ``power_down`` of bench ``power``, which runs the clock throughout
   * - R4
     - Wake-up at ss, 1.62 V, 85 C. The worst offset is about 210 mV at the
       outputs, and an early release leaves more than 3 mV.
     - medium
     - Release after two synchroniser edges and 15 counted edges. The wake
       bench drives a 15 mV differential input offset.
     - Row ``settle`` of bench ``wake`` at every corner
   * - R5
     - An undegenerated injection pair needs about 0.5 V of overdrive and
       drives one OTA output to within 0.11 V of VDD at full correction.
     - medium
     - Source-degenerated injection pair with two 80 uA tail sinks, running
       near 2 uA/um, so the OTA outputs stay near their common mode.
     - Rows ``settle`` and ``wake_final`` at the slow corners, and ``offset``
       over 30 samples
   * - R6
     - MOS integration capacitors sit in depletion and would push the
       high-pass corner past 50 kHz at ff, -40 C.
     - medium
     - MIM capacitors only, 10 pF per side.
     - Row ``highpass`` of bench ``ac`` at every corner
   * - R7
     - VDD ramps up with EN high and the registers start in any state. A
       counter stuck past its terminal count could hold FAST high for good.
     - medium
     - EN must be low until VDD is valid. FAST and READY are decoded from the
       counter alone, and every counter state counts up to release.
     - Rows ``logic_bench`` and ``logic_reset`` of bench ``seq_bench``. In the
       sign-off run of 2026-12-23 its testbench forced each of the 64 states
       of the synchroniser and counter with EN high on the RTL, and every one
       released by the 17th CLK edge and held READY, with no failure and no
       unknown output. The planted fault ``wake_seq_count_short`` is caught
       there.
   * - R8
     - The res_high_po model makes no noise in ``.noise``, so noise from such
       loads would read low.
     - medium
     - Loads and degeneration are res_generic_po. The res_high_po devices sit
       only in the integrator, whose noise is filtered at 10 MHz.
     - Bench ``noise`` prints the input-referred share of every resistor group,
       and row ``noise_load_counted`` requires the gain stage loads' share to
       be above 0.1 nV/rtHz
   * - R9
     - The gain is flat within micro-dB per step below about 0.65 V, so a
       monotonic check would depend on solver rounding.
     - medium
     - The sweep solves each point with tight tolerances and rounds each drop
       to 0.001 dB.
     - Row ``monotonic`` of bench ``sweep``, and ``tests/test_sweep.py`` with a
       curve that rises by 0.002 dB at one step
   * - R10
     - At ss, 1.62 V, -40 C the outputs sit near 0.35 V, where an NMOS input
       pair cannot work.
     - low
     - The integrator OTA has a low-threshold PMOS input pair.
     - Rows ``loop_margin`` and ``settle`` at ss_n40C_1v62
   * - S1
     - No sign-off run checks DRC, LVS or the extracted netlist of the drawn
       blocks, so a swapped steering drain or 2 pF of wiring on a gain stage
       output would ship.
     - high
     - vga_stage and post_amp are drawn, each with a configuration of kind
       analog (DRC, LVS and a gain row on the extracted block), and every
       bench of ``signoff/signalgain.toml`` simulates their extracted
       netlists.
     - ``signoff/vga_stage.toml`` and ``signoff/post_amp.toml``, with the
       planted fault ``steering_part_swapped`` caught by LVS
   * - S2
     - The 15 mV 3-sigma input offset is about 100 mV at the gain stage outputs
       at the highest gm, more than a 100 uA injection tail can steer. The
       settle row compares the output with its own final value, so a saturated
       loop would pass.
     - medium
     - The injection pair has 160 uA of tail. The wake bench prints the final
       differential output.
     - Row ``wake_final`` (within 10 mV) of bench ``wake`` at every corner
   * - S3
     - A signal present during fast settle is frozen into the correction at
       release and decays with the slow loop.
     - medium
     - No circuit fix. The port table states that INP and INN must hold their
       DC level, without signal, from EN until READY rises.
     - A scratch run of the wake bench on the schematic at tt_027C_1v80,
       with a tone of 400 mVpp at the output until release, left 7.5 mV of
       error 2 us after EN against the value at 12 us. The rule stands in the
       README's port table. No row checks it.
   * - C1
     - The sequencer's count in the whole-circuit transients depended on the
       time step. With a 2 ns step ss_085C_1v62 skipped states and released
       early, and with 0.2 ns ff_n40C_1v98 never released.
     - high
     - The ``wake`` and ``power`` benches use Gear integration with
       ``reltol=1e-4`` and log the count before each clock edge.
     - Row ``release`` (1.6 to 1.7 us) of bench ``wake`` at every corner, and
       the convergence run at S and S/2 kept in the note on flip-flops
       losing state
   * - C2
     - The ``function_*`` rows passed with FAST held high, as the 10 MHz gain
       is the same in fast settle.
     - high
     - The ``wake`` bench prints ``release_us`` and ``gain_db`` only once FAST
       has fallen and READY has risen, and reports an error otherwise.
     - Rows ``release``, ``function_typical`` and ``function_corners``. A
       scratch run of the ``wake`` bench with CLK held low printed the error
       and no gain at tt_027C_1v80 on 2026-12-22.
   * - C3
     - Maximum gain of 19.92 dB at ff, 85 C, 1.62 V with low resistors.
     - high
     - Gain stage loads of 1 kohm, and a low-threshold post-amplifier pair to
       keep its tail saturated.
     - Row ``gain_max_hot_low`` (at least 21 dB at 85 C and 1.62 V with each
       corner's devices and passives) of bench ``ac``
   * - C4
     - The common-mode error pair of the integrator OTA ran in triode at the
       slow corners (vds 70 mV against vdsat 124 mV at ss_n40C_1v62).
     - medium
     - Low-threshold PMOS diodes and output sources in the common-mode
       amplifier, which lift the pair's drains by about 0.25 V.
     - Row ``headroom`` (at least 50 mV) of bench ``headroom`` at every corner,
       and ``tests/test_headroom.py``
   * - C5
     - The output common mode spans 0.36 to 0.89 V over the corners, and the
       input common mode that the gain stage accepts was not stated.
     - low
     - No circuit change. Both ranges are stated in the README from the
       ``headroom`` run.
     - Figures ``cm_out_v``, ``cm_in_low_v`` and ``cm_in_high_v`` of bench
       ``headroom`` at every corner
   * - C6
     - The gain curve moves one for one with the input common mode, so the
       specification's minimum gain fails inside the input range that the
       saturation margins alone allow. At ss_085C_1v62 with 1.0 V of common
       mode the ``ac`` bench gave -13.1 dB at 1.2 V control.
     - high
     - No circuit change. The README and the datasheet state the common-mode
       window of 0.85 to 0.95 V over which the gain limits hold, and the
       curve's shift with the common mode.
     - Rows ``gain_cm_max`` (at least 20 dB at 0.2 V control with 0.85 V of
       common mode) and ``gain_cm_min`` (at most -20 dB at 1.2 V with 0.95 V)
       of bench ``ac`` with ``cm_spread=0.05`` at every corner
   * - C7
     - HD3 at 400 mVpp of output falls as the gain is turned down, and the
       gain loop holds that level at every gain.
     - low
     - The loop's input range stops at 200 mVpp, where the gain is about
       +6 dB. The datasheet gives HD3 against gain from the transistors.
       The row is not met: the steered input pair runs in weak inversion at
       that gain, and three recorded attempts in the note on HD3 at mid gain
       came no closer than -34 dBc.
     - Row ``hd3_mid`` of bench ``hd3`` with ``gain_set=6`` at every corner,
       open in ``signoff/pending`` with its best figure
   * - A1
     - A peak-hold detector with a small recovery current runs its followers
       in weak inversion and settles at the mean of an exponential, not at
       the peak, so the loop would settle 4 to 5 dB high.
     - high
     - The detector is two continuous-time comparators on AC-coupled outputs,
       each setting a flag latch that the controller reads and clears every
       window. The thresholds are a resistor-ratio fraction of VDD.
     - Rows ``agc_trip_high`` and ``agc_trip_low`` of bench ``agc_det`` at
       every corner, ``agc_trip_high_mismatch`` and ``agc_trip_low_mismatch``
       over 30 samples, and ``agc_level_weak`` and ``agc_level_strong``
   * - A2
     - A hold node that recovers at 29 mV/us reads the strong level for about
       9 us after the step, so no schedule meets the 10 us attack.
     - high
     - The flag latches are cleared at the start of every window, so each
       window judges its own peaks.
     - Rows ``agc_attack`` and ``agc_decay`` of bench ``agc`` at every corner
   * - A3
     - A 400 mVpp input needs about 0 dB, where the gain stage gives about
       -26 dBc and cannot reach 400 mVpp of output.
     - high
     - The loop's input range is 30 to 200 mVpp, and the ``agc`` bench steps
       between those levels.
     - Rows ``agc_level_weak``, ``agc_level_strong`` and ``hd3_mid``
   * - A4
     - The fast settle nulls the input offset at code 0. As the gain falls,
       part of that offset reappears at the outputs and decays with the slow
       loop, so a detector on the raw outputs reads the peak plus the offset.
     - medium
     - The detector is AC-coupled, with a corner near 200 kHz. The ``agc``
       bench drives the wake bench's 15 mV input offset, and the datasheet
       states the output's DC transient on a gain change.
     - Rows ``agc_level_weak``, ``agc_level_strong`` and ``agc_attack`` with
       the offset applied
   * - A5
     - The CPU budget counted nothing for the added circuit. A tree-decoded
       DAC and a controller of about 80 cells in every whole-circuit
       transient could take CI towards an hour.
     - medium
     - A 2 us loop-mode run at ss_085C_1v62 was timed first with stand-ins
       (README, section Simulating the logic). The DAC is a segmented R-2R
       ladder of 60 devices. The controller's cells cost far more than any
       DAC, so the long ``wake`` and ``agc`` transients run its gate-level
       netlist in Icarus through d_cosim, and the ``power`` bench runs its
       cells as transistors.
     - The timed run and the CI wall time, recorded in the README
   * - C8
     - Every gain change moves the outputs' DC by the offset at the pair
       times the change of the gain stage's gain, and the offset loop
       removed it with its 6 us time constant. The ``agc`` bench read -160
       to -182 mV after the attack against a 200 mV signal peak.
     - high
     - The controller holds the offset loop in fast settle for four CLK
       cycles after each growing step of 8 codes or more (its SETTLE output,
       OR-ed with the sequencer's FAST), so a run of large steps holds it
       throughout. Steps of the search get no pulse, because at 2 MHz a
       release near the target holds up to 0.6 of the output's peak as DC
       (note on the gain loop step sized as a search). Not met: each large
       step on the slope still moves its own tone period's mean by the DC
       step and the amplitude step, and the search from code 0 outlasts the
       2 us guard, so the row reads 72 to 127 mV. Three recorded attempts came
       no closer than -52 to -77 mV, and the repair (the offset corrected
       ahead of the steered stage) changes the architecture.
     - Row ``agc_dc`` of bench ``agc`` at every corner, open in
       ``signoff/pending``, and the logic bench's settle-pulse cases with the
       planted fault ``agc_settle_never``
   * - C9
     - A checkout whose path holds a capital letter lost the controller's
       co-simulation image, because ngspice folds the ``.model`` line, and
       the benches ran on with the controller's outputs stuck.
     - high
     - The image is named by a lower-case path relative to the run folder and
       linked there before the first analysis. A constant output of the
       wrapper must rise, or the bench ends with an error and no figure.
     - ``tests/test_cosim_run.py`` from a folder named with capitals, and the
       CI run from a clone under a path with capitals
   * - C10
     - The ``headroom`` bench counted every device above 100 nA as biased, so
       a leaking pull-down of the detector read -367 and -440 mV at ff, 85 C.
     - medium
     - Devices are selected by role on the bench's post line. The crossing
       ff_085C_1v62_high then showed 40.1 mV at the offset OTA's input pair,
       which is listed in ``signoff/pending``.
     - Row ``headroom`` at every corner, and the crossings note
   * - C11
     - At the hot, low-supply crossings the loop had not settled when the
       ``agc`` bench ended, because the decay moved one code a window across
       the flat top of the gain curve.
     - medium
     - The step is sized as a search. It doubles on each move that continues
       a run in one direction, up to 32 codes, and halves on a reversal and on
       every move of the search that follows, so the flat top is crossed in
       about 4 us and an overshoot on the steepest slope is searched back in
       halves. The DAC span is unchanged. Every loop row is met at the three
       crossings (ripple at most 0.011 dB in the ``agc`` bench).
     - Rows ``agc_attack``, ``agc_decay`` and ``agc_ripple`` at every corner,
       the loop's crossing runs in the crossings note, and the logic bench's
       search cases
   * - C12
     - Flags armed for 200 ns of each 400 ns window missed the negative peaks
       of a 3 MHz tone, and the code decayed falsely.
     - medium
     - A decay waits for three quiet windows, which hold a negative peak of a
       2 MHz tone at any phase. The flags stay armed for two cycles of four,
       because arming them as the code moved let a comparator still tripped
       by the old output set a false flag (note on the gain loop step sized as
       a search). Two windows inside the thresholds are needed to end a
       search. The rows at 2 and 20 MHz are met at every corner, the 2 MHz
       rows from runs that end at 22 us.
     - Rows ``agc_tone_low_level``, ``agc_tone_high_level``,
       ``agc_tone_low_ripple`` and ``agc_tone_high_ripple`` of bench
       ``agc_tone``
   * - C13
     - The loop's half-step run covered two corners of four.
     - low
     - The ``agc`` bench and the ``agc_tone`` bench at 2 and 20 MHz were run at
       half their step at all four corners. The figures agree within 0.03 dB,
       0.15 mV and the printed 0.1 us, and the code sequences differ only in
       five windows, each listed, where the output's amplitude sat within
       0.25 dB of a trip. The ``wake`` bench at its default tolerance with KLU
       was run at half its step at the four corners too.
     - The note on the loop's code sequence at half the step
   * - L1
     - The common-mode loop of the offset OTA kept 37.1 to 52.0 degrees once
       ``dcoc`` was extracted, against 68 to 76 degrees on the schematic. AP
       coupled 12.1 fF onto GL, the first stage's 0.5 Mohm common-mode node.
     - high
     - The GL tracks run beside VSS and between X1 and X2, and the CM track
       between GP and GN. A first fix with capacitors across the first
       stage's common-mode resistors made the fast settle ring (``settle``
       44 to 81 mV) and was removed (note on the common-mode loop margin on
       the extracted offset OTA). L6 lowered those resistors.
     - Rows ``cmfb_margin`` of bench ``stability`` and ``settle`` and
       ``wake_final`` of bench ``wake``, with ``dcoc`` extracted
   * - L2
     - Both detector trips rose by about 0.3 dB on the extracted layout, and
       three of 30 low-comparator samples fell outside 0.5 dB.
     - medium
     - The threshold string was retuned for the extracted coupling loss (note
       on detector trips high on the extracted layout).
     - Rows ``agc_trip_high``, ``agc_trip_low`` and their ``_mismatch`` rows
       of bench ``agc_det``, and row ``det_trip_high`` of
       ``signoff/agc_det.toml``
   * - L3
     - The DAC's least step fell from 3.17 mV on the schematic to 2.85 mV on
       the extracted layout at tt_027C_1v80, at the 32-code boundaries (about
       0.1 LSB), in ``signoff run signoff/gain_dac.toml`` of 2026-12-24. The extracted
       netlist names the 0.35 um resistors by their own model and has each
       multi-finger switch as single-finger devices. Which of the two moves
       the ladder's weights was not isolated.
     - low
     - None. The least step keeps 2.53 mV at ss_085C_1v62 against the 1.43 mV
       that ``dac_step`` holds, and code 0 and code 255 stay inside their
       rows.
     - Row ``dac_step`` of ``signoff/gain_dac.toml`` and rows
       ``dac_monotonic``, ``dac_code0`` and ``dac_code255``
   * - L4
     - In the first assembly the outputs ran to the detector on metal5 over
       the offset loop's capacitor array, and the extracted top coupled
       5.3 fF from OUTP to the opposite integrator input AN (``signoff
       extract signoff/signalgain_analog.toml signalgain_analog`` of
       2026-12-24).
     - low
     - The outputs now pass above the array, and the coupling is 0.55 fF in
       the same extraction of the revised top.
     - ``signoff extract signoff/signalgain_analog.toml signalgain_analog``
       and the rows of ``signoff/signalgain_analog.toml``
   * - L5
     - In the channel below the blocks VN ran beside OUTP for about 170 um
       (5.6 fF), and IBIAS beside OUTN, in the same first extraction.
     - low
     - Grounded metal3 lines run either side of the outputs along that run.
       In the extracted top the outputs couple 0.8 to 5.1 fF to VP and VN,
       the largest (OUTN to VP) where the outputs rise over the
       post-amplifier, and 12 fF to IBIAS, almost all of it inside
       ``out_buffer`` between its sinks' gate tracks and drains, equal on
       both sides.
     - The extracted top, and rows ``top_bandwidth`` and ``top_hd3`` of
       ``signoff/signalgain_analog.toml``
   * - L6
     - At slow devices and -40 C, GL lagged X1 and X2 after a wake and the
       fast settle rang (extracted, 13.6 mV in CI, 6.1 mV at 1.98 V in
       ``signoff sim``).
     - high
     - XRL1 and XRL2 are 250 kohm.
     - Rows ``settle`` and ``settle_cold_high_supply``
