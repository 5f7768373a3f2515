Sizing of the VDTA
==================

The VDTA is sized for B = 3 and Ib = 2.12 nA at tt, 27 °C, which gives gm1 = gm2 = 55.8 nA/V and a core current of 17.4 nA in the window study. Ib comes from a ΔVGS/R reference with K = 8 and 19.02 MΩ of xhigh_po through a 3/4 mirror. The analog ground is clamped: it sits at 0 V unless the tail or the input pair of a replica branch would have less than 3·UT + 25 mV across it, and then it moves just far enough to give them that. vb of the tail comes from replica tail units held at the replica's common source, and vb of M1 and M2 from a replica OTA whose output is nulled at agnd. With these rules every device of both OTAs keeps 3·UT plus ±25 mV of signal at 10 of the 15 points. At sf, 0 °C and fs, 60 °C no agnd can give both sides of the window their margin, and the hot mirror diode falls under 3·UT at three points (see Points that do not close).

Design
------

.. csv-table::
   :header: "item", "value", "reason"

   "B", "3 (tail 2 units, each output source 3 units)", "B = 3 needs 2/3 of the Ib of B = 2 for the same gm, which takes about 11 % off Iq. Iq stays at 21.0 nA or less at every point."
   "M1, M2, M3, M10 to M12", "DTMOS pfet_01v8_lvt 10/16 um per unit, one finger", "160 um² per unit, 16 times the published area, for the offset budget. W/L = 0.625 keeps the source gates below vdd at fs, 60 °C (vb of M3 at 147 mV), where units of 20/8 um put them at 198 mV."
   "M4, M5", "DTMOS pfet_01v8_lvt 135/4.5 um, 12 fingers of 11.25/4.5", "W/L = 30 at the published area (608 against 600 um²). It places VSG4 between the two ends of the window, sf 0 °C and fs 60 °C. 12 fingers give each ABBA half one diffusion of six that begins and ends on a source, in a row short enough for the core's area row."
   "M7, M8 and a unit of M6, M9", "nfet_01v8_lvt 70/1.8 um, 8 fingers of 8.75/1.8", "W/L = 39 lowers VGS7 for the M4 margin at fast hot points. 126 um² keeps the mirror pole near 4 kHz."
   "Ib", "2.121 nA at tt, 27 °C (3/4 of Iref)", "gm target of 55 nA/V with n = 1.108 of the input device, inside the 46.0 to 63.75 nA/V that the resistor corners and TC allow."
   "K, R", "8, xhigh_po_0p35 of L = 2579 um (19.02 MΩ at tt)", "Iref = UT·ln 8/R = 2.83 nA predicted, 2.79 nA simulated."
   "MN1, MN2", "nfet_01v8_lvt 10/4 um (2 fingers), MN2 is 8 units", "K is exact and both sit in one model bin."
   "MP1, MP2", "DTMOS pfet_01v8_lvt 20/14 um, 4 fingers", "Centres the loop-driven gate between the rails from sf 0 °C to fs 60 °C."
   "agnd rule", "clamp at 3·UT + 25 mV, centre 0 V", "The tail-tracking rule of the plan pushes agnd to the vdd rail at fs, 60 °C and leaves M1 with no VSD (attempt published)."
   "vb of M1, M2", "replica OTA nulled at agnd", "Cancels the systematic offset of the mirror diode below 3·UT. A vb shared with the tail left up to 7.6 mV at 60 °C (attempt ratio_at_area)."

The pair was first sized as 27 fingers of 5/4.5 um. Its ABBA layout needs an even count, and we took 36 fingers of 3.75 um in diffusions of six, so that every diffusion begins and ends on a source and no point of it lies beyond the LU.3 reach of a tap. The narrower finger lowers VSG4 by 3.3 mV at tt, 27 °C in the model, which lifts agnd by 3.1 to 4.3 mV wherever the clamp moves it off 0 V. ``studies/pair_fingers`` compares the splits.

The mirror unit was first 14 fingers of 5/1.8 um. Its row draws the fingers in pairs and puts half of each device's pairs on each side of the centre, so every device needs a multiple of 4 fingers, and we took 16 fingers of 4.375 um. The netlists take the mirror's junctions from that row, where neighbouring pairs share their source strips. In ``make window`` the narrower finger raises VGS7 by 0.7 to 1.6 mV over the 15 points and the gm −3 dB frequency by 1.0 to 1.7 %.

