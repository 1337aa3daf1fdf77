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

None yet, and the requirement of an identical sequence is not met. The bench
runs at ngspice's default tolerance to keep CI within its time, and a tighter
tolerance doubles its run time. The datasheet's figures do not depend on the
difference, since both runs give the same attack and decay to 0.1 us.

The runs above predate the controller's fast-settle pulses, the longer arming
and the growing decay step, and the new ``agc_tone`` bench. The ``agc`` and
``agc_tone`` benches of the present controller have not yet been run at half
their step at any corner, so the loop's convergence at the four corners,
with the figures held to 0.1 dB and 0.1 us, is still to be shown.
