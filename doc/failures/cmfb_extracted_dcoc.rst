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

In the layout, XMGL is placed first in its row, so the GL track runs beside
VSS, and AP and AN couple 0.45 fF and 0.42 fF to GL. The CM track runs between
the GP and GN tracks, and the GL gate track of the load pair runs between the
X1 and X2 tracks of the output sinks. The ENB track and column lie between
FASTB and AP, which had coupled 16.6 fF onto AP and kicked the integrator as
the fast settle ended (0.48 fF now). With these changes the ``stability``
bench read 59.0 to 69.0 degrees of common-mode margin, 82.4 to 83.4 degrees in
fast settle and 89.9 degrees in the slow loop, over the four corners with
every block extracted (``signoff sim`` of 2026-12-24).

Settling at ss_n40C_1v62
------------------------

The ``settle`` row was then missed at ss_n40C_1v62. Three attempts are
recorded, each a ``signoff sim signoff/signalgain.toml wake`` run at the four
corners of 2026-12-24 with every block extracted:

1. XCLP and XCLN, 0.2 pF each, bridged XRL1 and XRL2, so that GL followed X1
   and X2 above its pole. The common-mode margin rose to 74 to 81 degrees, but
   the clean-clone CI run missed ``settle`` at every corner (44 to 81 mV
   against 5 mV) and ``wake_final`` at ss_n40C_1v62 (-16.3 mV). The output
   rang at about 1 MHz through the fast settle. Scratch runs of the first 4 us
   of the ``wake`` deck at tt_027C_1v80, with parts of the extracted block's
   wiring left out, traced the ringing to GL: it went with GL's own wiring left
   out, not with its coupling to X1 and X2 balanced. With the bridge left out
   the output was 2.2 mV off at release, at 0.4 pF each 17 mV, and at 0.8 pF
   each 0.4 mV.
2. The routing above without the bridge, which is the routing as it stands,
   with the 1 Mohm resistors: ``settle`` read 0.89 to 13.6 mV and missed only
   at ss_n40C_1v62, and ``wake_final`` was met at every corner.
3. The switch row's tracks stacked so that AP and AN lie only beside GN and GP
   and the bus's supply columns between the switch controls and AP: 17.6 mV at
   ss_n40C_1v62, and with GL beside GN the common-mode margin fell to 41.1
   degrees at ff_n40C_1v98.

The ringing came from the first stage's common-mode node recovering from the
step that a wake from power-down puts on the outputs, which the wiring at GL
only slowed. The note on settling after a long power-down at slow devices and
-40 C gives the cause and the fix, 250 kohm common-mode resistors in the first
stage, and the bridge capacitors tried again at the cold corners.