The floorplan of the core then showed that rows of 3.75 um and 4.375 um fingers spend more height on their rings, buses and track bands than on their gates, and that the 381.84 um pair row alone makes the core too wide for the area row (``doc/vdta.rst``, Floorplan). The pair now takes 12 fingers of 11.25 um, one diffusion of six to each half, and the mirror unit 8 fingers of 8.75 um. Both move into the model bins for fingers of 7 um and wider. In ``make window`` VSG4 rises, so agnd comes down by 5 to 15 mV wherever the clamp moves it off 0 V. This costs the sf, 0 °C end and helps the fs end: M6 at sf, 0 °C falls from −20.8 to −29.9 mV of margin, M1 at fs, 60 °C rises from −34.5 to −21.7 mV, and fs, 27 °C now closes. gm moves by −1.4 to +1.5 % and the gm −3 dB frequency rises by 4.7 to 5.7 %, because Cgg7 falls from 300 to 287 fF. The attempt ``wide_fingers`` of ``studies/window/attempts.toml`` is the same change on one OTA.

The sizes are in ``design/sizing.toml``, and ``make sizing`` writes ``design/vdta.toml`` and ``design/bias.toml`` from them. ``tests/test_sizing.py`` fails if the committed files differ from what it writes. It also prints the published sizes rescaled in W to this Ib and B (M3 3.5/2, M1 5.25/2, M4 210/2, M7 35/5 and M6 105/5 um), which keep every device at its published current density and so at its published VGS. The first attempt below ran the published sizes at B = 2 and 3.15 nA, at nearly the same densities, and showed that they do not hold the window.

The sizing code (``laburnum_gm/sizing.py``) predicts gm = B·Ib/(4·n·UT), Iq = 2·(1 + B)·Ib, Iref = UT·ln(K)/R, the mirror pole gm7/(2π·((1 + B)·Cgg7 + Cdb4)), VGS at a new size or current, and the offset σ from the kit's matching constants. Its tests compare Iref, gm, Iq, the mirror pole and VGS with an ngspice operating point at tt, 27 °C. n of the input device (1.108) was read from the window study's tt, 27 °C run of one OTA at Ib = 2.1 nA when the pair had 27 fingers of 5/4.5. With 12 fingers of 11.25/4.5 the core of ``make window`` has gm = 55.85 nA/V at that point, which gives n = 1.101, so the predicted gm (55.5 nA/V) lies 0.6 % below the core's 55.85 nA/V. The predicted Iq is 16.97 nA against 17.37 nA simulated. The predicted offset σ is 1.50 mV against 1.36 to 1.54 mV in the Monte Carlo below.

Window study
------------

``laburnum_gm/window.py`` writes one ngspice deck per point and runs the points in parallel, one thread per run and one run folder per point. Each deck holds the OTA under test (or the whole core), one replica set per OTA, and a control block. The block sweeps agnd from 0 V to each rail with the replica branch, finds where the replica tail and the replica pair reach the clamp's limit, sets agnd by the rule, and then runs an operating point and an ac sweep from 1 Hz to 100 kHz. gm2 of the core is read with the ac source moved from vp to z. Ib follows T/300.15 K, as UT·ln(K)/R does with R flat in ngspice. The tables below come from

::

   make window          # .venv/bin/python -m laburnum_gm.window [--core] [--resistor]
   make window-attempts # every sizing of studies/window/attempts.toml, one OTA

which wrote ``build/window/design_core/table.csv`` and ``build/window/design_core_resistor/table.csv``. At the present finger splits ``make window JOBS=3`` made the tables of one OTA, of the core and of the resistor sections in 208 s on three cores. A point that does not converge with the first set of iteration limits is run again with the next of four sets, and the table names the set. A run whose vb lies outside the supply is refused, because it comes from a loop railed at its bound. In the core run tt and ss at 0 and 27 °C converged with the second set and every other point with the first. These four rows give the same agnd, gm1 and Iq as the one-OTA run, where every point converged with the first set. With the mirror at 14 fingers of 5 um we ran ``make window JOBS=6`` again after adding the third set and the refusal. It took 80 s, every other row came out the same, and the row of the high resistor at 0 °C came out as in the table of Resistor corners.

The study holds these ideal elements, none of which will be in a signed-off block:

- btail1, btail2: B sources that drive vb of the tail until the replica tail units carry Ib with their drain at the replica's common source, 0.35·tanh(3000·ΔV).
- bout1, bout2: B sources that drive vb of M1 and M2 until the replica OTA's output settles at agnd with no load.
- vagnd, an ideal source for agnd, in place of the buffer.
- ibias1, ibias2: the ideal Ib of each replica tail.
- vdd, vss, and zero-volt sources on z, zb, xp, xn, the inputs and the replica outputs, which hold nodes at agnd and measure currents.

The dc and ac benches of the core carry the same replicas until ``vdta_bias`` exists, in ``benches/replica_bias.inc``: the replica branches xr, the replica tail units and the nulled replica OTAs xn of both OTAs, with btail and bout bounded by x/√(1 + x²) in place of tanh, and agnd clamped by the same rule. Their figures agree with the core table below within 0.025 % at every point they share (``doc/vdta.rst``).

