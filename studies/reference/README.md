# Reference branch

The current reference of vdta_bias is a weak-inversion ΔVGS/R loop. MN1 is an nfet_01v8_lvt diode with its source at vss. MN2 is K units of MN1 with its gate on MN1's gate and the xhigh_po resistor R from its source to vss. Both nfet bodies and the resistor's substrate terminal are at vss. Two DTMOS pfet_01v8_lvt (gate tied to body, source at vdd) feed the branches, MP1 over MN1 and MP2 over MN2.

MP2 is not a diode, because a DTMOS diode falls deep into triode at fs 60 °C (design review R1). Instead a loop drives the shared pfet gate so that the drain of MP2 sits at the drain of MP1. With equal drains the pfets carry equal currents, so MN1 and MN2 carry the same Iref. MN2 is K times wider, so its source settles UT·ln(K) above vss, and that voltage is across R:

    Iref = UT·ln(K) / R

The same loop gives every branch voltage. MP1 and MP2 both have VSD = 0.4 V − VGS(MN1), MN2 has VDS = VGS(MN1) − V(R), and V(R) + VGS(MN2) = VGS(MN1). The branch window is therefore set by VGS(MN1) alone, between 3·UT + V(R) for MN2 and 0.4 V − 3·UT for the pfets. The pfet gate voltage is set by the pfet's W/L and the current.

## Design

| item | value | reason |
|---|---|---|
| K | 8 | V(R) = UT·ln 8 is 49 to 59 mV, which leaves room for MN2's VDS |
| R | xhigh_po_0p35, one segment of L = 2579 um, 19.02 MΩ at tt | Iref = 2.79 nA at tt 27 °C |
| MN1 | nfet_01v8_lvt 10/4 um, 2 fingers of 5/4 | W/L = 2.5 balances MN2's VDS at sf 60 °C against the pfet VSD at fs 0 °C |
| MN2 | nfet_01v8_lvt 80/4 um, 16 fingers of 5/4 | K units of MN1's finger, so K is exact and both sit in one model bin |
| MP1, MP2 | DTMOS pfet_01v8_lvt 20/14 um, 4 fingers of 5/14 | W/L = 1.43 centres the gate between the rails from sf 0 °C to fs 60 °C, and 280 um² of gate keeps the MP1 to MP2 match |
| mirror ratio M | 3/4 from Iref to Ib | Ib = 2.10 nA at tt 27 °C |

The resistor is about 9 % longer than the 2373 um of the second review study (17.5 MΩ, 3.04 nA here). This puts Iref inside 2 to 3 nA and makes M = 3/4 a ratio of small whole units. Iref follows UT, because R is flat with temperature in ngspice (F4), so it rises from 2.56 nA at 0 °C to 3.08 nA at 60 °C. The resistor corners move it by −13 % (high) and +18 % (low).

The pfet gate swings from −153 mV at sf 0 °C to +151 mV at fs 60 °C, a spread of 304 mV in a window of 360 mV between the two 20 mV guards. The pfet W/L only slides this spread up or down, and 20/14 splits the slack about evenly (47 mV above vss and 49 mV below vdd).

## Testbench

reference.spice holds the reference with one straight resistor segment and includes header.spice, the model header of one point, from its run folder. Every MOS line comes from laburnum_gm.spice.mos_line, so it carries the junction geometry of the finger layout (AS, AD, PS, PD). The deck prints each figure as `name = value`. run.py writes the deck from the sizes on its command line, copies it and the point's header into build/reference/POINT/, runs ngspice with one thread per run and at most three runs at once, and writes build/reference/table.csv. The deck in this folder is the one written at the default sizes.

The study contains these ideal elements:

- bloop, a B source that drives the pfet gate node with 0.3·tanh(10⁵·(V(drain2) − V(drain1))/0.3). Its output is bounded to ±0.3 V, because an unbounded E source let the operating point settle with the gate at megavolts at 13 of the 21 points of the first sizing. The loop holds the two drains within 1.7 uV at every point.
- vdd and vss, the ±0.2 V supplies.
- Zero-volt sources in series with the pfet drains, the pfet bodies and the resistor, to measure currents.
- bthermal and blog, B sources on their own nodes that only carry UT and ln K to the control block.

A `.nodeset` of the gate and both drains starts the operating point away from the zero-current state. Every point settled on the intended state, as the ratio column shows.

