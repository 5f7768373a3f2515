Bias reference
==============

``vdta_bias`` makes the nanoamp current that every figure of the VDTA rests on. Its reference is the weak-inversion ΔVGS/R loop of ``design/bias.toml``: MN1 (nfet_01v8_lvt 10/4 um) is a diode, MN2 is K = 8 units of MN1 with R under its source, and the DTMOS pfets MP1 and MP2 (20/14 um) feed both branches from one gate node pg. With both branches at one current, the source of MN2 settles UT·ln(K) above vss, so

    Iref = UT·ln(K)/R

with R the xhigh_po_0p35 resistor of L = 2579 um (19.02 MΩ at tt). The tree copies Iref to Ib = 3/4·Iref for each OTA's tail. The block also makes agnd, the analog ground of the core and the filter (Analog ground, below). It also makes vb1 to vb4, the gates of the core's sources (vb loops, below). All of it is on the schematic, and nothing is laid out yet.

MP2 is not a diode. A DTMOS diode sits at VSD = VSG, 49 mV at fs, 60 °C, deep enough in triode that its copy runs high, and at sf, 0 °C it would pull the drain of MN2 to 47 mV above vss (design review R1). Instead a loop drives pg so that the two mirror drains d1 and d2 are equal.

Schematic
---------

``laburnum_gm/bias.py`` describes each cell from ``design/bias.toml``, and ``laburnum_gm/schematic.py`` writes it as an xschem schematic, hierarchical on the cells that the bias layout will place. ``make netlists`` netlists them with xschem. No element of the block is ideal.

.. csv-table::
   :header: "cell", "devices"

   "bias_reference", "MP1, MP2 (DTMOS pfet 20/14, 4 fingers), the gate diode MDG (one finger of MP1), MN1 (nfet 10/4, 2 fingers), MN2 (16 fingers of MN1's finger)"
   "bias_resistor", "R as 20 straight xhigh_po_0p35 segments of 128.95 um in series, each on the substrate at vss"
   "bias_amplifier", "the loop amplifier, below"
   "bias_startup", "MSY, MSN, MSU and the MIM CKICK, below"
   "bias_tree", "MB (3 fingers of MP1's finger) into the diode MNB (MN1's size), and one copy of MNB for each output"
   "bias_compensation", "MIM units of 25 × 25 um (1.27 pF each), 8 on d1 and 3 on d2"
   "bias_ground_sense", "the replicas of the core's input branch and the two margins, below"
   "bias_tail_clamp, bias_pair_clamp, bias_centre", "the clamp amplifiers and the centre follower, below"
   "bias_ground_buffer", "the buffer that drives agnd, below"
   "bias_ground", "the agnd generator on the four cells above, with the pulls MH and ML and their MIM capacitors"
   "bias_vb_replica", "half of an OTA of the core, below"
   "bias_vb_tail_amplifier, bias_vb_output_amplifier", "the vb loops' amplifiers, below"
   "bias_vb", "one vb set: the replica, both amplifiers, the vb diodes MDT and MDO, the base sink MB and the MIM capacitors CQ and CZ"
   "vdta_bias", "one instance of each, two of bias_vb, fed from vdd_bias"

.. csv-table::
   :header: "port", "direction", "meaning"

   "vb1, vb2", "out", "gates and wells of the first OTA's output sources (M1, M2) and of its tail (M3)"
   "vb3, vb4", "out", "the same for the second OTA (M10, M11 and M12)"
   "agnd", "out", "analog ground, clamped to keep the core's tail and pair at their margin"
   "centre", "in", "the split supply's 0 V, which feeds one gate of the centre follower and nothing else"
   "vdd_bias", "supply", "+0.2 V, the bias block only, so that the core's iq leaves it out"
   "vss", "supply", "−0.2 V, also the substrate"

The resistor's segment length comes from ``laburnum_gm/resistor.py``, which refuses a count that does not split L into segments on the 5 nm grid or that makes a segment shorter than the 0.5 um body that the kit's generator draws. ``make sizing`` refuses a tree whose unit is not one finger of MP1.

Loop
----

The loop is low-impedance at pg (design review N1). A symmetric current-mirror OTA with nfet inputs compares d1 and d2, and its output current feeds the gate diode MDG, a DTMOS unit of MP1, which sets pg. The drains sit 106 to 224 mV below vdd_bias, so the pair takes nfet inputs, and the output reaches within 47 mV of vss at sf, 0 °C and 50 mV of vdd_bias at fs, 60 °C, where pg must go (N2, N3).

.. csv-table::
   :header: "device", "size (um)", "nets"

   "MT, tail", "nfet 5/4", "gate d1, so the amplifier's current follows Iref (Iref/2)"
   "MA1, MA2, pair", "nfet 40/1, 8 fingers", "gates d1 and d2"
   "ML1, ML2, loads", "DTMOS pfet 10/3, 2 fingers", "diodes at a1 and a2"
   "MC1, MC2", "DTMOS pfet 20/3, 4 fingers", "twice the loads, into n1 and into the output"
   "MD1, MD2", "nfet 5/2", "turns the MC1 branch into a sink at the output"

When d1 rises above d2, the reference carries too little current, the output sinks more from pg, and pg falls. The required diode current leaves the pair 11 to 29 mV off balance (``drain_error_mv``). In the ideal-loop study an offset between the drains moves Iref by 0.026 % per mV at tt, 27 °C, so the 19.5 mV there cost about 0.5 %.

Every node of this amplifier and the gate node are held by diodes. At tt, 27 °C the amplifier's nodes sit at 60 to 130 kHz and pg at 9.7 kHz (20.9 nS over 0.343 pF), from the operating point in ``tests/test_bias.py``. The plant's own node d2 is the only high-impedance one, which makes it the place for the dominant pole. A capacitor on d2 alone is not enough, because the amplifier also reads d1, and pg reaches d1 through MP1 and the diode MN1 with a gain of about one. That path is positive feedback, and with the amplifier's gain of about 1.7 from its inputs to pg (36.5 nS over 20.9 nS at tt, 27 °C, from the same operating point) it rises above unity wherever d2 has been slowed. It also carries the self-biasing of the amplifier, whose tail follows Iref. So both drains carry a capacitor, d1 the larger one. At high frequency MP1 and MP2 then feed equal currents into 10.1 and 3.8 pF, and d2 moves 2.7 times more than d1, which keeps the loop negative above the pole of d2. MIM capacitors hold their value over the corners and can sit over the resistor in the layout.

We tried other forms on the way, in decks that are not kept in the repository. The same amplifier with 10 or 40 pF on d2 alone, or with no capacitor, crossed unity between 7 and 37 kHz with a negative phase margin at every point but fs, 60 °C. A folded amplifier whose pfet sources copy pg puts a fast positive path of gain Ia/(Ia − It/2), above one, around the gate diode, and also failed. A replica of the MN1 branch as the slow input, with the start-up of that time, stayed near zero current after the ramp at most points.

The amplifier draws 3.3 to 6.6 nA, and 12.3 nA at fs, 60 °C, where its DTMOS diode loads sit at a few mV and their copies run in the triode ratio that both mirrors share.

Start-up
--------

MSY, a DTMOS unit of MP1 on pg, charges node x, and MSN, a copy of MN1 on d1, discharges it. While the MN1 side lags the pfet side, x stays high and MSU pulls pg to vss, which precharges the gate node and drives current into both branches (N1). Once d1 has caught up, MSN can sink twice the current of MSY and x falls to within 8 mV of vss, so MSU is off with its gate 8 mV above its source. The 0.2 pF MIM CKICK from x to vdd_bias lifts x with the supply ramp. Without it the reference still started at every point, in up to 3.0 ms at sf, 0 °C in a prototype deck, and with it in 1.55 ms.