Headroom
~~~~~~~~

Node voltages of OTA 1 of the core, in mV. The replica tail's VSD tracks that of M3 within 0.2 mV at every point.

.. csv-table::
   :header: "point", "agnd", "common source", "drain of M4", "vb of M3", "vb of M1, M2", "VSD of tail replica", "VSD of M3"

   tt_0, −31.4, 104.4, −29.0, −55.5, −54.4, 95.7, 95.6
   tt_27, 0.0, 85.4, −67.9, −13.2, −13.6, 114.6, 114.6
   tt_60, 0.0, 24.4, −114.6, 38.3, 36.0, 175.5, 175.5
   ss_0, −94.6, 104.4, −8.8, −116.6, −113.9, 95.7, 95.6
   ss_27, −51.4, 97.4, −47.7, −75.1, −74.0, 102.7, 102.6
   ss_60, 0.0, 87.6, −94.7, −24.7, −25.6, 112.5, 112.4
   ff_0, 0.0, 72.1, −49.2, 7.1, 6.8, 127.8, 127.9
   ff_27, 0.0, 22.0, −88.0, 50.1, 48.7, 178.0, 178.0
   ff_60, 16.6, −22.9, −134.0, 101.7, 97.6, 222.8, 222.9
   sf_0, −134.2, 104.4, −57.3, −155.9, −152.3, 95.8, 95.6
   sf_27, −91.5, 97.4, −96.1, −114.8, −113.7, 102.7, 102.6
   sf_60, −39.1, 88.9, −141.6, −64.9, −67.6, 111.2, 111.1
   fs_0, 68.6, 95.0, −0.6, 51.9, 51.3, 104.9, 105.0
   fs_27, 87.4, 63.0, −39.5, 95.2, 93.2, 136.9, 136.9
   fs_60, 110.6, 24.5, −86.6, 147.3, 143.0, 175.4, 175.5

Margins in mV against 3·UT. For M3, M4, M1 and M6 the margin is the device's voltage less 25 mV of signal and less 3·UT. For the mirror diode M7 it is VDS7 less 3·UT, because the signal does not reach its drain. "Best margin" is the least margin of M3, M4, M1 and M6 at the agnd that any rule could pick, read from the same sweep. Where it is negative no agnd closes the point at these sizes.

.. csv-table::
   :header: "point", "3·UT", "VSD3", "VSD4", "VSD1", "VDS6", "VDS7", "worst device", "its margin", "best margin"

   tt_0, 70.6, 95.6, 133.4, 231.4, 168.6, 171.0, M3, 0.0, 18.8
   tt_27, 77.6, 114.6, 153.3, 200.0, 200.0, 132.1, M3, 12.0, 31.2
   tt_60, 86.1, 175.5, 139.1, 200.0, 200.0, 85.4, M7, −0.7, 46.2
   ss_0, 70.6, 95.6, 113.2, 294.6, 105.4, 191.2, M3, 0.0, 4.8
   ss_27, 77.6, 102.6, 145.1, 251.4, 148.6, 152.3, M3, 0.0, 21.2
   ss_60, 86.1, 112.4, 182.3, 200.0, 200.0, 105.3, M3, 1.3, 36.0
   ff_0, 70.6, 127.9, 121.3, 200.0, 200.0, 150.8, M4, 25.7, 28.8
   ff_27, 77.6, 178.0, 110.0, 200.0, 200.0, 112.0, M4, 7.4, 41.3
   ff_60, 86.1, 222.9, 111.1, 183.5, 216.5, 66.0, M7, −20.1, 35.8
   sf_0, 70.6, 95.6, 161.7, 334.2, 65.8, 142.7, M6, −29.9, −15.1
   sf_27, 77.6, 102.6, 193.5, 291.5, 108.5, 103.9, M3, 0.0, 2.9
   sf_60, 86.1, 111.1, 230.5, 239.1, 160.9, 58.4, M7, −27.8, 24.7
   fs_0, 70.6, 105.0, 95.6, 131.4, 268.6, 199.4, M4, 0.0, 4.6
   fs_27, 77.6, 136.9, 102.6, 112.6, 287.4, 160.5, M4, 0.0, 4.9
   fs_60, 86.1, 175.5, 111.1, 89.4, 310.6, 113.4, M1, −21.7, −10.7

Rows
~~~~

Figures of the core against the rows of the specification. Iq is the current of both OTAs from vdd, bias replicas excluded, and it holds the body current. The body current flows from the DTMOS wells into vb1 to vb4 and the inputs. Offsets are the systematic offsets of the nominal core, −I(z)/gm1 and −I(xp)/gm2. The predicted mirror pole is gm7/(2π·((1 + B)·Cgg7 + Cdb4)) from the operating point of M7 and M4, and it lies within 7 % of the gm −3 dB frequency of the ac run at every point. The two OTAs sit at identical operating points, so gm2 equals gm1 to the last printed digit.

