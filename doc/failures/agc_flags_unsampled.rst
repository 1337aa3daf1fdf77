Detector flags steering the code directly
=========================================

The first cut of ``agc_ctrl`` read HIGH and LOW straight into the 8-bit code
update at the window's last edge. The flags are set by the detector's latches
at any time against CLK, so a flag that set within a setup time of that edge
could reach some code bits and not others, and one update could take the code
from 127 to 255 or to 1. The logic testbench did not catch it, because its
detector stand-in set the flags 8 ns clear of the edge.

Cause
-----

The flags were treated as synchronous inputs. Only a single flip-flop may see
an asynchronous signal, since its metastable output must resolve before any
logic uses it.

Fix
---

At the window's last edge both flags are sampled into one flip-flop each, and
the code is updated from those samples on the next edge. CLEAR stays high for
the first two cycles of the window, so the flags re-arm a whole cycle after the
code moves, once the DAC and the signal path have settled. A later controller
armed them for three cycles and lost that cycle, with the false flags that the
note on the gain loop step sized as a search records. The testbench
sets flags 1 ns before the sampling edge and in each CLEAR cycle. Run against
the first cut, it reported 4303 failures on the RTL and as many on the netlist,
and it passes on the repaired controller (``seq_bench``, 2026-12-23).
