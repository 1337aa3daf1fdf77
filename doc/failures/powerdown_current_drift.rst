Power-down current read while the outputs drift
===============================================

The first ``power`` run read 2.45 uA powered down at tt_027C_1v80, against the
1 uA limit, although every block draws under 0.5 nA at its power-down operating
point.

Cause
-----

When the sinks turn off, the followers keep a weak subthreshold current that
charges the 2 pF loads from the active common mode towards VDD minus a
threshold. That current decays over about 10 us (1.7 uA after 1 us, 0.46 uA
after 4 us, 0.06 uA after 9 us in a scratch transient of the schematic at
tt_027C_1v80), and the bench averaged it from 1.5 us
after EN fell.

Fix
---

The bench now averages the supply current over 20 whole clock periods that
start 20 us after EN falls, with CLK running throughout. The ``power`` bench then read
0.126 uA on the schematic at tt_027C_1v80, most of it in the clock gate's input
stage. With the tighter tolerance that the count later needed it reads 0.100 uA
(sign-off run of 2026-12-22, gain stage and post-amplifier extracted).
