# Ring stage counts: which rings bobtau layout draws

Written by run.py (commit 6707e3d, clean). Each ring is drawn as `bobtau layout` draws it: the sizing's screen (nfet W/L 1/0.5, 1/1, 1/2, 2/3, 3/4, 4/5, 5/6 µm, loads of 5, 7, 10.5, 15, 21, 30 µm in two segments, MiM units of 1, 1.565, 2.6, 4.1, 6.3 µm) with the periphery of designs/ring.yaml, and 150 hand sizings drawn at random (seed 1).

| set | stages | rings | drawn | refused by the layout | refused by the design file | largest area (µm²) |
|---|---|---|---|---|---|---|
| screen | 3 | 210 | 210 | 0 | 0 | 2091 |
| screen | 5 | 210 | 210 | 0 | 0 | 3361 |
| screen | 7 | 210 | 210 | 0 | 0 | 4759 |
| hand | 3 | 80 | 75 | 1 | 4 | 6150 |
| hand | 5 | 36 | 28 | 7 | 1 | 8453 |
| hand | 7 | 34 | 31 | 0 | 3 | 12768 |

Refused by the layout:

- hand, 5 stages, trial 6: bobtau_ring: net n1: pin 0 (met1 at (31485,6945;31895,7175)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 15: bobtau_ring: net n2: pin 2 (met1 at (22215,6945;35065,7175)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 61: bobtau_ring: net n4: pin 1 (met1 at (36325,6935;36735,7165)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 65: bobtau_ring: net n1: pin 0 (met1 at (19275,6935;22125,7165)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 109: bobtau_ring: net n2: pin 2 (met1 at (12845,6935;14695,7165)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 3 stages, trial 120: bobtau_ring: net n2: pin 2 (met1 at (12605,6945;25455,7175)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 125: bobtau_ring: net n1: pin 0 (met1 at (10395,6945;13245,7175)) has no free access node (walled in by an obstruction or another net's metal)
- hand, 5 stages, trial 128: bobtau_ring: net n2: pin 0 (met1 at (36860,63565;37270,63795)) has no free access node (walled in by an obstruction or another net's metal)