A switch whose source is d1 was tried first and gave a relaxation oscillation at cold points, because the switch, pulling pg towards d1, turned MP1 and MN1 into two diodes in series across the supply (L2), whose current sets its own level.

The off-state current of MSU is ``startup_leak_pa`` of the bias bench, 6.1 pA at most (sf, 60 °C), 0.20 % of Iref there, against the 1 % that the issue allows.

Removing MSU from a copy of the project (its line deleted from ``laburnum_gm/bias.py``, the netlists made again, and ``signoff sim signoff/vdta.toml bias_startup --schematic`` run) left iref below 0.13 nA at the end of the 10 ms run at seven of the ten points, between 0.25 pA (ss, 0 °C) and 0.12 nA (sf, 60 °C). At tt, ff and fs, 60 °C the junction leakage started the reference on its own, settling 6.1, 1.6 and 1.3 ms after the ramp. The fault that removes the start-up device comes with vdta_top and its startup row.

Results
-------

``signoff sim signoff/vdta.toml bias --at temp=0,27,60`` on the schematic. Currents are in nA and voltages in mV. The ratio is iref·R/(UT·ln K) with R read from the operating point, and the study column is the ideal-loop reference of ``studies/reference`` at the same point. gate is pg above vss, and the last column the off-state current of MSU in pA.

.. csv-table::
   :header: "point", "iref", "study", "ratio", "ib1", "gate", "vdd − gate", "d2 − d1", "amplifier", "block", "MSU (pA)"

   tt_0, 2.547, 2.563, 0.990, 1.925, 148.2, 251.8, −21.1, 3.47, 11.75, 0.05
   tt_27, 2.780, 2.794, 0.983, 2.110, 190.5, 209.5, −19.5, 3.98, 13.02, 0.37
   tt_60, 3.063, 3.076, 0.976, 2.315, 241.5, 158.5, −17.9, 4.76, 14.73, 2.54
   ss_0, 2.540, 2.563, 0.987, 1.901, 86.7, 313.3, −25.4, 3.34, 11.59, 0.02
   ss_27, 2.777, 2.795, 0.982, 2.098, 128.3, 271.7, −23.2, 3.83, 12.87, 0.16
   ss_60, 3.063, 3.078, 0.975, 2.329, 178.7, 221.3, −22.5, 4.43, 14.45, 1.19
   ff_0, 2.550, 2.562, 0.991, 1.926, 210.8, 189.2, −17.8, 3.62, 11.92, 0.13
   ff_27, 2.782, 2.792, 0.984, 2.093, 253.6, 146.4, −16.1, 4.31, 13.35, 0.84
   ff_60, 3.064, 3.072, 0.976, 2.310, 305.1, 94.9, −11.3, 6.63, 16.57, 5.38
   sf_0, 2.545, 2.563, 0.989, 1.913, 47.4, 352.6, −28.8, 3.44, 11.72, 0.14
   sf_27, 2.777, 2.793, 0.982, 2.117, 88.5, 311.5, −23.6, 3.91, 12.97, 0.94
   sf_60, 3.046, 3.071, 0.970, 2.337, 138.6, 261.4, −24.6, 4.42, 14.48, 6.06
   fs_0, 2.542, 2.562, 0.988, 1.900, 255.9, 144.1, −19.3, 3.67, 11.92, 0.02
   fs_27, 2.780, 2.794, 0.983, 2.087, 299.1, 100.9, −16.6, 5.25, 14.27, 0.14
   fs_60, 3.096, 3.077, 0.986, 2.381, 350.3, 49.7, 20.8, 12.33, 22.34, 1.06

Iref at tt, 27 °C is 2.780 nA, 1.7 % under UT·ln(K)/R with the 19.02 MΩ of ``design/bias.toml`` (2.828 nA) and 0.5 % under the ideal-loop study. Over the ten corner points it spans 2.540 nA (ss, 0 °C) to 3.096 nA (fs, 60 °C), and it follows the study within 0.9 % at every point. The gate comes within 47.4 mV of vss at sf, 0 °C and 49.7 mV of vdd_bias at fs, 60 °C, the 47.0 and 49.2 mV of the study (N3). Ib is 3/4 of Iref within 2.5 % (fs, 60 °C), where the tree's outputs sit on the drains of the vb loops' tail replicas and its diode at VGS of MN1. The ib1 column comes from the run of vb loops, below, and every other column is unchanged by the vb loops. The block column is the reference, its amplifier, start-up and tree alone, 11.6 to 22.3 nA, from the run of this table before the agnd generator was drawn. Analog ground and vb loops give the block with them.

The sign-off run prints the stretch rows. bias_spread_corners reads 2.540 to 3.096 nA over the ten points, and bias_spread_mismatch a σ/mean of 1.72 to 2.00 % over 30 samples at tt at 0, 27 and 60 °C (``signoff sim signoff/vdta.toml bias --schematic --at temp=0,27,60``, with the vb loops drawn). In the same samples ib1 has a σ of 0.10 nA, about 5 % of Ib, most of it the mismatch of the tree's nfet copies.

Resistor sections
~~~~~~~~~~~~~~~~~

``signoff sim studies/bias_sections/sections.toml bias --schematic`` (``make bias-sections``) runs the bias bench with tt transistors at the kit's high and low resistor sections, outside CI. The sign-off set keeps R flat with temperature (F4), at its value at the model's tnom of 25 °C, so the last column applies the model's tc1 = −2.47·10⁻³/K and tc2 = 2.7·10⁻⁶/K² by arithmetic. R then rises by 6.3 % at 0 °C and falls by 8.3 % at 60 °C (N6).

.. csv-table::
   :header: "point", "R (MΩ)", "iref (nA)", "ratio", "iref with the TC (nA)"

   tt_0, 19.018, 2.547, 0.990, 2.395
   tt_60, 19.012, 3.063, 0.976, 3.341
   tt_res_high_0, 21.871, 2.209, 0.987, 2.077
   tt_res_high_60, 21.862, 2.657, 0.973, 2.898
   tt_res_low_0, 16.166, 3.006, 0.993, 2.827
   tt_res_low_60, 16.161, 3.615, 0.979, 3.943

``doc/sizing.rst`` took 27 °C as the reference for the same arithmetic (1.085 at 60 °C). With 25 °C, where the flat model actually sits, the factor at 60 °C is 1.091.

Loop and start-up tables
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vdta.toml loop --at temp=0,27,60`` gives the loop gain by Middlebrook's double injection at the amplifier's output, with the gate diode and every load of pg in place, and iref after a 10 mV step of vdd_bias at 1 ms. ``signoff sim signoff/vdta.toml bias_startup --at temp=0,27,60`` ramps vdd_bias and vss from 0 V in 1 ms with every node discharged, and prints iref_settle, the time after the ramp until iref stays within 5 % of the operating point of the same deck.

.. csv-table::
   :header: "point", "loop gain at 1 Hz", "unity gain (kHz)", "phase margin (°)", "iref step (%)", "step peak (%)", "step settle (ms)", "iref_settle (ms)"

   tt_0, 86.1, 2.30, 62.0, 0.064, 0.33, 0.18, 0.70
   tt_27, 109.1, 2.52, 60.6, 0.034, 0.26, 0.15, 0.56
   tt_60, 112.3, 2.67, 59.5, 0.021, 0.22, 0.13, 0.44
   ss_0, 61.5, 1.98, 62.1, 0.128, 0.54, 0.25, 1.20
   ss_27, 87.0, 2.26, 60.3, 0.059, 0.33, 0.18, 0.72
   ss_60, 100.2, 2.36, 59.1, 0.032, 0.24, 0.15, 0.58
   ff_0, 109.5, 2.55, 62.7, 0.037, 0.27, 0.15, 0.54
   ff_27, 124.4, 2.72, 61.8, 0.022, 0.23, 0.14, 0.43
   ff_60, 90.7, 2.48, 66.6, 0.021, 0.23, 0.16, 0.33
   sf_0, 74.2, 1.65, 66.5, 0.100, 1.28, 0.34, 1.55
   sf_27, 102.9, 2.18, 61.3, 0.036, 0.40, 0.22, 1.07
   sf_60, 64.2, 2.08, 60.9, 0.030, 0.25, 0.17, 0.73
   fs_0, 57.6, 2.37, 64.2, 0.134, 0.44, 0.21, 0.84
   fs_27, 72.5, 2.31, 65.6, 0.065, 0.37, 0.22, 0.64
   fs_60, 20.3, 1.11, 94.0, 0.013, 0.34, 0.46, 0.48

