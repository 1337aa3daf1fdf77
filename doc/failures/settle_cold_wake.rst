Settling after a long power-down at slow devices and -40 C
==========================================================

With every block extracted, the ``wake`` bench missed the ``settle`` row at
ss_n40C_1v62 (13.6 mV against 5 mV, in the clean-clone CI run before the mend)
and read 6.13 mV at slow devices with high resistors and capacitors, -40 C and
1.98 V, a crossing that no sign-off corner holds (``signoff sim
signoff/signalgain.toml wake --corner ss_n40C_1v62 --at vdd=1.98`` of
2026-12-24). The bench holds the supply up with EN low, so the 2 pF loads
start near 1.6 V, as after a long power-down. The differential output rang at
about 1.3 MHz through the fast settle and was still 5.7 to 14 mV off at
release, and the slow loop needed tens of microseconds to remove the rest. The
``stability`` bench showed 83 degrees in fast settle, and a scratch copy of it
with the 15 mV input offset applied 84 degrees at ss_n40C_1v62, so the ringing
was not a small-signal margin. The node voltages below come from scratch runs
of the first 5.5 us of the ``wake`` deck at ss_n40C_1v62, at 1.62 and 1.98 V,
every block extracted.

Cause
-----

At EN the outputs fall about 0.9 V from their powered-down level. The fast
path carries that step onto AP and AN, the integrating capacitors carry it
onto the OTA outputs GP and GN, and the compensation capacitors carry it onto
the first-stage outputs X1 and X2, which went to -0.45 to -0.7 V. GL, the
first stage's common-mode node, follows X1 and X2 only through XRL1 and XRL2
(1 Mohm each, 0.5 Mohm at GL with about 0.35 pF), so it lagged their mean by
up to 0.28 V while they recovered. The output sinks XM5 and XM6 take their
gates from X1 and X2 and XM3 and XM4 from GL, so the lag multiplied the sinks'
current several times over in weak inversion at -40 C, which the output
sources can't match. The OTA's output common mode fell from about 1.06 V to
0.5 to 0.6 V and swung back over about a microsecond, and with it the
injection pair's tails and transconductance, so the differential loop rang and
was still off at release.

Attempts
--------

Each attempt was a scratch run of the first 5.5 us of the ``wake`` deck with
every block extracted, on 2026-12-24, with the error read against zero from
2 us after EN. The unchanged block read 13.9 mV at ss_n40C_1v62 and 6.1 mV at
1.98 V.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_n40C_1v62
     - ss_n40C_1v62 at 1.98 V
   * - Bridge capacitors of 0.4 pF across XRL1 and XRL2
     - 96.0 mV
     - 106.2 mV
   * - Bridge capacitors of 0.8 pF
     - 85.0 mV
     - 32.2 mV
   * - Bridge capacitors of 1.2 pF
     - 30.6 mV
     - 1.1 mV
   * - XRL1 and XRL2 at 500 kohm
     - 0.22 mV
     - 0.35 mV
   * - XRL1 and XRL2 at 250 kohm
     - 0.36 mV
     - 0.36 mV

The bridges made GL follow X1 and X2 at the step, and the output was within
2 mV at release. The bridge and the gate capacitance at GL then left part of
the step to recover through the resistors with a time constant of about
1 us, so the output common mode was still rising after release, and the
injection pair's changing transconductance moved the released loop by 30 to
85 mV. They were left out.

Fix
---

XRL1 and XRL2 are 250 kohm each, which moves the GL pole to about 4 MHz (125
kohm against about 0.35 pF, by hand), well above the fast loop's crossover
near 1 MHz and the common-mode loop's near 0.7 MHz. In the scratch run, GL
kept to the mean of X1 and X2 within a few millivolts by 0.7 us after EN, and
the output common mode had settled by release. 500 kohm settled as well, but
left the output common mode still moving at release. The first stage's gain
falls by up to four, and the ``offset`` row's 3-sigma range moved from -3.51
to 3.26 mV to -3.52 to 3.83 mV in the clean-clone CI runs before and after the
mend. The resistors are shorter snakes in the same band, so the block's
outline did not change.

With every block extracted, the ``wake`` bench read 0.03 to 0.28 mV of
settling error at the four sign-off corners, at their own supplies and at
1.98 V, and the ``stability`` bench read 85.2 to 91.7 degrees of
common-mode margin (59.0 to 69.0 degrees before, least at ff_n40C_1v98),
82.3 to 83.3 degrees in fast settle and 89.9 degrees released (``signoff
sim`` runs of 2026-12-24).
