VDTA core
=========

The core cell ``vdta`` holds the two nine-transistor OTAs of the VDTA in cascade. The first (M1 to M9) turns vp − vn into the current of z, and the second (M10 to M18) turns z − agnd into equal and opposite currents at xp and xn. The second output of the first OTA (M2 and M9) returns its current to agnd. In weak inversion each OTA gives

    Gm = B·Ib/(4·n·UT)

with Ib the tail current and n the slope factor of the DTMOS input device, so that gm1 and gm2 follow Ib, and the bias generator makes Ib follow UT·ln(K)/R. The sizes, B = 3 and the unit counts are those of ``design/vdta.toml`` (``doc/sizing.rst``).

Schematic
---------

``laburnum_gm/schematic.py`` writes ``vdta.sch`` and ``vdta.sym`` on the cells that the core layout will place, one instance per cell and OTA:

.. csv-table::
   :header: "instance", "cell", "devices", "nets of OTA 1", "nets of OTA 2"

   "xpair1, xpair2", "input_pair", "M4, M5 (M13, M14)", "vp, vn, s1, d4, d5", "z, agnd, s2, d13, d14"
   "xmirror1, xmirror2", "nmos_mirror", "M6 to M9 (M15 to M18)", "d4, d5, z, agnd", "d13, d14, xp, xn"
   "xsources1, xsources2", "ota_sources", "M1, M2, M3 (M10, M11, M12)", "z, agnd, s1, vb1, vb2", "xp, xn, s2, vb3, vb4"

``ota_sources`` holds the output sources M1 and M2 (three units each) and the tail M3 (two units) of one OTA as repeated instances of the 10/16 um DTMOS pfet unit, each with its body on its gate, and a dummy finger at each end with every pin at vdd. Its layout is described under Sources cell below, and that of the core under Core layout. No subcircuit of our own carries an m: every unit is its own instance.

.. csv-table::
   :header: "port", "direction", "meaning"

   "vp, vn", "in", "inputs of the first OTA, referred to agnd, gates and bodies of M4 and M5"
   "z", "out", "output of the first OTA and input of the second"
   "xp, xn", "out", "+gm2·(v(z) − v(agnd)) and −gm2·(v(z) − v(agnd))"
   "agnd", "in", "analog ground, also the return of the first OTA's second output"
   "vdd, vss", "supply", "+0.2 V and −0.2 V, vss also the substrate"
   "vb1, vb2", "in", "gates and wells of M1 and M2, and of M3"
   "vb3, vb4", "in", "gates and wells of M10 and M11, and of M12"

``make netlists`` runs xschem on the schematic and then ``laburnum_gm/netlist.py``, which flattens the netlist, folds units and finger rows into M1 to M18 and writes the device table ``build/spice/vdta.devices``. It fails unless it finds exactly those 18 devices.

Sources cell
------------

``ota_sources`` draws M1, M3 and M2 from left to right, each DTMOS device in an n-well of its own, with a dummy in its own well at each end, 1.27 um apart (nwell.2a), inside one p+ guard ring. M2 and the right dummy are M1 and the left dummy mirrored, so z and zb see the same row about the tail in the middle. Every unit is one finger of 10/16 um on a diffusion of its own between two n+ tap columns, because two fingers of L = 16 um on one diffusion would put its middle 16.9 um from the nearest tap contact, beyond the 14.915 um that Magic holds for LU.3. Every tap column carries a gate pad strapped to the tap, so the gate of each device is its well.

The dummies are one finger of 10/2 um at vdd. A whole unit would add 28 um to the row, and the end device sees only the dummy's near edge across the well gap. The strap router joins each device at the end that faces the tail, and the dummies next to their neighbour, to six met1 tracks. From the row upwards they are vdd, z, vb_out, zb, vb_tail and s, so that each output lies between quiet nets and the tail's drain lies farthest from them. Every track but vdd spans the same stretch. With z and zb alone matched, the short vb_tail track left z with 8.7 % more wiring than zb in a first extraction, and with the spans equal the two agree within 0.1 %.

.. csv-table::
   :header: "port", "net", "metal"

   "z, zb", "drains of M1 and M2", "met1 track"
   "s", "drain of M3, the OTA's common source", "met1 track"
   "vb_out", "gates and wells of M1 and M2", "met1 track"
   "vb_tail", "gate and well of M3", "met1 track"
   "vdd", "sources of M1 to M3, and the dummies", "met1 track"
   "vss", "p+ guard ring", "met1 ring"