The least phase margin is 59.1° (ss, 60 °C) and the slowest start 1.55 ms after the ramp (sf, 0 °C), inside the 5 ms that leaves the agnd and vb loops the rest of the startup row's 20 ms. A 10 mV step of vdd_bias moves iref by 0.13 % at most and settles within 0.1 % in 0.46 ms or less. The step settle is the time until iref stays within 0.1 % of its value at the end of the run.

Analog ground
-------------

agnd is the ground that the core's signals and the filter's capacitors refer to. It must follow the corner, because the input pair's VSG moves by about 0.35 V between sf, 0 °C and fs, 60 °C (``doc/sizing.rst``, Window study). The generator applies the study's clamp: agnd sits at the centre unless a replica of the core's tail or input pair would have less than 3·UT + 25 mV across it, and then it moves just far enough to give them that (design review N4).

The centre is the split supply's 0 V, taken at the port centre, which feeds one gate of the centre follower and nothing else (N5). A midpoint made on chip would be a divider from vdd_bias to vss. Two 19 MΩ strings of the reference's resistor would draw 10.5 nA and double its area, and a divider of diodes moves with the corner, which is what the clamp exists to absorb. The application has the split supply's 0 V anyway, so the port costs it nothing. The signal, the filter's electrodes included, is referred to agnd and not to centre. With vp and vn at centre, gm1 fails its row at ss, sf and fs at 0 °C and at fs at 60 °C (N8). The bias bench reads 0 pA into centre at every point.

Circuit
~~~~~~~

.. csv-table::
   :header: "part", "devices", "what it does"

   "tail replica", "MRT (source at Ib/2), MRI (one input device, 135/4.5 um in 12 fingers, gate and well on t), MRM (M7, 70/1.8 um in 8 fingers)", "p is the core's common source at the level of agnd"
   "tail margin", "MHB, MHT, a DTMOS self-cascode from vdd_bias, MHT 35 times MHB; MHD and MHS bias their gate", "qh sits a margin below vdd_bias"
   "pair replica and margin", "MST, MSX, MSI, MSM as the tail replica, with the self-cascode MSB, MSC hanging from p2, its body on p2", "q2 sits a margin below p2, to be held against d2"
   "tail clamp", "bias_tail_clamp, MH and CH (2 pF)", "pulls t down while p is above qh"
   "pair clamp", "bias_pair_clamp, ML and CL (2 pF)", "pulls t up while d2 is above q2"
   "centre follower", "bias_centre", "holds t at centre with eight times the clamps' current"
   "buffer", "bias_ground_buffer, CC (3 pF)", "drives agnd from t"

The margin is made by self-cascodes, whose middle node sits UT·ln(1 + S_top/S_bottom) from the source in weak inversion, whatever the current and the slope factor. No resistor is needed, where a margin of 100 mV from the tree's currents would take about 37 MΩ of xhigh_po. With the ratios of ``design/sizing.toml`` the tail margin is 94.9 to 96.6 mV at 0 °C, 103.1 to 104.8 mV at 27 °C and 113.1 to 116.9 mV at 60 °C, and the pair margin 91.9 to 98.2, 102.1 to 106.4 and 110.8 to 116.6 mV (bias bench), against 95.6, 102.6 and 111.1 mV of the study. The self-cascode's margin is UT·ln(1 + S_top/S_bottom) plus a part from moderate inversion, and the study's is 3·UT plus 25 mV, so the two cannot agree at every temperature. They differ by −3.7 to +5.8 mV over the 15 points. The tail self-cascode takes its gate from a DTMOS diode from vdd_bias. The pair self-cascode is an ordinary pfet on its own well at p2, because a DTMOS diode at fs, 60 °C sits at 18 mV in deep triode, and an nfet self-cascode on M7's drain needed its gate above vdd at fs, 0 °C, where M7 itself sits at 199 mV.

The pair replica feeds its self-cascode from its own common source, so its input device runs under Ib/2 where that self-cascode starves. That is harmless for the pair test, which reads VSG4 − VGS7 and so moves by only (n_p − n_n)·UT per e-fold of current. The tail test reads VSG4 alone and has its own replica.

The clamp node t is held by the centre follower at centre. A clamp amplifier drives its pull, MH or ML, with a Miller capacitor from its output to t, so that its loop is a two-stage amplifier whose second stage is the pull and whose output is t, through a replica, whose gates sit on t (The block with the core, below). The amplifiers are symmetric current-mirror OTAs with nfet inputs, whose outputs reach within a few mV of either rail (N2).

- The tail clamp works at the slow pfet corners, where only DTMOS loads give its pair room. In its off state at the fast corners those loads sit at VSG ≈ 0 and carry the floor current of an lvt pfet at zero bias, which alone reaches 0.6 nA per square at fs, 60 °C. So MA2 and MD2 take 3 fingers for every 2 of MA1 and MD1. In balance the two cancel, and in the off state the output's nfet side then sinks 1.5 times the floor that its pfet side sources, which holds MH off.
- The pair clamp works at the fast pfet corners. Its loads are ordinary pfets of W/L 1/40 on vdd, which stay saturated there. At the slow corners they cannot conduct and the amplifier collapses, but ML, a W/L 1/10 pfet on vdd, then needs more than the supply to turn on. CKL (2 pF) from its gate to vdd_bias lifts that gate with the supply ramp, so ML starts off.
- The centre follower carries Ib, eight times a clamp's Ib/8. A clamp that is off still couples its output into t through its Miller capacitor, and that path is positive feedback. With the follower as strong as a clamp, t ran a limit cycle of ±40 mV with a period of about 9 ms at tt, 27 °C. CKH (2 pF) from the tail clamp's output to vss holds MH off during the ramp.

The buffer is a two-stage Miller amplifier. Its first stage is the core's input branch at half its width and current (one source unit, two halves of an input device, two halves of M7), so at every point its pair and tail keep the margin that the clamp gives the core. Its second stage is a sink of 32 M7 fingers against four source units (2·Ib), with CC (3 pF) across it.

The sources and their DTMOS diodes are 20/8 um, four times the W/L of a tail unit, so that the nb sink under the diode keeps 90 mV at sf, 0 °C, where a tail unit's diode would leave it 44 mV. Their current feeds the replicas only, so their VSG does not enter the margin. The tail replica's source MRT is such a 20/8 um device and takes its gate from a diode of its own, MVR, because vb2 sets tail units of 10/16 um.

agnd against the replicas
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vdta.toml bias --schematic --at temp=0,27,60``, beside agnd of the bench replicas from ``signoff sim signoff/vdta.toml dc --schematic --at temp=0,27,60``. Voltages are in mV and currents in nA. "tail" and "pair" are the tail replica's VSD (vdd_bias − p) and its pair's VSD (p − d), each beside the margin that its self-cascode makes. The last columns are the block's current from vdd_bias and what the agnd generator adds to the figures of Results above, both from the run before the vb loops were drawn.