.. csv-table::
   :header: "point", "Ib (nA)", "Iq (nA)", "gm1 (nA/V)", "gm2 (nA/V)", "gm1 −3 dB (kHz)", "gm2 −3 dB (kHz)", "mirror pole predicted (kHz)", "body (pA)", "body share (%)", "offset 1 (mV)", "offset 2 (mV)"

   tt_0, 1.930, 15.43, 53.82, 53.82, 4.24, 4.24, 4.45, 1.2, 0.01, 0.001, 0.002
   tt_27, 2.121, 17.37, 55.85, 55.85, 4.24, 4.24, 4.44, 7.4, 0.04, −0.001, 0.000
   tt_60, 2.354, 19.83, 56.32, 56.32, 4.34, 4.34, 4.39, 47.8, 0.24, −0.004, −0.001
   ss_0, 1.930, 14.93, 51.42, 51.42, 4.25, 4.25, 4.44, 7.8, 0.05, 0.004, 0.005
   ss_27, 2.121, 16.98, 54.55, 54.55, 4.23, 4.23, 4.43, 41.8, 0.25, −0.004, 0.002
   ss_60, 2.354, 19.71, 57.23, 57.23, 4.25, 4.25, 4.40, 239.2, 1.21, −0.032, 0.001
   ff_0, 1.930, 15.70, 54.06, 54.06, 4.26, 4.26, 4.46, 0.2, 0.00, 0.000, 0.000
   ff_27, 2.121, 17.53, 54.85, 54.85, 4.32, 4.32, 4.44, 1.2, 0.01, −0.002, −0.001
   ff_60, 2.354, 20.41, 55.36, 55.36, 4.58, 4.58, 4.37, 9.0, 0.04, 0.000, −0.003
   sf_0, 1.930, 14.67, 50.79, 50.79, 4.18, 4.18, 4.41, 26.0, 0.18, 0.013, 0.018
   sf_27, 2.121, 17.13, 54.77, 54.77, 4.23, 4.23, 4.39, 129.0, 0.75, −0.015, 0.005
   sf_60, 2.354, 21.03, 55.80, 55.80, 4.60, 4.60, 4.30, 692.1, 3.29, −0.102, 0.002
   fs_0, 1.930, 15.77, 53.76, 53.76, 4.32, 4.32, 4.49, 0.0, 0.00, −0.002, −0.002
   fs_27, 2.121, 17.60, 55.30, 55.30, 4.32, 4.32, 4.48, 0.3, 0.00, −0.004, −0.004
   fs_60, 2.354, 19.97, 57.04, 57.04, 4.33, 4.33, 4.45, 2.4, 0.01, −0.009, −0.013

Every point meets the gm rows (40 to 75 nA/V), the Iq row (25 nA) and the bandwidth row (2 kHz, stretch 3.3 kHz) with the typical resistor. The body current is largest at sf, 60 °C, where the sources have the highest VSG, and it is 3.3 % of Iq there.

Resistor TC
~~~~~~~~~~~

ngspice drops the TC of the xhigh_po model, so every run here sees R flat with temperature (design review F4). With the model's own coefficients R rises by 6.9 % at 0 °C and falls by 7.9 % at 60 °C, and Ib, gm, Iq and the mirror pole move by the factors 0.936 and 1.085 on top of the tables. The budget below applies them to the worst figures of the core table. The factors are arithmetic, not a simulation.

.. csv-table::
   :header: "temperature", "least gm (nA/V)", "with TC", "greatest gm (nA/V)", "with TC", "greatest Iq (nA)", "with TC", "least gm −3 dB (kHz)", "with TC"

   0 °C, 50.79 (sf), 47.5, 54.06 (ff), 50.6, 15.77 (fs), 14.8, 4.18 (sf), 3.92
   27 °C, 54.55 (ss), 54.5, 55.85 (tt), 55.9, 17.60 (fs), 17.6, 4.23 (ss), 4.23
   60 °C, 55.36 (ff), 60.1, 57.23 (ss), 62.1, 21.03 (sf), 22.8, 4.25 (ss), 4.61

gm with the typical resistor lies between 50.79 and 57.23 nA/V at every point, inside the 46.0 to 63.75 nA/V of design review R3. The narrower window of F4 (49.4 to 67.9 nA/V at 0 °C, 42.2 to 59.0 nA/V at 60 °C) holds as well.

Resistor corners (L3)
~~~~~~~~~~~~~~~~~~~~~