The figures come from ``signoff run signoff/vdta.toml --only drc,lvs,pex`` and from ``signoff extract signoff/vdta.toml ota_sources``, whose capacitances we summed by net with the helpers of ``tests/test_extraction.py``.

.. csv-table::
   :header: "item", "figure"

   "size", "157.56 × 17.275 um"
   "area (ota_sources.area_um2)", "2721.8 um²"
   "drc, lvs, pex", "pass (10 devices and 7 ports match)"
   "wiring capacitance (ota_sources.wiring_fF)", "324.2 fF"
   "wiring of z and zb", "21.62 and 21.60 fF"
   "wiring of vb_out and vb_tail", "201.6 and 73.6 fF"
   "junctions of z and zb", "AD 8.7 um² each, three strips of 10 × 0.29 um"

``make check-layout`` finds one guard ring and three DTMOS wells, each tied to its gate, against the three DTMOS devices of the schematic, and counts the dummies as one ordinary device. ``tests/test_ota_sources.py`` holds the order of the wells and their spacing, each device's gate area of its units times W·L, the tail's centroid on the centre of the row with M1 and M2 symmetric about it, every tap column tied to its well's gate, equal z and zb drains and tracks, and the cell's width against its wells, gaps and ring. ``tests/test_extraction.py`` holds Magic's junctions on z, zb and s against the schematic's and the wiring of z and zb within 5 %. Magic gives each dummy, whose two strips are both on vdd, one strip as its junction, where the schematic carries both. The dummies sit at zero bias, and this case is kept as a listed miss (``laburnum:miss:ota_sources_dummy_junctions``).

Floorplan
---------

``laburnum_gm/floorplan.py`` reads each cell's box from its GDS and stacks the six rows of the core from the top, with a channel of 1.5 um between neighbouring guard rings. Every row is centred on one vertical axis through the middle of its matched tracks (dp and dn of the pair and the mirror, z and zb of the sources), which ``floorplan.py`` reads from the labels of the cell's GDS. Wires placed in pairs about that axis then see mirrored neighbours in every row. OTA 2 is OTA 1 mirrored about the middle, so the two input pairs meet there. Rows marked flipped are mirrored top to bottom. Each pair's track band then faces its mirror's, which makes dp and dn, the nets whose capacitance sets the gm pole, the shortest nets between cells, and each sources row's band faces its mirror for z and zb. ``make floorplan``, which ``make`` runs, writes ``build/floorplan/vdta.csv`` and fails if the core's box exceeds the area row or leaves less than 10 % of it free of cells for the wiring.

.. csv-table::
   :header: "instance", "cell", "x (um)", "y (um)", "width (um)", "height (um)", "area (um²)", "flipped"

   xsources1, ota_sources, 0, 91.495, 157.56, 17.275, 2721.8, yes
   xmirror1, nmos_mirror, 9.09, 75.16, 140.42, 14.835, 2083.1, yes
   xpair1, input_pair, 7.54, 55.135, 142.48, 18.525, 2639.4, no
   xpair2, input_pair, 7.54, 35.11, 142.48, 18.525, 2639.4, yes
   xmirror2, nmos_mirror, 9.09, 18.775, 140.42, 14.835, 2083.1, no
   xsources2, ota_sources, 0, 0, 157.56, 17.275, 2721.8, no
   core, vdta, 0, 0, 157.56, 108.77, 17137.8,

The cells take 14 888.8 um², and the core's box 17 137.8 um², 85.7 % of the 20 000 um² area row. That leaves 13.1 % of the box for wiring, about half of it in the five channels and half in strips of 7.5 to 9.1 um on either side of the pairs and mirrors. The cells' areas are signoff's (CELL.area_um2). The mirror's matched tracks lie 0.52 um left of the middle of its box, so its box sits that much right of centre, inside the width that the sources row sets.

Each row spends a fixed height on its guard ring, source bus, gate bar, drain bus and track band, 7.275 um for the pair and the sources and 6.085 um for the mirror, whatever the width of its fingers. With the earlier splits (36 pair fingers of 3.75 um, 16 mirror fingers of 4.375 um) that fixed height was 1.9 times the pair's finger width and 1.4 times the mirror's, and the pair row was 381.84 um long. Wider fingers in fewer rows spend less of the box on it. ``studies/floorplan/run.py`` draws the pair and the mirror at other splits of the same W and L and plans the core with each:

