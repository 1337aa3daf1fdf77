Offset loop corner below its target
===================================

The first cut of the offset loop gave a high-pass corner of 13.7 kHz in the
``ac`` bench on the schematic at tt_027C_1v80, against the 20 kHz aimed for.

Cause
-----

The corner is the loop's crossover, G R1 A2 A3 / (2 pi Ri C), and the injection
pair had been sized for the planned product G R1 A2 A3 = 0.6. On the transistors
the product came out at about 0.7 of that, as the ratio of the corners shows.
Its split between the injection transconductance and the forward path was not
measured.

Fix
---

The degeneration resistor between the injection sources was cut from 8 kohm to
4.8 kohm, raising the injection transconductance. The ``ac``
bench then read 18.8 to 25.0 kHz over the four corners in the sign-off run of
the first circuit on 2026-12-22 (schematic). With the later 1 kohm gain stage
loads, which raise the loop gain, it reads 22.0 to 30.1 kHz (sign-off run of
2026-12-22, gain stage and post-amplifier extracted).
