# Liberty views

`egmull char` characterises inv_1 and c2_1 from the netlists that `signoff
extract` writes (`build/extracted/CELL.spice`) at the five corners of the
locked limits, and writes `lib/egmull__CORNER.lib`.  The libraries are
generated and committed, and signoff's `[[rebuilt]]` holds them within 1 %
of a fresh run.  tap_1 and fill_1 appear with their area and supply pins
only.

## Method

Each corner is one ngspice process on one thread, which loads the kit's
combined models once and runs every point of every cell in a `.control`
loop (`alterparam` and `reset` between points).  `make -j` runs the five
corners side by side.

- Tables are 5 x 5: input transition by load.  Loads are 1, 3, 8, 20 and
  50 fF at every corner.  Transitions are 0.2, 0.5, 1, 2 and 5 times a
  scale of the corner and the input edge (below), because at 0.5 V rising
  and falling edges can lie three decades apart.
- The input is a straight ramp.  Transitions are 20 to 80 % times
  (`slew_derate_from_library` 1), so the ramp spans 1/0.6 of the index.
  Delays are taken at 50 % of the supply.
- The state before the edge comes from the operating point, with a nodeset
  on the output for the stored level of c2_1.
- Each point runs a coarse transient first.  Its delay and slew set STOP and
  TMAX for the measured run.  TMAX is at most a twentieth of the smallest of
  the input transition, the output transition and the delay, where a delay
  under a quarter of the output transition counts as that quarter (with a
  slow input it passes through zero).  Where the measured run's own figures
  ask for a finer step, a third run takes it.  The characteriser refuses any
  point whose final TMAX breaks the rule.
- gmin is 1e-15 S, as signoff's runs state it.
- Pin capacitance is the input source's charge over the swing at the middle
  point of each arc.  Leakage is the supply current of the operating point
  in each stable state, and the cell's figure is their mean.
- Internal energy of an edge is the supplies' energy from the start of the
  input ramp to STOP, less the load's CV^2 on a rising output, less leakage:
  the leakage of the state before the edge until the input is half way, and
  that of the state after from then on.
- c2_1 is a `statetable` on its internal node IQ.  Each arc has a `when` for
  the other input (`B` for A rising to Y rising, `!B` for A falling to Y
  falling), and where a `when` allows more than one side state the slowest
  is kept at each point.

| corner | rising input scale | falling input scale |
|---|---|---|
| tt_025C_1v80 | 0.1 ns | 0.1 ns |
| tt_025C_0v50 | 150 ns | 120 ns |
| ss_n40C_0v50 | 15 us | 8 us |
| sf_n40C_0v50 | 40 us | 2 us |
| fs_125C_0v50 | 30 ns | 140 ns |

At sf, -40 C an ideal falling edge gives inv_1 a 70 ns fall, but every
falling edge in a circuit there follows a pfet's rise of tens of
microseconds (c2_1 falls in about 10 us), so the falling scale is 2 us.
With a 70 ns scale the TMAX rule made inv_1's rise arcs (fast input, 50 us
output) take 0.8 million steps each, and the corner took over 5 minutes.

## Results

Figures at the middle transition and 20 fF, from the run of
`make -j8 lib` on the 8-core machine (2026-12-21):

| corner | inv_1 A rise to Y fall | inv_1 A fall to Y rise | c2_1 A fall to Y fall | c2_1 A rise to Y rise |
|---|---|---|---|---|
| tt_025C_1v80 | 104 ps | 119 ps | 249 ps | 250 ps |
| tt_025C_0v50 | 193 ns | 157 ns | 355 ns | 379 ns |
| ss_n40C_0v50 | 16.9 us | 14.3 us | 33.8 us | 36.1 us |
| sf_n40C_0v50 | 13.6 us | 23.3 us | 57.8 us | 59.7 us |
| fs_125C_0v50 | 104 ns | -36 ns | 8.2 ns | 71.6 ns |

The negative inv_1 rise at fs, 125 C is real.  The fast pfet lifts Y past
half the supply before a 140 ns falling input reaches its own half.

`signoff run signoff/egmull.toml` on these libraries: the arcs check passes
142 of 142 items (every delay and slew table at a grid point and at its
sharp bends within 5 %, pin capacitance, three leakage states and energy
within a factor of 1.35, at all five corners).  The logic check takes each
corner's step from the tables and passes 21 of 21 items in 10 s.

## Checks of the figures

