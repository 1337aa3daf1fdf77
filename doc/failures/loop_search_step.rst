Gain loop step sized as a search
================================

The controller with growing steps (attack 1, 2, 4 and 8 codes, decay the same
after two quiet windows) missed the 2 and 20 MHz ripple rows at three corners
each, and at ss_n40C_1v98_low its 8-code decay overshot the steepest part of
the gain curve again and again (note on the gain loop with fast-settle
pulses). The controller now sizes its step as a search. Each run below is a
``signoff sim`` run of the ``agc_tone`` bench at 2 and 20 MHz and of the
``agc`` bench at the four sign-off corners on 2026-12-23, gain stage and
post-amplifier extracted, rest schematic, controller in Icarus.

.. list-table::
   :header-rows: 1

   * - Controller
     - Failing case
   * - Step doubles on every move in the direction of the last, up to 32
       codes, and halves on a reversal; a window with LOW and without HIGH
       ends the search; flags armed for three cycles of four; pulse after
       every step of 4 codes or more
     - 20 MHz met at every corner (ripple at most 0.05 dB). At 2 MHz the
       ripple read 3.24 dB at ss_085C_1v62 and 5.07 dB at ss_n40C_1v62. After
       the 32-code step from 159 to 191 the output was below 50 mV, yet HIGH
       was set and the code went on to 223. The comparator, still tripped by
       the output of the old code, set its flag as CLEAR fell on the same edge
       that moved the code. The ``agc`` ripple read 1.06 dB at ss_n40C_1v62
       for the same reason (codes 171 to 203).
   * - CLEAR for two cycles, flags armed for two, decay after three quiet
       windows
     - At 2 MHz a window that caught the negative peak but not the positive
       one counted as inside the thresholds and ended the search, so the flat
       top was crossed in steps of at most 16 codes and the level was still
       6.5 and 7.1 dB high when the run ended (ss corners).
   * - The search ends after two windows without a move
     - The quiet windows that wait for a decay ended the search too, so every
       decay was a single code and the level at ss_085C_1v62 crept up from
       -4.9 dB for 10 us.
   * - Only windows inside the thresholds end the search
     - 2 MHz met at ss_085C_1v62 (0.88 dB), missed at ss_n40C_1v62 (3.29 dB).
       The pulse after the 16-code reversal from 191 to 175 held 91 mV of DC,
       which the next window read as HIGH.
   * - Pulses only after growing steps of 8 codes or more
     - 2 MHz met at three corners (at most 0.006 dB), 1.24 dB at
       ss_n40C_1v62. Once the search reached one code the next decay grew to
       two codes, 1.7 dB on that corner's slope, and jumped the window (176 to
       174).
   * - A move of the search starts no run, so growth needs two more
       one-code moves
     - Every row met at the four corners except the 2 MHz ripple at
       ss_n40C_1v62 (1.63 dB), whose last decay of the search came at 16 us,
       inside the 18 us run's settled window. With the 2 MHz runs ending at
       22 us the ripple reads at most 0.003 dB (clean-clone CI run).

Cause
-----

Three hazards lay in the way. A code step and the end of CLEAR on the same
edge let a comparator still tripped by the old output set a flag. At 2 MHz a
200 ns armed time can hold one peak of the tone and not the other, so a single
window can look inside the thresholds while the output is far above them.
At 2 MHz the fast loop follows the tone, so a pulse released near the target
holds up to 0.6 of the output's peak as DC, which the detector's AC coupling
passes for about a microsecond.

Fix
---

CLEAR covers the cycle in which the code moves and the one after it, so the
detector sees the new gain for a whole cycle before it is armed, and a decay
waits for three quiet windows, which hold a negative peak of a 2 MHz tone at
any phase. The step doubles only on a move that continues a run of two in one
direction, halves on a reversal and on every move of the search that follows,
and a move of the search starts no run. Two windows inside the thresholds end
the search. Only growing steps of 8 codes or more issue a pulse, four cycles
long, so a run of them holds fast settle throughout.

With this controller every loop row is met at the four corners and at the
three crossings of the crossings note, the 2 MHz rows from runs that end at
22 us.

Outputs' DC after a step
------------------------

The ``agc_dc`` row (40 mV) is still missed. Three controllers were run on the
``agc`` bench at the four corners, and the row's figure is the mean of the
worst tone period outside the 2 us after each input step. The first row comes
from the previous clean-clone CI run, the others from ``signoff sim`` runs of
2026-12-23, all with the gain stage and post-amplifier extracted and the rest
schematic.

.. list-table::
   :header-rows: 1

   * - Controller
     - tt_027C_1v80
     - ss_085C_1v62
     - ss_n40C_1v62
     - ff_n40C_1v98
   * - Growing steps of at most 8 codes, two-cycle pulse after steps of 4
       codes or more (CI run of 2026-12-23)
     - -62.7 mV
     - -57.8 mV
     - -52.3 mV
     - -76.9 mV
   * - Search, pulse after every step of 4 codes or more
     - +74.8 mV
     - +87.0 mV
     - -128.3 mV
     - -111.5 mV
   * - Search, pulse after growing steps of 8 codes or more
     - +71.9 mV
     - +87.0 mV
     - -127.2 mV
     - -109.6 mV

In each case the worst period is the one in which a large step of the code
lands on the slope of the gain curve. Such a step moves the outputs' DC at
once by the 15 mV offset times the change of gain (for example 190 mV for the
step from code 127 to 159 at ss_n40C_1v62), and the fast loop, with its
0.12 us time constant, leaves most of that in the first tone period. The
amplitude steps inside the same period and moves its mean by up to the step
over pi, because the code moves at a fixed phase of the bench's 10 MHz tone.
A 2 us guard can't hold these steps. From code 0 the search needs six to eight
windows (2.4 to 3.2 us) to reach the weak input's code, and the previous
controller's smaller steps took longer still. Slewing the DAC over several
tone periods would spread the steps, but the flags are armed one cycle after
the code moves and would then judge a gain still in motion. The repair changes
the architecture: the offset corrected ahead of the steered stage would not
move with the gain at all. The row stays in ``signoff/pending``.
