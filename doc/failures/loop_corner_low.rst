Offset loop corner below its target
===================================

The first cut of the offset loop gave a high-pass corner of 13.7 kHz in the
``ac`` bench on the schematic at tt_027C_1v80, against the 20 kHz aimed for.

Cause
-----

The injection pair had been sized from the planned forward gain, a 0.8 kohm load
at the gain stage outputs times 3.6 for the post amplifier and the follower. The
transistor path from those nodes to OUTP/OUTN gives about 0.7 of that product,
because the injection pair's own drains and the post amplifier's input load the
nodes and the follower's body effect lowers its gain.

Fix
---

The degeneration resistor between the injection sources was cut from 8 kohm to
4.8 kohm, raising the injection transconductance to about 0.29 mS. The ``ac``
bench now reads 18.8 to 25.0 kHz over the four corners in the sign-off run of
2026-12-22 on the schematic.
