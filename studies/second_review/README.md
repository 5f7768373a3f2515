# Reference diode and resistor corner

The current reference of vdta_bias has a DTMOS pfet diode MP2 (pfet_01v8_lvt with gate, body and drain on one node and its source at vdd), and its current is set by an xhigh_po resistor, so gm of the block follows 1/R. We simulated both parts alone with the sky130A models to see how MP2 behaves at the fast pfet corner and how far R moves at the resistor corners.

## Running the decks

| deck | contents |
|---|---|
| dtmos_diode.spice | 40/4 um diodes at 1 nA (in two netlist forms) and 3 nA, a 120/4 um diode at 3 nA, their saturated copies and a 40/4 um device held in saturation at 1 nA |
| xhigh_po_corner.spice | one sky130_fd_pr__res_xhigh_po_0p35 of L = 2373 um with 0.1 V across it |

Both decks load the combined library through `$PDK_ROOT`, step the temperature over 0, 27 and 60 °C in the control block and print each figure as a `name = value` line. The section name of `.lib` cannot be a variable in ngspice, so each section is a separate run. The decks hold tt, and the other sections run from a copy in /tmp/second_review with the name replaced. Every figure below comes from these commands, run from the repository root:

```
mkdir -p /tmp/second_review
for section in sf tt fs; do
  sed "s/sky130.lib.spice tt\$/sky130.lib.spice $section/" studies/second_review/dtmos_diode.spice \
    > /tmp/second_review/dtmos_diode_$section.spice
  (cd /tmp/second_review && ngspice -b dtmos_diode_$section.spice > dtmos_diode_$section.log 2>&1)
done
for section in tt ll hh; do
  sed "s/sky130.lib.spice tt\$/sky130.lib.spice $section/" studies/second_review/xhigh_po_corner.spice \
    > /tmp/second_review/xhigh_po_corner_$section.spice
  (cd /tmp/second_review && ngspice -b xhigh_po_corner_$section.spice > xhigh_po_corner_$section.log 2>&1)
done
```

All six runs ended with status 0 and no warning in their logs. They took 32 s together.

## Reference diode MP2

The diode is a 40/4 um DTMOS pfet_01v8_lvt drawn as 8 fingers of 5 um (W = 40, nf = 8 in the instance). Its source is at +0.2 V, and a current source draws 1 nA or 3 nA from its drain to −0.2 V. The junction geometry follows the finger layout (AS = 7.25 um², AD = 5.8 um², PS = 52.9 um, PD = 42.32 um). Each diode has a copy with the same VSG on gate and body and its drain at 0 V (VSD = 0.2 V), which carries what a mirror output would. A 40/4 um device with VSD held at VSG + 0.2 V gives the saturated VSG at 1 nA.

For the diode VSD equals VSG, so it is saturated where VSG ≥ 3·UT. The copy ratio is the copy current over the forced current.

| section, temperature | 3·UT | VSG, 1 nA | ≥ 3·UT | copy ratio, 1 nA | VSG, 3 nA | ≥ 3·UT | copy ratio, 3 nA |
|---|---|---|---|---|---|---|---|
| sf, 0 °C | 70.6 mV | 267.2 mV | yes | 0.984 | 297.7 mV | yes | 0.979 |
| sf, 27 °C | 77.6 mV | 217.9 mV | yes | 0.995 | 250.7 mV | yes | 0.988 |
| sf, 60 °C | 86.1 mV | 157.5 mV | yes | 1.010 | 193.1 mV | yes | 0.999 |
| tt, 0 °C | 70.6 mV | 165.3 mV | yes | 1.011 | 196.2 mV | yes | 1.001 |
| tt, 27 °C | 77.6 mV | 115.8 mV | yes | 1.038 | 148.6 mV | yes | 1.018 |
| tt, 60 °C | 86.1 mV | 58.3 mV | no | 1.174 | 91.5 mV | yes | 1.068 |
| fs, 0 °C | 70.6 mV | 59.4 mV | no | 1.152 | 89.0 mV | yes | 1.069 |
| fs, 27 °C | 77.6 mV | 22.5 mV | no | 1.807 | 45.6 mV | no | 1.260 |
| fs, 60 °C | 86.1 mV | 5.1 mV | no | 6.39 | 13.7 mV | no | 2.71 |

At fs and 60 °C:

| device | forced current | VSG = VSD | copy current at VSD = 0.2 V | copy ratio |
|---|---|---|---|---|
| 40/4 diode | 1 nA | 5.1 mV | 6.39 nA | 6.39 |
| 40/4 diode | 3 nA | 13.7 mV | 8.14 nA | 2.71 |
| 120/4 diode | 3 nA | 5.2 mV | 19.1 nA | 6.37 |

The 40/4 um device held in saturation at 1 nA needs VSG = 266.3 mV at sf and 0 °C (VSD = 466 mV), 114.0 mV at tt and 27 °C (VSD = 314 mV) and −56.9 mV at fs and 60 °C (VSD = 143 mV).

As a hand check, the diode's step from 1 nA to 3 nA at tt and 27 °C is 148.6 − 115.8 = 32.8 mV, which is n·UT·ln 3 with n = 1.15, close to the slope factor of about 1.18 that earlier runs gave for the DTMOS pfet.

