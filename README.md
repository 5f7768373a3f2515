# laburnum-gm

laburnum-gm is a Python library of SKY130 layout primitives for analog circuits that run from a 0.4 V supply. It draws MOS finger arrays, well and substrate taps, DTMOS gate-to-body ties and guard rings with `klayout.db`, and writes a matching xschem schematic for every cell by a separate code path, so that LVS compares two independent descriptions. The library is proved on the DTMOS VDTA of Uygur and Kuntman ("DTMOS based 0.4V Ultra Low Voltage Low Power VDTA Design and Its Application to EEG Data Processing", Section 3) with its own nanoamp bias generator and its EEG band-pass filter (same paper, Section 4).

Today the library holds the DTMOS pfet (pfet_01v8_lvt with its gate tied to its own n-well), the substrate nfet and the DTMOS nfet (nfet_01v8_lvt in an isolated p-well on deep n-well, its gate tied to the p-well), well and substrate taps, p+ guard rings and n+ well rings, the ABBA common-centroid pair, the common-centroid mirror row and the strap router. Two stand-alone DTMOS cells, `dtmos_pfet_w5_l2` (the published 5/2 um source) and `dtmos_pfet_w20_l8` (a widened 20/8 um source), the VDTA's input pair `input_pair` (M4 and M5 of one OTA, `doc/input_pair.rst`), its nfet mirror `nmos_mirror` (M6 to M9), the DTMOS nfet `dtmos_nfet` at the size of a mirror unit (`doc/nmos_mirror.rst`) and the sources `ota_sources` (M1, M2 and M3 of one OTA, `doc/vdta.rst`) pass the kit's DRC, LVS and extraction in the sign-off run. The whole core `vdta` (both OTAs, M1 to M18) places those cells as its floorplan gives them, joined by met2 and met3 wires in matched pairs, and passes DRC, LVS against its hierarchical xschem schematic and extraction too. The sign-off run holds its dc and ac benches and its area row on the extracted core at every corner point. The bias block `vdta_bias` holds, on the schematic so far, the ΔVGS/R reference with its loop amplifier, start-up and Ib tree, the agnd generator with its replicas, clamp and buffer, and the vb loops that make vb1 to vb4 (`doc/bias.rst`), as xschem schematics on the cells `bias_reference`, `bias_resistor`, `bias_amplifier`, `bias_startup`, `bias_tree`, `bias_compensation`, `bias_ground_sense`, `bias_tail_clamp`, `bias_pair_clamp`, `bias_centre`, `bias_ground_buffer`, `bias_ground`, `bias_vb_replica`, `bias_vb_tail_amplifier`, `bias_vb_output_amplifier` and `bias_vb`. `vdta_top` joins the core to its own bias block, on the schematic, as the cell that a user places (`doc/vdta.rst`, The core on its own bias).

## Use

```
make          # sets up .venv and builds every view under build/
make test     # runs pytest, then the sign-off run
```

`make` creates a virtual environment in `.venv` with `python3 -m venv`, installs the package there with `pip install -e .` (numpy, scipy, klayout, pytest from PyPI), and runs the layout code with `.venv/bin/python`. It then writes one GDS per cell to `build/gds`, the xschem schematics and symbols to `build/xschem`, and netlists them with xschem in batch mode to `build/spice`. The stand-alone DTMOS cells and their sizes are listed in `design/devices.toml`. `input_pair` takes its size from `[pair]` of `design/vdta.toml`, `nmos_mirror` and `dtmos_nfet` from `[mirror]`, and `ota_sources` from `[source]` and the unit counts of `[ota]`. The netlist of `vdta` is followed by `build/spice/vdta.devices`, a table of M1 to M18 read back from it by `laburnum_gm/netlist.py`, which fails unless it finds exactly those 18 devices. Last, `make floorplan` places the cells of the core by their GDS boxes in `build/floorplan/vdta.csv`, each row centred on its matched tracks, and fails if the core would exceed the specification's area row or leave less than 10 % of it for wiring. The GDS of `vdta` places the rows the same way.

The machine must have the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), xschem, Magic, Netgen, KLayout, ngspice and `signoff` on the PATH. `.ci/run` installs the Debian packages it uses (make) and runs `make test`.

## Sign-off