.. csv-table::
   :header: "point", "clamp", "agnd", "replicas", "difference", "tail", "tail margin", "pair", "pair margin", "block", "added"

   tt_0, tail, −28.52, −31.42, 2.90, 94.5, 95.7, 136.4, 98.1, 25.13, 13.38
   tt_27, centre, 0.46, 0.00, 0.46, 115.0, 103.7, 153.9, 106.4, 29.11, 16.09
   tt_60, centre, −0.27, 0.00, −0.27, 175.3, 113.7, 138.9, 114.2, 33.52, 18.79
   ss_0, tail, −89.54, −94.58, 5.04, 93.5, 95.0, 118.3, 93.3, 23.12, 11.53
   ss_27, tail, −48.04, −51.37, 3.33, 101.4, 103.1, 148.6, 104.4, 27.84, 14.97
   ss_60, centre, −0.45, 0.00, −0.45, 114.5, 113.1, 182.0, 116.6, 32.21, 17.76
   ff_0, centre, 0.67, 0.00, 0.67, 127.5, 96.5, 122.0, 98.2, 26.52, 14.60
   ff_27, centre, 0.50, 0.00, 0.50, 176.7, 104.4, 110.5, 104.0, 30.37, 17.02
   ff_60, pair, 18.52, 16.55, 1.97, 216.2, 114.7, 113.3, 110.7, 39.27, 22.70
   sf_0, tail, −128.18, −134.24, 6.06, 92.7, 94.9, 167.9, 91.9, 24.91, 13.19
   sf_27, tail, −87.60, −91.49, 3.89, 101.1, 103.1, 197.5, 102.1, 28.39, 15.42
   sf_60, tail, −36.70, −39.13, 2.42, 110.8, 113.2, 233.4, 115.1, 31.85, 17.37
   fs_0, pair, 69.21, 68.61, 0.60, 104.7, 96.6, 96.2, 97.0, 28.08, 16.16
   fs_27, pair, 88.43, 87.36, 1.06, 133.7, 104.8, 103.5, 103.3, 34.53, 20.26
   fs_60, pair, 115.38, 110.56, 4.82, 152.9, 116.9, 114.6, 112.7, 58.04, 35.70

The table comes from the run with the replicas on t (The block with the core, below), which moved agnd by 0.53 mV or less from the run before. At the centre agnd stays within 0.67 mV of 0 V. Where a clamp acts, agnd lies 0.60 to 6.06 mV above the replicas' value. At five points that is more than 3 mV: ss, 0 °C (5.04 mV), ss, 27 °C (3.33 mV), sf, 27 °C (3.89 mV) and sf, 0 °C (6.06 mV) on the tail side, and fs, 60 °C (4.82 mV) on the pair side. The tail's VSD falls and the pair's rises one for one with agnd, so at those points the core's tail keeps its margin less the difference, 90.5 mV against 95.6 mV at sf, 0 °C. At fs, 60 °C the pair keeps its margin plus the difference and M1 loses it, 26.5 mV short of 3·UT + 25 mV where the window study had it 21.7 mV short. The difference has three parts at sf, 0 °C. The tail clamp holds p 2.3 mV above qh, the tail margin is 0.7 mV under the study's, and the replica's VSG4 is 3.1 mV under the bench replicas'. Its input device carries 0.861 nA against the bench's 0.965 nA. The tree's Ib is 2.4 % under the bench's ideal Ib, its sink under MVR keeps 95 % of Ib/2 at 90 mV, and MRT, one margin below vdd_bias, carries 4 % less than MVR at its VSG (the bias bench at sf, 0 °C with probes on them, a run that is not kept). ``tests/test_bias.py`` holds agnd within 3 mV of the replicas at tt, 27 °C and fs, 0 °C and keeps sf, 0 °C and fs, 60 °C as listed misses.

In the same run the bias bench drew 30 mismatch samples at tt. agnd has σ = 6.05 mV at 0 °C, where the tail clamp acts, and 2.57 and 2.68 mV at 27 and 60 °C, where it sits at the centre.

The agnd generator adds 11.5 to 22.7 nA, and 35.7 nA at fs, 60 °C, where the DTMOS loads of the tail clamp and the centre follower sit at zero VSG and carry the lvt pfet's floor current.

Loops
~~~~~

``signoff sim signoff/vdta.toml ground --schematic --at temp=0,27,60`` places the block's cells with the replicas' gates (sense) apart from t and the buffer's inverting input (fb) apart from agnd, and opens each loop in turn by Middlebrook's double injection, with the other loop closed. The core sits on agnd with its inputs on agnd and its outputs on agnd through 1 MΩ, and takes vb1 to vb4 from the vb loops, so agnd carries the gate and well of the second OTA's agnd input and the first OTA's second output, and t carries the vb loops' input devices. Where agnd sits at the centre, both clamps are off and their loop gain stays under 1, so the table gives no crossing. The buffer's loop is measured with the clamp's loop closed. The replicas read t, so the clamp's loop runs from t through a replica and a clamp amplifier back to t, and the buffer's loop lies outside it.

.. csv-table::
   :header: "point", "clamp gain at 1 Hz", "clamp unity (Hz)", "clamp margin (°)", "buffer gain at 1 Hz", "buffer unity (Hz)", "buffer margin (°)", "step peak (mV)", "step settle (ms)"

   tt_0, 54.9, 108, 80.6, 857, 848, 66.3, 7.89, 0.52
   tt_27, 0.00442, —, —, 737, 860, 67.1, 7.68, 0.51
   tt_60, 0.00475, —, —, 296, 857, 68.8, 7.42, 0.53
   ss_0, 185.9, 199, 68.1, 656, 788, 66.5, 7.94, 0.54
   ss_27, 83.9, 141, 78.9, 811, 837, 65.9, 7.95, 0.51
   ss_60, 0.33, —, —, 719, 834, 66.1, 8.10, 0.51
   ff_0, 0.000818, —, —, 611, 850, 68.6, 7.51, 0.55
   ff_27, 0.0552, —, —, 390, 869, 69.2, 7.28, 0.54
   ff_60, 18.6, 45, 84.5, 162, 936, 70.4, 6.64, 0.49
   sf_0, 230.5, 243, 71.5, 293, 684, 70.5, 7.41, 0.69
   sf_27, 191.3, 236, 74.0, 577, 791, 67.3, 7.94, 0.56
   sf_60, 55.0, 127, 81.8, 210, 702, 69.4, 8.97, 0.65
   fs_0, 80.7, 101, 68.7, 535, 840, 68.3, 7.51, 0.55
   fs_27, 121.0, 137, 63.8, 296, 879, 69.6, 6.81, 0.52
   fs_60, 91.6, 134, 69.8, 159, 1294, 71.6, 4.17, 0.34

The clamp's loop keeps 63.8° (fs, 27 °C) or more and the buffer's 65.9° (ss, 27 °C) or more. The clamp crosses unity at 45 to 243 Hz and the buffer at 684 to 1294 Hz. With the replicas on agnd the two loops nested, and the least margins were 59.7° and 51.5° in the run of the vb loops step. The extracted run takes more than 45 minutes at the cold points and has not been repeated with the vb loops.

The step is 1 nA into agnd in 10 us. agnd first rises by the charge over the node's capacitance, until the buffer catches up at its unity-gain frequency, and then settles to within 0.1 mV of its final value.

Impedance and current range
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter hangs 1.006 nF and 0.282 nF on agnd, whose impedances at 1, 8.54 and 30.45 Hz are 158.2, 18.53 and 5.20 MΩ and 564.4, 66.09 and 18.53 MΩ. The buffer's output impedance with every loop closed comes from the ground bench. The start-up bench draws 2 and 4 nA into agnd and out of it at its operating point, with no core, and prints how far agnd moves (``signoff sim signoff/vdta.toml bias_startup --schematic --at temp=0,27,60``).