The core with tt transistors at the kit's high and low resistor sections, which move R by +15 % and −15 %. Ib scales as 1/R.

From ``.venv/bin/python -m laburnum_gm.window --core --resistor``, which ``make window`` runs.

.. csv-table::
   :header: "point", "agnd (mV)", "Ib (nA)", "Iq (nA)", "gm1 (nA/V)", "gm2 (nA/V)", "gm −3 dB (kHz)", "body (pA)", "worst device", "its margin (mV)"

   tt_res_high_0, −27.7, 1.678, 13.45, 47.17, 47.17, 3.71, 1.1, M3, 0.0
   tt_res_high_27, 0.0, 1.844, 15.13, 48.75, 48.75, 3.72, 6.5, M3, 16.0
   tt_res_high_60, 0.0, 2.047, 17.33, 49.10, 49.10, 3.83, 41.9, M7, −5.5
   tt_res_low_0, −35.8, 2.271, 18.09, 62.71, 62.71, 4.95, 1.4, M3, 0.0
   tt_res_low_27, 0.0, 2.495, 20.39, 65.41, 65.41, 4.95, 8.7, M3, 7.3
   tt_res_low_60, 0.0, 2.769, 23.22, 66.01, 66.01, 5.04, 55.8, M7, 4.8

At the high resistor and 0 °C the agnd sweep is hard to converge. With the 14-finger mirror the first set of iteration limits stopped in the sweep, and the second set settled with both loops railed at their 0.35 V bound and 0.49 mA of Iq, which the study now refuses. The third set, with gmin raised to 1 pS, then settled. With the 16-finger mirror the first three sets all met a singular matrix at the mirror diode of a replica OTA at 182.5 mV of the 200 mV sweep, and the study refuses a sweep that stops early. A fourth set puts 1 POhm from every node to ground, which draws at most 0.2 fA, and it settled there. With the 8-finger mirror the second set settles. With the TC of F4 on top, gm spans 44.2 nA/V (high R, 0 °C) to 71.6 nA/V (low R, 60 °C) and the pole stays at 3.47 kHz or more. Iq at the low resistor and 60 °C becomes 25.19 nA with the TC, 0.19 nA over the Iq limit. The low resistor at sf, 60 °C would reach about 26.8 nA by the same arithmetic (21.03 nA × 1.176 × 1.085). The resistor sections are a project study (``laburnum:study:corner_crossings``), not a condition of the specification, but the figures say that Ib has about 7 % too little room at the low resistor hot. We carry this into the bias block's design, where a smaller M or a longer R trades it against gm at the high resistor cold (44.2 nA/V).

Reference branch (L2)
~~~~~~~~~~~~~~~~~~~~~

The reference at the chosen sizes, from ``.venv/bin/python studies/reference/run.py`` (``build/reference/table.csv``, about 2 s). Its loop and its study circuit are described in ``studies/reference/README.md``. Voltages are in mV, and each margin is against 3·UT. The gate margins are the distance of the loop-driven pfet gate from each rail.

