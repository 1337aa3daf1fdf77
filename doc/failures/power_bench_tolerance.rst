Power bench miscounted at the default tolerance
===============================================

To save CPU time, the ``power`` bench was run once at tt_027C_1v80 with
ngspice's default tolerance and the KLU solver, as the ``wake`` and ``agc``
benches use (scratch run of 2026-12-23). In VCTRL mode the sequencer's count
read 0, 1, 2, 3, 4, 5, 6, 15 and FAST fell 0.90 us after EN, and the
power-down current moved from 0.147 to 0.199 uA.

Cause
-----

The ``power`` bench is the only one that runs both logic blocks' kit cells
as transistors, and with its 5 ns maximum step the storage nodes of those
cells, which carry almost no capacitance, lose their state at the default
tolerance.

Fix
---

The bench keeps reltol=1e-4. Its time is saved instead by taking the
power-down current from a second run that starts powered down, with CLK
running, which reaches the state that the old bench waited 20 us of drift
for. In a scratch run of the old bench extended to 46.5 us the powered-down
current read 0.265, 0.186, 0.169 and 0.162 uA from 10, 20, 30 and 40 us
after EN fell, each averaged over 2 us, approaching the 0.147 uA that the powered-down start gives
at once.
