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
cured it, at a higher run time. With Gear integration a scratch run of the
synthesised netlist (schematic, eleven phases of EN against CLK) released FAST
1.60 to 1.70 us after EN at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62 and
ff_n40C_1v98.
