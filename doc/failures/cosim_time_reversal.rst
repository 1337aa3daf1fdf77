Controller co-simulation stopped on a time reversal
===================================================

The first ``agc`` runs with the controller's netlist in Icarus through d_cosim
stopped at 4.85 us at tt_027C_1v80 with "time reversal in Icarus Shim VPI", one
CLK edge after the detector's flags began to toggle (``signoff sim`` of the
``agc`` bench cut to 6 us, 2026-12-23).

Cause
-----

The netlist was compiled with a unit delay on every kit primitive, as in the
logic testbench. Each output change then trails its input event by a few
nanoseconds, d_cosim truncates the analog step to meet it, and when ngspice
rejects such a step, for example at a comparator edge, it can ask Icarus for a
time that Icarus has already passed. Icarus can't step back.

Fix
---

``scripts/cosim_wrapper.py`` compiles the netlist with zero-delay cell models,
so every output changes at the time of the input that causes it. The same 6 us
run then finished, and a short bench of the controller alone gave the same
codes and CLEAR levels with both compilations. The logic testbench keeps its
unit delays. A first try selected the controller's view with ``.if`` in the
top netlist, which made ngspice lose the kit's own parameters, so the long
benches include a copy of the top that ``make seq`` writes with the
co-simulated controller.