`signoff` is the sign-off tool this project needs. `make test` runs `signoff run signoff/vdta.toml` over everything that make built, and only a last line of `SIGNOFF PASS` is signed off. The configuration includes the locked specification `signoff/vdta.limits.toml`.

Today's verdict is `SIGNOFF OPEN`. Every open item, from signoff's rows (`vdta:`) and from the project's own (`laburnum:`), is listed in `signoff/pending`, which CI prints on every run.

| cell | drc | lvs | pex |
|---|---|---|---|
| dtmos_pfet_w5_l2 | pass | pass | pass |
| dtmos_pfet_w20_l8 | pass | pass | pass |
| input_pair | pass | pass | pass |
| nmos_mirror | pass | pass | pass |
| dtmos_nfet | pass | pass | pass |
| ota_sources | pass | pass | pass |
| vdta | pass | pass | pass |

The benches are plain ngspice decks in `benches/`. `dc.sp` prints iq and `ac.sp` prints gm1, gm2, their −3 dB frequencies and their DC checks, on the extracted `vdta`. `top_dc.sp` and `top_ac.sp` print the same figures on `vdta_top`, and `startup.sp` the settling of the core's current after a supply ramp of `vdta_top` for the startup row, on the schematic until `vdta_top` is laid out. `bias.sp` prints the reference current of `vdta_bias` for the bias stretch rows, agnd and vb1 to vb4, `bias_startup.sp` the start-up times of iref, agnd and vb1 to vb4 and agnd's current range, `loop.sp` the reference's loop gain and phase margin, `ground.sp` the loops of the agnd generator with the core on agnd, and `vb.sp` the four vb loops with the core on vb1 to vb4. `tests/test_bias.py` runs them at every corner point, and `tests/test_top.py` runs the top dc bench at every corner point and the others at tt, 27 °C. Until vdta_top is laid out, the dc and ac benches take agnd and vb1 to vb4 from the replica circuits of the window study, placed in `benches/replica_bias.inc` and held by ideal loops there. signoff refuses a pending row that nothing fails under, so the rows they bias left `signoff/pending` once the core met them after extraction. The rows of `vdta_bias` and `vdta_top` there say that the figures rest on these replicas.

Three faults are planted in a copy of the project on every run:

| fault | patch | caught by |
|---|---|---|
| `dtmos_well_spacing` | `tests/cases/dtmos_well_spacing.patch` moves the third well of every row placed well to well, the B well of `input_pair`, 0.2 um closer to its neighbour than nwell.2a allows | signoff's DRC of `input_pair` |
| `missing_guard_ring` | `tests/cases/missing_guard_ring.patch` draws `nmos_mirror` without its guard ring | `make check-layout`, which must print `nmos_mirror: fail (no guard ring)` |
| `m4_tie_open` | `tests/cases/m4_tie_open.patch` leaves out every gate-to-well strap of both A wells of the input pair, which hold M4 | signoff's LVS of `vdta` |

## Layout check

`make check-layout` runs `laburnum_gm/layout_check.py` on every cell, and `make test` runs it before pytest. Every cell that draws is checked even when another fails to draw, and a cell without its GDS fails the check. It reads each cell's GDS with `klayout.db`, flattens it and extracts its devices and nets, with the met1 labels as net names. A guard ring is a closed p+ tap loop on the substrate around gates, contacted and labelled vss, and every gate must lie inside one, so the six rings of the core count as one ring counts for a row cell. An n+ loop, such as the ring of a deep n-well, is counted beside it and must sit on a supply. A DTMOS device sits alone in a well (an n-well, or a p-well that an n-well ring closes over deep n-well) whose net is its gate and no supply. Its count must equal that of the cell's xschem netlist, where the same rule reads gate, body and supply from the device line, through the subcircuits of the netlist for the core. Parallel devices count once on both sides. A well at vdd, vss or vdd_bias holds ordinary devices, as do nfets on the substrate, so the input pair's dummies at vdd count as ordinary.

The check prints one line per cell, the verdict first, and fails on a cell without a guard ring, with a gate outside every ring, with an open ring or a ring without contacts or off vss, with a deep n-well that no n-well ring closes, with a DTMOS device that lacks its tie or shares its well, with a GDS or netlist that is missing or cannot be read, or that it cannot classify (a gate without an implant or under both, a pfet outside an n-well, no devices).

## Library

