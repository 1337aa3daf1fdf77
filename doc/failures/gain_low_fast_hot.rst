Maximum gain short at the fast, hot, low-supply crossing
========================================================

The ``ac`` bench on the schematic read 19.92 dB of maximum gain at ff, 85 C,
1.62 V with low resistors, against the specification's 20 dB.

Cause
-----

The input pair runs near weak inversion at a fixed tail current, so its gm
falls as the temperature rises, and the low resistor corner takes the rest.
The sign-off corners pair fast devices with the cold end only, so they never
reached the case.

Fix
---

The gain stage loads went from 0.8 to 1 kohm, trading bandwidth, of which
there was five times too much. The first try left the post-amplifier tail
with 51 mV of saturation margin at ss_085C_1v62 (9 mV with 1.1 kohm loads),
because the lower gain stage output common mode sets that tail's drain. The
post-amplifier input pair is therefore ``nfet_01v8_lvt``, which gives the tail
back about 0.15 V at the same overdrive and the same HD3. The crossing then
read 21.80 dB, and the project row ``gain_max_hot_low`` holds it above 21 dB
at every corner (scratch runs of 2026-12-22, schematic).
