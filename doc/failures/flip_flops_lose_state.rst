Flip-flops lose their state in the whole-circuit transient
==========================================================

The first wake-up runs released FAST anywhere from 0.82 to 1.80 us after EN,
and one phase of EN against CLK never released.

Cause
-----

The kit's standard-cell netlists carry no junction areas, and with ngspice's
default trapezoidal integration and a 0.5 ns maximum step the storage nodes of
``sky130_fd_sc_hd__dfrtp_1`` flipped at falling clock edges.

Fix
---

The ``wake`` and ``power`` benches, which run the synthesised sequencer, set
``.options method=gear``. A tighter ``reltol`` or a 0.1 ns maximum step also
cured it, at a higher run time. With Gear integration the release time is 1.60
to 1.70 us over eleven phases of EN at tt, ss and ff.
