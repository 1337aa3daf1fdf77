Common-mode loop margin on the extracted offset OTA
===================================================

Once ``dcoc`` was simulated as its extracted layout, the ``stability`` bench
read 37.1 to 52.0 degrees of common-mode loop margin over the four sign-off
corners, against 68 to 76 degrees on the schematic and the 45 degrees that
``cmfb_margin`` requires. The least margin was at ff_n40C_1v98. The loss was in
the slow setting of the offset loop, where the common-mode loop crossed over at
0.86 MHz at tt_027C_1v80. With FAST asserted it crossed at 0.45 MHz and kept
89.7 to 96.9 degrees.

Cause
-----

The first stage of the OTA sets its own common mode at GL, the gate of its
loads XM3 and XM4, which XRL1 and XRL2 feed from X1 and X2. GL is a 0.5 Mohm
node, so its pole lies near 1 MHz, close to the crossover of the output
common-mode loop, and the loop's phase is sensitive to any capacitance there. In
the slow setting AP and AN are held only by the 460 kohm integrator resistors,
so they follow the outputs through the 10 pF integrating capacitors, and
whatever couples from them onto GL is fed back to the outputs through XM5 and
XM6.

Extraction added 93 fF at GL. Of this, 12.1 fF came from AP, whose metal2 track
ran beside the GL track for about 130 um in the row of reset switches, while AN
coupled 0.4 fF. The rest of the wiring lowered the GL pole. The loss was
located by simulating the extracted netlist with one group of wiring
capacitance left out at a time:

======================================  ============  ============
Wiring capacitance left out             tt_027C_1v80  ff_n40C_1v98
======================================  ============  ============
none                                    44.2 deg      37.1 deg
every wire in the block                 71.7 deg
at CM and CMG                           47.3 deg
at GP and GN                            44.3 deg
AP and AN to GL                         61.5 deg      56.5 deg
every wire at GL                        71.3 deg      67.1 deg
======================================  ============  ============

The unbalanced coupling at CM (35.1 fF to GN against 15.2 fF to GP) cost about
3 degrees, and the plate-to-plate capacitance of the MIM arrays at GP and GN
none.

Fix
---

The capacitors XCLP and XCLN, 0.2 pF each, now bridge XRL1 and XRL2, so GL
follows X1 and X2 through them above its pole and its wiring no longer sets the
loop's phase. They are the same 10 um unit as XCSP and XCSN and are placed
under them, inside the old outline. They load X1 and X2 with 0.2 pF against the
2 pF compensation, and the integrator's response moved by under 1 dB up to
30 MHz.

In the layout, XMGL is placed first in its row, so the GL track runs beside
VSS. AP and AN now couple 0.55 fF and 0.53 fF to GL. The CM track was also
moved between the GP and GN tracks, which gives 27.7 fF to GP and 28.8 fF to
GN.

On the earlier extraction, leaving out the coupling from AP and AN alone gave
56.5 degrees at ff_n40C_1v98, and adding two ideal 0.2 pF capacitors alone gave
66.0 degrees. With both changes the ``stability`` bench read, with ``dcoc``
extracted:

================  ============  ============  ============  ============
Row               tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
================  ============  ============  ============  ============
cmfb_margin       77.4 deg      81.4 deg      80.4 deg      74.1 deg
loop_margin       89.9 deg      89.9 deg      89.9 deg      89.9 deg
loop_margin_fast  82.8 deg      82.2 deg      82.9 deg      83.3 deg
================  ============  ============  ============  ============

On the schematic ``cmfb_margin`` reads 85.9 to 90.9 degrees. In the same
``signoff sim`` runs of 2026-12-24 the high-pass corner read 20.7 to 28.2 kHz,
the offset 5.28 mV at three sigma over 30 mismatch samples, the noise 2.63 to
3.96 nV/rtHz and the least headroom 85.7 mV, all within their rows.
