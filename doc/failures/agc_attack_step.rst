Loop attack too slow on the flat top, too coarse on the slope
=============================================================

The ``agc`` bench ran the whole circuit in loop mode at the four corners with
a constant attack step (``signoff sim`` runs of 2026-12-23, gain stage and
post-amplifier extracted, rest schematic, controller in Icarus).

.. list-table::
   :header-rows: 1

   * - Attack step
     - Failing case
   * - 4 codes a window
     - At ff_n40C_1v98 the 30 mVpp input already sat inside the window at
       code 0, so after the step to 200 mVpp the code had to cross the flat
       top of the gain curve first. The level was still 5.5 dB high 5 us
       before the step back. At ss_n40C_1v62 the code cycled between 175 and
       179 and the level rippled by 5.5 dB.
   * - 8 codes a window
     - Overshoot on the slope. Ripple of 4.4 dB at tt_027C_1v80, attack of
       11.1 us at ss_n40C_1v62, and the level 4.6 dB low at ff_n40C_1v98
       when the step back came.

Cause
-----

The DAC's code 0 sits at 0.3 VDD, which the specification of the DAC's span
requires, and the gain stays within 0.1 dB of its maximum up to about 0.65 V.
So the first 30 to 110 codes, depending on the corner and the supply, move the
gain by less than 0.1 dB each, while on the slope one code moves it by up to
0.95 dB. A step that crosses the flat top in time jumps the detector's 2 dB
window on the slope. A gain change also moves the outputs' DC, and the offset
loop's slow recovery leaves a drift of about 20 mV/us at the detector's AC
coupling, which moves its effective thresholds by up to 0.7 dB, so a coarse
step settles into a limit cycle.

Fix
---

The attack step now grows over consecutive windows that see HIGH, by 1, 2, 4
and then 8 codes, and falls back to 1 after any window without HIGH. The flat
top is crossed in about a dozen windows, and near the target every step is a
single code, under 1 dB.

With the accelerating step the ``agc`` bench, whose settled windows then
ended at 19, 31 and 53 us, still read ripple of 1.39 dB at ss_085C_1v62 and
1.26 dB at ss_n40C_1v62. At ss_085C_1v62 the decay was still moving the code in
the last window, and at ss_n40C_1v62 the code stepped by one either way while
the offset loop removed the DC of the attack, because the LOW comparator fires
on the negative peak and that drift narrows the window. The bench's steps now
come at 19 and 34 us and it ends at 60 us, so every settled window starts
after the loop has settled, and the ripple reads 0.04 to 0.62 dB in the
clean-clone CI run of 2026-12-23. Moving the LOW comparator to the positive
peak would remove the limit cycle itself, at the cost of unequal loads on the
two outputs, and was not tried.

The step now falls back to 1 only after two windows in a row without HIGH,
because a 2 MHz tone can leave one window without a positive peak in its armed
time (note on the gain loop with fast-settle pulses).
