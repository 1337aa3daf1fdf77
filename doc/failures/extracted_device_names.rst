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
