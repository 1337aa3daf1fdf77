Gain loop with fast-settle pulses and longer arming
===================================================

The controller now arms the detector's flags for three CLK cycles of each
four-cycle window, decays only after quiet windows with a growing step, and
holds the offset loop in fast settle for two CLK cycles after each large code
step. The first cut missed rows that the landed loop met. Each run below is a
``signoff sim`` run of the ``agc`` and ``agc_tone`` benches at the four
sign-off corners on 2026-12-23, gain stage and post-amplifier extracted,
rest schematic, controller in Icarus.

.. list-table::
   :header-rows: 1

   * - Controller and bench
     - Failing case
   * - Decay after three quiet windows, pulse after every step of two codes
       or more, ``agc`` steps at 13 and 28 us, end at 43 us
     - The first weak window had not settled at the slow corners (ripple
       6.5 and 8.2 dB, level +2.85 dB at ss_n40C_1v62), because the first
       attack crosses the flat top of the gain curve from code 0 in about
       8 us.
   * - The same controller, steps at 19 and 34 us, end at 49 us
     - Ripple of 1.26 to 1.84 dB at every corner. After the step back to
       30 mVpp the code still crept down by one code every three windows in
       the last settled window, and every two-code step moved the output by a
       single-period transient.
   * - Decay after two quiet windows, pulse only after steps of four codes or
       more, end at 55 us
     - Every landed loop row met: ripple at most 0.73 dB, attack at most
       8.5 us, decay 5.2 to 6.8 us. ``agc_dc`` is still missed (below).

Cause
-----

A fast-settle pulse is a hazard at low tones. With the fast corner near
1.25 MHz, the integrator follows a tone at f with an amplitude of 1.25 MHz
over f times the output, and keeps whatever it holds when the pulse ends. At
2 MHz that is up to about 180 mV of DC, which the detector's AC coupling
passes, so the code keeps moving and each move issues another pulse. Pulses
after single-code steps, which move the outputs' DC by only a few millivolts,
therefore cost more than they remove.

Fix
---

Pulses follow only steps of four codes or more, which happen while the loop
crosses the flat top or recovers from a large input step. The decay waits
two quiet windows, which see 600 ns of armed time.

Still open
----------

``agc_dc`` reads -52 to -77 mV against 40 mV. The worst period lies just past
the 2 us guard after the step to 200 mVpp, while the attack is still pulling
the output down from about 8 dB over the target, and the settled windows read
about -10 mV. The 2 and 20 MHz ripple rows are missed at three corners each:
the 2 MHz runs suffer the held correction above, and at 20 MHz the attack from
code 0 had not ended 5 us before the 18 us run stopped. A faster attack
across the flat top, a DAC span that follows the gain curve, or both, are the
repairs still to be tried. The three rows stay in ``signoff/pending``.

At the crossings the growing decay step is itself a hazard. Where the gain
curve is steepest (ss, -40 C, 1.98 V with low resistors, 0.986 dB a code) a
decay of 8 codes raises the gain by about 8 dB, so the strong level cycled
between codes 100 and 115 and never settled (crossings note).

The controller that followed sizes its step as a search and pulses only after
growing steps of 8 codes or more. It meets the ripple rows at both tones and
the crossings, but not ``agc_dc`` (note on the gain loop step sized as a
search).