.. csv-table::
   :header: "point", "Iref (nA)", "Iref/(UT·ln K/R)", "R (MΩ)", "VGS(MN1)", "VDS(MN2)", "V(R)", "VSD(MP1, MP2)", "gate", "MN1 margin", "MN2 margin", "gate to vdd", "gate to vss"

   tt_0, 2.563, 0.996, 19.02, 266.3, 217.5, 48.8, 133.7, −52.2, 63.1, 146.9, 232.2, 127.8
   tt_27, 2.794, 0.988, 19.02, 237.6, 184.5, 53.1, 162.4, −9.8, 84.8, 106.9, 189.8, 170.2
   tt_60, 3.076, 0.980, 19.02, 203.0, 144.5, 58.5, 197.0, 41.2, 110.9, 58.4, 138.8, 221.2
   ss_0, 2.563, 0.996, 19.02, 286.0, 237.2, 48.8, 114.0, −114.2, 43.4, 166.6, 294.2, 65.8
   ss_27, 2.795, 0.988, 19.02, 257.4, 204.2, 53.2, 142.6, −72.4, 65.0, 126.6, 252.4, 107.6
   ss_60, 3.078, 0.981, 19.02, 222.8, 164.2, 58.6, 177.2, −21.9, 91.1, 78.1, 201.9, 158.1
   ff_0, 2.562, 0.996, 19.02, 246.6, 197.9, 48.7, 153.4, 10.7, 82.8, 127.2, 169.3, 190.7
   ff_27, 2.792, 0.988, 19.02, 217.9, 164.8, 53.1, 182.1, 53.5, 104.5, 87.2, 126.4, 233.6
   ff_60, 3.072, 0.979, 19.02, 183.2, 124.8, 58.4, 216.8, 105.2, 130.7, 38.6, 74.8, 285.2
   sf_0, 2.563, 0.996, 19.02, 238.9, 190.1, 48.8, 161.1, −153.0, 90.5, 119.5, 333.0, 27.0
   sf_27, 2.793, 0.988, 19.02, 210.2, 157.0, 53.1, 189.8, −111.8, 112.2, 79.4, 291.8, 68.2
   sf_60, 3.071, 0.979, 19.02, 175.5, 117.1, 58.4, 224.5, −61.8, 138.4, 30.9, 241.8, 118.2
   fs_0, 2.562, 0.996, 19.02, 293.7, 245.0, 48.7, 106.3, 55.3, 35.7, 174.4, 124.7, 235.3
   fs_27, 2.794, 0.988, 19.02, 265.1, 212.0, 53.1, 134.9, 98.8, 57.3, 134.4, 81.2, 278.8
   fs_60, 3.077, 0.981, 19.02, 230.5, 172.0, 58.5, 169.5, 150.8, 83.4, 85.9, 29.2, 330.8
   tt_res_high_0, 2.222, 0.993, 21.88, 262.1, 213.5, 48.6, 137.9, −47.4, 67.2, 142.9, 227.4, 132.6
   tt_res_high_27, 2.423, 0.985, 21.88, 233.1, 180.1, 53.0, 166.9, −4.8, 89.3, 102.5, 184.8, 175.2
   tt_res_high_60, 2.667, 0.977, 21.88, 198.0, 139.7, 58.4, 202.0, 46.6, 115.8, 53.6, 133.4, 226.6
   tt_res_low_0, 3.026, 1.000, 16.17, 271.1, 222.2, 48.9, 128.9, −57.8, 58.3, 151.5, 237.8, 122.2
   tt_res_low_27, 3.298, 0.991, 16.17, 242.9, 189.5, 53.3, 157.1, −15.7, 79.5, 111.9, 195.7, 164.3
   tt_res_low_60, 3.630, 0.983, 16.17, 208.8, 150.1, 58.7, 191.2, 35.0, 105.1, 64.0, 145.0, 215.0

Every point passes. The tightest branch margin is 30.9 mV on MN2 at sf, 60 °C, then 35.7 mV on MP1 and MP2 at fs, 0 °C, and the gate comes within 27.0 mV of vss at sf, 0 °C and 29.2 mV of vdd at fs, 60 °C. Iref follows UT·ln(K)/R within 2.3 %. The window study takes Ib as 2.121 nA·T/300.15 K, which lies 0.4 % above 3/4 of the simulated Iref at 0 °C and 2.0 % above it at 60 °C, so its Iq is slightly pessimistic when hot.

Offset Monte Carlo (O2, B4)
---------------------------

``make mc SEED=1 SAMPLES=300`` runs the core with the kit's mismatch at every corner at 0 and 60 °C. Each point is one ngspice process that loads the models once and loops over the samples: it removes ``.option seed`` from the header, and before each sample runs ``setseed``, ``reset`` and ``op``. OTA 1 is a follower (vn tied to z), and OTA 2 is a second, separately drawn follower. The seeds of a run are SEED·100000 + 1 to SEED·100000 + SAMPLES, the same at every point. agnd and vb1 to vb4 are fixed sources at the voltages of the window study's core table, so the replicas draw no mismatch in this run. The run took 252 s on three cores.

.. csv-table::
   :header: "point", "mean", "σ", "mean − 3σ", "mean + 3σ", "OTA 2 mean", "OTA 2 σ", "OTA 2 mean − 3σ", "OTA 2 mean + 3σ"

   tt_0, 0.09, 1.49, −4.39, 4.55, 0.22, 1.51, −4.30, 4.74
   tt_60, −0.21, 1.51, −4.74, 4.32, −0.02, 1.52, −4.59, 4.54
   ss_0, 0.29, 1.47, −4.12, 4.70, 0.39, 1.49, −4.07, 4.85
   ss_60, −0.06, 1.50, −4.56, 4.44, 0.08, 1.51, −4.46, 4.62
   ff_0, −0.06, 1.49, −4.53, 4.41, 0.10, 1.51, −4.42, 4.62
   ff_60, −0.39, 1.54, −5.01, 4.24, −0.17, 1.55, −4.84, 4.49
   sf_0, 0.26, 1.36, −3.82, 4.33, 0.34, 1.37, −3.78, 4.46
   sf_60, 0.11, 1.52, −4.46, 4.68, 0.17, 1.54, −4.44, 4.78
   fs_0, −0.15, 1.50, −4.66, 4.37, 0.03, 1.52, −4.54, 4.60
   fs_60, −0.36, 1.45, −4.71, 3.98, −0.14, 1.46, −4.52, 4.24