.. csv-table::
   :header: "pair fingers", "pair box (um)", "mirror fingers", "mirror box (um)", "core (um)", "core area (um²)", "wiring share", "fits"

   36, 381.84 × 11.025, 16, 274.18 × 10.46, 381.84 × 85.02, 32 464, 39.6 %, no
   18, 209.4 × 14.775, 8, 140.42 × 14.835, 209.40 × 101.27, 21 206, 25.5 %, no
   12, 142.48 × 18.525, 16, 274.18 × 10.46, 274.18 × 100.02, 27 423, 40.0 %, no
   12, 142.48 × 18.525, 8, 140.42 × 14.835, 157.56 × 108.77, 17 138, 13.1 %, yes
   12, 142.48 × 18.525, 4, 73.54 × 23.585, 157.56 × 126.27, 19 895, 28.7 %, yes
   8, 104.16 × 24.15, 8, 140.42 × 14.835, 157.56 × 120.02, 18 910, 22.6 %, yes

The study prints twelve combinations, and the table gives six of them. The chosen split, 12 pair fingers of 11.25 um and 8 mirror fingers of 8.75 um, gives the smallest core, and its pair and mirror rows come out within 1.5 % of one length. The sources row is 15 um longer. Its eight units of L = 16 um set its length, and only a smaller unit would shorten it. Folding the 36-finger pair and the 16-finger mirror into two rows each inside one ring would give rows of about 191 and 138 um, but each fold adds a second row inside the ring, 9.2 um high for the pair and 8.6 um for the mirror, of which only 3.75 and 4.375 um are fingers. By that arithmetic the core would be about 191 × 121 um, 23 100 um², over the area row, so no cell is folded.

The finger width moves the devices into other model bins, so the window study and both Monte Carlo runs were made again (``doc/sizing.rst``). Every row that the benches measure still holds at every point (Results below).

Core layout
-----------

``laburnum_gm/cells/vdta.py`` draws the pair, mirror and sources cells once and places each twice as the floorplan gives, so the core's box is the floorplan's. All wiring between the rows runs vertically, as pairs of wires at equal distances left and right of the axis:

- met2 risers join the tracks of facing bands. d4 and d5 (d13 and d14) run from the pair's dp and dn tracks to the mirror's. The tail's drain s1 (s2) runs as two risers of one net from the pair's s track, through gaps between the mirror's straps and across the mirror row, to the sources' s track.
- met3 columns carry the nets that cross rows whose straps fill met2, or that leave the core. A column lands on a track through a via and a via2 stacked on a met2 pad. z and agnd join the first mirror, the first sources row and the inputs of the second pair, and run on to the top edge. xp and xn join the second mirror and sources row and run to the bottom edge. vp and vn leave the first pair at the top, and vb1 to vb4 leave the sources rows at the nearer edge. Two vdd columns join the vdd tracks of both pairs and both sources rows.
- met1 bridges join the guard rings of neighbouring rows across each channel, near both ends of the shorter ring.

Each pair of wires goes to the least distance from the axis at which both wires keep the rule spacing to the cells' own metal and 1 um to every wire of another net drawn before them, and at which a via lands on every track that the wire joins. The pairs of OTA 1 are placed first, in the order mirror nodes, outputs, tail, inputs and biases, then those of OTA 2 in the same order, and vdd last. Both wires of a pair span the same height. The tracks of a band are not in mirrored order (the pair's band is vdd, inp, dp, s, dn, inn from its row), so the drain risers cross every track of the mirror's band and both input tracks of the pair, and the tail risers both drain tracks, and each wire of a pair crosses the same tracks.

.. csv-table::
   :header: "port", "edge", "layer"

   "vp, vn, z, agnd, vb1, vb2, vdd", "top", "met3"
   "xp, xn, vb3, vb4", "bottom", "met3"
   "vss", "bottom", "met1, the lower side of the bottom guard ring"

The figures come from ``signoff run signoff/vdta.toml`` of this step and from ``make check-layout``:

.. csv-table::
   :header: "item", "figure"

   "size", "157.56 × 108.77 um"
   "area (vdta.area_um2)", "17 137.8 um², 85.7 % of the 20 000 um² area row"
   "drc, lvs, pex", "pass (40 devices and 12 ports match)"
   "wiring capacitance (vdta.wiring_fF)", "1 864.2 fF"
   "make check-layout", "6 guard rings, 12 DTMOS wells, 10 DTMOS devices tied, against 10 in the schematic"

The area equals the floorplan's prediction, because every wire stays inside the rows' box. LVS compares the flattened layout with the hierarchical schematic of the pair, mirror and sources cells, with every size. ``make check-layout`` reads the hierarchical netlist through its subcircuits and asks that every gate lie inside a closed p+ ring, so it checks the six rings of the core as it checks one.

