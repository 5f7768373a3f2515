Design review of the plan
=========================

The plan was read for three kinds of fault: ordinary operation (O), limits and mode changes (L) and budgets (B). Short single-device and one-OTA runs after the review added three more findings (F1 to F3), and the single-device runs of the second review a fourth (F4). A second reading of the plan added the cases R1 to R3, a review of the landed cells against the area row added A1, a review of the bias generator's plan added N1 to N7, and the later review of the whole bias schematic added N8. Every finding has a fix in the plan or a named step of the work, and each names the test or run that covers it. Where that test does not exist yet, the table says "not yet run".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - The reference was computed as n·UT·ln(K)/R, but its nfets have their bodies at vss, so Iref = UT·ln(K)/R. With 25 MΩ ngspice gives 2.05 nA instead of 3 nA, so gm falls to about 34 nA/V and both gm rows fail.
     - high
     - Gm = B·M·ln(K)/(4·n·R), with R of 17 to 18 MΩ of xhigh_po. The model's body TC1 is −1.47·10⁻³/K − 5·10⁻⁷/K per Ω/sq of sheet resistance, which is −2.47·10⁻³/K at tt, and 17.5 MΩ takes 6 780 squares of 0.35 um in the model, not 8 300 to 8 900 (see F4).
     - ``tests/test_sizing.py`` holds sizing.py's Iref to an ngspice operating point of the reference at tt, 27 °C within 10 %, and shows that the formula with n fails. The reference study (``studies/reference/run.py``) gives Iref within 2.3 % of UT·ln(K)/R at all 21 points (``doc/sizing.rst``). The bias bench is not yet run.
   * - O2
     - Four times the source area gives σ = 3.6 mV (tt_mm, 27 °C, 72 samples) and −12.7 to +9.1 mV at mean ± 3σ, about −14.1 mV at 60 °C, because the tail counts as much as M1.
     - medium
     - M1 to M3 and M10 to M12 get 16 times the published gate area at W/L of 2.5 or less (20/8 um), and `make mc` runs 300 samples at every corner.
     - ``make mc SEED=1 SAMPLES=300``: σ = 1.38 to 1.53 mV and mean ± 3σ within −5.50 and +5.46 mV at every corner at 0 and 60 °C, with the sources at 10/16 um and fixed bias (``doc/sizing.rst``). ``make mc-replicas`` adds the replicas' mismatch. The 20/8 um DTMOS pfet is drawn and passes DRC, LVS and extraction in the sign-off run. The input pair is drawn as an ABBA common-centroid row, and ``tests/test_abba_pair.py`` holds the centroids of M4 and M5 within 5 nm, read back from the GDS. The mirror row puts M6, M7, M8 and M9 on one centroid, and ``tests/test_mirror_array.py`` holds them within 5 nm from the GDS. ``tests/test_extraction.py`` holds the extracted wiring capacitance of dp and dn, of inp and inn, and of each drain to its own gate within 5 % of each other.
   * - O3
     - The published mirror gives 3.86 kHz at tt, 27 °C. Doubling M6 to M8 gives 2.07 kHz and tripling 1.42 kHz.
     - medium
     - The bandwidth budget starts from 3.9 kHz. Headroom is not bought by widening the mirror, and any drop in VGS comes from a shorter L at the same W/L.
     - The window study of the core: the gm pole is 4.18 to 4.60 kHz at all 15 points with the mirror at 70/1.8 um in 8 fingers (``make window``, ``doc/sizing.rst``). The wiring that ``signoff extract`` gives on dp, 89.5 fF in ``nmos_mirror`` and 37.6 fF in ``input_pair``, would lower the pole by about 10 % by arithmetic (``doc/nmos_mirror.rst``). The ac bench on the schematic of the core, in the sign-off run of the floorplan step, gives f3db_gm1 of 4.18 to 4.60 kHz and f3db_gm2 of 4.15 to 4.60 kHz at every corner at 0 and 60 °C, 4.24 kHz at tt, 27 °C, where the mirror pole from the bench's operating point is 4.44 kHz (``doc/vdta.rst``, ``tests/test_benches.py``). On the extracted core, in the sign-off run of the core layout step, f3db_gm1 is 3.78 to 4.16 kHz and f3db_gm2 3.72 to 4.17 kHz at every corner at 0 and 60 °C, and 3.83 kHz at tt, 27 °C, 9.3 to 10.6 % below the schematic. The wiring of d4, 131.0 fF in the extraction, predicts 9.9 % by arithmetic, and ``tests/test_benches.py`` holds the extracted bandwidth to the schematic's scaled by the loads within 3 % (``doc/vdta.rst``, Results). The ac bench on a laid-out vdta_top is not yet run.
   * - O4
     - ngspice 45 refuses the record as a PWL file, and the error voids all four eeg rows.
     - medium
     - The bench reads the record with the XSPICE filesource model.
     - The eeg bench at tt. Not yet run.
   * - O5
     - None. The filter's transfer function, the capacitor values, the ideal-filter peaks over 200 seeds and THD of about 0.7 % held.
     - none
     - None needed.
     - The tests of eeg.py and the thd bench. Not yet run.
   * - L1
     - With a fixed analog ground the tail has 14 mV across it at sf, 0 °C (0.97 nA, gm of 19 nA/V), and M4 is in triode at fs, 0 °C (gm of about 11 nA/V). THD reaches 4.3 % at ss, 0 °C.
     - high
     - agnd is made on chip from a replica of the tail and one input device, and the sizing study solves the output window at all ten corner and temperature points with the kit's models.
     - The window study (``make window``, ``doc/sizing.rst``): with a clamped agnd the tail and pair keep 3·UT + 25 mV at every point, and every device keeps its margin at 10 of 15 points. sf, 0 °C (M6, −29.9 mV) and fs, 60 °C (M1, −21.7 mV) do not close with ±25 mV after nine recorded attempts. The dc and ac benches on the schematic of the core, with the study's replicas in the bench, hold iq, gm1, gm2, both DC checks and both bandwidth rows at every corner at 0 and 60 °C in the sign-off run of the floorplan step: gm1 50.79 to 57.23 nA/V, gm2 49.10 to 57.23 nA/V, iq at most 21.03 nA (``doc/vdta.rst``). ``tests/test_benches.py`` holds the clamp's margin at sf, 0 °C and fs, 60 °C. The thd bench is not yet run.
   * - L2
     - A pfet diode and an nfet diode in series across 0.4 V set their own current, about 95 nA at tt, 27 °C.
     - medium
     - The usual two-branch ΔVGS/R loop. See also R1.
     - The reference study (``studies/reference/run.py``) holds every branch device at 3·UT or more at all 15 points and both resistor sections, with 30.9 mV of least margin (``doc/sizing.rst``). The bias and startup benches are not yet run.
   * - L3
     - Gm and Iq both scale as 1/R. With B = 2, low resistance at 60 °C gives Iq of 25.8 nA with body current, and high resistance at 0 °C gives gm of 40.7 nA/V.
     - medium
     - B = 3 if the bandwidth row holds with a shorter mirror L. See also R3.
     - The window study of the core at the high and low resistor sections (``make window``): gm 47.1 to 65.3 nA/V and Iq up to 23.2 nA without the resistor TC, 25.13 nA with it at the low resistor and 60 °C (``doc/sizing.rst``). At the high resistor and 0 °C only the fourth set of solver limits, with 1 POhm from every node to ground, settles. The corner-crossing study is not yet run.
   * - L4
     - With 1.2 mV of 50 Hz the 4.60 Hz record fails above 67.4 nA/V.
     - medium
     - The 50 Hz interference is 0.35 mV, so the tone wins by two even at 75 nA/V.
     - The tests of eeg.py at 40 and 75 nA/V. Not yet run.
   * - B1
     - The same fault as L1. VSD of M4 is −27 to −41 mV at fs, and the VSG window of 38 mV faces a corner spread of 0.298 V.
     - high
     - As L1.
     - As L1. The window study gives VSD4 of 95.6 mV or more at every point. The ac bench on the schematic gives gm1 of 53.76 and 57.04 nA/V at fs, 0 °C and fs, 60 °C (``doc/vdta.rst``).
   * - B2
     - A diode-connected pfet for vb sits at 47 mV (ff, 60 °C) and 19 mV (fs, 60 °C), in triode, while M1 to M3 copy it saturated with ratios of 1.34 and 2.33. Iq reaches 29.6 and 51 nA.
     - high
     - vb comes from a replica of M1 whose drain is held at agnd by a small loop.
     - The window study lists the replica's VSD against M3 at every point (within 0.2 mV). vb of M1 and M2 comes from a replica OTA nulled at agnd, which leaves 0.09 mV of systematic offset or less. The vb loops of the bias block hold vb1 to vb4 within 1.7 mV of the bench replicas at every point, 1.66 mV low at fs, 60 °C (bias bench, ``doc/bias.rst``). The dc bench on vdta_top is not yet run.
   * - B3
     - The pole is 1.62 kHz at sf, 0 °C with the starved tail, and the fs corners would need M7 widened 31 to 39 times (46 000 um² per OTA).
     - high
     - As O3 and L1.
     - The window study: the pole at sf, 0 °C is 4.18 kHz with the replica-held tail. The ac bench on the schematic of the core gives 4.18 kHz (gm1) and 4.15 kHz (gm2 into xn) there, the least of all points, and 4.33 kHz at fs, 60 °C (``doc/vdta.rst``). The ac bench on the extracted core is not yet run.
   * - B4
     - The offset budget left out the tail (the same as O2), with 2.1 mV of systematic offset at sf, 60 °C on top.
     - medium
     - As O2, and VSD of M3 is kept at 5·UT or more.
     - ``make mc`` as O2. The tail keeps 3·UT + 25 mV at every point rather than 5·UT, because 5·UT does not fit at sf, 0 °C, and the nulled vb removes the systematic offset of a tail near its limit (0.09 mV or less in the window study).
   * - B5
     - About 752 ngspice processes, of which model loading alone takes 25 to 33 minutes on two cores.
     - medium to high
     - The plan carries a time table, the EEG records share one deck per point, the Monte Carlo deck is an operating point only, and each step records its CI time.
     - The CI log of every step. The VDTA schematic step adds the dc and ac benches, 21 ngspice runs (10 of dc, 11 of ac with the tt, 27 °C stretch rows), and its clean-clone CI ran ``make test`` in 139 s on eight cores, of which signoff's spec check took 6 s. The floorplan step adds the ``ota_sources`` cell to drc, lvs and pex and ``make floorplan`` to the build, and its clean-clone CI ran ``make test`` in 134 s. The core layout step runs the 21 dc and ac runs on the extracted core, whose wiring adds some 24 000 resistors. A first sign-off run with the benches as they were ran for ten minutes on four cores before it was stopped, with the dc run at tt, 0 °C past nine minutes, and the benches' solver options and held replica bias (``doc/vdta.rst``, Benches) bring each run to 4 to 63 s. ``signoff run signoff/vdta.toml -j 2`` then took 3 minutes 3 s, of which the spec check took 160 s, and the clean-clone CIs of the step ran ``make test`` in 171 to 215 s on eight cores, with 79 to 107 s in the spec check. The bias reference step adds the bias bench to the sign-off run (10 corner points and 30 mismatch samples at tt, operating points of the schematic) and 40 ngspice runs of the bias, start-up and loop benches to ``tests/test_bias.py``, which takes about 13 s on eight cores. Its clean-clone CI ran ``.ci/run`` in 180 s, of which pytest took 61 s and the spec check 80 s. The agnd step adds the ground bench at the 11 points and a few single runs to ``tests/test_bias.py``, and the ground bench at sf, 0 °C and ss, 0 °C takes two to six minutes each, where the other points take under a minute. Its clean-clone CI of 0771527 ran ``.ci/run`` in 572 s, of which pytest took 403 s and the spec check 108 s. The vb step adds the vb bench at the 11 points, with the core on vb1 to vb4, and puts the vb loops into the ground bench. The vb bench takes about 30 s at tt, 27 °C and about 5 minutes at sf, 0 °C and ss, 0 °C on the schematic core. The clean-clone CI of 591ec41 ran ``.ci/run`` in 1044 s, of which pytest took 889 s and the spec check 94 s. The main branch of that step, held to two cores with taskset, failed in ``tests/test_bias.py``: four ngspice runs shared two cores, and the slowest bias runs ran past the harness's 600 s time-out. The vdta_top step runs one ngspice process a core, starts the cold slow-pfet points first and keeps the time-out as a guard against a hung run. It adds the top dc bench at the 11 points, the top ac and start-up benches and single runs at tt, 27 °C to ``tests/test_top.py``, and the startup row at ten points on the schematic to the sign-off run. Its clean clone of 81bbdbf, held to two cores, ran ``.ci/run`` in 26 min 1 s, of which pytest took 1239 s and the spec check 253 s. The clean clone of 2c87741 on eight cores ran it in 18 min 23 s, of which pytest took 923 s and the spec check 95 s.
   * - F1
     - With AS, AD, PS and PD at zero the DTMOS body current is about 700 times too large at 0 °C and has the wrong temperature coefficient. One OTA at sf, 0 °C showed 5.8 nA into vb and −41 mV of offset.
     - high
     - Every netlist carries the junction geometry of the finger layout. `devices.junction_geometry` gives it from the drawn strips of a finger row and `mirror_array.junction_geometry` from the finger pairs of the mirror row, and `schematic.py` and `spice.py` write it on every device.
     - ``tests/test_schematic.py`` (the xschem netlist keeps non-zero AS, AD, PS and PD) and ``tests/test_vdta_netlist.py`` (every device of the core's netlist, dummies too) and ``tests/test_devices.py`` (the geometry equals the drawn diffusion, with or without tap columns). ``tests/test_extraction.py`` holds Magic's junctions on s, dp and dn of the input pair, on the drains of the mirror and on both terminals of the DTMOS nfet to the schematic's. The body bench is not yet run.
   * - F2
     - VSG of the DTMOS pfet spreads by 0.32 to 0.40 V between sf, 0 °C and fs, 60 °C at every size tried, so no agnd serves fs or ff, 60 °C with the published pair.
     - high
     - The sizing study weighs W/L at fixed area, a replica-nulled vb, margins under 3·UT where the rows hold, and last a DTMOS nfet mirror on deep n-well. A point that still fails stays unmet after three recorded attempts.
     - The window study and its nine recorded attempts (``make window``, ``make window-attempts``, ``doc/sizing.rst``). The chosen sizes keep every margin at 10 of 15 points, and sf, 0 °C and fs, 60 °C stay unmet with best margins of −15.1 and −10.7 mV. ``make mc`` covers sf, 0 °C and fs, 60 °C. The ac bench is not yet run.
   * - F3
     - A size outside the kit's model bins stops ngspice with "could not find a valid modelname".
     - medium
     - sizing.py reads the bins from the kit's model files and puts every size on them. The combined models under PDK_ROOT bin pfet_01v8_lvt without gaps from 0.42 to 1010 um of width and 0.35 to 20.2 um of length, so only a size outside that range fails there. ngspice picks the bin from the instance W, so W = 40 with nf = 8 takes the bin of a 40 um device while Magic extracts one 5 um device per finger. ``schematic.py`` therefore writes one finger's width with the finger count as m, as the extraction has it.
     - A sizing test with a size outside the bins is not yet run. The two netlist forms of a 40/4 um diode at 1 nA differ by 1.6 mV of VSG or less at sf, tt and fs (``studies/second_review/dtmos_diode.spice``). ``tests/test_extraction.py`` holds the schematic's junction geometry to Magic's extraction. ``tests/test_schematic.py`` holds the input pair at W = 3.75 um with m = 36.
   * - F4
     - ngspice turns the xhigh_po body resistor into a B source and drops the tc1 and tc2 of its model, so every bench sees R flat from 0 to 60 °C (17.503 MΩ at tt in all three). With the model's own coefficients R would rise by 6.9 % at 0 °C and fall by 7.9 % at 60 °C, so the real Gm moves by about −6.4 % and +8.5 % on top of what the benches show, and Iq by the same factor on top of UT.
     - high
     - The sizing budgets carry the model's resistor TC as an explicit factor, since no signed-off bench can show it. With R3, gm simulated with the typical resistor must then lie between about 49.4 and 67.9 nA/V at 0 °C and between 42.2 and 59.0 nA/V at 60 °C (arithmetic on the figures of the study). The corner-crossing study states which figures it leaves out.
     - ``studies/second_review/xhigh_po_corner.spice`` at tt, ll and hh for 0, 27 and 60 °C. The sizing budget in ``doc/sizing.rst`` applies the factors to the window study's core figures: gm 48.1 to 61.6 nA/V and Iq up to 22.8 nA with the typical resistor.

Second review
-------------

These cases came from a second reading of the plan and the specification. Where a short simulation could show the case, it was run on one device, and the deck is in ``studies/second_review``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - MP2, the DTMOS pfet diode of the reference, is sized for sf at 0 °C, but a saturated 40/4 um device at 1 nA needs VSG = −57 mV at fs, 60 °C. As a diode it settles at VSD = 5.1 mV, deep in triode, and a saturated copy carries 6.4 times its current (2.7 times at 3 nA). It already falls below 3·UT at tt, 60 °C and fs, 0 °C. A W/L of 30 at 3 nA behaves the same, and resizing cannot serve both ends, so the reference current and with it gm and Iq run far high at fast, hot points.
     - high
     - The reference's pfet gates are driven by a loop that holds both mirror drains equal and saturated, as for vb, with the pfets sized so that the gate stays inside the supply at every corner and temperature.
     - ``studies/second_review/dtmos_diode.spice`` at sf, tt and fs for 0, 27 and 60 °C. The bias bench on the schematic of ``vdta_bias`` at every point (``doc/bias.rst``): the loop holds iref within 0.9 % of the ideal-loop study, 2.540 to 3.096 nA, and the pfet gate within 47.4 mV of vss and 49.7 mV of vdd_bias. The layout is not yet drawn, and the rule stands in the pending row ``laburnum:cell:vdta_bias``.
   * - R2
     - A start-up device too weak at ss or sf, 0 °C leaves the reference in its zero-current state. The core then draws only leakage, which is already the final value when the ramp ends, so settle passes at about 0 ms. The other benches start from an operating point that ngspice solves in the running state, and Iq has only a maximum, so a dead block meets every row.
     - high
     - The startup bench ramps from discharged nodes and fails unless the final core current lies within 5 % of the running operating point at that corner and temperature. A planted fault removes the start-up device.
     - ``benches/startup.sp`` on ``vdta_bias`` alone ramps from discharged nodes and prints iref_settle only when the run ends within 5 % of the operating point. It settles in 1.55 ms or less at every point, and with the start-up switch removed iref stays below 0.13 nA at seven of ten points (``doc/bias.rst``). ``benches/startup.sp`` on ``vdta_top`` ramps every supply from discharged nodes and prints settle, the time until the core's own current stays within 5 % of its operating point, only when the run ends inside that band. On the schematic it settles in 1.59 to 8.20 ms at all 15 points (``signoff sim signoff/vdta.toml top_dc top_ac startup --schematic --at temp=0,27,60``, ``doc/bias.rst``, The block with the core). That bench found the block latched with agnd near vss at ss and sf, 0 °C, which the agnd replicas on t now remove. A copy of ``vdta_top`` without the start-up switch leaves the core at 0.72 nA of its 17.25 nA at tt, 27 °C (``tests/test_top.py``). The layout and the fault come with the bias layout, and the row stands in the pending row ``vdta:spec:startup``.
   * - R3
     - Gm follows 1/R, and the kit's ll and hh sections move R by −15.00 % and +15.00 % at 0, 27 and 60 °C. No bench runs them. A design at 43 nA/V with the typical resistor falls to 37.4 nA/V at hh, and one at 65 nA/V reaches 76.5 nA/V at ll. The bandwidth falls with gm, so the 2.3 kHz budget becomes 2.0 kHz at hh.
     - medium
     - The dc, ac and bias benches also run at the kit's high and low resistor sections (hh and ll) at 0 and 60 °C as a project study. With the typical resistor, gm must stay between 46.0 and 63.75 nA/V at every transistor corner and temperature, and the gm pole at 2.3 kHz or more, before the resistor TC of F4 is added (about 2.5 kHz with it, at 0 °C).
     - ``studies/second_review/xhigh_po_corner.spice`` at tt, ll and hh, run in this step. The sizing budget is in ``doc/sizing.rst``, where gm with the typical resistor lies between 50.79 and 57.23 nA/V and the pole at 4.18 kHz or more. The bias bench at hh and ll for 0 and 60 °C (``studies/bias_sections``, ``doc/bias.rst``) gives iref of 2.209 to 3.615 nA. The rest of the corner-crossing study is not yet run, and the rule stands in the pending row ``laburnum:study:corner_crossings``.

Review of the landed cells against the area row
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The budget of 14 000 um² at tt was never checked against the cells as drawn. The input pair was 381.84 × 11.025 um (4 209.8 um²) and the mirror 274.18 × 10.46 um (2 867.9 um²), so two of each took 14 156 um², 71 % of the 20 000 um² row, before the sixteen source units and the wiring. Stacked as the floorplan stacks them, with the sources cell of this step, those rows give a core of 381.84 × 85.02 um, 32 464 um² (``studies/floorplan/run.py``).
     - high
     - The core is floorplanned from each cell's drawn box before it is assembled. The pair takes 12 fingers of 11.25 um and the mirror unit 8 fingers of 8.75 um at the same W and L, which shortens their rows to 142.48 and 140.42 um, and the sources of one OTA sit in one ring as ``ota_sources``. Device area is not traded, and the window study and both Monte Carlo runs were made again at the new finger widths.
     - ``make floorplan`` (``laburnum_gm/floorplan.py``, ``build/floorplan/vdta.csv``) predicts a core of 157.56 × 108.77 um, 17 137.8 um², with 13.1 % of it free of cells, from the boxes of signoff's run of the floorplan step. ``tests/test_floorplan.py`` holds it against boxes summed for a small case, and ``studies/floorplan/run.py`` compares twelve finger splits (``doc/vdta.rst``, Floorplan). The core layout (``laburnum_gm/cells/vdta.py``) places the rows as the floorplan gives them, and the area row in the sign-off run of that step reads 17 137.8 um² (vdta.area_um2), the prediction to the last digit, because the wiring between the rows stays inside their box. ``tests/test_vdta_layout.py`` holds the core's box against the floorplan and the area row.

Review of the bias generator plan
---------------------------------

One reviewer read the plan of the bias generator before any of it was drawn, with each plant measured by breaking one ideal loop of the reference study or of the bench replicas.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - An amplifier that drives a bias node directly must keep its unity gain near 10 Hz behind plants of gain 15 to 70 and poles of 0.8 to 8 kHz, and then slews at about 4 V/s, so the reference gate and vb would take 25 to 40 ms from discharged nodes.
     - high
     - Every loop-driven node is low-impedance: the amplifier's output current feeds a diode of the unit that the loop sets, and the sensed drains carry the low poles. The start-up precharges the reference gate and every vb node.
     - Reference: the loop bench on ``vdta_bias`` gives 59.1° of phase margin or more at every point, and the start-up bench settles in 1.55 ms or less after the ramp (``doc/bias.rst``), with MSU pulling the gate to vss until the MN1 side catches up. agnd: the ground bench gives the clamp and buffer loops 63.8° and 65.9° or more with the core on agnd and on its own vb loops, and agnd settles within 1 mV 1.9 to 12.1 ms after the ramp, more than 5 ms after iref at seven of 15 points (``doc/bias.rst``, Analog ground; listed misses). vb: the vb bench (``signoff sim signoff/vdta.toml vb``) gives the four vb loops 81.1° or more with the core on vb1 to vb4, each vb node is a diode of a unit, and the start-up bench settles vb1 to vb4 within 1 mV 1.68 to 8.94 ms after the ramp, and the whole block within 12.09 ms (``doc/bias.rst``, vb loops). No precharge was needed, because each node follows its diode once the tree runs.
   * - N2
     - The sensed nodes sit 161.1 mV (reference drains) and 95.6 mV (replica common source) below vdd at sf, 0 °C, so a DTMOS pfet input cannot work, and a single-stage nfet OTA whose output is an input drain cannot bring the gate within 70.6 mV of vss.
     - medium
     - A symmetric current-mirror OTA with nfet inputs, whose DTMOS mirrors are sized at sf, 0 °C.
     - The reference's amplifier (``bias_amplifier``) brings the gate to 47.4 mV above vss at sf, 0 °C and 49.7 mV below vdd_bias at fs, 60 °C in the bias bench. The agnd clamp amplifiers read replica nodes 92.7 mV below vdd_bias (tail) and at M7's drain (pair), and pull agnd to −128.18 mV at sf, 0 °C and +115.38 mV at fs, 60 °C (bias bench). The vb loops' tail amplifier, a symmetric current-mirror OTA with nfet inputs on p and qt, brings vb_tail to 45.0 mV above vss at sf, 0 °C and 54.0 mV below vdd_bias at fs, 60 °C, and vb1 to vb4 lie within 1.7 mV of the bench replicas at every point (bias bench, ``doc/bias.rst``).
   * - N3
     - The plan quoted the gate's distance from the rails as 27 and 29 mV, which included a 20 mV guard.
     - low
     - The gate sits 47.0 mV above vss at sf, 0 °C and 49.2 mV below vdd at fs, 60 °C in the ideal-loop study.
     - The bias bench prints gate_mv and gate_to_vdd_mv at every point: 47.4 mV at sf, 0 °C and 49.7 mV at fs, 60 °C.
   * - N4
     - With only a tail and one input device, the agnd replica leaves M4 with 0.5 mV at fs, 60 °C.
     - medium
     - The agnd replica holds a tail unit, an input device and the M7 diode at Ib/2.
     - ``signoff sim signoff/vdta.toml bias --schematic --at temp=0,27,60`` beside the dc bench's replicas (``doc/bias.rst``, Analog ground): agnd at −128.18 mV at sf, 0 °C and +115.38 mV at fs, 60 °C, within 0.67 mV of the centre where no clamp acts, and 0.60 to 6.06 mV above the replicas where one does, the difference carried to the tail and pair margins there. The top dc bench gives vdta_top's agnd within 0.02 mV of these, and 0.25 mV lower at sf, 60 °C, where the buffer's impedance is highest (``doc/vdta.rst``, The core on its own bias).
   * - N5
     - The clamp's centre of 0 V is a bench ground that a block fed from vdd and vss alone does not have.
     - medium
     - vdta_top takes the 0 V as a reference port that feeds gates only, or makes the midpoint itself.
     - vdta_bias takes the 0 V at its port centre, which feeds one gate of the centre follower. The bias bench reads 0 pA into centre at every point, and agnd at every point as in N4 (``doc/bias.rst``, Analog ground).
   * - N6
     - The resistor's TC is −2.47·10⁻³/K in the kit's model, not −1.47·10⁻³/K.
     - medium
     - The plan uses the model's value, and the bias note applies the factor by arithmetic.
     - ``doc/bias.rst`` (Resistor sections) applies R(25 °C)/R(T) to the bias bench at tt, hh and ll for 0 and 60 °C: iref at tt becomes 2.395 nA at 0 °C and 3.341 nA at 60 °C.
   * - N7
     - A drop between vdd and vdd_bias moves Ib by about 2.9 % per mV.
     - low
     - The vb loops sense the same supply as the sources that copy them, or vdta_top joins the supplies at one point, and the dc bench shows the sensitivity once.
     - The vb loops sense vdd_bias, so vdta_top must join the two supplies at one point (``doc/bias.rst``, Current and supply). A copy of the vb bench at tt, 27 °C with vdd 1 mV below and above vdd_bias moved the core's current by 2.9 % per mV. The top dc bench on ``vdta_top`` at tt, 27 °C with vdd_bias 1 mV above and below vdd moves vb1 with vdd_bias and the core's current by −2.87 % per mV, against −2.88 % from the slope (gm + gmbs)/id of a source unit (``tests/test_top.py``, ``doc/bias.rst``, Current and supply). The reference alone moves iref by 0.13 % or less for 10 mV of vdd_bias (loop bench).
   * - N8
     - The bias note put the electrodes on centre, where gm1 fails its row at four points (``doc/bias.rst``, Analog ground).
     - low
     - The notes refer vp and vn to agnd.
     - No bench holds the inputs away from agnd.