The worst point is ff, 60 °C at −5.01 to +4.24 mV, inside the ±15 mV of the offset row. σ agrees with the 1.50 mV that ``sizing.ota_offset_sigma`` predicts from the kit's matching constants. With the earlier finger splits the same run gave −5.50 to +3.65 mV there, and the means now lie within 0.39 mV of zero, against up to 1.12 mV then.

In the bias block, vb1 and vb3 come from replica OTAs whose own mismatch moves the null. ``make mc-replicas SEED=1 SAMPLES=300`` draws the replica circuits of the window study with mismatch, one set per OTA, and writes ``build/mc_replicas/offset.csv``.

.. csv-table::
   :header: "point", "mean", "σ", "mean − 3σ", "mean + 3σ", "OTA 2 mean", "OTA 2 σ", "OTA 2 mean − 3σ", "OTA 2 mean + 3σ"

   tt_0, 0.17, 2.08, −6.09, 6.42, −0.06, 2.06, −6.24, 6.12
   tt_60, 0.07, 2.12, −6.28, 6.42, −0.12, 2.09, −6.38, 6.14
   ss_0, 0.23, 2.05, −5.92, 6.39, −0.03, 2.03, −6.11, 6.05
   ss_60, 0.16, 2.10, −6.14, 6.47, −0.07, 2.07, −6.29, 6.15
   ff_0, 0.11, 2.09, −6.15, 6.38, −0.09, 2.06, −6.28, 6.11
   ff_60, 0.02, 2.17, −6.47, 6.52, −0.15, 2.13, −6.54, 6.25
   sf_0, 0.23, 1.90, −5.46, 5.92, −0.02, 1.87, −5.64, 5.59
   sf_60, 0.33, 2.13, −6.07, 6.72, 0.01, 2.10, −6.29, 6.30
   fs_0, 0.09, 2.11, −6.25, 6.42, −0.10, 2.09, −6.36, 6.16
   fs_60, −0.02, 2.03, −6.11, 6.08, −0.16, 2.01, −6.18, 5.86

With the replicas drawn, σ rises to 1.90 to 2.17 mV, and the worst point is sf, 60 °C at −6.07 to +6.72 mV, still inside ±15 mV. The run took 758 s on three cores. agnd stays a fixed source in both runs, so neither holds the mismatch of the agnd replica branch. That mismatch moves agnd, to which both the inputs and the outputs are referred, so we expect it to shift the margins rather than the offset. No run has measured it yet.

Seed check
~~~~~~~~~~

A looped process draws anew for each sample only if the seed line is gone. With ``.option seed`` left in, ``reset`` re-reads it and every sample repeats the first draw. ``.venv/bin/python -m laburnum_gm.montecarlo --seed-check 300`` compares a pair of DTMOS pfet 5/2 diodes at 1 nA at tt, 27 °C, looped in one process against one process per seed with ``.option seed``. It took 24 s.

.. csv-table::
   :header: "run", "samples", "mean (mV)", "σ (mV)"

   "looped, one process (seeds 100001 to 100300)", 300, 0.323, 3.219
   "one process per seed (seeds 200001 to 200300)", 300, 0.262, 3.198
   "Pelgrom, √2·Avt/√(WL) times the simulated VSG step per mV of delvto", "", "", 3.331

The two σ differ by 0.02 mV, well inside the 0.13 mV scatter of a 300-sample σ, and the first three looped samples equal their own processes with ``.option seed`` exactly. ``tests/test_montecarlo.py`` holds the second of these facts for two samples of the core.

Attempts
--------

Each attempt is one OTA at the 15 points with an ideal Ib, from ``make window-attempts`` (``build/window/NAME_ota/table.csv``). The sizes and rules of each are in ``studies/window/attempts.toml``, in the order they were run. "Closed" counts the points where every device, M7 included, keeps its margin. "Best" is the least best margin over the points. ratio_at_area, nulled_vb, swing_clamp and dtmos_mirror ran the pair as 27 fingers of 5/4.5. The tables above hold the chosen design, which is wide_fingers at the reference's Ib.

