Block bench could not load the next stage
=========================================

The first ``vga_stage`` gain bench, which loads the stage with a
``post_amp`` included from ``cells/``, stopped in ngspice with "unknown
parameter (sky130_fd_pr__res_generic_po)".

Cause
-----

``vga_stage`` and ``post_amp`` called their load resistors as ``R`` elements
with the kit's model name. The kit defines ``sky130_fd_pr__res_generic_po``
as a subcircuit, and signoff rewrites such lines only in the cells that a
configuration lists, which ``post_amp`` is not in the ``vga_stage``
configuration.

Fix
---

Both blocks call their loads as subcircuits (``XRLP``, ``XRLN``), as
``dcoc`` already did, and the bench includes ``cells/post_amp.spice`` as it
is.
