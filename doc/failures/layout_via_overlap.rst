First DRC errors in the drawn blocks
====================================

The first layouts of ``vga_stage`` and ``post_amp`` failed Magic's full rules
at every via1 dropped on a transistor stripe (via.5a, metal1 overlap of via1
in one direction), and ``vga_stage`` also failed met1.4 and li.5 at the
contacts where its substrate tap strips meet the VSS columns.

Cause
-----

The kit's generator draws 0.23 um metal1 stripes on the source and drain
fingers, narrower than a 0.26 um via1, so the via had no metal1 overlap across
the stripe. The tap strip contacts sat on the column edge, with too little
metal1 and local interconnect around them.

Fix
---

Both scripts paint a metal1 pad under each via1, 0.26 um wide and 0.03 um
longer than the via along the stripe, with metal2 along the bus. The tap
contacts of ``vga_stage`` moved 0.1 um in from the column edge under a
0.33 um local-interconnect band. ``signoff run`` on ``signoff/vga_stage.toml``
and ``signoff/post_amp.toml`` then found no DRC error in either deck on
2026-12-22.
