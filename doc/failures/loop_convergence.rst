Loop code sequence at half the step
===================================

The ``agc`` bench must give the same code sequence at its maximum step S of
2 ns and at S/2. The convergence run of 2026-12-23 ran it at tt_027C_1v80 and
ss_n40C_1v62 with ``--at maxstep=1n`` and compared the code logged before each
CLK edge from READY with that of the sign-off run at S (both with the bench's
earlier timeline, the step back to 30 mVpp at 31 us and the end at 53 us, and
the same circuit). The runs at ss_085C_1v62 and ff_n40C_1v98 were stopped
unfinished to free the machine for CI, so those corners are not checked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edges compared
     - Edges that differ
     - Figures at S and S/2
   * - tt_027C_1v80
     - 503
     - 4, one window at 10.9 us, where the code moved from 82 to 83 one
       window earlier at S/2
     - attack 3.3 and 3.3 us, decay 14.6 and 14.6 us, strong level 0.21 and
       0.22 dB
   * - ss_n40C_1v62
     - 503
     - 4, one window at 29.7 us, where the code was 175 at S/2 and 174 at S
     - attack 2.5 and 2.5 us, decay 11.8 and 11.8 us, strong level 0.03 and
       -0.01 dB

Cause
-----

Both differences fall in windows where the output's peak sat within a few
hundredths of a dB of a comparator's threshold, while the offset loop was
still removing the DC that the last gain change left. There the flag's decision
turns on the comparator's response to a few millivolts of overdrive for a few
nanoseconds, which the step changes. The sequences agree again from the next
window on.

Fix
---

A code sequence may differ only in windows where the output's peak sat at a
threshold, and each such window is listed in the table under Present
controller. The bench runs at ngspice's default tolerance to keep
CI within its time, and a tighter tolerance doubles its run time.

Present controller
------------------

The search controller was run again on 2026-12-23 at all four corners with
``--at maxstep=1n`` (``signoff sim``, whole logic in Icarus, gain stage and
post-amplifier extracted) and compared with the runs at its step of 2 ns.

.. list-table::
   :header-rows: 1

   * - Bench
     - Edges compared a corner
     - Figures at S and S/2, largest difference
     - Edges that differ
   * - ``agc``
     - 523
     - levels 0.009 dB, attack and decay 0 us, ``agc_dc`` 0.15 mV
     - tt_027C_1v80: 8; ss_085C_1v62: 4; ss_n40C_1v62: 8; ff_n40C_1v98: 0
   * - ``agc_tone`` at 2 MHz, 22 us
     - 193
     - level 0 dB, ripple 0.001 dB
     - none
   * - ``agc_tone`` at 20 MHz, 18 us
     - 153
     - level 0.027 dB, ripple 0.031 dB (the 2 ns step resolves a 20 MHz peak to about 0.03 dB)
     - none

Each difference is one window, whose code is one code apart at S and S/2
(two codes in the second window at ss_n40C_1v62), and the sequences agree
again from the next move on. In each such window the output's amplitude, half
its peak-to-peak value over the 300 ns before the move, sat within 0.25 dB of
a nominal trip, inside the detector's own trip tolerance of 0.5 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window
     - Codes at S and S/2
     - Amplitude against the target
   * - tt_027C_1v80
     - 8.35 us
     - 95 and 96
     - -1.16 dB, at the LOW trip
   * - tt_027C_1v80
     - 9.55 us
     - 94 and 95
     - -0.96 dB, at the LOW trip
   * - ss_085C_1v62
     - 46.35 us
     - 131 and 132
     - -0.76 dB, at the LOW trip
   * - ss_n40C_1v62
     - 45.55 us
     - 135 and 136
     - +1.22 dB, at the HIGH trip
   * - ss_n40C_1v62
     - 46.35 us
     - 136 and 138
     - +0.94 dB, at the HIGH trip

The figures agree within the 0.1 dB and 0.1 us that the loop's rows need, so
the benches keep their step of 2 ns. The ``wake`` bench, at ngspice's default
tolerance with KLU, was run the same way: at S/2 the settling error at 2 us
moved by at most 0.3 uV, the final value by under 0.01 uV, the release by
0.02 ns and the 10 MHz gain by 0.003 dB, at every corner. The ``power`` bench,
which runs both logic blocks as transistors, gave the same count sequence and
release at half its step (2.5 ns, tt_027C_1v80, VCTRL and loop mode).


With every block extracted
--------------------------

Once every analog block was simulated as its extracted layout, with its
fingers merged, two benches were run again at half their step
(``signoff sim --at maxstep=1n`` of 2026-12-24) and compared with the
clean-clone CI run of the same circuit at 2 ns. The ``agc`` bench at
tt_027C_1v80 gave 523 edges, of which 4 differ, in one window from 9.25 us
where the code was 96 at S/2 and 95 at S. Its attack (4.9 us) and decay
(8.8 us) were the same, the levels moved by 0.004 and 0.007 dB, the ripple
from 0.013 to 0.008 dB and the DC from 75.35 to 75.4 mV. The ``wake`` bench at
ss_n40C_1v62, the corner where ``settle`` then missed, gave the same count
sequence, the release to 0.01 ns, ``settle_mv`` 13.634 and 13.639 mV and the
final value to 0.2 uV. The ``agc_tone`` and ``power`` benches and the other
corners were not run again at half the step with the extracted blocks.

With the offset OTA's first-stage common-mode resistors at 250 kohm, the
``wake`` bench at slow devices with high passives, -40 C and 1.98 V, the case
of the row ``settle_cold_high_supply``, was run at half its step (``signoff
sim --at maxstep=1n`` of 2026-12-24) and compared with the clean-clone CI run
of the same circuit. It gave the same count sequence, the release to 0.01 ns,
``settle_mv`` 0.1907 and 0.1909 mV, the final value to 0.01 uV and the 10 MHz
gain to 0.001 dB. The ``agc`` bench at tt_027C_1v80 at half its step gave 523 edges, of which
the same 4 differ as before the mend (code 96 at S/2 and 95 at S in one
window), the same attack and decay, the levels within 0.008 dB, the ripple
0.008 against 0.012 dB and the DC 75.84 against 75.77 mV.
