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

``ota_sources`` is new in this step. It holds the output sources M1 and M2 (three units each) and the tail M3 (two units) of one OTA as repeated instances of the 10/16 um DTMOS pfet unit, each with its body on its gate, and a dummy unit at each end with every pin at vdd. Its layout, with each device in a well of its own inside one guard ring, comes with the core layout, so neither ``ota_sources`` nor ``vdta`` has a GDS yet and signoff notes both as not laid out. No subcircuit of our own carries an m: every unit is its own instance.

.. csv-table::
   :header: "port", "direction", "meaning"

   "vp, vn", "in", "inputs of the first OTA, gates and bodies of M4 and M5"
   "z", "out", "output of the first OTA and input of the second"
   "xp, xn", "out", "+gm2·(v(z) − v(agnd)) and −gm2·(v(z) − v(agnd))"
   "agnd", "in", "analog ground, also the return of the first OTA's second output"
   "vdd, vss", "supply", "+0.2 V and −0.2 V, vss also the substrate"
   "vb1, vb2", "in", "gates and wells of M1 and M2, and of M3"
   "vb3, vb4", "in", "gates and wells of M10 and M11, and of M12"

``make netlists`` runs xschem on the schematic and then ``laburnum_gm/netlist.py``, which flattens the netlist, folds units and finger rows into M1 to M18 and writes the device table ``build/spice/vdta.devices``. It fails unless it finds exactly those 18 devices.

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

Every row that these replicas bias stays in ``signoff/pending`` as "biased by bench replicas until vdta_bias exists".

Results
-------

From ``signoff run signoff/vdta.toml`` of this step (``build/signoff/vdta/spec/values.csv``) on the schematic, at tt, ss, ff, sf and fs at 0 and 60 °C, and at tt, 27 °C for the stretch rows. gm2 has two values at each point, into xp and into xn, and the worst of both is given.

.. csv-table::
   :header: "row", "limit", "tt, 27 °C", "worst", "at", "range over the 10 points"

   "iq", "≤ 25 nA", "17.34 nA", "21.03 nA", "sf, 60 °C", "14.86 to 21.03 nA"
   "gm1", "40 to 75 nA/V", "55.29 nA/V", "51.38 nA/V", "ss, 0 °C", "51.38 to 56.76 nA/V"
   "gm2", "40 to 75 nA/V", "55.29 and 54.22 nA/V", "49.64 nA/V (xn)", "ss, 0 °C", "49.64 to 56.76 nA/V"
   "gm1_dc_check", "≤ 5 %", "0.23 %", "0.28 %", "sf, 0 °C", "0.19 to 0.28 %"
   "gm2_dc_check", "≤ 5 %", "0.23 %", "0.28 %", "sf, 0 °C", "0.19 to 0.28 %"
   "gm1_bandwidth", "≥ 2 kHz (stretch 3.3)", "4.03 kHz", "3.97 kHz", "sf, 0 °C", "3.97 to 4.35 kHz"
   "gm2_bandwidth", "≥ 2 kHz (stretch 3.3)", "4.03 and 4.01 kHz", "3.94 kHz (xn)", "sf, 0 °C", "3.94 to 4.35 kHz"
   "gm1_typical (stretch)", "48.6 to 59.4 nA/V at tt", "55.29 nA/V", "", "", ""
   "gm2_typical (stretch)", "48.6 to 59.4 nA/V at tt", "55.29 and 54.22 nA/V", "", "", ""

iq at tt, 27 °C comes from ``signoff sim signoff/vdta.toml dc --corner tt --schematic --at temp=27``, since the iq row holds at 0 and 60 °C only. Every row is met at every point on the schematic, and no point misses. The rows stay pending only because the replicas that bias them are bench elements.

At tt, 27 °C the operating point that ``tests/test_benches.py`` probes in the ac bench gives n = 1.118 and Ib = 2.121 nA, so B·Ib/(4·n·UT) = 55.03 nA/V against 55.29 nA/V simulated. The mirror diode has gm7 = 32.8 nS and Cgg7 = 300 fF, and M4 adds 46.6 fF of drain junction, which puts the mirror pole at 4.18 kHz against 4.03 kHz simulated. ``tests/test_benches.py`` holds these at tt, 27 °C, gm within 10 % and the pole within a factor of 1.25.

Against the window study
~~~~~~~~~~~~~~~~~~~~~~~~

The core table of ``make window`` (``build/window/design_core/table.csv``, ``doc/sizing.rst``, Rows) and the sign-off run agree within 0.025 % on iq, gm1, f3db_gm1, and gm2 and f3db_gm2 into xp, at all 11 points. The bench's agnd equals the study's within 0.01 mV where the clamp acts (for example −125.19 mV at sf, 0 °C and +123.33 mV at fs, 60 °C).

The study reads gm2 into xp only. Into xn, gm2 lies 0.7 % to 3.5 % lower (3.5 % at tt, 0 °C, 3.4 % at ss, 0 °C) and its −3 dB frequency up to 0.8 % lower. z drives one input of OTA 2, so half of its swing is common mode. The common source follows it, and the tail's output conductance changes Ib by gds3·v(z)/2, which the mirrors turn into B·gds3·v(z)/4 out of both xp and xn. That adds to gm2 at xp and takes from it at xn, a difference of B·gds3/2. At tt, 27 °C the tail has gds3 = 0.727 nS, which gives 1.09 nA/V against the 1.08 nA/V between xp and xn, and ``tests/test_benches.py`` holds this within 25 %. gm1 is read the same way at z, so it carries the same common-mode share as gm2 at xp. The differential transconductance is the mean of the two outputs.

Next
----

The core layout places these cells, and then the benches run on the extracted core. Without wiring the mirror pole is set by the devices alone. ``doc/nmos_mirror.rst`` predicts by arithmetic that the cells' wiring on the mirror node lowers the pole by about 15 %, which leaves about 3.4 kHz at sf, 0 °C.
