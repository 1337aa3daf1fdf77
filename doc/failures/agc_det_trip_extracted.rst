Detector trips high on the extracted layout
===========================================

Once ``agc_det`` was simulated as its extracted layout, both trips rose by
about 0.3 dB against the schematic. The corner rows still held, but three of
the 30 mismatch samples of the low comparator fell outside 0.5 dB, so
``agc_trip_low_mismatch`` missed. Sample 7 never tripped on the low ramp,
which ends 0.6 dB over the nominal. Its flag rose only when the bench jumped
to the high ramp, which the bench reads as a trip of 1.41 dB.

Cause
-----

The thresholds were set on the schematic, 0.44 dB under the nominal trips,
for a coupling loss of 0.27 dB and 3 to 4 mV of comparator overdrive. In the
layout the MIM bottom plates and the wiring on AHP, AHN, ALP and ALN load the
coupling, which at 10 MHz loses 0.40 dB (high) and 0.42 dB (low) against 0.25
and 0.27 dB on the schematic. This was found by an AC analysis at
tt_027C_1v80 with the bench's 150 ohm and 2 pF source. The wiring on the
first-stage drains (D1) slows each comparator, which then needs 6 to 8 mV of
overdrive at the peak of the tone.

Fix
---

The threshold string was retuned for the extracted layout. XRS2 and XRS3 were
shortened to 28.52 um and 110.64 um, and XRS1 was lengthened to 472.12 um to
take up the 1.4 kohm that they gave up, so the string current and TP (half
VDD) are unchanged. The high threshold moved from 0.1185 to 0.1150 of VDD and
the low one from 0.0942 to 0.0908 of VDD, 0.70 and 0.75 dB under the nominal
trips. The snakes keep their segment counts, width and order, so the string,
the block outline and the ports stay where they were, and only the segment
lengths changed. LVS matches, and the extracted lengths equal the schematic's.

The table gives the trips against the nominal in dB, from
``signoff sim signoff/signalgain.toml agc_det`` with the block extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - High, before
     - High, after
     - Low, before
     - Low, after
   * - tt_027C_1v80
     - 0.266
     - 0.006
     - 0.316
     - -0.004
   * - ss_085C_1v62
     - 0.327
     - 0.067
     - 0.377
     - 0.077
   * - ss_n40C_1v62
     - 0.307
     - 0.047
     - 0.357
     - 0.037
   * - ff_n40C_1v98
     - 0.226
     - -0.014
     - 0.276
     - -0.044
   * - 30 samples at tt_027C_1v80
     - 0.026 to 0.446
     - -0.254 to 0.186
     - 0.017 to 1.415
     - -0.324 to 0.316

The seven crossing corners read -0.034 to 0.067 dB (high) and -0.044 to
0.077 dB (low). ``signoff run signoff/agc_det.toml`` ended in SIGNOFF PASS.
Note that the schematic alone now trips 0.21 to 0.34 dB low at the four
corners, and 5 of its low mismatch samples fall under -0.5 dB, so the
detector must be judged on its extracted layout.