.. csv-table::
   :header: "point", "Z at 1 Hz (MΩ)", "Z at 8.54 Hz (MΩ)", "Z at 30.45 Hz (MΩ)", "2 nA in (mV)", "4 nA in (mV)", "2 nA out (mV)", "4 nA out (mV)"

   tt_0, 0.197, 0.224, 0.430, 0.328, 0.580, −0.532, −239.88
   tt_27, 0.205, 0.228, 0.415, 0.337, 0.587, −0.571, −8.30
   tt_60, 0.422, 0.433, 0.541, 0.647, 1.083, −1.404, −18.44
   ss_0, 0.238, 0.264, 0.475, 0.409, 0.741, −0.623, −207.93
   ss_27, 0.201, 0.229, 0.437, 0.335, 0.590, −0.544, −23.09
   ss_60, 0.280, 0.300, 0.481, 0.425, 0.710, −0.879, −15.73
   ff_0, 0.226, 0.247, 0.421, 0.386, 0.690, −0.600, −228.38
   ff_27, 0.317, 0.330, 0.457, 0.548, 0.992, −0.845, −8.06
   ff_60, 0.667, 0.671, 0.719, 1.018, 1.691, −2.274, −18.36
   sf_0, 0.186, 0.220, 0.463, 0.290, 0.497, −0.540, −134.46
   sf_27, 0.244, 0.269, 0.472, 0.365, 0.604, −0.803, −108.49
   sf_60, 1.689, 1.695, 1.758, 1.819, 2.607, −8.344, −156.24
   fs_0, 0.312, 0.327, 0.475, 0.563, 1.054, −0.753, −303.57
   fs_27, 0.286, 0.299, 0.417, 0.521, 0.976, −0.680, −2.29
   fs_60, 0.186, 0.189, 0.221, 0.347, 0.653, −0.422, −1.01

At 8.54 Hz the buffer's impedance is at most 1.70 MΩ (sf, 60 °C), 9.1 % of the 18.53 MΩ of 1.006 nF, and 0.67 MΩ or less at every other point. At 30.45 Hz it is at most 1.76 MΩ (sf, 60 °C), 9.5 % of the 18.53 MΩ of 0.282 nF. The clamps hold t, so agnd sees the buffer alone at every point. While the replicas read agnd, the clamp's loop ran through the buffer and added its gain below its unity-gain frequency at the clamped points, where Z at 8.54 Hz was 0.123 MΩ or less, 0.117 MΩ at sf, 60 °C. agnd takes 4 nA in for at most 2.61 mV (sf, 60 °C), and 2 nA out for at most 8.34 mV (sf, 60 °C) and 2.27 mV or less at every other point. At 4 nA out it moves by more than 10 mV at ten points, because the second stage sources about 2·Ib (3.58 nA at sf, 0 °C, from the probed run above) and its sink must keep some of it. sf, 60 °C is the buffer's weak point, and a core whose inputs swing 25 mV returns about 1.4 nA into agnd there. By arithmetic the first OTA's second output returns gm1·25 mV, about 1.4 nA, with 25 mV on the inputs.

Start-up
~~~~~~~~

``signoff sim signoff/vdta.toml bias_startup --schematic --at temp=0,27,60`` prints agnd_settle, the time after the ramp until agnd stays within 1 mV of its operating point. The table comes from the run with the replicas on t. 1 mV is tighter than 5 % of agnd wherever agnd is more than 20 mV from the centre. At the six points within 20 mV of it, 5 % of agnd is less than 1 mV, down to 14 µV at tt, 60 °C, and the bench reads 1 mV there too, a looser band than 5 %.

.. csv-table::
   :header: "point", "iref_settle (ms)", "agnd_settle (ms)", "after iref (ms)"

   tt_0, 0.68, 7.74, 7.06
   tt_27, 0.55, 4.21, 3.66
   tt_60, 0.44, 1.92, 1.48
   ss_0, 1.22, 7.08, 5.86
   ss_27, 0.72, 6.56, 5.84
   ss_60, 0.59, 12.09, 11.50
   ff_0, 0.55, 2.49, 1.94
   ff_27, 0.44, 8.66, 8.22
   ff_60, 0.32, 7.80, 7.48
   sf_0, 1.54, 5.78, 4.24
   sf_27, 1.08, 4.20, 3.12
   sf_60, 0.72, 4.20, 3.48
   fs_0, 0.83, 9.42, 8.59
   fs_27, 0.65, 5.43, 4.78
   fs_60, 0.47, 3.51, 3.04

agnd settles 1.92 ms (tt, 60 °C) to 12.09 ms (ss, 60 °C) after the ramp. It comes within 5 ms of iref at eight of the 15 points. At tt, 0 °C, ss, 0 °C, ss, 60 °C, ff, 60 °C and fs, 0 °C, which ``tests/test_bias.py`` checks, it misses by 0.86 to 6.50 ms and stays a listed miss, and at ss, 27 °C and ff, 27 °C, which it does not, by 0.84 and 3.22 ms. With the replicas on t, sf, 0 °C came within the 5 ms and ff, 60 °C went past it. Where agnd sits at the centre, the slow part is the last millivolt, while the idle clamp amplifiers slew their outputs to the rails through 2 pF with Ib/8 and their pulls leak into t on the way. Every point is inside the 20 ms of the startup row, which reads the core's current once vdta_top exists.

We tried other forms on the way, in decks that are not kept in the repository. Clamp amplifiers with DTMOS loads on both clamps, at equal strength with the centre follower, ran the limit cycle above. The same amplifiers with 1 pF Miller capacitors at Ib/8 settled 1 to 3 ms sooner, but the pair clamp kept only 26° at fs, 27 °C and the tail clamp 31° at sf, 0 °C. Sources of one tail unit left the nb sinks 44 mV at sf, 0 °C and the replicas 11 % under Ib/2.


vb loops
--------

Each OTA's sources take their gates from one ``bias_vb`` set: vb_out (vb1, vb3) for the output sources M1 and M2 and vb_tail (vb2, vb4) for the tail M3. A set holds two loops on a replica of half an OTA, in place of the ideal loops of the bench replicas (``benches/replica_bias.inc``). vb_tail holds two tail units at Ib with their drain at the replica's common source, and vb_out holds the replica's output at the level of agnd with its output current nulled (design review B2).

Both loops are low-impedance at the node that they set (N1). vb_tail and vb_out are each a diode-connected tail unit, whose current the loop's amplifier sets, so each node sees the 1/gm of a diode, about 30 MΩ at tt, 27 °C. The sensed nodes, qt and zr, carry the dominant poles, through CQ and CZ.

.. csv-table::
   :header: "part", "devices", "what it does"

   "replica", "MQ (two tail units on vb_tail, drain qt, where the tree's output draws Ib), MRT (one tail unit), MRI (one input device, gate and well on t), MRM (M7), MRC (a copy of M7 into zr), MRO (one output unit on vb_out, drain zr)", "p is the core's common source, and zr the core's z, at Ib/2 a side"
   "tail loop", "bias_vb_tail_amplifier (inputs p and qt), the diode MDT, the base sink MB (Ib/2 on nb), CQ (12 pF) from qt to vss", "holds qt at p, so that two tail units at the core's VSD carry Ib"
   "output loop", "bias_vb_output_amplifier (inputs zr and t), the diode MDO, CZ (6 pF) from zr to vss", "holds zr at t, so that an output unit carries what M7's copy sinks"

The replica takes the core's unit, input device and M7 from ``design/vdta.toml``, so it cannot drift from the core's sizes. The tables of the two amplifiers are in ``design/sizing.toml`` [vb].

