nfet mirror and DTMOS nfet
==========================

The nfet mirror holds M6 to M9 of one OTA. M7 is the diode of dp and M6 its output on z, M8 the diode of dn and M9 its output on zb. Every device is nfet_01v8_lvt with its body at the substrate, and a unit is 70/1.8 um in 8 fingers of 8.75 um (``[mirror]`` of ``design/vdta.toml``). M7 and M8 are one unit each, M6 and M9 are B = 3 units each, so the row holds 64 fingers and a dummy at each end.

The fingers are drawn in pairs that share a drain strip, and neighbouring pairs share a source strip at vss. Half of each device's pairs lie left of the centre of the row, spread evenly over that half, and the right half is the mirror image of the left. Every device therefore has its centroid on the centre of the row, so M6 sits on M7 and M9 on M8, and a linear gradient along the row moves them alike. The left half reads 6 9 6 7 8 9 6 9, twice over.

This needs each device's finger count to be a multiple of 4. The first sizing had 14 fingers of 5 um, which gives seven pairs to a diode, and no row of pairs puts an odd count on both sides of the centre. We went to 16 fingers of 4.375 um at the same W and L, and now take 8 fingers of 8.75 um for a shorter row, which the core's area row needs. ``doc/sizing.rst`` and ``doc/vdta.rst`` give the trade.

Each pair has one poly bar over its two gates, with a met1 pad over the left finger, and its drain strip runs up past the bar to a met1 pad of its own. The strap router joins every gate pad and drain pad to four met1 tracks above the row. From the row upwards they are z, dp, dn and zb, so that each mirror node lies between its own output and the other mirror node, and dp and dn see the same wiring. The sources and both dummies, whose gates and outer strips are tied on met1, join a bus below the row, which is joined to the p+ guard ring along its whole length. The ring is the body tie of every device in the cell. Every point of diffusion lies within 10.1 um of the contacts of its bottom side, inside the 14.915 um over which Magic grows the reach of p-tap contacts for LU.2. The cell refuses a finger width that would put the middle of the diffusion beyond that reach from both the bottom and the top side of the ring. This holds fingers to 24.25 um at L = 1 um. In a one-off ``signoff run --only drc`` on a temporary configuration, 24.4 um passed Magic's LU.2 and 24.8 um failed it, so the refusal errs by less than 0.6 um on the safe side.

Ports
-----

.. csv-table::
   :header: "port", "net", "metal"

   "dp", "gates of M6 and M7, drain of M7", "met1 track"
   "dn", "gates of M8 and M9, drain of M8", "met1 track"
   "z", "drain of M6", "met1 track"
   "zb", "drain of M9", "met1 track"
   "vss", "sources, bodies and dummies, and the p+ guard ring", "met1 ring"

DTMOS nfet
----------

``dtmos_nfet`` is one DTMOS nfet_01v8_lvt at the size of a mirror unit, the device of the deep-n-well variant of the mirror (``laburnum:later:dnw_vdta``). It sits in a p-well that a deep n-well isolates from the substrate. Its p+ tap columns are tied to its gate on met1, so the gate is the body. The deep n-well is closed by an n-well ring that overlaps its edge by 1.03 um inside and 0.4 um outside (nwell.5a, nwell.6), with a contacted n+ tap ring in the middle of it that is the port vdd. A p+ guard ring at vss surrounds it all. Its eight fingers fit on one diffusion, whose every point lies within 8.865 um of the tap contacts at its ends, inside the p-tap reach of LU.2.1. ``devices.within_reach`` picks the longest diffusion that the reach allows, here the whole row.

.. csv-table::
   :header: "port", "net"

   "d, s", "drain and source"
   "g", "gate and isolated p-well"
   "vdd", "n-well ring and deep n-well"
   "vss", "p+ guard ring"

Results
-------

The figures come from ``signoff run signoff/vdta.toml --only drc,lvs,pex`` and from ``signoff extract signoff/vdta.toml nmos_mirror dtmos_nfet``, whose capacitances we summed by net.

