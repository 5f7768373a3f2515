Input pair
==========

The input pair holds M4 and M5 of one OTA, each a DTMOS pfet_01v8_lvt of 135/4.5 um in 12 fingers of 11.25 um (``[pair]`` of ``design/vdta.toml``). It is drawn as a common-centroid row in the order dummy, A, B B, A, dummy, where A is M4 (gate inp, drain dp) and B is M5 (gate inn, drain dn). Each A half, the B pair and each dummy sit in an n-well of their own, 1.27 um apart (nwell.2a). The right A half and the right dummy are the left ones mirrored, so the row is symmetric about the centre of B and the centroids of A and B coincide.

Each A half is one diffusion of six fingers with a tap column at each end, and B is two diffusions of six with a tap column between them and one at each end. Magic checks LU.3 as the reach of the n-tap contacts grown by 14.915 um, and six fingers of L = 4.5 um keep every point of diffusion within 14.875 um of them. Each diffusion begins and ends on a source strip, so both devices have 8 source strips and 6 drain strips, and dp and dn carry equal junctions. The tap column between the B halves lets each B half match an A half strip for strip. Every tap column carries a gate pad that is strapped to the tap on met1, which ties the gate to the well of its own device.

The dummies are one finger of 11.25/4.5 um each, with gate, body, source and drain on vdd. We took 12 fingers of 11.25 um for a row short enough for the core's floorplan. The earlier split was 36 fingers of 3.75 um, taken because ABBA needs an even count where the first sizing had 27, and ``studies/pair_fingers`` records it with what its narrower finger cost in VSG.

Routing
-------

We route the pair on six met1 tracks above the row. From the row upwards they are vdd, inp, dp, s, dn and inn, so that each drain lies between its own gate and the source, and vdd screens the gates from the drain buses of the row. Each half is strapped at the end that faces the A to B well boundary, with one met2 strap from its gate pad, one from its source bus and one from its drain bus. Every strap runs to the top of the band, whichever track it lands on, so the straps of A and B are the same length. The tracks of inp, inn, dp, dn and s all span the same stretch, between the outermost straps of A. Only the vdd track runs the whole row, to reach the dummies.

The strap router (``laburnum_gm/strap_router.py``) refuses a net with no track, a terminal that a via cannot land on with its met1 enclosures (via.4a, via.5a), a terminal that two nets land on, a strap that would start inside the band, and straps closer than the met2 spacing unless they are one line of one net.

Ports
-----

.. csv-table::
   :header: "port", "net", "metal"

   "inp", "gate and body of M4", "met1 track"
   "inn", "gate and body of M5", "met1 track"
   "s", "common source", "met1 track"
   "dp", "drain of M4", "met1 track"
   "dn", "drain of M5", "met1 track"
   "vdd", "the dummies", "met1 track"
   "vss", "p+ guard ring", "met1 ring"

Results
-------

The figures come from ``signoff run signoff/vdta.toml --only drc,lvs,pex``, from ``signoff run signoff/vdta.toml --only faults`` and from ``signoff extract signoff/vdta.toml input_pair``, whose capacitances we summed by net.

.. csv-table::
   :header: "item", "figure"

   "size", "142.48 × 18.525 um"
   "area (input_pair.area_um2)", "2639.4 um²"
   "drc, lvs, pex", "pass (4 devices and 7 ports match)"
   "wiring capacitance (input_pair.wiring_fF)", "376.0 fF"
   "wiring capacitance of dp and dn", "37.6 and 39.2 fF"
   "wiring capacitance of inp and inn", "156.1 and 152.4 fF"
   "coupling dp to inp and dn to inn", "23.0 and 23.5 fF"
   "coupling dp to inn and dn to inp", "0.24 and 0.22 fF"
   "junctions of each device", "AS 26.1 um², AD 19.6 um²"
   "fault dtmos_well_spacing", "caught by drc:input_pair (nwell.2a)"

dp is the mirror node, whose capacitance sets the gm pole, and its 37.6 fF of wiring is not in the window study. At tt, 27 °C the window study's core (``make window``, ``build/window/design_core/tt_27``) holds 1.19 pF on that node with gm7 = 33.3 nS. That is (1 + B)·Cgg7 + Cdb4 with B = 3, or 4 × 286.8 + 45.9 fF. The wiring lowers the predicted pole gm7/(2π·C) from 4.44 to 4.31 kHz by this arithmetic, which is about 3 %. The ac bench on the extracted core measures the effect of all the wiring on that node (``doc/vdta.rst``, Results).

Tests
-----

.. csv-table::
   :header: "test", "what it holds"

   "``tests/test_abba_pair.py``", "From the GDS, with nets read through poly, contacts, met1, via and met2 to the labels. The centroids of the inp and inn gates coincide within the 5 nm grid. Each well holds the gates of one net only, in the order vdd, inp, inn, inp, vdd, 1.27 um apart, and every tap column in it is tied to that net. The gate area of each device is W·L and of each A half W·L/2. Each A half has 4 source and 3 drain strips on s and dp, and B 8 and 6 on s and dn. Every met2 strap has a via at each end and reaches a labelled net, A and B straps are alike, and the straps mirror about the centre of B. An odd finger count, a segment that does not divide a half, a missing size and the kit nokit are refused."
   "``tests/test_strap_router.py``", "Straps land on their tracks and run to the top of the band. Two nets one grid step closer than the strap pitch are refused, and at the pitch drawn. Two straps of one net are drawn on one line or at the pitch and refused between. A via one grid step short of its met1 enclosure at either end of a terminal is refused. A net with no track, a net given twice, a track without a strap, two nets on one terminal, a terminal that is too narrow or not met1, and a terminal inside the band are refused."
   "``tests/test_schematic.py``", "The schematic of the pair: M4 and M5 with their bodies on their gates, the dummies at vdd, the ports in order, and the junctions of 24 source and 18 drain strips."
   "``tests/test_extraction.py``", "Magic's extraction gives the junctions that the schematic carries on s, dp and dn, and the wiring capacitance of dp and dn, of inp and inn, and of each drain to its own gate within 5 % of each other."
   "``tests/test_devices.py``", "Tap columns between diffusions, the LU.3 reach one grid step of L either side of the limit, and the junctions of a segmented row."