.. csv-table::
   :header: "amplifier", "device", "size (um)", "nets"

   "tail", "MT, tail", "nfet 2.5/4", "gate nb, Ib/4"
   "tail", "MA1, MA2, pair", "nfet 40/1, 8 fingers", "gates p and qt"
   "tail", "ML1, ML2, loads", "DTMOS pfet 10/6, 2 fingers", "diodes at a1 and a2"
   "tail", "MC1, MC2", "DTMOS pfet 20/6, 4 fingers", "twice the loads, into n1 and into vb_tail"
   "tail", "MD1, MD2", "nfet 5/2", "turns the MC1 branch into a sink at vb_tail"
   "output", "MOT, tail", "one tail unit", "gate vb_tail, Ib/2"
   "output", "MO1, MO2, pair", "DTMOS pfet 67.5/4.5, 6 fingers", "half an input device each, at the core's current density, gates zr and t"
   "output", "MN1, MN2, loads", "nfet 35/1.8, 4 fingers", "half an M7 each"
   "output", "MX", "nfet 70/1.8, 8 fingers", "twice MN1, a sink at vb_out"

The tail loop reads p and qt, which sit 95.6 mV below vdd_bias at sf, 0 °C, so its amplifier takes nfet inputs and is a symmetric current-mirror OTA (N2). vb_tail must go down to 45 mV above vss at sf, 0 °C and up to 54 mV below vdd_bias at fs, 60 °C, and the output's sink MD2 and source MC2 both still work there. MB draws Ib/2 from the diode, so the amplifier only trims the diode's current, which at fs, 60 °C is 9 % under Ib/2 because the diode sits at VSG = VSD = 54 mV. The loads are long (L = 6 um), because at fs, 60 °C a DTMOS pfet at zero VSG carries about 0.6 nA per square. With L = 3 um the copies ran on that floor current there, and vb2 came out 6.7 mV low.

The output loop reads zr against t, at the level of agnd, where the core's own DTMOS pair works by the clamp's construction. Its amplifier is therefore half of the core's input branch at the core's current density, on a tail unit from vb_tail, and its MX copies the zr side's load as a sink at vb_out.

Both loops take t, the clamp node that the agnd buffer follows, in place of agnd. agnd carries the current that the core's M2 returns, and vb_out sets that current, so an amplifier that read agnd closed a second loop through the agnd buffer, which is positive for the output loop. In a deck with agnd as the reference, which is not kept in the repository, a 0.2 nA step into vb1 at tt, 27 °C set vb1 and agnd into a limit cycle with a period of about 1.5 ms, which swung vb1 over 230 mV. With agnd on the replica's input device alone, the tail loop rang with the buffer for about 2 ms after a 1 nA step into agnd. t differs from agnd by the buffer's offset, which was 0.16 mV or less at tt, 27 °C, ss, 0 °C, sf, 0 °C and fs, 60 °C in that deck.

We tried other forms on the way, in decks that are not kept in the repository. A tail amplifier whose output was the MC1 branch alone, copied into a sink, pulled vb_tail 57 mV low at fs, 60 °C, where the floor current of MC1 sank into the node whatever the input. With 3 pF on qt and zr and the amplifier's tail at Ib/2, the tail loop crossed unity at 4.1 kHz with 23° of margin at tt, 27 °C.

vb against the replicas
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vdta.toml bias --schematic --at temp=0,27,60``, beside vb1 and vb2 of the bench replicas from ``signoff sim signoff/vdta.toml dc --schematic --at temp=0,27,60``. The bias bench has no core on vb1 to vb4. Voltages are in mV and the block's current from vdd_bias in nA. qt − p and zr − t are the two amplifiers' input errors in the first set.

.. csv-table::
   :header: "point", "vb1", "replicas", "vb2", "replicas", "vb1 difference", "vb2 difference", "qt − p", "zr − t", "block"

   tt_0, −54.20, −54.40, −55.31, −55.50, 0.20, 0.18, −7.5, −0.80, 41.0
   tt_27, −13.33, −13.55, −12.93, −13.15, 0.23, 0.22, −3.7, −0.46, 46.8
   tt_60, 36.58, 36.00, 38.92, 38.30, 0.58, 0.62, 1.3, 0.88, 53.4
   ss_0, −113.28, −113.92, −115.97, −116.62, 0.64, 0.65, −13.6, −1.21, 38.5
   ss_27, −73.52, −74.01, −74.64, −75.13, 0.50, 0.49, −9.4, −1.16, 45.2
   ss_60, −25.00, −25.59, −24.16, −24.73, 0.59, 0.57, −9.2, −2.31, 52.1
   ff_0, 6.89, 6.81, 7.17, 7.09, 0.07, 0.08, −2.2, 0.18, 42.6
   ff_27, 49.08, 48.68, 50.52, 50.08, 0.40, 0.44, 2.5, 1.51, 48.2
   ff_60, 98.07, 97.58, 102.36, 101.72, 0.49, 0.64, 12.8, 3.34, 60.8
   sf_0, −151.46, −152.28, −154.96, −155.85, 0.82, 0.89, −57.0, −3.47, 40.4
   sf_27, −113.27, −113.74, −114.36, −114.81, 0.47, 0.45, −30.7, −2.20, 46.1
   sf_60, −66.86, −67.61, −64.18, −64.90, 0.76, 0.72, −32.2, −5.76, 52.4
   fs_0, 51.87, 51.31, 52.45, 51.89, 0.56, 0.56, −2.0, −0.60, 43.9
   fs_27, 93.68, 93.20, 95.76, 95.25, 0.48, 0.52, 4.6, 0.25, 53.0
   fs_60, 141.36, 143.01, 146.05, 147.26, −1.65, −1.21, 62.2, 3.73, 85.0

vb1 and vb2 lie within 0.9 mV of the replicas at 14 points and within 1.7 mV at fs, 60 °C, where vb1 is 1.66 mV and vb2 1.21 mV low. vb3 and vb4 equal vb1 and vb2 to 0.01 mV. At the slope of N7, about 2.9 % of a source's current per mV of its vb at tt, 27 °C, vb2 at fs, 60 °C gives the core's tail about 3.5 % more current and gm than the replicas, and vb1 gives its output sources about 4.8 % more. The errors of the two amplifiers reach −56.9 mV (qt − p, sf, 0 °C) and +62.2 mV (fs, 60 °C), where the base sink and the diode's need are furthest apart, but the tail units are saturated there, so qt's error moves vb2 by less than 1 mV. At tt, 27 °C the tree's Ib is 0.5 % under the bench's ideal Ib, which by n·UT·ln of the ratio accounts for 0.18 mV of the 0.22 mV.

In the same run the bias bench drew 30 mismatch samples at tt. vb1 has σ = 1.91, 1.89 and 1.83 mV at 0, 27 and 60 °C and vb2 1.71, 1.69 and 1.64 mV, which is mostly the tree's nfet copies, whose Ib has σ = 0.10 nA.

Loops
~~~~~

``benches/vb.sp`` places the block's cells with the four amplifier inputs apart from the nodes that they sense, and opens each loop in turn by Middlebrook's double injection with the other three closed. The core sits on vb1 to vb4 and on agnd, as in the ground bench, so each vb node carries the gates, wells and wiring of the units that it feeds. A 0.1 nA step into each vb node in turn gives its peak move and the time until it stays within 0.1 mV of its value 5 ms later. vcore1 to vcore4 read the body current that the core's wells return into each node.

The table comes from ``signoff sim signoff/vdta.toml vb --schematic --at temp=0,27,60``, on the schematic core, whose vb nodes lack the wiring of the sources row (201.6 fF on vb_out and 73.6 fF on vb_tail, ``doc/vdta.rst``). The same bench on the extracted core (``signoff sim signoff/vdta.toml vb --at temp=0,27,60``) did not finish. Each run ended after about 30 minutes, before its step response, and we stopped the run after ten points. Where it printed a loop (tt at 0 and 27 °C, ff at 0 and 60 °C, ss at 60 °C), the margin lies 0.6 to 1.3° under the table's, from the wiring on vb. At tt, 60 °C and ff, 27 °C its first operating point put t at +190 mV and agnd at −154 mV, a false solution of the block's dc equations that Newton reached through gmin stepping, so the vb and ground benches now set a nodeset of 0 V on agnd and t as well.