The wiring of the matched nets comes from ``signoff extract signoff/vdta.toml vdta``, summed by net with the helpers of ``tests/conftest.py``, against the same nets of the rows' own extractions:

.. csv-table::
   :header: "nets", "core (fF)", "rows alone (fF)", "added between the rows (fF)"

   "d4 and d5", "131.00 and 134.37", "127.06 and 128.68", "3.94 and 5.69"
   "d13 and d14", "130.61 and 134.09", "127.06 and 128.68", "3.55 and 5.41"
   "z and agnd", "236.58 and 238.18", "226.08 and 225.27", "10.50 and 12.91"
   "xp and xn", "75.11 and 78.15", "70.03 and 72.91", "5.08 and 5.24"
   "vp and vn", "161.46 and 162.62", "156.05 and 152.36", "5.41 and 10.26"

The pair cell alone gives dn 1.6 fF more than dp, and the core adds 1.75 fF more to d5 than to d4. A riser of either drain crosses the same tracks, so the rest comes from the tracks' unequal order, which sets what each riser faces at its landings. xp and xn inherit 2.9 fF of difference from the mirror cell, whose zb track lies beside the ring. vn gains 3.4 fF to vdd in the core where vp gains 0.8 fF. This step has not traced that to a shape. The inputs are driven from low impedance, and their totals agree within 0.8 %. ``tests/test_extraction.py`` holds every pair within 5 % and the wiring between the rows below 5 % of each mirror node's own. ``tests/test_vdta_layout.py`` holds the ports on the top cell, the box against the floorplan and the area row, each row's matched tracks on the axis, both wires of every pair at one length and mirrored about the axis, the drain risers across both bands, the spacing between wires and to the rows, a via on its track and wire at every landing, and the rings joined across every channel. It also holds the router's choices on rows made up for the test: an obstacle on either side gives the same offset, the landing room is the overlap of the tracks in either order, and a track out of reach, rings too short to bridge or a ring that is not symmetric are refused.

Benches
-------

``benches/dc.sp`` prints iq, the current of the core's own vdd source with z, xp and xn held at agnd. It holds the body current that flows from the DTMOS wells into vb1 to vb4 and the inputs. ``benches/ac.sp`` holds every output at agnd through a 0 V source and reads its current:

- gm1 from vp − vn to z, and gm2 from z − agnd to xp and to xn with its sign turned, each printed under its row's name, at 1 Hz;
- f3db_gm1 and f3db_gm2, where the magnitude falls to 1/√2 of its value at 1 Hz;
- gm1_dc_error and gm2_dc_error, the chord of a DC sweep from −5 mV to +5 mV against the ac value at 1 Hz.

The DTMOS pair gives tanh(v/(2·n·UT)), so a ±5 mV chord lies 1 − tanh(x)/x below the slope at zero, about 0.25 % at 27 °C.

Until ``vdta_bias`` exists, agnd and vb1 to vb4 come from the replica circuits of the window study, placed in ``benches/replica_bias.inc`` and not in the block:

- ``replica_ota`` and ``replica_tail``, the study's OTA netlist and tail units, which ``make benches`` writes from ``design/vdta.toml``;
- for each OTA, a replica branch xr with its inputs and outputs at agnd, tail units held at Ib by an ideal loop (btail) with their drain at the branch's common source, and a replica OTA xn whose output an ideal loop (bout) holds at agnd with no load;
- Ib as an ideal source, 2.1208 nA·T/300.15 K;
- agnd from an ideal source, clamped as in the study: 0 V unless the replica tail or pair of OTA 1 would have less than 3·UT + 25 mV across it.

The loops have a gain of 3000 and are bounded to ±0.35 V, as in the study, but by x/√(1 + x²) rather than tanh. With tanh every operating point from a cold start needed gmin stepping, several hundred Newton iterations, where the bounded form needs a few tens, and that is what makes a bench on extracted cells take minutes. A linear loop of the same gain latched at ss, 60 °C with vb2 near 10⁶ V. The study finds the clamp by sweeping agnd. Every point of such a sweep restarts with gmin stepping under the HSPICE compatibility mode of signoff's runs, so the bench takes Newton steps of unit slope from 0 V instead, because the tail's VSD falls and the pair's rises one for one with agnd. A limit that does not settle in 20 steps voids the run, and ``tests/test_benches.py`` shows that with a copy of the bench cut to one step.

