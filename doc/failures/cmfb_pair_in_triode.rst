Common-mode amplifier in triode
===============================

The error pair of the integrator OTA's common-mode amplifier (XM9, XM10 in
``dcoc``) ran in triode at the slow, cold corner. The ``headroom`` bench on the
schematic at ss_n40C_1v62 read -54 mV of saturation margin in XM10 (vds 70 mV
against a vdsat of 124 mV).

Cause
-----

The pair's drains sit one PMOS diode drop below VDD. The standard
``pfet_01v8`` diode (XM13) needed 1.21 V of source-gate voltage at 9 uA there,
which left its drain at 0.41 V, only 70 mV above the pair's sources.

Fix
---

The diodes XM13 and XM14 and the output sources XM7 and XM8, which mirror them,
are now ``pfet_01v8_lvt``, so the drains sit about 0.25 V higher. The
``headroom`` bench then read 126 mV of least margin at ss_n40C_1v62, now in the
gain stage tail, and the common-mode loop kept 68 to 76 degrees of phase margin
over the four sign-off corners (scratch runs of 2026-12-22, schematic).
