# Liberty views

`egmull char` characterises every cell with logic from the netlists that `signoff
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

- Tables are input transition by load.  Loads are 1, 3, 8, 20 and 50 fF at
  every corner.  The transition index is described under "Transition
  indices" below.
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
- c3_1 is a `statetable` on A, B and C with the rows `L L L` and `H H H`
  and a hold row for each of the six other vectors.  An edge of one input
  moves Y only with the other two at its own new level, so each arc has one
  side state (`B&C` for A rising, `!B&!C` for A falling).

## Transition indices

Liberty gives an input one `max_transition` for both edges.  At tt the two
edges lie close, and each keeps its own scale: 0.2, 0.5, 1, 2 and 5 times a
scale near the cells' own output transitions into 20 fF.  At ss, sf and fs
the edges lie up to three decades apart, and with a scale for each the
limit would be the lower top, under edges that the cells drive: at sf the
falling index ended at 10 us while inv_1 falls in up to 34.5 us into 50 fF,
and at ss c2_1 rises in 64.3 us into 50 fF against a falling top of 40 us.
There one index serves both edges, with seven points evenly spaced in log
from its bottom to the top of both former ranges, and `max_transition` is
its top.

| corner | rising inputs | falling inputs | points | max_transition |
|---|---|---|---|---|
| tt_025C_1v80 | 0.02 to 0.5 ns | 0.02 to 0.5 ns | 5 | 0.5 ns |
| tt_025C_0v50 | 30 to 750 ns | 24 to 600 ns | 5 | 600 ns |
| ss_n40C_0v50 | 1.05 to 75 us | the same index | 7 | 75 us |
| sf_n40C_0v50 | 0.56 to 200 us | the same index | 7 | 200 us |
| fs_125C_0v50 | 2.7 to 700 ns | the same index | 7 | 700 ns |

The bottom of a shared index is the fastest edge that the tables themselves
produce at their lightest load (1 fF) from an input edge that they produce
there, rounded down.  `python3 -m egmull.edges` finds it by running every
arc into 1 fF with a straight ramp as fast as the fastest edge of that
direction, round after round, until both edges settle within 0.1 %.  The
fs bottom comes from its run on 2026-12-21 with the release 1 cells
(`python3 -m egmull.edges -j 4` on the 8-core machine, 3 min 19 s).  The
ss and sf bottoms come from its run after the routes of step 8
(`python3 -m egmull.edges -j 2 --corner ss_n40C_0v50 --corner
sf_n40C_0v50`, 2026-12-21, 2 min 38 s), because the new routes made buf_2's
rise 4 % slower and inv_2's fall 5 % faster at ss and 8 % slower at sf:

| corner | fastest rise | fastest fall | bottom |
|---|---|---|---|
| ss_n40C_0v50 | 1643 ns (inv_2) | 1081 ns (inv_2, from its own rise) | 1.05 us |
| sf_n40C_0v50 | 3879 ns (buf_2) | 563.0 ns (inv_2, from buf_2's rise) | 0.56 us |
| fs_125C_0v50 | 2.785 ns (inv_2, from c2_1's fall of 7.244 ns) | 7.244 ns (c2_1) | 2.7 ns |

The same closure over the committed tables of every cell, c2r_1 and c3_1
included (`tests/test_edges.py`), lands on the same edges.

With inv_1 and c2_1 alone the bottoms were 1.3 us, 0.76 us and 2.9 ns; inv_2
and buf_2 drive faster edges and lowered them.

An ideal edge would set a far lower bottom (at sf inv_1 falls in 9.9 ns
from a 100 ps rise), and with it the TMAX rule would make the slow arcs
cost as in design review DR19, where one point at 14 ns and 50 fF took
1.15 million time points and 24 s.

Both runs also wire the cells in a chain, each loaded only by the next
one's input, which is the lightest load of a net that feeds an input.  Its
edges are slower than the bottoms: at sf the fastest is inv_1's fall of
1.74 us, at fs inv_1's rise of 4.10 ns after c2_1's fall, and at ss inv_1's
fall of 2.10 us.

The bottoms are named constants in `egmull/char.py`.  They must be measured
again whenever a cell changes, because a flow extrapolates under them.  c2_1
sets the fs bottom through its fall, and inv_2 the others.

Seven points were chosen from a run of 13 points over the same ranges at
ss, sf and fs (a scratch script calling `egmull.char.characterise`,
2026-12-21, 390 points a corner in 98 to 150 s).  The points left out were
compared with linear interpolation between the ones kept, as a flow reads
the tables:

| corner | points kept | slews off by more than 5 % | worst slew | worst delay, share of the input transition |
|---|---|---|---|---|
| ss_n40C_0v50 | 5 | 12 of 240 | 7.1 % | 1.9 % |
| ss_n40C_0v50 | 7 | 0 of 180 | 3.8 % | 0.9 % |
| sf_n40C_0v50 | 5 | 12 of 240 | 9.4 % | 12.0 % |
| sf_n40C_0v50 | 7 | 3 of 180 | 6.2 % | 6.8 % |
| fs_125C_0v50 | 5 | 34 of 240 | 8.7 % | 6.0 % |
| fs_125C_0v50 | 7 | 5 of 180 | 6.9 % | 2.9 % |

With seven points neighbours lie about 2.5 apart at sf and fs, as the tt
steps do.  The largest delay errors are where a delay passes through zero
with a slow input (inv_1's fall at sf, c2_1's fall at fs).  signoff's arcs
check holds every table only at grid points and sharp bends, so it does not
see these errors.

## Limits for a flow

Each input's `max_transition` is the lowest top of the tables it indexes.
Each output's `max_capacitance` is the top of the load index, 50 fF, or the
largest load up to which every slew of the output, for input transitions up
to their `max_transition`, stays under the `max_transition` of every input
in the library that takes that edge.  A lowered value is rounded down to 0.1
fF, and `egmull char` prints a note for it.  Three outputs are lowered at
tt_025C_1v80 (c2_1 to 47.2 fF, c2r_1 to 43.6 fF, c3_1 to 44.8 fF) and one
at tt_025C_0v50 (c3_1 to 47.4 fF), each because its rise into 50 fF is
slower than the top of that corner's index.  At 1.8 V both edges already
share one index, and the 1.8 V corner serves only the sanity row and the
comparisons with the kit, so we kept its index.  inv_2 and buf_2 keep 50 fF
at every corner.
tie_1's constant outputs have no timing group, and take the top of the load
index, 50 fF, as their `max_capacitance`: repair_design reads it on every
driver, and without it one tie of the least width could be given a net of
any size, whose settling after power-up grows with the load.

| corner | slowest slew at max_capacitance | max_transition |
|---|---|---|
| tt_025C_1v80 | 0.4997 ns (c2r_1 rise after R falls) | 0.5 ns |
| tt_025C_0v50 | 599.0 ns (c3_1 rise) | 600 ns |
| ss_n40C_0v50 | 67.3 us (c3_1 rise) | 75 us |
| sf_n40C_0v50 | 186.7 us (c2r_1 rise) | 200 us |
| fs_125C_0v50 | 312.8 ns (inv_1 fall) | 700 ns |

The slews are read from the committed tables of step 8 at each output's
`max_capacitance`, for input transitions up to `max_transition`.

The Liberty reader's flow check (`liberty.check_flow`) must pass on every
library, and `egmull char` runs it before a library is written.  It fails,
naming corner, cell and pin, when an input lacks a readable positive
`max_transition` or has one above any of its tables, when an output lacks a
readable positive `max_capacitance` or has one outside its load index, when
a table cannot be read as input transition by load, and when any slew at
`max_capacitance` passes the `max_transition` or table top of an input in
the library that takes that edge.  OpenSTA reads all five libraries with no
warning (`sta`, `read_liberty` and `report_lib_cell` of both cells), and
`report_check_types -max_slew -max_capacitance` on a two-cell probe reports
the limits above.

The check does not judge the bottom of an index.  At sf the index has
rising inputs down to 0.56 us, which no cell drives (the fastest rise is
3.9 us, buf_2's), and from such inputs the inverters fall under the bottom
(inv_2 in 73 ns into 1 fF from a 0.52 us rise, in the run above).  At fs inv_2 rises in
1.04 ns into 1 fF from a 2.7 ns fall.  A flow never meets these rows in a circuit.  At tt the
bottoms were not set by this rule: the same measure gives 18.2 ns at
tt_025C_0v50 and 12.2 ps at tt_025C_1v80, under the 24 ns and 20 ps
bottoms, while the chain's fastest edges (28.0 ns and 25.0 ps) lie inside.

## The reset of c2r_1

c2r_1 is a `statetable` on A, B and R, with the row `- - H : - : L` for
the reset, and each arc's `when` includes `!R`.  R has two arcs to Y:
rising R pulls Y low from every held 1 (the slowest of the three side
states is kept), and falling R raises Y when A and B are both high.  The
internal node IQ is a pin of direction `internal` in every statetable
cell, so OpenSTA lists it as such rather than as a pin of unknown
direction (design review DR23).

R also carries the constraints of its release.  From A, B and R high (Y
low) R falls and A or B falls with the other input high.  If R is
released early enough, Y rises and holds (recovery), and if late enough,
Y stays low (removal).  Each is a table of the falling input's transition
by R's transition, at the bottom, the middle and the top of the corner's
falling index, and at fs_125C_0v50 at all seven of its points.  The top is
the max_transition of A, B and R, so a timing tool reads the tables
between their points, linearly, and never past them.  At fs both
boundaries bend between the middle and the top, so that a line between
them asks too little: with 2.7 ns on A the table's recovery against A is
10.5, -0.09, -48.8 and -211 ns at R's 43.5, 110, 277 and 700 ns, and a
line from 43.5 to 700 ns reads -11.9 ns at 110 ns.  A search halves the
offset between the two 50 % points eight times after a scan brackets it,
and the table takes the working end moved a tenth of its size away from
the boundary.  The runs of the release alone
and of recovery take a TMAX of a fifth of the faster edge's ramp and a
twentieth of the release's delay, and removal and pulse runs a hundredth
of their phase where that is coarser, since only Y's peak and end are
read.  Recovery is met when the
release still raises Y within 1 % of its own delay with the other input
held, as signoff's arcs check defines it.  Removal is met when Y stays
within 10 % of the supply from ground.  Near the removal boundary the
state node is left at its saddle and resolves slowly, either way, so a
boundary at half the supply lay on the saddle and moved by about a tenth,
as much as the margin, between ngspice's plain and HSPICE-compatible
modes at ss (a sweep of one removal point with 1 fF, run on 2026-12-21
and not committed).  Recovery is not monotonic in the offset, because the
falling input slows Y's rise by 1 to 1.6 % in a band above the lowest
boundary, and the table carries the lowest boundary (design review DR36).
At max_capacitance every recovery is positive, so R must be released
before A or B falls.

The minimum pulse width of R is the shortest high pulse that clears a held
1 with A and B apart, so that Y stays under half the supply after R falls
and ends within 10 % of ground, taken from the slower of the two held
states.  A shorter pulse pulls Y low and lets it rise again, about one
release delay of R after R falls (144 us into 50 fF at sf), so each trial
waits ten times the sum of R's two delays and its ramp.  A slower R edge
leaves less of the pulse at full strength and releases Y later, so the
width is a table over R's transition at the bottom, the middle and the top
of the falling index at every corner, written as
a `min_pulse_width` timing group on R whose `rise_constraint` takes the
template `pulse_template` (`related_pin_transition`), as the kit's Liberty
writes it for its reset pins (with `min_pulse_width_high` signoff notes
the entry as not simulated).  No trial is narrower than 1.05 of R's ramp,
so that the pulse reaches the rail, and at the top of the index that floor
sets the width at every corner but tt_025C_0v50.

The constraint tables have no load index, so each value must hold at
every load on Y from 1 fF to the output's max_capacitance (50 fF, and
43.6 fF at tt_025C_1v80).  A heavier Y turns the keeper legs later, so
recovery is searched at max_capacitance.  A late release moves a light Y
furthest, so removal is searched at 1 fF.  The pulse width has no such
order.  A heavy Y falls late under the pulse, but it also rises late after
it while the keeper legs go on clearing the state node, so at ss and sf a
pulse clears 50 fF sooner than 1 fF, and at tt and fs later.  It is
searched at both loads and the longest of the four searches is kept.

signoff's arcs check simulates each constraint at one grid point with
1 fF on Y.  There the recovery and the pulse width that hold at
max_capacitance are longer than needed, and it reports them as too much,
so those items are listed in `signoff/pending` with the reason.  The
bench `reset_limits_c2r_1` (`python3 -m egmull.checks.resetlimits`)
stands in.  At every corner it simulates the committed Liberty's recovery
and removal at every point of their tables, and its pulse width at every
point of its table on each held 1, each at 1 fF, 20 fF and
max_capacitance, from signoff's extracted netlist in signoff's own ngspice
set-up.  Its rows hold the definitions above: after a pulse Y stays under half the supply and ends within 10 %
of ground (`c2r_1_pulse_clears`, `c2r_1_pulse_ends_low`), after a
recovery Y stays above half the supply once it has crossed it and ends
within 10 % of the rail (`c2r_1_recovery_rises`,
`c2r_1_recovery_ends_high`), and after a removal Y stays under half the
supply and ends within 10 % of ground (`c2r_1_removal_stands`,
`c2r_1_removal_ends_low`).  A clean rise reads just above half the supply
in `c2r_1_recovery_rises`, whose lowest level after the crossing is the
crossing itself, so that row shows no margin and catches a Y that falls
back.  Each phase of the bench's runs lasts ten times the slowest delay of
c2r_1's tables at the heaviest load and the run's slowest transition, and
its TMAX is an eighth of the fastest ramp and a thousandth of a phase.

The rows ending `_any_edge` take the same definitions at every falling
transition of the delay tables up to max_transition, for A or B and for
R, and the pulse at every transition of R's delay tables of either edge up
to it (nine points at tt_025C_0v50, whose two edges have their own
indices).  Each constraint is read from its table as a timing tool reads
it: at fs_125C_0v50 the bench's reading of recovery and removal against A
equals OpenSTA's `report_checks` from 1 ns to 1.5 us on both pins, between,
at and past the points (`tests/test_reset_limits.py`).  Each case runs at the load its search takes: recovery at
max_capacitance, removal at 1 fF and the pulse at both.  On the committed
Liberty they hold at every corner.  At fs_125C_0v50 every falling
transition of the delay tables is a point of the recovery and removal
tables, so there only the pulse has cases off its table's points.
Between the points, the bench's recovery and removal at fs held in all
480 cases of a scratch run, at the loads their searches take: A's or B's
transition and R's each a point of the index or the geometric midpoint
of two neighbours, leaving out the pairs of two points.  Y's lowest
level after a recovery's crossing was 50.004 % of the supply and the
highest removal peak 12.1 % (`signoff sim` of a scratch bench on the
committed Liberty, 2026-12-22, not committed).

| corner | R rising to Y falling | R falling to Y rising | recovery against A / B | removal against A / B | pulse width at R's bottom / middle / top |
|---|---|---|---|---|---|
| tt_025C_1v80 | 95 ps | 232 ps | 191 / 201 ps | 112 / 85.8 ps | 210 / 259 / 963 ps |
| tt_025C_0v50 | 174 ns | 297 ns | 190 / 266 ns | 412 / 341 ns | 421 / 523 / 1190 ns |
| ss_n40C_0v50 | 10.1 us | 30.7 us | 17.8 / 27.0 us | 34.0 / 28.4 us | 34.8 / 34.7 / 144 us |
| sf_n40C_0v50 | 5.19 us | 75.0 us | 47.1 / 90.6 us | 98.5 / 78.2 us | 102 / 84.3 / 385 us |
| fs_125C_0v50 | 83.4 ns | 6.94 ns | 2.89 / 4.01 ns | 9.70 / 9.47 ns | 129 / 179 / 1350 ns |

Delays are at the middle transition and 20 fF, recovery and removal at
the bottom grid point, recovery at max_capacitance, removal at 1 fF, and
the pulse width the longest of the two loads and held states at each
point of R's index (committed Liberty: `make -j5 lib` on the 8-core
machine on 2026-12-22, then `egmull char --corner fs_125C_0v50` alone on
it with the tables of seven points there).  In the make run the
constraint searches took 126 to 168 s a corner on one thread at tt and
ss and 301 s at sf, where the recovery runs at 50 fF wait for R's
release delay of 144 us.  At fs the 208 searches took 1125 s, against
279 s for the 48 of the 3 by 3 tables in the make run.  The runs of every
cell at every corner took 2790 s of CPU, against 1930 s with 3 by 3
tables at every corner.

## Results

Figures at the middle transition and 20 fF, from the run of `make -j4 lib`
on the 8-core machine (2026-12-21, below).  The middle transition is the
scale at tt, 9.87 us at ss, 12.3 us at sf and 45.1 ns at fs.

| corner | inv_1 A rise to Y fall | inv_1 A fall to Y rise | c2_1 A fall to Y fall | c2_1 A rise to Y rise |
|---|---|---|---|---|
| tt_025C_1v80 | 104 ps | 119 ps | 249 ps | 250 ps |
| tt_025C_0v50 | 193 ns | 157 ns | 355 ns | 379 ns |
| ss_n40C_0v50 | 13.2 us | 15.5 us | 35.0 us | 32.5 us |
| sf_n40C_0v50 | 5.71 us | 30.1 us | 64.1 us | 52.7 us |
| fs_125C_0v50 | 114 ns | 0.755 ns | 30.8 ns | 80.8 ns |

The tt rows are those of the earlier run, and the tables there are
unchanged.  At ss, sf and fs the middle transition moved, so the figures
moved with it.  inv_1's rise at fs, 125 C is near zero with a 45 ns input
and negative with slower ones (-23 ns at 112 ns), which is real: the fast
pfet lifts Y past half the supply before a slow falling input reaches its
own half.

`signoff run signoff/egmull.toml --only liberty,arcs,logic` on these
libraries (2026-12-21, `-j 4`, the configuration as committed): the liberty check passes 102 of 102 items
in 1 s, the arcs check 148 of 148 (every delay and slew table at a grid
point and at its sharp bends within 5 %, pin capacitance, three leakage
states and energy within a factor of 1.35, at all five corners) in 10 s,
and the logic check, which takes each corner's step from the tables, 21 of
21 in 6 s.

## Checks of the figures

signoff's arcs check simulates our own tables again. The kit comparison's
figures (`reports/kit-comparison.md`) come from the same characteriser on
the kit's cells, which signoff does not judge, so each kind is compared once
with a second simulation of its own deck and windows (`python3 -m
egmull.charcheck`, held by `tests/test_charcheck.py`; run 2026-12-21 after
the routes of step 8 on the 8-core machine, 88.2 s with two processes).
Leakage is compared with an operating point of the bare off devices, which
carry the extracted junction areas, and energy, delay and slew with a pulse
transient that integrates each edge over its own window. At fs_125C_0v50 the
kit's inv_2 and buf_2 are checked on the shared index's middle edge, the
input edge of the kit comparison there. c3_1 and the kit's o31a_1 feeding
a31o_1 are checked at tt_025C_0v50: each arc on its own copy of the cell
started from its side state, and the leakage of every stable state against
an operating point with every driven node held at its level.

| check | characteriser | independent | tolerance | unit | agrees |
|---|---|---|---|---|---|
| egmull__inv_1 leakage at tt_025C_0v50, input low: the off devices' .op | 0.16079 | 0.16079 | 0.0161 | pW | yes |
| egmull__inv_1 leakage at tt_025C_0v50, input high: the off devices' .op | 8.1504 | 8.1506 | 0.815 | pW | yes |
| sky130_fd_sc_hd__inv_1 leakage at tt_025C_0v50, input low: the off devices' .op | 0.012794 | 0.012784 | 0.00128 | pW | yes |
| sky130_fd_sc_hd__inv_1 leakage at tt_025C_0v50, input high: the off devices' .op | 0.0011562 | 0.0011562 | 0.000116 | pW | yes |
| sky130_fd_sc_hd__inv_2 leakage at fs_125C_0v50, input low: the off devices' .op | 4.3831 | 4.3831 | 0.438 | pW | yes |
| sky130_fd_sc_hd__inv_2 leakage at fs_125C_0v50, input high: the off devices' .op | 127.56 | 127.62 | 12.8 | pW | yes |
| egmull__inv_1 energy of a rising output at tt_025C_0v50: a pulse transient | 0.69788 | 0.69924 | 0.035 | fJ | yes |
| egmull__inv_1 energy of a falling output at tt_025C_0v50: a pulse transient | -0.017549 | -0.017307 | 0.005 | fJ | yes |
| sky130_fd_sc_hd__inv_1 energy of a rising output at tt_025C_0v50: a pulse transient | 0.44189 | 0.44158 | 0.0221 | fJ | yes |
| sky130_fd_sc_hd__inv_1 energy of a falling output at tt_025C_0v50: a pulse transient | 0.022277 | 0.022298 | 0.005 | fJ | yes |
| egmull__inv_1 energy of a rising output at tt_025C_1v80: a pulse transient | 10.842 | 10.846 | 0.542 | fJ | yes |
| egmull__inv_1 energy of a falling output at tt_025C_1v80: a pulse transient | -1.2576 | -1.2576 | 0.0648 | fJ | yes |
| sky130_fd_sc_hd__buf_2 energy of a rising output at fs_125C_0v50: a pulse transient | 0.8246 | 0.82448 | 0.0412 | fJ | yes |
| sky130_fd_sc_hd__buf_2 energy of a falling output at fs_125C_0v50: a pulse transient | 1.1888 | 1.1881 | 0.0594 | fJ | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) rise delay at tt_025C_1v80: the slower of the A and B arcs of a sequence | 330.27 | 328.9 | 6.58 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) fall delay at tt_025C_1v80: the slower of the A and B arcs of a sequence | 487.88 | 483.33 | 9.67 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) rise slew at tt_025C_1v80: the slower of the A and B arcs of a sequence, 20 to 80 % | 262.3 | 262.31 | 5.25 | ps | yes |
| sky130_fd_sc_hd__maj3_1 (C on X) fall slew at tt_025C_1v80: the slower of the A and B arcs of a sequence, 20 to 80 % | 168.72 | 167.01 | 3.34 | ps | yes |
| sky130_fd_sc_hd__buf_2 rise delay at fs_125C_0v50: a pulse transient | 285.89 | 285.89 | 5.72 | ns | yes |
| sky130_fd_sc_hd__buf_2 fall delay at fs_125C_0v50: a pulse transient | 152.24 | 152.24 | 3.04 | ns | yes |
| sky130_fd_sc_hd__buf_2 rise slew at fs_125C_0v50: a pulse transient, 20 to 80 % | 95.918 | 95.949 | 1.92 | ns | yes |
| sky130_fd_sc_hd__buf_2 fall slew at fs_125C_0v50: a pulse transient, 20 to 80 % | 176.8 | 176.8 | 3.54 | ns | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=0 C=0, Y low: the held nodes' .op | 4.2692 | 4.2692 | 0.0854 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=0 C=1, Y low: the held nodes' .op | 4.3591 | 4.3589 | 0.0872 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=0 C=1, Y high: the held nodes' .op | 4.8204 | 4.8242 | 0.0965 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=1 C=0, Y low: the held nodes' .op | 4.3611 | 4.3608 | 0.0872 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=1 C=0, Y high: the held nodes' .op | 3.5642 | 3.565 | 0.0713 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=1 C=1, Y low: the held nodes' .op | 4.4812 | 4.4806 | 0.0896 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=0 B=1 C=1, Y high: the held nodes' .op | 1.5839 | 1.584 | 0.0317 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=0 C=0, Y low: the held nodes' .op | 4.3609 | 4.3606 | 0.0872 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=0 C=0, Y high: the held nodes' .op | 3.3797 | 3.3797 | 0.0676 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=0 C=1, Y low: the held nodes' .op | 4.4869 | 4.4863 | 0.0897 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=0 C=1, Y high: the held nodes' .op | 1.5841 | 1.5841 | 0.0317 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=1 C=0, Y low: the held nodes' .op | 4.5155 | 4.5149 | 0.0903 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=1 C=0, Y high: the held nodes' .op | 1.5235 | 1.5235 | 0.0305 | pW | yes |
| egmull__c3_1 leakage at tt_025C_0v50, A=1 B=1 C=1, Y high: the held nodes' .op | 1.0863 | 1.0863 | 0.0217 | pW | yes |
| egmull__c3_1 mean leakage over its 14 states at tt_025C_0v50: the held nodes' .op | 3.4554 | 3.4556 | 0.0691 | pW | yes |
| egmull__c3_1 energy of a rising output at tt_025C_0v50: the largest of the A, B and C arcs, each from its operating point | 1.8588 | 1.8612 | 0.0931 | fJ | yes |
| egmull__c3_1 energy of a falling output at tt_025C_0v50: the largest of the A, B and C arcs, each from its operating point | 2.8194 | 2.8188 | 0.141 | fJ | yes |
| egmull__c3_1 rise delay at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point | 482.09 | 482.12 | 9.64 | ns | yes |
| egmull__c3_1 fall delay at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point | 541.57 | 541.53 | 10.8 | ns | yes |
| egmull__c3_1 rise slew at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point, 20 to 80 % | 300.75 | 300.78 | 6.02 | ns | yes |
| egmull__c3_1 fall slew at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point, 20 to 80 % | 114.02 | 114.07 | 2.28 | ns | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=0 C=0, Y low: the held nodes' .op | 0.024314 | 0.024285 | 0.000486 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=0 C=1, Y low: the held nodes' .op | 0.031513 | 0.031513 | 0.00063 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=0 C=1, Y high: the held nodes' .op | 0.028652 | 0.028657 | 0.000573 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=1 C=0, Y low: the held nodes' .op | 0.031663 | 0.031639 | 0.000633 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=1 C=0, Y high: the held nodes' .op | 0.029082 | 0.029071 | 0.000581 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=1 C=1, Y low: the held nodes' .op | 0.040377 | 0.040368 | 0.000807 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=0 B=1 C=1, Y high: the held nodes' .op | 0.028322 | 0.028331 | 0.000567 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=0 C=0, Y low: the held nodes' .op | 0.032002 | 0.031986 | 0.00064 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=0 C=0, Y high: the held nodes' .op | 0.029512 | 0.029517 | 0.00059 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=0 C=1, Y low: the held nodes' .op | 0.038618 | 0.038598 | 0.000772 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=0 C=1, Y high: the held nodes' .op | 0.028388 | 0.028362 | 0.000567 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=1 C=0, Y low: the held nodes' .op | 0.038795 | 0.038784 | 0.000776 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=1 C=0, Y high: the held nodes' .op | 0.028846 | 0.02883 | 0.000577 | pW | yes |
| kit_o31a_1_a31o_1 leakage at tt_025C_0v50, A=1 B=1 C=1, Y high: the held nodes' .op | 0.028078 | 0.028083 | 0.000562 | pW | yes |
| kit_o31a_1_a31o_1 mean leakage over its 14 states at tt_025C_0v50: the held nodes' .op | 0.031297 | 0.031287 | 0.000626 | pW | yes |
| kit_o31a_1_a31o_1 energy of a rising output at tt_025C_0v50: the largest of the A, B and C arcs, each from its operating point | 1.7508 | 1.7512 | 0.0876 | fJ | yes |
| kit_o31a_1_a31o_1 energy of a falling output at tt_025C_0v50: the largest of the A, B and C arcs, each from its operating point | 2.714 | 2.7127 | 0.136 | fJ | yes |
| kit_o31a_1_a31o_1 rise delay at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point | 5084.5 | 5084.5 | 102 | ns | yes |
| kit_o31a_1_a31o_1 fall delay at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point | 10554 | 10553 | 211 | ns | yes |
| kit_o31a_1_a31o_1 rise slew at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point, 20 to 80 % | 5787.8 | 5787.8 | 116 | ns | yes |
| kit_o31a_1_a31o_1 fall slew at tt_025C_0v50: the slowest of the A, B and C arcs, each from its operating point, 20 to 80 % | 911.37 | 911.37 | 18.2 | ns | yes |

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

One process a corner: 150 transient points and 8 operating points at tt,
210 and 8 at ss, sf and fs.  In the run of `make -j4 lib` on 2026-12-21
(the 8-core machine, shared with the keeper study's runs, so the figures
carry noise) the five corners took 2 min 0 s in all and 5 min 10 s of CPU:

| corner | time |
|---|---|
| tt_025C_0v50 | 37.0 s |
| ss_n40C_0v50 | 55.6 s |
| tt_025C_1v80 | 41.0 s |
| sf_n40C_0v50 | 99.6 s |
| fs_125C_0v50 | 79.8 s |

About 7 s of each is the model load.  The characteriser of the last commit
took 53.8, 85.3 and 63.2 s at ss, sf and fs in a run beside it on the same
machine, so the shared index with seven points costs about 33 s of CPU more
over the five corners (`reports/ci-times.md`).
