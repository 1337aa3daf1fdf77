Crossings
=========

The sign-off corners pair slow devices with high passives and fast devices
with the cold end and low passives. The crossings below are the other
combinations of the specification's ranges that can break a block, and each
block's shortest bench was run at every one of them before the corners were
counted as closed.

The runs were made with ``make crossings`` on 2026-12-22, which runs
``signoff sim benches/crossings.toml`` with the ``ac``, ``stability``,
``headroom``, ``hd3``, ``noise``, ``sweep`` and ``wake`` benches. That
configuration is the sign-off configuration with five more corners, so every
row of the specification and every project row was judged there too. The
gain stage and the post-amplifier were simulated as their extracted layouts
and the other blocks as schematics. The figures are the run's own, rounded.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Case
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_n40C_1v98_low
     - slow and cold at high supply
     - ss
     - 1.98 V
     - -40 C
     - low
   * - ss_n40C_1v62_low
     - slow and cold at low supply
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_085C_1v62_low
     - fast and hot at low supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_085C_1v62_low
     - slow devices, hot, against low passives
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_n40C_1v98_high
     - fast devices, cold, against high passives
     - ff
     - 1.98 V
     - -40 C
     - high

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v98_low
     - ss_n40C_1v62_low
     - ff_085C_1v62_low
     - ss_085C_1v62_low
     - ff_n40C_1v98_high
   * - Maximum gain (dB)
     - 25.27
     - 24.89
     - 21.94
     - 23.06
     - 27.06
   * - Minimum gain (dB)
     - -60.0
     - -60.3
     - -35.9
     - -35.2
     - -56.5
   * - Bandwidth (MHz)
     - 416
     - 405
     - 357
     - 329
     - 415
   * - High-pass corner (kHz)
     - 37.2
     - 35.6
     - 24.9
     - 30.7
     - 20.6
   * - Gain range (dB)
     - 85.2
     - 85.2
     - 57.8
     - 58.3
     - 83.6
   * - HD3 (dBc)
     - -50.6
     - -49.0
     - -50.0
     - -49.6
     - -56.0
   * - Input noise (nV/rtHz)
     - 2.68
     - 2.71
     - 3.93
     - 4.10
     - 2.51
   * - Least saturation margin (mV)
     - 142
     - 127
     - 151
     - 147
     - 233
   * - Output common mode (V)
     - 0.78
     - 0.47
     - 0.57
     - 0.47
     - 0.77

Every row of the specification and every project row that these benches
measure was met at every crossing, so no crossing is kept as a new row beyond
the fast, hot, low-supply case (``gain_max_hot_low``), which stands in the
sign-off configuration at every corner. The ``stability`` and ``wake``
figures of that run, made before the offset loop was drawn, are replaced by
the section below.

The offset and power rows were not run at the crossings. The offset row is a
mismatch run at the typical corner, and the specification gives power at the
typical corner only.

An earlier run of the same target, before the headroom script took the
magnitude of vds and before the noise bench grouped resistors by instance
path, failed both benches at every crossing on the extracted post-amplifier,
whose devices name drain and source in either order. Both scripts were mended
and the run above repeated.

Offset loop and wake-up with every block extracted
--------------------------------------------------

The ``stability`` and ``wake`` benches were run again on 2026-12-24 with
every analog block extracted and the first stage's common-mode resistors at
250 kohm, with ``signoff sim benches/crossings.toml wake stability`` at the
seven crossings. Each ``wake`` run was repeated at 1.98 V, the supply of the
project row ``settle_cold_high_supply``, which holds the wake from a long
power-down at slow devices with high passives, -40 C and 1.98 V, a case that
none of these crossings holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset loop margin, released and fast (deg)
     - Common-mode loop margin (deg)
     - Settling error 2 us after EN (mV)
     - Settling error at 1.98 V (mV)
     - Release after EN (us)
   * - ss_n40C_1v98_low
     - 89.9, 82.0
     - 86.6
     - 0.27
     - 0.27
     - 1.638
   * - ss_n40C_1v62_low
     - 89.9, 82.0
     - 87.7
     - 0.20
     - 0.27
     - 1.638
   * - ff_085C_1v62_low
     - 90.0, 83.1
     - 86.4
     - 0.09
     - 0.14
     - 1.638
   * - ss_085C_1v62_low
     - 89.9, 81.7
     - 87.6
     - 0.05
     - 0.11
     - 1.638
   * - ff_n40C_1v98_high
     - 89.9, 84.3
     - 88.9
     - 0.31
     - 0.31
     - 1.637
   * - ff_085C_1v62_high
     - 90.0, 83.7
     - 91.0
     - 0.24
     - 0.25
     - 1.638
   * - ff_085C_1v98_high
     - 89.9, 84.0
     - 88.6
     - 0.25
     - 0.25
     - 1.638