What the runs show:

- At fs and 60 °C the saturated VSG is negative, so the diode cannot reach 3·UT. It settles at VSD = 5.1 mV in deep triode, and a mirror output copying it carries 6.4 times its current. The saturated VSG is −57 mV in this form of the instance, not −76 mV.
- The 1 nA diode also falls below 3·UT at tt 60 °C, fs 0 °C and fs 27 °C. At 3 nA it falls below at fs 27 °C and fs 60 °C, and it clears tt 60 °C by 5 mV only.
- The 120/4 um diode at 3 nA matches the 40/4 um diode at 1 nA within 0.2 mV of VSG and 0.3 % of copy ratio at all nine points. A W/L of 30 at 3 nA therefore has the same current density and the same failure at fs 60 °C. Since sf 0 °C asks for a W/L of about 30 or more, a plain diode cannot hold both ends.

ngspice picks the model bin from the instance W. W = 40 with nf = 8 takes plowvt_model.3 (L from 2 to 4 um, W from 7 um), while one instance per 5 um finger, the form that Magic extracts, takes plowvt_model.17 (W from 3 to 5 um). The deck also holds the 1 nA diode in that form (xdiode_finger, W = 5 with m = 8 and the strips shared out evenly). Its VSG lies within 1.6 mV of the W = 40, nf = 8 form at all nine points (265.6 mV at sf 0 °C, 114.3 mV at tt 27 °C, 4.9 mV at fs 60 °C), and its copy ratio at fs 60 °C is 6.64. The bin therefore moves these figures by little.

## Resistor corner

The resistor is one straight sky130_fd_pr__res_xhigh_po_0p35 segment of L = 2373 um with its substrate at the low end. L was chosen for 17.5 MΩ at tt and 27 °C, which gives Iref = UT·ln 8/R = 3.07 nA in the reference. That is 6 780 drawn squares of 0.35 um, not about 8 700, because the model's effective width is 0.271 um. At 8 700 squares (L = 3045 um) the same model gives about 22.5 MΩ, by scaling the effective length (L − 0.059 um).

| section | R at 0 °C | R at 27 °C | R at 60 °C | against tt |
|---|---|---|---|---|
| tt | 17.503 MΩ | 17.503 MΩ | 17.503 MΩ | |
| ll | 14.877 MΩ | 14.877 MΩ | 14.877 MΩ | −15.00 % |
| hh | 20.128 MΩ | 20.128 MΩ | 20.128 MΩ | +15.00 % |

The spread of ll and hh against tt is −15.00 % and +15.00 % at each of the three temperatures, within 0.0001 %. This is the model's own step of ±300 Ω/sq on a sheet resistance of 2000 Ω/sq. As a hand check of the tt figure, the model's body equation gives 2000 Ω/sq × (2373 − 0.059) um / 0.271 um = 17.5 MΩ, with the effective width 0.35 − 0.056 − 0.0672·(0.69 − 0.35) um.

Because gm is proportional to 1/R, it scales by 17.503/20.128 = 0.870 at hh and by 17.503/14.877 = 1.176 at ll. Taking the gm figures at the transistor corners with a typical resistor:

| gm at the transistor corners | at hh | at ll | against 40 to 75 nA/V |
|---|---|---|---|
| 43 nA/V | 37.4 nA/V | 50.6 nA/V | 2.6 nA/V below the floor at hh |
| 65 nA/V | 56.5 nA/V | 76.5 nA/V | 1.5 nA/V above the ceiling at ll |

So the 43 to 65 nA/V window at the transistor corners breaks both limits once the resistor corner is added. To hold 40 to 75 nA/V at hh and ll, gm with a typical resistor must stay between 46.0 and 63.75 nA/V at every transistor corner and temperature.

### Temperature coefficient

R does not move with temperature in these runs. The body resistor of the kit's subcircuit (continuous/models_resistors.spice) is voltage dependent, so ngspice turns it into a B source and drops the tc1 and tc2 of its model. Only the contact heads keep their coefficient, and they are about 224 Ω of the 17.5 MΩ. This is the behaviour reported in google/skywater-pdk issue 169.

The model file gives the body tc1 = (−1.47·10⁻³ − 5·10⁻⁷·rs)/K with tc2 = 2.7·10⁻⁶/K² and tnom = 25 °C, where rs is the section's sheet resistance in Ω/sq. That is −2.47·10⁻³/K at tt, −2.62·10⁻³/K at hh and −2.32·10⁻³/K at ll, not −1.47·10⁻³/K. Applying these coefficients to R at 27 °C gives the following changes (arithmetic, not simulated):

| section | R at 0 °C | R at 60 °C |
|---|---|---|
| tt | +6.9 % | −7.9 % |
| hh | +7.3 % | −8.4 % |
| ll | +6.5 % | −7.4 % |

Every ngspice bench therefore shows a temperature-flat R, and a Gm set by UT·ln K/R is flat with it. If the silicon follows the model file, Gm at the tt resistor moves by about −6.4 % at 0 °C and +8.5 % at 60 °C on top of what the benches show.