.. csv-table::
   :header: "item", "nmos_mirror", "dtmos_nfet"

   "size", "140.42 × 14.835 um", "23.86 × 15.945 um"
   "area (CELL.area_um2)", "2083.1 um²", "380.45 um²"
   "drc, lvs, pex", "pass (6 devices and 5 ports match)", "pass (1 device and 5 ports match)"
   "wiring capacitance (CELL.wiring_fF)", "196.9 fF", "92.4 fF"
   "wiring of dp and dn", "89.5 and 89.5 fF", ""
   "wiring of z and zb", "48.4 and 51.3 fF", ""
   "coupling dp to z and dn to zb", "30.7 and 29.1 fF", ""
   "junctions of the drains", "dp and dn 10.15 um², z and zb 30.45 um²", "d 10.15 um², s 12.69 um²"

The wiring on dp adds to the mirror node, whose capacitance sets the gm pole. Together with the 37.6 fF of dp in ``input_pair`` (``doc/input_pair.rst``) it comes to 127 fF. The window study's core (``make window``, ``build/window/design_core/tt_27``) holds 1.19 pF on that node at tt, 27 °C with gm7 = 33.3 nS, and ``doc/input_pair.rst`` gives its terms. The wiring lowers the predicted pole gm7/(2π·C) from 4.44 to 4.02 kHz by this arithmetic, about 10 %. The coupling of dp to z sets a zero near gm6/(2π·30.7 fF), which lies above 500 kHz with gm6 = 3·gm7, far beyond the pole. The ac bench on the extracted core (``doc/vdta.rst``, Results) measures 3.83 kHz at tt, 27 °C against 4.24 kHz on the schematic, 9.7 % lower, with 131.0 fF of wiring on d4 once the wiring between the rows is in.

Tests
-----

.. csv-table::
   :header: "test", "what it holds"

   "``tests/test_mirror_array.py``", "From the GDS, each gate is named by the net of its poly and of the drain strip beside it. Each device has its finger count, the dummies sit at the ends, the centroids of M6 and M7, of M9 and M8 and of M8 and M7 coincide within the 5 nm grid, and the gate area of each device is its units of W·L. The sources, the dummies' strips and the guard ring are one net, and the ring reaches every diffusion within the LU.2 reach. The pair order is symmetric and puts every branch on the centre for branches given in either order. Rows of three other sizes keep the met1, li1, poly, licon and mcon spacings, and at the shortest finger the gate pad sits exactly at the met1 spacing from the drain strip. A finger count that is not a multiple of 4, a finger too short for the gate pad (one grid step either side), fingers beyond the ring's LU.2 reach (one step either side), a mirror in well style dnw, a pfet, the kit nokit, no branch, a repeated branch and zero units are refused."
   "``tests/test_devices.py``", "The shortest and narrowest nfet one grid step either side of the limit, both limits equal to the smallest bin of the kit's models, the substrate nfet without well or tap, and the dnw nfet with its diffusion and taps inside the isolated p-well, its n-well ring on the deep n-well edge by the rule amounts and no wider, and its taps within reach. Fingers shorter than a poly contact (0.15 and 0.265 um) get a poly head that encloses the contact by licon.8 and licon.8a."
   "``tests/test_guard_ring.py``", "A deep n-well one grid step under 3.33 um in either direction is refused, and at 3.33 um drawn with its n-well ring's hole at the 1.27 um of nwell.2a. The n+ ring lies in its n-well."
   "``tests/test_schematic.py``", "The mirror schematic's devices, nets, multipliers and paired junctions, and the DTMOS nfet with its body on its gate and its junctions of two diffusions."
   "``tests/test_extraction.py``", "Magic's drain junctions on dp, dn, z and zb equal the schematic's, and the wiring of dp and dn agrees within 5 %. The extracted DTMOS nfet has its body on g in every finger, and its junctions equal the schematic's."