signoff's arcs check simulates our own tables again.  The kit comparison's
figures (`reports/kit-comparison.md`) come from the same characteriser on
the kit's cells, which signoff does not judge, so each kind is compared once
with a second simulation of its own deck and windows (`python3 -m
egmull.charcheck`, held by `tests/test_charcheck.py`; run 2026-12-21 on the
8-core machine).  Leakage is compared with an operating point of the bare
off devices, which carry the extracted junction areas, and energy with a
pulse transient that integrates each edge over its own window.

| check | characteriser | independent | tolerance | unit | agrees |
|---|---|---|---|---|---|
| egmull__inv_1 leakage at tt_025C_0v50, input low: the off devices' .op | 0.16079 | 0.16079 | 0.0161 | pW | yes |
| egmull__inv_1 leakage at tt_025C_0v50, input high: the off devices' .op | 8.1504 | 8.1506 | 0.815 | pW | yes |
| sky130_fd_sc_hd__inv_1 leakage at tt_025C_0v50, input low: the off devices' .op | 0.01279 | 0.012784 | 0.00128 | pW | yes |
| sky130_fd_sc_hd__inv_1 leakage at tt_025C_0v50, input high: the off devices' .op | 0.0011545 | 0.0011562 | 0.000116 | pW | yes |
| egmull__inv_1 energy of a rising output at tt_025C_0v50: a pulse transient | 0.69303 | 0.69436 | 0.0347 | fJ | yes |
| egmull__inv_1 energy of a falling output at tt_025C_0v50: a pulse transient | -0.017031 | -0.016785 | 0.005 | fJ | yes |
| sky130_fd_sc_hd__inv_1 energy of a rising output at tt_025C_0v50: a pulse transient | 0.44189 | 0.44158 | 0.0221 | fJ | yes |
| sky130_fd_sc_hd__inv_1 energy of a falling output at tt_025C_0v50: a pulse transient | 0.022277 | 0.022298 | 0.005 | fJ | yes |
| egmull__inv_1 energy of a rising output at tt_025C_1v80: a pulse transient | 10.787 | 10.791 | 0.54 | fJ | yes |
| egmull__inv_1 energy of a falling output at tt_025C_1v80: a pulse transient | -1.2507 | -1.2516 | 0.0648 | fJ | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) rise delay at tt_025C_1v80: the slower of the A and B arcs of a sequence | 330.27 | 328.9 | 6.58 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) fall delay at tt_025C_1v80: the slower of the A and B arcs of a sequence | 487.88 | 483.33 | 9.67 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) rise slew at tt_025C_1v80: the slower of the A and B arcs of a sequence, 20 to 80 % | 262.3 | 262.31 | 5.25 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) fall slew at tt_025C_1v80: the slower of the A and B arcs of a sequence, 20 to 80 % | 168.72 | 167.01 | 3.34 | ps | yes |

The bare off devices at three values of gmin show what the simulator adds
(recorded, not judged).  At ss_n40C_0v50 our gmin of 1e-15 S still carries
most of the leakage, so the Liberty leakage there is pessimistic (design
review DR20, a listed row of `signoff/pending`).

| corner | cell | input | leakage fW, gmin 1e-18 | gmin 1e-15 | gmin 1e-12 (default) | default over 1e-18 |
|---|---|---|---|---|---|---|
| tt_025C_0v50 | egmull__inv_1 | low | 160.5 | 160.8 | 410.5 | 2.56 |
| tt_025C_0v50 | egmull__inv_1 | high | 8150 | 8151 | 8650 | 1.06 |
| tt_025C_0v50 | sky130_fd_sc_hd__inv_1 | low | 12.54 | 12.78 | 262.5 | 20.9 |
| tt_025C_0v50 | sky130_fd_sc_hd__inv_1 | high | 0.9055 | 1.156 | 250.9 | 277 |
| ss_n40C_0v50 | egmull__inv_1 | low | 0.04554 | 0.2956 | 250 | 5.49e+03 |
| ss_n40C_0v50 | egmull__inv_1 | high | 0.4701 | 0.9697 | 500.5 | 1.06e+03 |
| ss_n40C_0v50 | sky130_fd_sc_hd__inv_1 | low | 0.005204 | 0.2546 | 250 | 4.8e+04 |
| ss_n40C_0v50 | sky130_fd_sc_hd__inv_1 | high | 0.003469 | 0.2533 | 250 | 7.21e+04 |

## Cost

One process a corner, 150 transient points and 8 operating points each.
In the `make -j8 lib` run with five processes side by side the corners took
45 to 70 s each (sf, -40 C the longest) and 5 min 20 s of CPU in all; about
7 s of each is the model load.