The sequence logged by the ``wake`` bench was 0 0 0 0 1 2 ... 15 15 in every
run.

Gain loop blocks
----------------

The DAC and the detector of the gain loop were run at the same five crossings
on 2026-12-23 with ``signoff sim benches/crossings.toml agc_sweep agc_det``
(``make crossings`` now includes both benches). The ``agc_sweep`` bench drives
the code through the DAC into the whole analog top, and ``agc_det`` runs the
detector alone. Every loop row that they measure was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v98_low
     - ss_n40C_1v62_low
     - ff_085C_1v62_low
     - ss_085C_1v62_low
     - ff_n40C_1v98_high
   * - Gain at code 0 (dB)
     - 25.26
     - 24.88
     - 21.93
     - 23.06
     - 27.05
   * - Gain at code 255 (dB)
     - -69.2
     - -63.6
     - -38.6
     - -37.9
     - -67.5
   * - Largest step between codes (dB)
     - 0.986
     - 0.804
     - 0.519
     - 0.532
     - 0.962
   * - Least drop between codes (dB)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - High trip against nominal (dB)
     - 0.006
     - 0.026
     - -0.014
     - 0.026
     - -0.034
   * - Low trip against nominal (dB)
     - -0.004
     - 0.036
     - 0.016
     - 0.056
     - -0.044

The largest step between codes, 0.986 dB at slow devices, -40 C and 1.98 V,
leaves only 0.014 dB of the ``agc_step`` row's 1 dB, because the DAC's step
grows with VDD and the gain curve is steepest when cold.

Headroom at the fast, hot crossings
-----------------------------------

The ``headroom`` bench selects its devices by role (note on the headroom row
failing on a leaking pull-down). It was run with ``signoff sim
benches/crossings.toml headroom`` on 2026-12-23 at the fast, hot crossings,
two of which were added to the crossings configuration for this purpose.

.. list-table::
   :header-rows: 1

   * - Corner
     - Headroom (mV)
     - Set by
   * - ff_085C_1v62_low
     - 151.4
     - offset OTA input device ``XM1``
   * - ff_085C_1v62_high
     - 40.1
     - offset OTA input device ``XM1``
   * - ff_085C_1v98_high
     - 230.1
     - offset OTA load ``XM14``

The 40.1 mV at fast devices, 85 C and 1.62 V with high resistors misses the
row's 50 mV, independently of the input common mode (38 to 44 mV over the
sweep). It is listed in ``signoff/pending``.

Gain loop at the crossings
--------------------------

The loop's benches were run with ``signoff sim benches/crossings.toml`` on
2026-12-23 with the search controller (flags armed for two cycles of four,
decay after three quiet windows, a step that doubles over a run and halves in a
search, fast-settle pulses after growing steps of 8 codes or more) at the three
crossings where the landed loop had not settled. Gain stage and post-amplifier
extracted, rest schematic, the ``agc`` runs with the controller in Icarus and
the sequencer's cells as transistors, the ``agc_tone`` runs with both in
Icarus. The ``agc_sweep`` figures are those of the same day's run, since the
DAC and the gain stage have not changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_085C_1v62_low
     - ss_085C_1v62_low
     - ss_n40C_1v98_low
   * - Level, 30 mVpp (dB)
     - -0.55
     - -0.81
     - +0.71
   * - Level, 200 mVpp (dB)
     - +0.32
     - +0.08
     - +0.53
   * - Attack (us)
     - 6.5
     - 5.4
     - 4.5
   * - Decay (us)
     - 7.2
     - 9.2
     - 8.1
   * - Ripple (dB)
     - 0.009
     - 0.010
     - 0.011
   * - Outputs' DC (mV)
     - +70.6 (missed)
     - +80.2 (missed)
     - +82.2 (missed)
   * - Level and ripple at 2 MHz, 22 us run (dB)
     - +0.30 and 0.001
     - +0.06 and 0.002
     - -0.12 and 0.003
   * - Level and ripple at 20 MHz (dB)
     - +0.21 and 0.035
     - -0.04 and 0.039
     - -0.25 and 0.044
   * - Gain at code 0 and 255 (dB)
     - 21.93 and -38.60
     - 23.06 and -37.95
     - 25.26 and -69.20
   * - Largest step, least drop between codes (dB)
     - 0.519 and 0
     - 0.532 and 0
     - 0.986 and 0

Every loop row is met at the three crossings except ``agc_dc``, which is also
missed at the four sign-off corners (note on the gain loop step sized as a
search). Where the curve is steepest (ss_n40C_1v98_low, 0.986 dB a code) the
search settles on the strong input in 4.5 us, while the previous controller's
growing decay made the code cycle between 100 and 115 there.