The points are tt, ss, ff, sf and fs at 0, 27 and 60 °C, and the high and low resistor corners with tt transistors at the same temperatures. Their headers come from build/models (`make models`, from a `signoff sim` run on the combined model set). The table was made from the repository root by

```
.venv/bin/python studies/reference/run.py
```

which runs in about 2 s.

## Results

Every point passes. Voltages are in mV. Iref is the current in R, and the ratio compares it with UT·ln(K)/R from the simulated R. The drain current of MP2 differs from Iref by at most 0.08 %.

| point | Iref (nA) | UT·ln(K)/R (nA) | ratio | R (MΩ) | VGS(MN1) = VDS(MN1) | VDS(MN2) | V(R) | VSD(MP1) | VSD(MP2) | gate |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0 | 2.563 | 2.573 | 0.996 | 19.02 | 266.3 | 217.5 | 48.8 | 133.7 | 133.7 | −52.2 |
| tt_27 | 2.794 | 2.827 | 0.988 | 19.02 | 237.6 | 184.5 | 53.1 | 162.4 | 162.4 | −9.8 |
| tt_60 | 3.076 | 3.138 | 0.980 | 19.02 | 203.0 | 144.5 | 58.5 | 197.0 | 197.0 | 41.2 |
| ss_0 | 2.563 | 2.573 | 0.996 | 19.02 | 286.0 | 237.2 | 48.8 | 114.0 | 114.0 | −114.2 |
| ss_27 | 2.795 | 2.827 | 0.988 | 19.02 | 257.4 | 204.2 | 53.2 | 142.6 | 142.6 | −72.4 |
| ss_60 | 3.078 | 3.138 | 0.981 | 19.02 | 222.8 | 164.2 | 58.6 | 177.2 | 177.2 | −21.9 |
| ff_0 | 2.562 | 2.573 | 0.996 | 19.02 | 246.6 | 197.9 | 48.7 | 153.4 | 153.4 | 10.7 |
| ff_27 | 2.792 | 2.827 | 0.988 | 19.02 | 217.9 | 164.8 | 53.1 | 182.1 | 182.1 | 53.5 |
| ff_60 | 3.072 | 3.138 | 0.979 | 19.02 | 183.2 | 124.8 | 58.4 | 216.8 | 216.8 | 105.2 |
| sf_0 | 2.563 | 2.573 | 0.996 | 19.02 | 238.9 | 190.1 | 48.8 | 161.1 | 161.1 | −153.0 |
| sf_27 | 2.793 | 2.827 | 0.988 | 19.02 | 210.2 | 157.0 | 53.1 | 189.8 | 189.8 | −111.8 |
| sf_60 | 3.071 | 3.138 | 0.979 | 19.02 | 175.5 | 117.1 | 58.4 | 224.5 | 224.5 | −61.8 |
| fs_0 | 2.562 | 2.573 | 0.996 | 19.02 | 293.7 | 245.0 | 48.7 | 106.3 | 106.3 | 55.3 |
| fs_27 | 2.794 | 2.827 | 0.988 | 19.02 | 265.1 | 212.0 | 53.1 | 134.9 | 134.9 | 98.8 |
| fs_60 | 3.077 | 3.138 | 0.981 | 19.02 | 230.5 | 172.0 | 58.5 | 169.5 | 169.5 | 150.8 |
| tt_res_high_0 | 2.222 | 2.237 | 0.993 | 21.88 | 262.1 | 213.5 | 48.6 | 137.9 | 137.9 | −47.4 |
| tt_res_high_27 | 2.423 | 2.459 | 0.985 | 21.88 | 233.1 | 180.1 | 53.0 | 166.9 | 166.9 | −4.8 |
| tt_res_high_60 | 2.667 | 2.729 | 0.977 | 21.88 | 198.0 | 139.7 | 58.4 | 202.0 | 202.0 | 46.6 |
| tt_res_low_0 | 3.026 | 3.027 | 1.000 | 16.17 | 271.1 | 222.2 | 48.9 | 128.9 | 128.9 | −57.8 |
| tt_res_low_27 | 3.298 | 3.326 | 0.991 | 16.17 | 242.9 | 189.5 | 53.3 | 157.1 | 157.1 | −15.7 |
| tt_res_low_60 | 3.630 | 3.692 | 0.983 | 16.17 | 208.8 | 150.1 | 58.7 | 191.2 | 191.2 | 35.0 |