The core takes vb1 to vb4 from four held sources (vheld1 to vheld4), which the control lines set to the replicas' outputs after every operating point. The replicas hold their outputs as ideal sources, so the core cannot load them, and the figures are those of the core wired to the loops. Wired to the loops directly, the extracted core followed their swings during Newton's iterations, and at ss, 0 °C one operating point fell through dynamic to true gmin stepping and ran for more than five minutes. Both decks also select KLU and a current tolerance of 10 fA. At 0.1 fA the thousands of wiring resistors of the extracted core held Newton for hundreds of iterations at each operating point. The same 20 runs at both tolerances agreed within 0.03 %, and a whole run of the core's dc or ac bench now takes 4 to 63 s.

signoff refuses a pending row under which nothing fails. Every row that these replicas bias is met on the extracted core at every point, so those rows left ``signoff/pending`` with the layout. The replicas stay bench elements, and the rows of ``vdta_bias`` and ``vdta_top`` in ``signoff/pending`` carry that until the benches instantiate ``vdta_top``.

Results
-------

From ``signoff run signoff/vdta.toml`` of this step (``build/signoff/vdta/spec/values.csv``) on the extracted core, and from ``signoff sim signoff/vdta.toml dc ac --schematic`` on the schematic, at tt, ss, ff, sf and fs at 0 and 60 °C. The figures at tt, 27 °C come from ``signoff sim signoff/vdta.toml dc ac --corner tt --at temp=27``, with ``--schematic`` for the schematic's, since the iq row holds at 0 and 60 °C only. gm2 has two values at each point, into xp and into xn, and the worst of both is given. Every worst point is sf, 0 °C, but that of iq, which is sf, 60 °C.

.. csv-table::
   :header: "row", "limit", "schematic, tt 27 °C", "extracted, tt 27 °C", "schematic, worst", "extracted, worst", "extracted, range over the 10 points"

   "iq", "≤ 25 nA", "17.37 nA", "17.37 nA", "21.03 nA", "21.03 nA", "14.67 to 21.03 nA"
   "gm1", "40 to 75 nA/V", "55.85 nA/V", "55.85 nA/V", "50.79 nA/V", "50.79 nA/V", "50.79 to 57.23 nA/V"
   "gm2", "40 to 75 nA/V", "55.85 and 54.48 nA/V", "55.85 and 54.48 nA/V", "49.10 nA/V (xn)", "49.10 nA/V (xn)", "49.10 to 57.23 nA/V"
   "gm1_dc_check", "≤ 5 %", "0.23 %", "0.23 %", "0.28 %", "0.28 %", "0.19 to 0.28 %"
   "gm2_dc_check", "≤ 5 %", "0.23 and 0.24 %", "0.23 and 0.24 %", "0.28 %", "0.28 %", "0.19 to 0.28 %"
   "gm1_bandwidth", "≥ 2 kHz (stretch 3.3)", "4.24 kHz", "3.83 kHz", "4.18 kHz", "3.78 kHz", "3.78 to 4.16 kHz"
   "gm2_bandwidth", "≥ 2 kHz (stretch 3.3)", "4.24 and 4.22 kHz", "3.84 and 3.77 kHz", "4.15 kHz (xn)", "3.72 kHz (xn)", "3.72 to 4.17 kHz"
   "gm1_typical (stretch)", "48.6 to 59.4 nA/V at tt", "55.85 nA/V", "55.85 nA/V", "", "", ""
   "gm2_typical (stretch)", "48.6 to 59.4 nA/V at tt", "55.85 and 54.48 nA/V", "55.85 and 54.48 nA/V", "", "", ""
   "area", "≤ 20 000 um²", "", "17 137.8 um²", "", "", ""

Every row is met at every point on the extracted core, with the stretch rows too (bandwidth 3.3 kHz or more).

The extraction moves the bandwidths alone. iq, gm1 and gm2 agree with the schematic within 0.001 % at every point, and both DC checks within 0.001 percentage points. The −3 dB frequency falls by 9.3 to 9.8 % at every point for gm1 and for gm2 into xp, whose poles are those of d4 and d13, and by 10.5 to 10.6 % for gm2 into xn, whose pole is that of d14. d14 carries 3.5 fF more wiring than d13, which accounts for 0.3 % of that further fall. d13 also couples 23 fF to z, the input of the gm2 measurement, where d14 couples its 24 fF to agnd, which the bench holds, and that coupling may carry the rest. No run has separated the two.

