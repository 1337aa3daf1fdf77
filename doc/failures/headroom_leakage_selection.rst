Headroom row failed on a leaking pull-down
==========================================

At ff, 85 C the ``headroom`` bench read -367 mV (1.62 V, low resistors) and
-440 mV (1.98 V, high resistors), set by ``XMH15`` of ``agc_det``, a
pull-down that only holds a node low while the loop is off.

Cause
-----

The bench took as biased every device with at least 100 nA of drain current.
Hot and fast, an off low-threshold PMOS of the detector leaks more than that
through ``XMH15``, which then counted as a biased device in triode.

Fix
---

``scripts/headroom.py`` now takes the devices by role, from instance-path
patterns named on the bench's ``post`` line: the signal path (gain stage,
post-amplifier, output buffer), the offset loop's OTA and its tails and
sinks, and the bias mirror. A role that matches no device fails, and
switches and logic are left out by construction. The four sign-off corners
read the same figures as before (189.2, 90.9, 121.6 and 239.5 mV). At the
crossings ff_085C_1v62_low and ff_085C_1v98_high the row reads 151.4 and
230.1 mV.

The crossing ff_085C_1v62_high, added at the same time, reads 40.1 mV,
set by the offset OTA's input device ``XM1`` (vds 0.157 V against a vdsat of
0.117 V). The leaking pull-down had hidden it. It is listed in
``signoff/pending`` until the OTA's bias is mended.