Iref falls short of UT·ln(K)/R by up to 2.3 %, and the shortfall grows with temperature.

The margins below are in mV. The first four columns are the margin to 0.4 V − 3·UT (VGS(MN1) and V(R) + VGS(MN2)) or above 3·UT (VSD of MP1 and MP2). The loop makes them equal within 0.1 mV. The next two are VDS of MN1 and MN2 above 3·UT. The last two are the distance of the pfet gate from each rail, which must be 20 mV or more.

| point | 3·UT | VGS(MN1) | V(R) + VGS(MN2) | VSD(MP1) | VSD(MP2) | VDS(MN1) | VDS(MN2) | vdd − gate | gate − vss | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0 | 70.6 | 63.1 | 63.1 | 63.1 | 63.1 | 195.6 | 146.9 | 252.2 | 147.8 | pass |
| tt_27 | 77.6 | 84.8 | 84.8 | 84.8 | 84.8 | 160.0 | 106.9 | 209.8 | 190.2 | pass |
| tt_60 | 86.1 | 110.9 | 110.9 | 110.9 | 110.9 | 116.9 | 58.4 | 158.8 | 241.2 | pass |
| ss_0 | 70.6 | 43.4 | 43.4 | 43.4 | 43.4 | 215.3 | 166.6 | 314.2 | 85.8 | pass |
| ss_27 | 77.6 | 65.0 | 65.0 | 65.0 | 65.0 | 179.8 | 126.6 | 272.4 | 127.6 | pass |
| ss_60 | 86.1 | 91.1 | 91.1 | 91.1 | 91.1 | 136.7 | 78.1 | 221.9 | 178.1 | pass |
| ff_0 | 70.6 | 82.8 | 82.8 | 82.8 | 82.8 | 176.0 | 127.2 | 189.3 | 210.7 | pass |
| ff_27 | 77.6 | 104.5 | 104.5 | 104.5 | 104.5 | 140.3 | 87.2 | 146.4 | 253.6 | pass |
| ff_60 | 86.1 | 130.7 | 130.7 | 130.7 | 130.7 | 97.1 | 38.6 | 94.8 | 305.2 | pass |
| sf_0 | 70.6 | 90.5 | 90.5 | 90.5 | 90.5 | 168.2 | 119.5 | 353.0 | 47.0 | pass |
| sf_27 | 77.6 | 112.2 | 112.2 | 112.2 | 112.2 | 132.6 | 79.4 | 311.8 | 88.2 | pass |
| sf_60 | 86.1 | 138.4 | 138.4 | 138.4 | 138.4 | 89.3 | 30.9 | 261.8 | 138.2 | pass |
| fs_0 | 70.6 | 35.7 | 35.7 | 35.7 | 35.7 | 223.1 | 174.4 | 144.7 | 255.3 | pass |
| fs_27 | 77.6 | 57.3 | 57.3 | 57.3 | 57.3 | 187.5 | 134.4 | 101.2 | 298.8 | pass |
| fs_60 | 86.1 | 83.4 | 83.4 | 83.4 | 83.3 | 144.4 | 85.9 | 49.2 | 350.8 | pass |
| tt_res_high_0 | 70.6 | 67.2 | 67.2 | 67.2 | 67.3 | 191.5 | 142.9 | 247.4 | 152.6 | pass |
| tt_res_high_27 | 77.6 | 89.3 | 89.3 | 89.3 | 89.3 | 155.5 | 102.5 | 204.8 | 195.2 | pass |
| tt_res_high_60 | 86.1 | 115.8 | 115.8 | 115.8 | 115.8 | 111.9 | 53.6 | 153.4 | 246.6 | pass |
| tt_res_low_0 | 70.6 | 58.3 | 58.3 | 58.3 | 58.3 | 200.5 | 151.5 | 257.8 | 142.2 | pass |
| tt_res_low_27 | 77.6 | 79.5 | 79.5 | 79.5 | 79.5 | 165.3 | 111.9 | 215.7 | 184.3 | pass |
| tt_res_low_60 | 86.1 | 105.1 | 105.1 | 105.1 | 105.1 | 122.6 | 64.0 | 165.0 | 235.0 | pass |

The worst point of each limit:

| limit | worst point | figure |
|---|---|---|
| VGS(MN1) ≤ 0.4 V − 3·UT, and VSD(MP1), VSD(MP2), V(R) + VGS(MN2) with it | fs_0 | 35.7 mV to spare |
| VDS(MN1) ≥ 3·UT | sf_60 | 89.3 mV to spare |
| VDS(MN2) ≥ 3·UT | sf_60 | 30.9 mV to spare |
| gate ≥ 20 mV below vdd | fs_60 | 49.2 mV below vdd |
| gate ≥ 20 mV above vss | sf_0 | 47.0 mV above vss |
| Iref against UT·ln(K)/R | tt_res_high_60 | 0.977 |

The resistor corners were run with tt transistors only. They shift the gate by about n·UT·ln(1.15), roughly 5 mV, so the low resistor at sf 0 °C would leave about 42 mV above vss and the high resistor at fs 60 °C about 44 mV below vdd (arithmetic, not simulated).

## Body current

The table gives the current that leaves each DTMOS body into the gate node, which the gate driver of the real loop must sink. Both pfets together put about twice this figure on the node. At the slow-pfet corners VSG exceeds VSD, so the drain junction is forward-biased as well as the source junction (at sf 0 °C by 192 mV). At fs, where VSG is smallest, it stays at 0.13 pA or less. The last column is the whole reference current drawn from vdd.

| point | MP1 (pA) | MP2 (pA) | from vdd (nA) |
|---|---|---|---|
| tt_0 | 0.04 | 0.08 | 5.12 |
| tt_27 | 0.47 | 0.47 | 5.59 |
| tt_60 | 3.01 | 3.02 | 6.16 |
| ss_0 | 0.64 | 0.55 | 5.13 |
| ss_27 | 2.86 | 2.80 | 5.59 |
| ss_60 | 15.29 | 15.39 | 6.19 |
| ff_0 | 0.19 | 0.01 | 5.12 |
| ff_27 | 0.08 | 0.08 | 5.58 |
| ff_60 | 0.56 | 0.54 | 6.15 |
| sf_0 | 1.88 | 1.83 | 5.13 |
| sf_27 | 8.56 | 8.56 | 5.60 |
| sf_60 | 42.73 | 42.75 | 6.23 |
| fs_0 | 0.00 | 0.00 | 5.12 |
| fs_27 | 0.01 | 0.02 | 5.59 |
| fs_60 | 0.12 | 0.13 | 6.16 |
| tt_res_high_0 | 0.09 | 0.07 | 4.44 |
| tt_res_high_27 | 0.41 | 0.41 | 4.85 |
| tt_res_high_60 | 2.62 | 2.62 | 5.34 |
| tt_res_low_0 | 0.23 | 0.10 | 6.05 |
| tt_res_low_27 | 0.70 | 0.56 | 6.60 |
| tt_res_low_60 | 3.57 | 3.56 | 7.27 |

The worst case is 43 pA per device at sf 60 °C, which is 1.4 % of Iref there. Figures under 0.1 pA are close to the floor set by the deck's gmin of 1 fS across each junction. With the default gmin of 1 pS the body currents at 0 °C and 27 °C read 1 to 5 pA, most of it gmin, so the deck lowers it.

## Sizings tried

Every sizing passed at all 21 points. The second and third moved the pfet gate to split the slack between the rails.

| sizing | change | Iref at tt 27 °C | gate − vss at sf 0 °C | vdd − gate at fs 60 °C | worst VDS(MN2) margin | worst VGS(MN1) margin | largest body current |
|---|---|---|---|---|---|---|---|
| 1 | MP 10/8 (2 × 5/8), MN1 10/4, R 2373 um | 3.041 nA | 39.7 mV | 57.2 mV | 33.8 mV (sf_60) | 33.2 mV (fs_0) | 49 pA (sf_60) |
| 2 | MP 20/12 (4 × 5/12), R 2579 um | 2.794 nA | 51.9 mV | 43.3 mV | 30.9 mV (sf_60) | 35.7 mV (fs_0) | 37 pA (sf_60) |
| 3 | MP 20/14 (4 × 5/14) | 2.794 nA | 47.0 mV | 49.2 mV | 30.9 mV (sf_60) | 35.7 mV (fs_0) | 43 pA (sf_60) |

The third is the chosen sizing. The first two are repeated from the repository root by

```
.venv/bin/python studies/reference/run.py --pfet 10/8/2 --length 2373 --out build/reference_attempt1
.venv/bin/python studies/reference/run.py --pfet 20/12/4 --out build/reference_attempt2
```