At tt, 27 °C the operating point that ``tests/test_benches.py`` probes in the ac bench gives n = 1.117 and Ib = 2.121 nA, so B·Ib/(4·n·UT) = 55.08 nA/V against 55.85 nA/V simulated. The mirror diode has gm7 = 33.3 nS and Cgg7 = 287 fF, and M4 adds 45.9 fF of drain junction. The devices alone thus load d4 with (1 + B)·Cgg7 + Cdb4 = 1194 fF, for a mirror pole of 4.44 kHz against 4.24 kHz simulated on the schematic. The extraction adds 131.0 fF of wiring on d4, so the node carries 1325 fF and the pole falls to 4.00 kHz, by 9.9 %, against 3.83 kHz simulated on the extracted core, 9.7 % below the schematic. The predicted pole lies 4.4 % above the simulated one with the wiring and 4.7 % above it without. ``tests/test_benches.py`` holds these at tt, 27 °C: gm within 10 % and the pole within a factor of 1.25 on the schematic, and on the netlist of ``signoff extract`` the bandwidth within 3 % of the schematic's scaled by 1194/1325 and within a factor of 1.25 of the predicted pole with the wiring. The arithmetic of ``doc/nmos_mirror.rst``, with the wiring of the pair and mirror cells alone (127 fF), gave 4.02 kHz.

Against the window study
~~~~~~~~~~~~~~~~~~~~~~~~

The core table of ``make window`` (``build/window/design_core/table.csv``, ``doc/sizing.rst``, Rows) and the sign-off run agree within 0.035 % on iq, gm1, f3db_gm1, and gm2 and f3db_gm2 into xp, at all 11 points. The bench's agnd equals the study's within 0.01 mV where the clamp acts (for example −134.24 mV at sf, 0 °C and +110.56 mV at fs, 60 °C).

The study reads gm2 into xp only. Into xn, gm2 lies 0.7 % to 3.5 % lower (3.5 % at tt, 0 °C, 3.4 % at ss, 0 °C) and its −3 dB frequency up to 0.9 % lower. z drives one input of OTA 2, so half of its swing is common mode. The common source follows it, and the tail's output conductance changes Ib by gds3·v(z)/2, which the mirrors turn into B·gds3·v(z)/4 out of both xp and xn. That adds to gm2 at xp and takes from it at xn, a difference of B·gds3/2. At tt, 27 °C the tail has gds3 = 0.918 nS, which gives 1.38 nA/V against the 1.36 nA/V between xp and xn, and ``tests/test_benches.py`` holds this within 25 %. gm1 is read the same way at z, so it carries the same common-mode share as gm2 at xp. The differential transconductance is the mean of the two outputs.

The core on its own bias
------------------------

``vdta_top`` is the VDTA as a user places it: one ``vdta`` and one ``vdta_bias``, with no bench replica. ``laburnum_gm/schematic.py`` writes its schematic and a box symbol that the filter benches can place, and ``make netlists`` netlists it into ``build/spice/vdta_top.spice``. The block's vb1 to vb4 feed the core's, and its agnd is the core's and the port's.

.. csv-table::
   :header: "port", "direction", "meaning"

   "vp, vn", "in", "inputs of the first OTA, referred to agnd"
   "z", "out", "output of the first OTA and input of the second"
   "xp, xn", "out", "+gm2·(v(z) − v(agnd)) and −gm2·(v(z) − v(agnd))"
   "agnd", "out", "analog ground, made by the bias block"
   "vdd", "supply", "+0.2 V, the core alone, so that iq leaves the bias block out"
   "vdd_bias", "supply", "+0.2 V, the bias block alone"
   "vss", "supply", "−0.2 V, also the substrate"
   "centre", "in", "the split supply's 0 V, which feeds one gate of the bias block and nothing else"

gm1 fails its row with the inputs at centre, and at some corners with them 100 mV above or below agnd.

The vb loops hold their replicas against vdd_bias, while the core's sources copy vb against vdd, so the two supplies must be joined at one point outside the cell (``doc/bias.rst``, Current and supply).

Three decks place the cell, with every output held at agnd through a 0 V source. ``benches/vdta_top.inc`` holds the sources, the cell and a nodeset near the running state, and voids a run whose operating point leaves a node of the reference, agnd, t or a vb more than 180 mV from the centre, past the reach of every loop, where Newton has stopped on a false solution. ``benches/top_dc.sp`` (signoff bench ``top_dc``) prints iq from vdd and i_block from vdd_bias. ``benches/top_ac.sp`` (``top_ac``) runs the ac bench's figures, which ``benches/ac_figures.inc`` holds for both decks. ``benches/startup.sp`` (``startup``) is the start-up bench of the specification's row (``doc/bias.rst``, The block with the core). The figures below come from ``signoff sim signoff/vdta.toml top_dc top_ac startup --schematic --at temp=0,27,60``, beside the core on the bench replicas from ``signoff sim signoff/vdta.toml dc ac --schematic --at temp=0,27,60``. Both are schematics. The spec's dc and ac rows stay on the extracted core with the replicas until vdta_top is laid out.