.. csv-table::
   :header: "point", "tail gain at 1 Hz", "tail unity (Hz)", "tail margin (°)", "output gain at 1 Hz", "output unity (Hz)", "output margin (°)", "vb1 step (mV)", "vb1 settle (ms)", "vb2 step (mV)", "vb2 settle (ms)", "body into vb1 (pA)", "body into vb2 (pA)"

   tt_0, 20.9, 453, 86.2, 31.0, 409, 91.4, 3.24, 1.66, 4.50, 1.25, 0, 0
   tt_27, 29.1, 529, 83.5, 31.6, 471, 84.0, 3.01, 1.05, 4.48, 1.03, 3, 1
   tt_60, 47.0, 585, 81.1, 29.5, 469, 83.5, 2.80, 0.98, 4.43, 0.90, 18, 6
   ss_0, 17.8, 349, 88.6, 21.3, 314, 95.8, 3.31, 2.06, 4.10, 1.61, 3, 1
   ss_27, 21.0, 426, 86.2, 27.6, 379, 92.5, 3.02, 1.76, 4.11, 1.29, 15, 6
   ss_60, 24.9, 457, 85.0, 26.7, 431, 85.3, 2.62, 1.12, 3.80, 1.17, 89, 30
   ff_0, 36.0, 534, 83.6, 32.4, 462, 84.2, 3.24, 1.08, 4.87, 1.05, 0, 0
   ff_27, 49.3, 584, 81.8, 31.6, 474, 83.1, 3.07, 0.94, 4.80, 0.92, 0, 0
   ff_60, 40.4, 477, 85.2, 26.1, 480, 85.2, 2.76, 0.82, 4.23, 1.13, 3, 1
   sf_0, 11.0, 139, 94.0, 7.5, 258, 93.5, 3.03, 1.84, 2.77, 3.04, 9, 4
   sf_27, 11.6, 177, 93.1, 18.2, 304, 90.7, 2.84, 1.77, 3.11, 2.48, 47, 17
   sf_60, 15.8, 227, 91.1, 15.3, 291, 95.6, 2.18, 1.72, 2.72, 2.10, 257, 85
   fs_0, 23.7, 466, 85.7, 25.0, 476, 89.5, 3.28, 1.98, 4.81, 1.24, 0, 0
   fs_27, 28.3, 440, 86.6, 18.8, 490, 91.1, 3.04, 1.98, 4.47, 1.29, 0, 0
   fs_60, 4.4, 110, 102.5, 7.9, 462, 92.2, 2.57, 0.80, 2.30, 2.99, 1, 0

The second set's loops match the first's within 0.03°. Every loop keeps 81.1° or more (the tail loop at tt, 60 °C) and crosses unity at 110 to 585 Hz, under the agnd buffer's 851 to 1259 Hz (Analog ground), so the two do not meet. A step moves its node by about the step over the node's conductance, because the diode takes it at once, and the loop then brings the node within 0.1 mV of its final value in 0.80 to 3.04 ms.

The core's wells return at most 257 pA into vb1 and 85 pA into vb2 at sf, 60 °C, from its six output and two tail units. The plan's 0.78 nA counted 18 units, the core's and those of two bench replicas. With it vb1 sits 0.43 mV higher than in the bias bench, which has no core.

Start-up
~~~~~~~~

``signoff sim signoff/vdta.toml bias_startup --schematic --at temp=0,27,60`` ramps vdd_bias and vss from discharged nodes and prints the time after the ramp until each vb stays within 1 mV of its operating point, and block_settle, the last of iref, agnd and vb1 to vb4.

.. csv-table::
   :header: "point", "iref_settle (ms)", "agnd_settle (ms)", "vb1_settle (ms)", "vb2_settle (ms)", "block_settle (ms)"

   tt_0, 0.68, 7.74, 6.34, 2.98, 7.74
   tt_27, 0.55, 4.21, 2.33, 2.25, 4.21
   tt_60, 0.44, 1.92, 2.18, 1.76, 2.18
   ss_0, 1.22, 7.08, 7.08, 6.16, 7.08
   ss_27, 0.72, 6.56, 6.02, 5.18, 6.56
   ss_60, 0.59, 12.09, 2.49, 2.41, 12.09
   ff_0, 0.55, 2.49, 2.29, 2.23, 2.49
   ff_27, 0.44, 8.66, 2.38, 1.80, 8.66
   ff_60, 0.32, 7.80, 1.92, 1.68, 7.80
   sf_0, 1.54, 5.78, 5.96, 5.30, 5.96
   sf_27, 1.08, 4.20, 4.02, 3.64, 4.20
   sf_60, 0.72, 4.20, 3.18, 3.42, 4.20
   fs_0, 0.83, 9.42, 8.94, 8.00, 9.42
   fs_27, 0.65, 5.43, 5.93, 5.59, 5.93
   fs_60, 0.47, 3.51, 4.25, 4.07, 4.25

The whole block settles within 12.09 ms (ss, 60 °C, where agnd is the last), inside 15 ms at every point. vb1 to vb4 settle 1.68 to 8.94 ms after the ramp, the last being vb3 at fs, 0 °C. They take t as their reference, so at the clamped points they settle with t, and at ss, 60 °C and ff, 27 °C, where agnd's last millivolt at the centre is slow, they are done within 2.5 ms. No precharge was needed, because each vb node follows its diode as soon as the tree runs.

Current and supply
~~~~~~~~~~~~~~~~~~

The two sets add 15.4 to 21.5 nA to the block, and 27.0 nA at fs, 60 °C, where MC1 and MC2 of each tail amplifier carry 2.2 and 2.4 nA against about 0.5 nA at tt, 27 °C, the triode ratio of DTMOS loads at a few mV of VSG (bias bench with probes on them, a run that is not kept). The block draws 38.5 to 60.8 nA from vdd_bias, and 85.0 nA at fs, 60 °C (bias run above). The two sets carry 17 900 um² of MIM capacitors.

The vb loops sense vdd_bias, while the core's sources copy vb against vdd (N7). A copy of the vb bench at tt, 27 °C with vdd 1 mV below and 1 mV above vdd_bias moved the core's current from 16.76 to 17.76 nA, against 17.25 nA with the two equal, which is 2.9 % per mV, as the design review estimated. That copy is not kept. The two supplies must therefore be joined at one point outside vdta_top's pins, with no current of either between that point and the cells. ``tests/test_top.py`` runs the top dc bench at tt, 27 °C with vdd_bias 1 mV above and then 1 mV below vdd. vb1 follows vdd_bias within 0.1 mV, and the core's current moves by −2.87 % per mV, against −2.88 % per mV from the slope (gm + gmbs)/id of a tail unit in the same run.

The block with the core
-----------------------

``vdta_top`` places the block beside the core, on vb1 to vb4 and agnd (``doc/vdta.rst``, The core on its own bias). Its start-up bench, ``benches/startup.sp``, ramps vdd, vdd_bias and vss from discharged nodes in 1 ms and prints settle, the time after the ramp until the core's current from vdd stays within 5 % of the operating point of the same deck. It is the bench of the startup row, which signoff holds on the schematic until the block is laid out.

