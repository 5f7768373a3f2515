Bias reference
==============

``vdta_bias`` makes the nanoamp current that every figure of the VDTA rests on. Its reference is the weak-inversion ΔVGS/R loop of ``design/bias.toml``: MN1 (nfet_01v8_lvt 10/4 um) is a diode, MN2 is K = 8 units of MN1 with R under its source, and the DTMOS pfets MP1 and MP2 (20/14 um) feed both branches from one gate node pg. With both branches at one current, the source of MN2 settles UT·ln(K) above vss, so

    Iref = UT·ln(K)/R

with R the xhigh_po_0p35 resistor of L = 2579 um (19.02 MΩ at tt). The tree copies Iref to Ib = 3/4·Iref for each OTA's tail. Today the block holds the reference, its loop, its start-up and the tree, on the schematic. The agnd generator and the vb loops follow, and nothing is laid out yet.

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
   "vdta_bias", "one instance of each, fed from vdd_bias"

.. csv-table::
   :header: "port", "direction", "meaning"

   "ib1, ib2", "out", "Ib sinks, one for each OTA's tail replica"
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

   tt_0, 2.547, 2.563, 0.990, 1.871, 148.2, 251.8, −21.1, 3.47, 11.75, 0.05
   tt_27, 2.780, 2.794, 0.983, 2.065, 190.5, 209.5, −19.5, 3.98, 13.02, 0.37
   tt_60, 3.063, 3.076, 0.976, 2.300, 241.5, 158.5, −17.9, 4.76, 14.73, 2.54
   ss_0, 2.540, 2.563, 0.987, 1.850, 86.7, 313.3, −25.4, 3.34, 11.59, 0.02
   ss_27, 2.777, 2.795, 0.982, 2.048, 128.3, 271.7, −23.2, 3.83, 12.87, 0.16
   ss_60, 3.063, 3.078, 0.975, 2.285, 178.7, 221.3, −22.5, 4.43, 14.45, 1.19
   ff_0, 2.550, 2.562, 0.991, 1.888, 210.8, 189.2, −17.8, 3.62, 11.92, 0.13
   ff_27, 2.782, 2.792, 0.984, 2.079, 253.6, 146.4, −16.1, 4.31, 13.35, 0.84
   ff_60, 3.064, 3.072, 0.976, 2.315, 305.1, 94.9, −11.3, 6.63, 16.57, 5.38
   sf_0, 2.545, 2.563, 0.989, 1.884, 47.4, 352.6, −28.8, 3.44, 11.72, 0.14
   sf_27, 2.777, 2.793, 0.982, 2.078, 88.5, 311.5, −23.6, 3.91, 12.97, 0.94
   sf_60, 3.046, 3.071, 0.970, 2.304, 138.6, 261.4, −24.6, 4.42, 14.48, 6.06
   fs_0, 2.542, 2.562, 0.988, 1.850, 255.9, 144.1, −19.3, 3.67, 11.92, 0.02
   fs_27, 2.780, 2.794, 0.983, 2.049, 299.1, 100.9, −16.6, 5.25, 14.27, 0.14
   fs_60, 3.096, 3.077, 0.986, 2.329, 350.3, 49.7, 20.8, 12.33, 22.34, 1.06

Iref at tt, 27 °C is 2.780 nA, 1.7 % under UT·ln(K)/R with the 19.02 MΩ of ``design/bias.toml`` (2.828 nA) and 0.5 % under the ideal-loop study. Over the ten corner points it spans 2.540 nA (ss, 0 °C) to 3.096 nA (fs, 60 °C), and it follows the study within 0.9 % at every point. The gate comes within 47.4 mV of vss at sf, 0 °C and 49.7 mV of vdd_bias at fs, 60 °C, the 47.0 and 49.2 mV of the study (N3). Ib is 3/4 of Iref within 2.9 % (fs, 0 °C), where the tree's outputs sit at 0 V and its diode at VGS of MN1. The block draws 11.6 to 22.3 nA from vdd_bias.

The sign-off run prints the stretch rows. bias_spread_corners reads 2.540 to 3.096 nA over the ten points, and bias_spread_mismatch a σ/mean of 1.80 % over 30 samples at tt (``signoff run signoff/vdta.toml -j 2``). In the same samples ib1 has a σ of 0.10 nA, about 5 % of Ib, most of it the mismatch of the tree's nfet copies.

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

Benches
-------

.. csv-table::
   :header: "deck", "signoff bench", "figures"

   "benches/bias.sp", "bias", "iref, ratio, ib1, ib2, r_mohm, gate_mv, gate_to_vdd_mv, drain_error_mv, i_amplifier, i_block, startup_leak_pa"
   "benches/startup.sp", "bias_startup", "iref_op, iref_end_na, iref_settle"
   "benches/loop.sp", "loop", "iref_op, loop_gain_1hz, ugf_khz, phase_margin, iref_step_pct, step_peak_pct, step_settle_ms"

The bias bench runs in the sign-off run for its two stretch rows. The start-up and loop benches have no row, so the sign-off run leaves them out. ``tests/test_bias.py`` runs them at every corner point and holds the phase margin to 45° and the settling to 5 ms there. At tt, 27 °C it compares iref with UT·ln(K)/R and with the ideal-loop study, the loop gain at 1 Hz with the product of the amplifier's and the plant's small-signal gains (114.0 against 109.1), the unity-gain frequency and phase margin with a small-signal model of the loop (2.62 kHz and 65.4° against 2.52 kHz and 60.6°), and the slope of pg after a 1 nA step into ao with the step over the node's capacitance (2.920 against 2.882 mV/us). It also recomputes iref_settle and the supply step's figures from the waveforms. The startup row of the specification reads the VDTA's own current and stays pending until vdta_top exists, which is why the start-up bench is named bias_startup in ``signoff/vdta.toml``. Its iref_settle is printed only when the run ends within 5 % of the operating point.

The benches take the operating point from a nodeset near the running state, because the zero-current state is a solution of the dc equations too. The start-up bench shows the block leaving that state on its own.
