Flip-flops lose their state in the whole-circuit transient
==========================================================

The first wake-up runs released FAST anywhere from 0.82 to 1.80 us after EN,
and one phase of EN against CLK never released. Gear integration cured the
typical corner, but the count still depended on the time step at the others.
In scratch runs of the synthesised sequencer alone (kit cells, 2026-12-22),
Gear with a 2 ns maximum step released FAST 1.44 us after EN at ss_085C_1v62,
a 1 ns step 1.84 us after EN at ff_n40C_1v98, and a 0.2 ns step never released
there.

Cause
-----

The kit's standard-cell netlists carry no junction areas and no wiring, so the
storage nodes of ``sky130_fd_sc_hd__dfrtp_1`` hold almost no charge. The
default tolerances let the solver step across their transitions, so a state
was skipped or repeated depending on where the steps fell.

Fix
---

The ``wake`` and ``power`` benches, which run the synthesised sequencer, use
Gear integration with ``reltol=1e-4``, which bounds the step through every
clock edge. A charge tolerance of 1e-16 also cured it, at a longer run time.
Both benches log the count before each CLK edge (``count sequence:`` in their
run logs), and ``wake`` prints ``release_us``, which the row ``release`` holds
between 1.6 and 1.7 us at every corner.

Convergence run
---------------

The convergence run of 2026-12-22 ran both benches on the schematic at each
sign-off corner with the maximum step at S and S/2, for example
``signoff sim signoff/signalgain.toml wake --corner ss_085C_1v62 --at maxstep=1n``.
Every run logged the same sequence, 0 0 0 0 1 2 ... 14 15 15, and the release
time agreed to the printed digit between S and S/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``wake`` at 2 ns and 1 ns (us)
     - ``power`` at 5 ns and 2.5 ns (us)
   * - tt_027C_1v80
     - 1.63789, 1.63789
     - 1.65089, 1.65088
   * - ss_085C_1v62
     - 1.63846, 1.63846
     - 1.65146, 1.65146
   * - ss_n40C_1v62
     - 1.63839, 1.63839
     - 1.65138, 1.65138
   * - ff_n40C_1v98
     - 1.63758, 1.63758
     - 1.65058, 1.65058

The ``power`` bench raises EN at another phase of CLK, so its release time
differs from the ``wake`` bench by 13 ns.
