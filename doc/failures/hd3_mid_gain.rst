HD3 at mid gain out of reach
============================

The project row ``hd3_mid`` holds HD3 at -40 dBc for 400 mVpp of differential
output with the gain set to +6 dB at 10 MHz, which is where the gain loop holds
a 200 mVpp input. The ``hd3`` bench with ``gain_set=6`` read -32.8 dBc at
tt_027C_1v80 (``signoff sim`` of 2026-12-23, gain stage schematic, rest as in
the sign-off run). The row stays open in ``signoff/pending``.

Cause
-----

At +6 dB the gain stage gives about -5 dB, so its input pair carries only
about 20 uA per device of the 0.8 mA tail and runs in weak inversion. A weak
inversion pair has a linear input range of a few times nUt whatever its size
or current, and the 200 mVpp input swings it by 100 mV each way. The
post-amplifier and the buffer see the same swing as at maximum gain, where
the path reads -52.8 dBc, so the gain stage alone sets the figure. The plan's
figure of -41.0 dBc at 225 mVpp of input was not reproduced by any run here.

Attempts
--------

Each attempt changed only ``vga_stage`` in a scratch copy and ran the ``hd3``
bench with ``gain_set=6`` and the ``ac`` bench at tt_027C_1v80, schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - HD3 at +6 dB
     - Maximum gain
   * - As built (input pair W=100, 0.8 mA tail, 1 kohm loads)
     - -32.8 dBc
     - 25.28 dB
   * - Input pair narrowed to W=40, so it sits nearer moderate inversion at
       the same gm
     - -34.1 dBc
     - 24.05 dB
   * - Tail raised to 1.2 mA with loads widened by half
     - -33.3 dBc
     - 24.77 dB

None came within 5 dB of the row. The narrower pair also costs 1.2 dB of
maximum gain at tt, which would take ``gain_max_hot_low`` below its 21 dB.

Fix
---

None in this circuit. The row needs the signal at the steered pair to shrink
with the gain, for example an input attenuator switched by the loop or a second
steered stage ahead of the present one, which changes the architecture and
goes to review first. Until then the datasheet gives HD3 against gain from
the transistors, and the loop's input range of 30 to 200 mVpp is kept.