.. csv-table::
   :header: "point", "iq (nA)", "replicas", "difference (%)", "vb1 − replicas (mV)", "vb2 − replicas (mV)", "agnd (mV)", "replicas", "i_block (nA)"

   tt_0, 15.32, 15.43, −0.67, +0.20, +0.18, −28.52, −31.42, 41.0
   tt_27, 17.25, 17.37, −0.66, +0.23, +0.23, 0.46, 0.00, 46.8
   tt_60, 19.51, 19.83, −1.60, +0.60, +0.62, −0.27, 0.00, 53.4
   ss_0, 14.62, 14.93, −2.11, +0.64, +0.66, −89.54, −94.58, 38.5
   ss_27, 16.71, 16.98, −1.57, +0.52, +0.50, −48.04, −51.37, 45.2
   ss_60, 19.35, 19.71, −1.86, +0.73, +0.62, −0.47, 0.00, 52.0
   ff_0, 15.67, 15.70, −0.24, +0.07, +0.08, 0.67, 0.00, 42.6
   ff_27, 17.32, 17.52, −1.16, +0.40, +0.44, 0.50, 0.00, 48.2
   ff_60, 20.11, 20.41, −1.43, +0.50, +0.64, 18.54, 16.55, 60.8
   sf_0, 14.26, 14.68, −2.86, +0.86, +0.90, −128.20, −134.24, 40.4
   sf_27, 16.84, 17.13, −1.70, +0.58, +0.49, −87.61, −91.49, 46.1
   sf_60, 20.40, 21.03, −3.00, +1.19, +0.87, −36.95, −39.13, 52.4
   fs_0, 15.50, 15.77, −1.66, +0.56, +0.56, 69.21, 68.61, 43.9
   fs_27, 17.36, 17.60, −1.41, +0.48, +0.52, 88.43, 87.36, 53.0
   fs_60, 20.71, 19.97, +3.70, −1.65, −1.21, 115.39, 110.56, 85.0

.. csv-table::
   :header: "point", "gm1 (nA/V)", "gm2 into xp", "gm2 into xn", "f3db_gm1 (kHz)", "f3db_gm2 into xp", "f3db_gm2 into xn", "worst DC check (%)"

   tt_0, 53.61 (53.82), 53.61 (53.82), 51.61 (51.95), 4.09 (4.24), 3.93 (4.24), 4.48 (4.22), 0.28
   tt_27, 55.51 (55.85), 55.51 (55.85), 54.15 (54.48), 4.11 (4.24), 3.96 (4.24), 4.45 (4.22), 0.24
   tt_60, 55.40 (56.32), 55.40 (56.32), 54.85 (55.76), 4.19 (4.34), 4.05 (4.34), 4.49 (4.32), 0.20
   ss_0, 50.68 (51.42), 50.68 (51.42), 48.74 (49.68), 4.01 (4.25), 3.85 (4.25), 4.44 (4.22), 0.28
   ss_27, 53.89 (54.55), 53.89 (54.55), 52.00 (52.78), 4.04 (4.23), 3.88 (4.23), 4.43 (4.20), 0.24
   ss_60, 56.30 (57.23), 56.30 (57.23), 54.62 (55.48), 4.07 (4.25), 3.92 (4.25), 4.42 (4.22), 0.20
   ff_0, 53.95 (54.06), 53.95 (54.06), 53.05 (53.16), 4.16 (4.26), 4.02 (4.26), 4.48 (4.25), 0.27
   ff_27, 54.21 (54.85), 54.21 (54.85), 53.73 (54.36), 4.18 (4.32), 4.04 (4.32), 4.48 (4.30), 0.23
   ff_60, 54.51 (55.36), 54.51 (55.36), 54.14 (54.99), 4.42 (4.58), 4.27 (4.58), 4.72 (4.55), 0.21
   sf_0, 49.96 (50.79), 49.97 (50.79), 48.03 (49.10), 3.94 (4.18), 3.81 (4.18), 4.31 (4.15), 0.28
   sf_27, 54.14 (54.77), 54.14 (54.77), 52.22 (53.00), 4.04 (4.23), 3.90 (4.23), 4.41 (4.20), 0.24
   sf_60, 54.49 (55.80), 54.49 (55.80), 52.62 (53.95), 4.38 (4.60), 4.24 (4.60), 4.76 (4.56), 0.22
   fs_0, 52.95 (53.76), 52.95 (53.76), 51.46 (52.26), 4.15 (4.32), 3.99 (4.32), 4.52 (4.31), 0.27
   fs_27, 54.59 (55.30), 54.59 (55.30), 53.71 (54.42), 4.17 (4.32), 4.02 (4.32), 4.49 (4.31), 0.23
   fs_60, 59.07 (57.04), 59.07 (57.04), 58.42 (56.46), 4.38 (4.33), 4.22 (4.33), 4.68 (4.32), 0.19

