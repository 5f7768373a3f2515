# Finger splits against the core's area row

The core stacks six rows, and each row spends a fixed height on its guard ring, buses, gate bar and track band. `run.py` draws the input pair and the mirror at other finger splits of the same W and L (135/4.5 um and 70/1.8 um), draws the sources cell as the design has it, and plans the core with `laburnum_gm/floorplan.py` for each combination. It prints one line per combination, with the core's box, its area, the share left for wiring and whether the floorplan's limits hold.

```
.venv/bin/python studies/floorplan/run.py
```

It takes about 1 s and needs no simulator. `doc/vdta.rst` (Floorplan) gives six of its twelve lines and the reason for the chosen split. The finger width changes the model bin, so a split that is taken needs `make window` and both Monte Carlo runs again.