Latch with the core on agnd
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of that bench, with the agnd replicas reading agnd as the bias bench had them, ended at ss, 0 °C and sf, 0 °C in a second dc state, with the core at 11.0 and 6.3 nA against its 14.6 and 14.3 nA. At sf, 0 °C agnd sat at −184.1 mV, 16 mV above vss, where the mirror outputs of the core are in triode. The core's outputs z, xp and xn sank 0.9 nA each from agnd, and with the core's own agnd port that was more than the buffer's 2·Ib of source could return, so the buffer's first stage lay against vss. The replicas read that low agnd, saw 147 mV across their tail, and left t at the centre, 0.5 mV. The vb loops take t as their reference, so they set vb1 for an input at the centre, where the replica's tail has 4 mV across it, and vb1 came to −106.7 mV against −151.4 mV. The core's output sources, 45 mV short of their VSG, stayed too weak to lift agnd. The bias bench has no core to sink from agnd, so it never showed the state.

The replicas now read t, the vb loops' own reference, through the port sense of ``bias_ground``, and the buffer alone follows t into agnd. The clamp then sets t from the replicas whatever agnd does, the vb loops follow t, and the core's sources return what its mirrors sink. With that change the same bench settles at all 15 points. The clamp's loop no longer runs through the buffer, so agnd now carries the buffer's offset from t at the clamped points too, as it did at the centre.

Start-up
~~~~~~~~

From ``signoff sim signoff/vdta.toml top_dc top_ac startup --schematic --at temp=0,27,60``. iq is the operating point that the run must end in.

.. csv-table::
   :header: "point", "iq (nA)", "settle (ms)"

   tt_0, 15.32, 5.12
   tt_27, 17.25, 2.14
   tt_60, 19.51, 1.64
   ss_0, 14.62, 6.21
   ss_27, 16.72, 5.34
   ss_60, 19.35, 2.34
   ff_0, 15.67, 2.12
   ff_27, 17.32, 1.66
   ff_60, 20.11, 1.59
   sf_0, 14.26, 5.63
   sf_27, 16.84, 2.99
   sf_60, 20.40, 3.16
   fs_0, 15.50, 8.20
   fs_27, 17.36, 5.58
   fs_60, 20.71, 3.66

The core settles 1.59 to 8.20 ms after the ramp, the last at fs, 0 °C, against the 20 ms of the row. Its current is within 5 % once vb1 to vb4 are within n·UT·ln(1.05) of their operating points, 1.7 mV at tt, 27 °C with the slope (gm + gmbs)/id of a source unit. The reference starts first, 0.56 ms after the ramp there, and then the slower vb loop closes the rest at its own time constant, 1/(2π·471 Hz) = 0.34 ms, from at most half the supply, which takes ln(200 mV/1.7 mV) = 4.8 time constants. That gives about 2.2 ms against the 2.14 ms simulated. ``tests/test_top.py`` holds this estimate within a factor of 2 of the bench at tt, 27 °C, with the reference's start read from the same run's iref and the loop's unity-gain frequency from the vb bench. It also recomputes settle from the waveform, and shows that a narrower band settles later and that a band the run cannot reach prints no settle.

Removing the start-up switch MSU from a copy of ``build/spice/vdta_top.spice`` (``tests/test_top.py``) leaves the core at 0.72 nA at tt, 27 °C, 4.2 % of its 17.25 nA, so the bench prints no settle. A probe of the same copy, in a run that is not kept, read iref at 28 pA and vb1 at +82.8 mV. The [[fault]] that removes it comes with the layout of ``vdta_top``.

Benches
-------

.. csv-table::
   :header: "deck", "signoff bench", "figures"

   "benches/bias.sp", "bias", "iref, ratio, ib1, ib2, r_mohm, gate_mv, gate_to_vdd_mv, drain_error_mv, i_amplifier, i_block, startup_leak_pa, agnd, agnd_tail_mv, agnd_pair_mv, tail_limit_mv, pair_limit_mv, centre_pa, vb_highest_mv, vb_lowest_mv, vb1 to vb4, tail1_error_mv, tail2_error_mv, output1_error_mv, output2_error_mv"
   "benches/bias_startup.sp", "bias_startup", "iref_op, agnd_op, vb1_op, sink_2na_mv, sink_4na_mv, source_2na_mv, source_4na_mv, iref_end_na, iref_settle, agnd_end_mv, agnd_settle, vb1_end_mv to vb4_end_mv, vb1_settle to vb4_settle, block_settle"
   "benches/startup.sp", "startup", "iq_op, iq_end_na, settle, on vdta_top"
   "benches/loop.sp", "loop", "iref_op, loop_gain_1hz, ugf_khz, phase_margin, iref_step_pct, step_peak_pct, step_settle_ms"
   "benches/ground.sp", "ground", "agnd, clamp_gain_1hz, clamp_ugf_hz, clamp_pm, buffer_gain_1hz, buffer_ugf_hz, buffer_pm, z_1hz_mohm, z_8p54hz_mohm, z_30p45hz_mohm, step_peak_mv, step_settle_ms"
   "benches/vb.sp", "vb", "vb1 to vb4, body1_na to body4_na, and for tail1, output1, tail2 and output2 the gain_1hz, ugf_hz and pm, and for vb1 to vb4 the step_peak_mv and step_settle_ms"

The bias bench runs in the sign-off run for its two stretch rows. The block's start-up, loop, ground and vb benches have no row, so the sign-off run leaves them out. ``tests/test_bias.py`` runs them at every corner point and holds every phase margin to 45°, iref's settling to 5 ms after the ramp, agnd's to 5 ms after iref, the whole block's to 15 ms, vb1 to vb4 to within 3 mV of the bench replicas, and each vb with the core's wells on it to within 1 mV of its value without them there. The bias bench voids its run, with the message that a loop of the generator is open, when agnd ends more than 150 mV from the centre, past any clamp's reach, and the tests show that with a copy of the block whose replicas read vdd_bias in place of agnd. They also compare agnd with the bench replicas (Analog ground) and the tail clamp's loop gain at 1 Hz at sf, 0 °C with its transconductance over 2π·f·CH (321.9 against 230.5 in the ground bench on the schematic core). At tt, 27 °C it compares iref with UT·ln(K)/R and with the ideal-loop study, the loop gain at 1 Hz with the product of the amplifier's and the plant's small-signal gains (114.0 against 109.1), the unity-gain frequency and phase margin with a small-signal model of the loop (2.62 kHz and 65.4° against 2.52 kHz and 60.6°), and the slope of pg after a 1 nA step into ao with the step over the node's capacitance (2.920 against 2.882 mV/us). It also recomputes iref_settle and the supply step's figures from the waveforms. For the vb loops it compares, at tt, 27 °C, each loop's gain at 1 Hz with its amplifier's transconductance over the conductance of the vb node times the plant's gain (30.2 against 29.1 for the tail loop and 31.5 against 31.6 for the output loop), each loop's unity-gain frequency with that gain times the sensed node's conductance over 2π·f times CQ or CZ (555 against 529 Hz and 468 against 471 Hz), the peak of the vb2 step with the step over that conductance (4.91 against 4.48 mV), and the slope of vb2 after a 1 nA step into it with the step over the node's capacitance, 0.278 pF from the operating point (3.60 against 3.55 mV/us). It recomputes vb1_settle from the waveform. The bias bench voids its run when a vb, or a node that a vb loop senses, ends within 20 mV of a rail, and the tests show that with a copy of the block whose first tail amplifier reads vdd_bias in place of qt. qt then falls to 196 mV below the centre, because vb_tail's diode keeps vb2 itself inside the supply. The startup row of the specification reads the VDTA's own current, which ``benches/startup.sp`` gives on ``vdta_top`` (The block with the core), so the block's own start-up bench is ``benches/bias_startup.sp``, the bench bias_startup of ``signoff/vdta.toml``. Its iref_settle is printed only when the run ends within 5 % of the operating point.

The benches take the operating point from a nodeset near the running state, because the zero-current state is a solution of the dc equations too. The start-up bench shows the block leaving that state on its own.
