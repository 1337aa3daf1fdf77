Pair law fit missing the gate slope
===================================

The first fit of the model's pair law used the plain all-region law, in which
one slope factor n sets both the gate's weak-inversion slope and the body
effect. Fitted to the sweep of one finger of the gain stage device at
tt_027C_1v80 (source at 0.25 to 0.85 V, drain at the stage's output common
mode), it left an RMS error of 0.35 in the log of the current. The current was
off by up to 64 %, and gm/Id read 32.8 against the simulated 26.4 at 10 nA and
11.9 against 19.9 at 20 uA. That is a gain error of several dB over the
control range. This was a scratch fit on 2026-12-23, before the model bench
existed.

Cause
-----

The low-threshold device's gate slope (n about 1.47) and its body effect
(threshold rising by about 0.15 V per volt of source voltage) are unrelated in
the kit's model. A single n cannot fit both. The fit traded the gate slope away
to follow the source voltage, which moves by 0.3 V across the control range.

Fix
---

The law now carries a separate body coefficient on the threshold, so it has
four parameters: specific current, threshold, slope and body. The same sweep
then fits to 0.07 in log current, with gm/Id within 3 % from 10 nA to 20 uA per
finger. The characterisation refuses a fit worse than 0.15. The ``model``
bench of 2026-12-23 then read gain errors of 0.49 to 0.57 dB above -10 dB and
0.78 to 0.94 dB below it at the four corners (vga_stage and post_amp
extracted, the rest schematic).