| module | contents |
|---|---|
| `tech.py` | layers up to met3, the 5 nm grid and the rule values the generators use, each beside the kit's rule name |
| `devices.py` | MOS finger array from W, L, fingers, multiplier, well style (own n-well, shared, or isolated p-well on deep n-well) and segment (fingers between tap columns), its junction geometry, and arrays in own wells placed at the well spacing |
| `well_tie.py` | contacted tap strips and the gate-to-body strap of a DTMOS device |
| `guard_ring.py` | closed, contacted p+ ring around a cell, and the n+ ring of a deep n-well with its n-well ring |
| `abba_pair.py` | two DTMOS devices as dummy, A, B B, A, dummy, each in a well of its own at the well spacing |
| `mirror_array.py` | a mirror row of nfet finger pairs, each device spread over both halves so that every centroid sits on the centre, with a dummy at each end |
| `strap_router.py` | met1 tracks above a row, one per net, and met2 straps with vias from finger terminals to them |
| `cells/dtmos_pfet.py` | one DTMOS pfet in its own well, tied, inside its guard ring |
| `cells/input_pair.py` | M4 and M5 of one OTA as an ABBA pair with dummies, routed, inside a guard ring |
| `cells/nmos_mirror.py` | M6 to M9 of one OTA as one mirror row, routed, inside a guard ring |
| `cells/dtmos_nfet.py` | one DTMOS nfet on deep n-well, tied, inside its n-well ring and guard ring |
| `cells/ota_sources.py` | M1, M3 and M2 of one OTA as units of one source device, each device in its own well with a dummy at each end, routed, inside a guard ring |
| `cells/vdta.py` | the core: both OTAs' pair, mirror and sources rows as the floorplan places them, met2 risers and met3 columns in pairs about the rows' axis, and the rings joined |
| `floorplan.py` | the rows of the core placed by the cells' drawn boxes on one axis, with the core's area and the share left for wiring |
| `netlist.py` | the core's netlist flattened and read back as M1 to M18, with a device table |
| `layout_check.py` | the guard rings and gate-to-body ties of every cell, counted against its netlist |
| `schematic.py` | xschem schematic and symbol of each cell, of the core on its cells, of the bias block on its cells, and of `vdta_top` on the core and the bias block |
| `bias.py` | the cells of `vdta_bias` as device lists from `design/bias.toml`, which it reads and checks |
| `resistor.py` | the segment length of a resistor drawn as equal straight xhigh_po segments |
| `spice.py` | SPICE netlists of one OTA and of the two-OTA core at the sizes of `design/vdta.toml`, and the model header check |
| `sizing.py` | subthreshold hand analysis, and `design/vdta.toml` and `design/bias.toml` from `design/sizing.toml` |
| `window.py` | the window study: one OTA or the core at every corner and temperature, with study replicas for agnd and vb |
| `montecarlo.py` | offset Monte Carlo of the core, all samples of a point in one ngspice process |

Each schematic places one kit symbol per finger row, with the width of one finger and the finger count as its multiplier, because ngspice picks the model bin from the instance width and Magic extracts one device per finger. The junction geometry (AS, AD, PS, PD) of the drawn strips is written on every device, since the kit's wrapper defaults it to zero.

## Sizing

The VDTA is sized in `doc/sizing.rst`, which gives the chosen sizes and the tables they came from. The studies run with the model headers of a `signoff sim` run on the kit's combined model set.

| command | result |
|---|---|
| `make models` | model headers of the 15 corner points and the resistor sections in `build/models` |
| `make sizing` | `design/vdta.toml` and `design/bias.toml` from `design/sizing.toml` |
| `make window` | window tables of one OTA, the core and the core at the resistor sections in `build/window` |
| `make window-attempts` | the same for every sizing of `studies/window/attempts.toml` |
| `make mc SEED=1 SAMPLES=300` | offset Monte Carlo at every corner at 0 and 60 °C in `build/mc/offset.csv` |
| `make bias-sections` | the bias bench at the kit's high and low resistor sections, `studies/bias_sections` |
| `make mc-replicas` | the same with the bias replicas drawn with mismatch, in `build/mc_replicas` |

`JOBS` sets how many ngspice runs go at once (default 4), each with one thread.

## Notes

The design review of the plan, with the test or run that covers each finding, is tabulated in `doc/design_review.rst`. Short single-device studies and their decks are kept under `studies/`.
