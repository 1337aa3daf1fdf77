Benches that named devices of the schematic
===========================================

Once ``post_amp`` was simulated as its extracted layout, the first crossing run
read -978 mV of least saturation margin at every crossing, and the ``noise``
bench stopped with an error.

Cause
-----

Magic names the extracted devices ``x0``, ``x1`` and so on, and gives each
transistor's source and drain in either order. The ``headroom`` script took
vds less vdsat, so a device listed with its terminals swapped read a negative
vds. The ``noise`` bench summed the load resistors by their schematic names
(``xrlp``, ``xrln``), which the extracted netlist does not have.

Fix
---

The ``headroom`` script takes the magnitude of vds, with a test of a device
whose terminals are swapped. The ``noise`` bench writes the whole noise plot,
and ``scripts/noise_parts.py`` sums every resistor under an instance path
(``x1.xvga.`` for the gain stage loads), so the groups hold for a schematic and
an extracted block alike. The repeated crossing run read 127 to 233 mV of
least margin and gave every noise group.

The same cause returned when ``bias_gen`` and ``dcoc`` were drawn. The
``headroom`` bench named the mirror and the offset OTA by their schematic
devices (``xmref``, ``xm1`` and so on), so its script stopped with "the role
mirror names no device" in a ``signoff sim`` run of the bench at tt_027C_1v80
on 2026-12-24, with both blocks extracted,
and the ``noise`` bench's five groups named the OTA's resistors by schematic
names that the extracted netlist does not have.

The roles now take every device under ``x1.xbias.`` and ``x1.xdcoc.``. The
script already leaves out a device that carries under 1 nA with under 1 mV
across it, which is how an idle switch or an inverter's conducting half reads,
and an off switch or clamp reads hundreds of millivolts of margin, so neither
can set the figure. The test of the real two-point table still finds the OTA's
input device at 83.36 mV with these roles. The OTA's resistors are summed as one
group, ``rdcoc``, which read 0.513 nV/rtHz at tt_027C_1v80 in a ``noise`` run of the
same day, extracted.