.. csv-table::
   :header: "attempt", "change", "closed", "worst point", "best", "least −3 dB (kHz)", "greatest offset (mV)"

   published, "published pair and mirror, 5/2 sources, B = 2, Ib = 3.15 nA, agnd where the replica tail has 4.5·UT, one vb", 5, "fs 60 °C, M1 −111.1", "−57.4 (fs 60 °C)", 4.42, "65.2 (fs 60 °C)"
   wide_sources, "B = 3, sources of 20/8 units, Ib = 2.1 nA", 7, "fs 60 °C, M1 −111.1", "−57.0 (fs 60 °C)", 2.25, "66.2 (fs 60 °C)"
   ratio_at_area, "sources 10/16, pair 135/4.5, mirror 100/2.5, agnd clamped at 3.5·UT", 4, "sf 60 °C, M7 −33.4", "−11.9 (sf 0 °C)", 2.15, "7.6 (ff 60 °C)"
   nulled_vb, "vb of M1, M2 from a nulled replica OTA, mirror 70/1.8, clamp at 3·UT", 4, "sf 60 °C, M7 −29.1", "−14.1 (fs 60 °C)", 3.87, "0.01 (fs 60 °C)"
   swing_clamp, "clamp at 3·UT + 25 mV (chosen)", 10, "sf 60 °C, M7 −29.1", "−14.1 (fs 60 °C)", 3.86, "0.02 (fs 60 °C)"
   wide_pair_short_mirror, "pair 190/3.2, mirror 100/1.5", 9, "sf 60 °C, M7 −42.5", "−18.6 (fs 60 °C)", 3.30, "0.02 (fs 60 °C)"
   dtmos_mirror, "M6 to M9 as DTMOS nfets on deep n-well", 9, "sf 60 °C, M7 −39.2", "−11.7 (sf 0 °C)", 6.99, "0.01 (sf 0 °C)"
   dtmos_mirror_wide_pair, "DTMOS mirror and pair 190/3.2", 9, "sf 60 °C, M7 −39.1", "−14.6 (fs 60 °C)", 6.98, "0.02 (fs 60 °C)"
   wide_fingers, "as swing_clamp with the pair as 12 fingers of 11.25/4.5 and the mirror unit as 8 fingers of 8.75/1.8 (chosen)", 10, "sf 0 °C, M6 −29.6", "−14.8 (sf 0 °C)", 4.14, "0.02 (sf 0 °C)"

What each taught:

- The tail-tracking agnd of the plan closes the input branch but drives agnd to the rail at fs, so M1 loses all its VSD and the systematic offset reaches 65 mV. Wider sources only move the problem.
- Raising W/L at a fixed area (ratio_at_area) narrows the VSG spread that agnd must absorb, and a clamp keeps agnd off the rails. The offset then comes from the mirror diode below 3·UT, up to 7.6 mV.
- A replica OTA nulled at agnd removes the systematic offset at every point (nulled_vb). The clamp's limits must include the signal, or the tail and the pair sit exactly at 3·UT with no room for it (swing_clamp).
- The pair's W/L trades sf, 0 °C against fs, 60 °C: a wider pair helps the first and hurts the second by as much (wide_pair_short_mirror).
- A DTMOS nfet mirror lowers VGS7 and raises gm7 by its slope factor, which brings the best margin at fs, 60 °C to −2.9 mV and nearly doubles the bandwidth. Its figures at sf, 0 °C are those of the standard mirror, because that end is set by the pfets. It changes the published transistor types and needs the dtmos_nfet primitive and a design review of the plan, so we keep it for the deep-n-well variant (``laburnum:later:dnw_vdta``) and did not adopt it here.
- Wider fingers at the same W and L (wide_fingers) put the pair and the mirror into the model bins of fingers of 7 um and wider. VSG4 rises, which moves the worst point from fs, 60 °C to sf, 0 °C and adds about 5 % of bandwidth. The core's area row asks for these rows, so the trade is taken.

Points that do not close
------------------------

With ±25 mV of signal on agnd and on the inputs, three kinds of margin stay short at the chosen sizes after the nine recorded attempts:

- sf, 0 °C: the slow pfet needs VSG4 = 239 mV, so the tail (VSD3 ≥ 3·UT + 25 mV) pushes agnd to −134 mV, and M6 keeps 65.8 mV, 29.9 mV short. No agnd gives both sides their margin (best −15.1 mV).
- fs, 60 °C: the fast pfet lowers the common source, so the pair's limit lifts agnd to +111 mV and M1 keeps 89.4 mV, 21.7 mV short (best −10.7 mV).
- The mirror diode M7 falls under 3·UT when hot: tt, 60 °C (−0.7 mV), ff, 60 °C (−20.1 mV) and sf, 60 °C (−27.8 mV). The nulled vb cancels the systematic offset that this would give, and the diode itself stays a diode.

At the best agnd both ends would close with about ±10 mV of signal (25 mV less the 15.1 mV of sf, 0 °C). The wider pair fingers of the floorplan cost sf, 0 °C 4.5 mV of best margin and gave fs, 60 °C 6.4 mV, and the DTMOS mirror brought fs, 60 °C within 2.9 mV of closing in its attempt. The rows that these points affect are THD at 50 mV peak to peak and the gm rows under signal, which stay in ``signoff/pending`` (``vdta:spec:thd``, ``laburnum:bench:thd_100mv``) until the benches on a laid-out vdta_top measure them. No row of the specification was eased.