The ac table gives the replicas' figure in parentheses. Every row holds at every point with margin: gm1 49.96 to 59.07 nA/V, gm2 48.03 to 59.07 nA/V, iq 14.26 to 20.71 nA, both DC checks at 0.28 % or less and both bandwidths at 3.81 kHz or more. The bias block draws 38.5 to 60.8 nA beside the core, and 85.0 nA at fs, 60 °C.

iq, gm1 and gm2 lie within 2 % of the replicas at eleven of the 15 points. At ss, 0 °C, sf, 0 °C, sf, 60 °C and fs, 60 °C iq differs by −2.11, −2.86, −3.00 and +3.70 %, and gm by up to −2.17 % at sf, 0 °C (gm2 into xn), −2.46 % at sf, 60 °C and +3.56 % at fs, 60 °C. The cause is the difference of vb1 and vb2 against the replicas, which the bias bench gives in ``doc/bias.rst`` (vb against the replicas). A source's current follows its vb by the slope (gm + gmbs)/id of the DTMOS unit, about 2.9 % per mV at tt, 27 °C, so vb1 and vb2 0.86 and 0.90 mV above the replicas at sf, 0 °C take 2.73 % off iq, against the 2.86 % simulated, and 1.65 and 1.21 mV below them at fs, 60 °C add 4.12 %, against 3.70 %. ``tests/test_top.py`` holds the difference of iq to that of vb1 and vb2 within 0.5 percentage points at the eleven points of the tests, iq to the channel and source-junction currents of the core's output and tail units within 1 % there, so that vdd feeds the core alone, and gm1 and gm2 at tt, 27 °C within 2 % of the replicas. agnd itself sits up to 6.04 mV above the replicas' clamp (sf, 0 °C), which moves the sources' VSD and hardly their current.

The bandwidths move for another reason. f3db_gm1 falls by 2.5 to 5.7 %, but at fs, 60 °C, where gm is 3.6 % up and the bandwidth 1.0 % up, and f3db_gm2 falls by 2.6 to 9.3 % into xp and rises by 3.7 to 8.3 % into xn. The buffer drives agnd, and its impedance rises above its unity-gain frequency of about 1 kHz (``doc/bias.rst``, Loops). The current of the drive returns through it, so agnd, and with it the common mode of the second OTA, moves at the kHz of the pole, and the common source turns that into equal currents out of xp and xn, as the tail's conductance does at dc (Against the window study above). A copy of the top ac bench at tt, 27 °C with 1 uF from agnd to ground gave 4.19 kHz for gm1 and 4.19 and 4.22 kHz for gm2 into xp and xn, against 4.24, 4.24 and 4.22 kHz on the replicas. That copy is not kept. The mean of the two gm2 bandwidths lies 0.1 to 2.5 % under the replicas', and 2.9 % over them at fs, 60 °C, about as far as gm itself.

The top benches take a nodeset of the block's own nodes and of nodes that hardly move with the corner: the core's drains and common sources, the reference's resistor node, the tree's node nb, the start-up node x and the tree's outputs. With the bias bench's nodeset alone, Newton stopped at sf, 27 °C on a false solution with pg at 0.32 V and d2 at 0.83 V, beyond vdd_bias, and a core current of 0.56 nA. Each operating point still takes about 600 to 12 000 Newton iterations, and about 52 000 to 58 000 at ss and sf at 0 and 27 °C, 25 to 38 s each on the schematic. The top ac bench solves seven of them. Starting each point near its own answer is the next step of the work.

Next
----

The bias block is laid out, and the dc and ac benches move from the extracted core on its replicas onto the extracted ``vdta_top``, so that no ideal loop biases a figure of the benches.
