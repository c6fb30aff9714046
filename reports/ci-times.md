# CI times and unit costs

The budget is the architecture's, section "CI and budgets": all of `.ci/run`
within 60 minutes on 2 cores, and a landing projected past 45 minutes cuts
work first.  The first part below was measured in the step 1 session on
2026-12-20 on an 8-core machine (shared; single figures carry noise); the
runs are named beside each figure.  Every CI run prints its own stage times
and signoff's time for each check (`.ci/run`, from
`build/signoff/egmull/report.json` by `python3 -m egmull.citimes`) and
appends them to this file in its own checkout.  That checkout is not
committed, so the runs listed under "CI runs" are the ones copied here from
their logs.

## Unit costs (step 1)

| what | cost | run |
|---|---|---|
| place, one cell | 1.2 to 1.5 s (of which about 1 s is importing OR-Tools) | `python3 -m egmull place CELL`, inv_1, tap_1, fill_1 |
| route, one cell | inv_1 4 to 10 s; tap_1 1.2 to 1.6 s; fill_1 1.3 s | `python3 -m egmull route CELL` (the router as committed: a joint route as trees, then each net again at its proved least wiring) |
| GDS, one cell | 1.4 to 1.6 s | `python3 -m egmull gds CELL` |
| Magic batch (.mag and LEF), one cell | 2.0 to 2.3 s | `python3 -m egmull mag CELL` |
| `make` of all three cells, -j8 | 9 to 22 s | `make -j8` after `rm -rf build` |
| ngspice model load, `.lib` of the combined library | 6.4 to 9.3 s a process (median 7.6 s), the same at each of the five corners | `python3 benches/unit_costs.py` (reports/unit-costs-ngspice.md) |
| one transient in a loaded process | 26 ms at 0.5 V (TMAX 5 ns), 61 ms at 1.8 V | the same run |
| signoff's own bench set-up (its continuous model includes) | one run of a one-cell probe deck at one corner: under 1 s | `signoff run` of a probe configuration with one spec row, in a scratch copy of the project |
| samples side by side | yes: 30 mismatch samples of that probe took 4.6 s wall and 15.1 s CPU (3.3 at once on 8 cores); 6 samples 2.1 s wall, 4.4 s CPU | the same probe with `samples = 30` and `samples = 6` |
| drc, KLayout deck, one cell | inv_1 4.9 s, fill_1 7.2 s (mostly the deck's fixed start) | `klayout -b -r sky130A_mr.drc` with signoff's options, threads 1, on build/gds/CELL.gds |
| drc, Magic full rules, one cell | inv_1 1.9 s, fill_1 1.6 s | `magic -dnull`, `drc style drc(full)`, `drc check` on build/gds/CELL.gds |
| signoff drc, three cells with taps, both tools | 6.0 to 9 s | `signoff run signoff/egmull.toml` |
| signoff abutment | 21 side-by-side junctions in 7 rows: 8 to 11 s, about 0.45 s a junction with the fixed start included | the same run |
| signoff logic | inv_1 at five corners with a stated step of 100 us: 2.6 to 3.1 s | the same run, and `--only logic` |
| signoff lvs, pex, lef, original, rebuilt | 1.4 to 3 s each, for three cells | the same run |
| signoff faults | one fault (li1_neighbour_spacing, rebuilding inv_1 only): 15 to 31 s with the earlier routers, 90 s with the committed one (its re-route of inv_1's output under the patch takes about 72 s) | the same run, and `--only faults` |
| signoff faults, step 2 | two faults (li1_neighbour_spacing rebuilding inv_1, c2_1_keeper_cut rebuilding c2_1 and running the hold row at four corners): 36 to 40 s | `signoff run signoff/egmull.toml`, and the clean-clone CI run of 2026-12-20 23:25 |
| pytest | 40 s (75 tests; solves inv_1 a few times) | `make test` |
| pytest, step 2 | 52 to 75 s (128 tests; the mutex-shaped case routed once, 42 s, and c2_1 under the keeper-cut patch, 23 s) | `make test`, and the same CI run |

Routing a larger cell, measured on the C-element-shaped solver case
`tests/cases/egmull__celcase_1.cdl` (eight transistors, a two-column
keeper; placed in 10 sites), 2026-12-20, by a script calling
`egmull.route.route` with each solve's time printed, on the 8-core machine
while other runs shared it:

| router | result |
|---|---|
| one optimisation of all nets (multi-commodity flow, linear relaxation level 2) | no proved optimum after 15 minutes |
| a joint route (flows, no objective), then each net again at its least wiring | joint route 15.5 s; net X (four terminals then) not proved at 60 deterministic units (220 to 310 s); with a stated relative gap of 0.35 proved in 59 s, of 0.2 in 110 s |
| as committed: a joint route as trees (no cycle, no stub; no linear relaxation), then each net of at most five terminals again at its least wiring | li1 alone INFEASIBLE in 0.9 s; joint route 44 to 54 s; nets A, B, VGND, VPWR, Y again in 0.2 to 6 s each; 60 s in all. The six-terminal net X keeps its joint route. signoff's drc, lvs, lef and abutment pass on it in a scratch configuration. |

In step 2 the rounds that route each net again were the slow part: on a
12-transistor mutex-shaped case (`tests/cases/egmull__mutexcase_1.cdl`) net o1
took 27.7 of its 60 units, and with the router's poly.2 rule dropped net o2
ended FEASIBLE at the limit, a failed build.  A net routed again now keeps
within one column and one track of the route it has (`REROUTE_REACH` in
`egmull/route.py`), so each such solve proves the least wiring of a small
neighbourhood rather than of the whole cell.  With a reach of two columns
o2 still ran to the limit in one run; with one, the mutex-shaped case's
largest solve takes 6.9 of 60 units.

The joint route of all nets was the other slow part.  A static C-element is
close to what one CP-SAT worker decides quickly: on c2_1 under the keeper-cut
fault the joint route (li1 and met1, each net within one column of its
terminals) took 31.5 of 60 units with the fixed seed, and over eight seeds at
a limit of 15 units only two decided (5.6 and 10.6 units), so a portfolio of
seeds would not have helped.  The router now tries each net within its
terminals' own columns first and widens to one column only where that is
proved INFEASIBLE.  That took the fault's build to 6.0 units; c2_1 takes 8.8,
and the mutex-shaped case, whose narrow stage is proved INFEASIBLE in under
0.01 units, routes as before.  With both changes the largest share of any
solve of any cell or case is 15 % (below).  They moved inv_1's output strap
and pin; signoff's layout checks pass on the new route.

Routing c2_1 (13 transistors, 9 sites) and the other three cells with
`make -j4` took about 20 s on the 8-core machine.

The margin and hold benches, measured by `signoff run signoff/egmull.toml
--only spec` on the extracted c2_1 on the 8-core machine: 16 plain runs (the
locked rows and c2_1's own rows at 0.40 and 0.39 V) and 60 mismatch samples
took 34 s wall and 3 min 52 s of CPU, about 3 s of CPU a run.  On 2 cores
that is about 2 minutes, inside the 8-minute line.

### The router's reach (step 8)

c3_1 in c2_1's form (17 transistors, 11 sites) was the first cell past the
router's reach: its joint route at zero-column windows ended UNKNOWN at 60
of 60 units (design review DR22).  The joint route now states the cuts that
each net's tree implies, a horizontal wire across every column boundary
between the net's outermost stripe and gate columns and a vertical wire
across every track boundary between its stripes, and each tree has one
fixed root.  The first stage then decides c3_1 in 16.0 units with the
committed seed.  No stage hands on while undecided, since every first stage
that is not proved INFEASIBLE now decides.  The comparison that chose the
change is in DR22.  Every logic cell routed again, and each route changed.

### Solver times

Written by `python3 -m egmull.solvetimes -j 3 --into reports/ci-times.md`
(every cell and every CDL case of `tests/cases`, the mutex-shaped case with
the router's poly.2 rule dropped, and c2_1 as its keeper-cut fault builds
it); run 2026-12-21 on the 8-core machine with other runs sharing it.  A
share over half of the limit or an undecided status is flagged.

<!-- solver times: written by python3 -m egmull.solvetimes -->
| case | change | solves | largest share (stage) | deterministic time / limit | status | flag |
|---|---|---|---|---|---|---|
| egmull__buf_2 | - | 11 | 15% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 9.18 / 60 | OPTIMAL |  |
| egmull__c2_1 | - | 19 | 2% (route (li1 and met1, nets within 0 columns of their terminals)) | 1.21 / 60 | OPTIMAL |  |
| egmull__c2r_1 | - | 23 | 14% (route (li1 and met1, nets within 0 columns of their terminals)) | 8.60 / 60 | OPTIMAL |  |
| egmull__c3_1 | - | 21 | 27% (route (li1 and met1, nets within 0 columns of their terminals)) | 15.97 / 60 | OPTIMAL |  |
| egmull__fill_1 | - | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__fill_2 | - | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__inv_1 | - | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 0.11 / 60 | OPTIMAL |  |
| egmull__inv_2 | - | 9 | 1% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.43 / 60 | OPTIMAL |  |
| egmull__tap_1 | - | 6 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__tie_1 | - | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.06 / 60 | OPTIMAL |  |
| egmull__c3case_1 | - | 21 | 15% (route (li1 and met1, nets within 0 columns of their terminals)) | 8.77 / 60 | OPTIMAL |  |
| egmull__celcase_1 | - | 13 | 9% (route (li1 and met1, nets within 0 columns of their terminals)) | 5.47 / 60 | OPTIMAL |  |
| egmull__mutexcase_1 | - | 20 | 3% (route (li1 and met1, nets within 1 columns of their terminals)) | 1.73 / 60 | OPTIMAL |  |
| egmull__wide_1 | - | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 0.08 / 60 | OPTIMAL |  |
| egmull__mutexcase_1 | poly.2 dropped | 20 | 4% (route (li1 and met1, nets within 1 columns of their terminals)) | 2.28 / 60 | OPTIMAL |  |
| egmull__c2_1 | patch c2_1_keeper_cut | 21 | 9% (route (li1 and met1, nets within 0 columns of their terminals)) | 5.13 / 60 | OPTIMAL |  |

| case | change | stage | status | deterministic time / limit | share |
|---|---|---|---|---|---|
| egmull__buf_2 | - | place | OPTIMAL | 1.83 / 60 | 3% |
| egmull__buf_2 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 0.78 / 60 | 1% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 9.18 / 60 | 15% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__buf_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.10 / 60 | 0% |
| egmull__c2_1 | - | place | OPTIMAL | 0.44 / 60 | 1% |
| egmull__c2_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 1.21 / 60 | 2% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.03 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | place | OPTIMAL | 5.55 / 60 | 9% |
| egmull__c2r_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 8.60 / 60 | 14% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net R again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.05 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 1 | OPTIMAL | 0.10 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net yr again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net R again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.05 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__c2r_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net yr again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3_1 | - | place | OPTIMAL | 7.85 / 60 | 13% |
| egmull__c3_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 15.97 / 60 | 27% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net C again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.03 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 1 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net C again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__fill_1 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__fill_1 | - | route (li1 only, nets within 1 columns of their terminals) | OPTIMAL | 0.00 / 60 | 0% |
| egmull__fill_2 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__fill_2 | - | route (li1 only, nets within 1 columns of their terminals) | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 0.06 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.11 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.03 / 60 | 0% |
| egmull__inv_2 | - | place | OPTIMAL | 0.05 / 60 | 0% |
| egmull__inv_2 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 0.43 / 60 | 1% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.08 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__inv_2 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | route (li1 only, nets within 1 columns of their terminals) | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | route (li1 only, nets within 1 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | route (li1 only, nets within 1 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | route (li1 only, nets within 1 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tap_1 | - | route (li1 only, nets within 1 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tie_1 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tie_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 0.06 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net HI again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net LO again, round 1 | OPTIMAL | 0.03 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net HI again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net LO again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__tie_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | place | OPTIMAL | 2.96 / 60 | 5% |
| egmull__c3case_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 8.77 / 60 | 15% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I1 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I2 again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I3 again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Z again, round 1 | OPTIMAL | 0.11 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nk again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pk again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net s again, round 1 | OPTIMAL | 0.04 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I1 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I2 again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net I3 again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Z again, round 2 | OPTIMAL | 0.09 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net nk again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net pk again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c3case_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net s again, round 2 | OPTIMAL | 0.14 / 60 | 0% |
| egmull__celcase_1 | - | place | OPTIMAL | 0.01 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 5.47 / 60 | 9% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.03 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__celcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__mutexcase_1 | - | place | OPTIMAL | 0.15 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals) | OPTIMAL | 1.73 / 60 | 3% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net G1 again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net G2 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net R1 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net R2 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net o1 again, round 1 | OPTIMAL | 0.09 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 1 | OPTIMAL | 0.43 / 60 | 1% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net G1 again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net G2 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net R1 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net R2 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net o1 again, round 2 | OPTIMAL | 0.07 / 60 | 0% |
| egmull__mutexcase_1 | - | route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 2 | OPTIMAL | 0.06 / 60 | 0% |
| egmull__wide_1 | - | place | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 0.06 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.08 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__wide_1 | - | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | place | OPTIMAL | 0.15 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 0 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals) | OPTIMAL | 2.28 / 60 | 4% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net G1 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net G2 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net R1 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net R2 again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net o1 again, round 1 | OPTIMAL | 0.42 / 60 | 1% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 1 | OPTIMAL | 0.42 / 60 | 1% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net G1 again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net G2 again, round 2 | OPTIMAL | 0.05 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net R1 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net R2 again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net o1 again, round 2 | OPTIMAL | 0.41 / 60 | 1% |
| egmull__mutexcase_1 | poly.2 dropped | route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 2 | OPTIMAL | 0.34 / 60 | 1% |
| egmull__c2_1 | patch c2_1_keeper_cut | place | OPTIMAL | 0.86 / 60 | 1% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 only, nets within 1 columns of their terminals) | INFEASIBLE | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals) | OPTIMAL | 5.13 / 60 | 9% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 1 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1 | OPTIMAL | 0.34 / 60 | 1% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net keepcut again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 1 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 1 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 1 | OPTIMAL | 0.09 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net A again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net B again, round 2 | OPTIMAL | 0.02 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net VGND again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net VPWR again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 2 | OPTIMAL | 0.13 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net keepcut again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net nkeep again, round 2 | OPTIMAL | 0.00 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net pkeep again, round 2 | OPTIMAL | 0.01 / 60 | 0% |
| egmull__c2_1 | patch c2_1_keeper_cut | route (li1 and met1, nets within 0 columns of their terminals), net state again, round 2 | OPTIMAL | 0.09 / 60 | 0% |
<!-- end of solver times -->

### Seed score

Written by `python3 -m egmull.solvetimes --seeds 3 -j 3 --into
reports/ci-times.md`: every cell and every CDL case of `tests/cases`
placed and routed with seeds 2, 3 and 4 in place of the committed seed 1.
It is a score and gates nothing.  A build with a share over half of a limit
or an undecided solve is listed under the table and in `signoff/pending`.
Run 2026-12-21 on the 8-core machine with other runs sharing it.

<!-- seed score: written by python3 -m egmull.solvetimes --seeds 3 -->
| case | seed | solves | largest share (stage) | deterministic time / limit | status | flag |
|---|---|---|---|---|---|---|
| egmull__buf_2 | 2 | 11 | 5% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 3.16 / 60 | OPTIMAL |  |
| egmull__c2_1 | 2 | 19 | 3% (route (li1 and met1, nets within 0 columns of their terminals)) | 1.59 / 60 | OPTIMAL |  |
| egmull__c2r_1 | 2 | 23 | 10% (place) | 6.29 / 60 | OPTIMAL |  |
| egmull__c3_1 | 2 | 21 | 55% (route (li1 and met1, nets within 0 columns of their terminals)) | 32.73 / 60 | OPTIMAL | over half |
| egmull__fill_1 | 2 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__fill_2 | 2 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__inv_1 | 2 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 0.07 / 60 | OPTIMAL |  |
| egmull__inv_2 | 2 | 9 | 1% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.59 / 60 | OPTIMAL |  |
| egmull__tap_1 | 2 | 6 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__tie_1 | 2 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.06 / 60 | OPTIMAL |  |
| egmull__c3case_1 | 2 | 21 | 26% (route (li1 and met1, nets within 0 columns of their terminals)) | 15.53 / 60 | OPTIMAL |  |
| egmull__celcase_1 | 2 | 13 | 2% (route (li1 and met1, nets within 0 columns of their terminals)) | 1.02 / 60 | OPTIMAL |  |
| egmull__mutexcase_1 | 2 | 20 | 3% (route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 1) | 1.89 / 60 | OPTIMAL |  |
| egmull__wide_1 | 2 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.06 / 60 | OPTIMAL |  |
| egmull__buf_2 | 3 | 11 | 24% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 14.14 / 60 | OPTIMAL |  |
| egmull__c2_1 | 3 | 19 | 4% (route (li1 and met1, nets within 0 columns of their terminals)) | 2.58 / 60 | OPTIMAL |  |
| egmull__c2r_1 | 3 | 23 | 8% (place) | 4.90 / 60 | OPTIMAL |  |
| egmull__c3_1 | 3 | 21 | 10% (route (li1 and met1, nets within 0 columns of their terminals)) | 5.79 / 60 | OPTIMAL |  |
| egmull__fill_1 | 3 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__fill_2 | 3 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__inv_1 | 3 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 0.07 / 60 | OPTIMAL |  |
| egmull__inv_2 | 3 | 9 | 1% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.65 / 60 | OPTIMAL |  |
| egmull__tap_1 | 3 | 6 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__tie_1 | 3 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net LO again, round 2) | 0.08 / 60 | OPTIMAL |  |
| egmull__c3case_1 | 3 | 21 | 20% (route (li1 and met1, nets within 0 columns of their terminals)) | 12.29 / 60 | OPTIMAL |  |
| egmull__celcase_1 | 3 | 13 | 3% (route (li1 and met1, nets within 0 columns of their terminals)) | 1.82 / 60 | OPTIMAL |  |
| egmull__mutexcase_1 | 3 | 20 | 4% (route (li1 and met1, nets within 1 columns of their terminals), net o2 again, round 2) | 2.46 / 60 | OPTIMAL |  |
| egmull__wide_1 | 3 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.06 / 60 | OPTIMAL |  |
| egmull__buf_2 | 4 | 11 | 2% (route (li1 and met1, nets within 0 columns of their terminals)) | 1.20 / 60 | OPTIMAL |  |
| egmull__c2_1 | 4 | 20 | 9% (route (li1 and met1, nets within 1 columns of their terminals)) | 5.29 / 60 | OPTIMAL |  |
| egmull__c2r_1 | 4 | 23 | 14% (place) | 8.14 / 60 | OPTIMAL |  |
| egmull__c3_1 | 4 | 21 | 15% (place) | 9.26 / 60 | OPTIMAL |  |
| egmull__fill_1 | 4 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__fill_2 | 4 | 2 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__inv_1 | 4 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 0.12 / 60 | OPTIMAL |  |
| egmull__inv_2 | 4 | 9 | 1% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.45 / 60 | OPTIMAL |  |
| egmull__tap_1 | 4 | 6 | 0% (place) | 0.00 / 60 | OPTIMAL |  |
| egmull__tie_1 | 4 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.07 / 60 | OPTIMAL |  |
| egmull__c3case_1 | 4 | 21 | 10% (place) | 6.27 / 60 | OPTIMAL |  |
| egmull__celcase_1 | 4 | 13 | 12% (route (li1 and met1, nets within 0 columns of their terminals), net Y again, round 1) | 6.94 / 60 | OPTIMAL |  |
| egmull__mutexcase_1 | 4 | 20 | 3% (route (li1 and met1, nets within 1 columns of their terminals)) | 1.84 / 60 | OPTIMAL |  |
| egmull__wide_1 | 4 | 11 | 0% (route (li1 and met1, nets within 0 columns of their terminals)) | 0.06 / 60 | OPTIMAL |  |

solver:seed_2:egmull__c3_1  OPTIMAL at 32.73 of 60 units in route (li1 and met1, nets within 0 columns of their terminals)
<!-- end of seed score -->

## The block (step 3)

Measured on the 8-core machine, 2026-12-20, with at most two threads for
OpenROAD and one for each ngspice process:

| what | cost | run |
|---|---|---|
| OpenROAD flow (floorplan to detailed route, 92 instances) | 2.1 to 2.2 s | `make block` (build/run/block/flow.log), three runs |
| GDS stream with klayout.db | 0.4 s | the same |
| signoff routed (DRC with both tools, LVS of 64 devices) | 6 to 7 s | `signoff run signoff/egmull.toml --only routed`, and 7.0 s in the clean-clone CI run of 2026-12-21 00:00 |
| Magic extraction of the routed block, and signoff's extraction of inv_1 and c2_1 | 2 s and 3 s | `make tokens` |
| tokens at tt_025C_0v50, one ngspice process | 17 s (12 handshakes, 26 us simulated) | `make tokens` |
| tokens at ss_n40C_0v50, one ngspice process | 17 s (12 handshakes, 2.6 ms simulated) | the same |
| stage delays for the hand estimate, one ngspice process | about 8 s | the same |
| all of `make tokens`, three processes at once | 18 to 21 s | the same, and the CI run |
| the Icarus handshake testbench in pytest | under 1 s a run | `make test` |

Model loading dominates each ngspice run, as in step 1. On 2 cores the three
processes of `make tokens` take about 30 s, and the whole block, routed
check included, about 45 s.

Not measured yet: the mutex benches.

## Characterisation and models (step 4)

Measured in the clean-clone CI run of 2026-12-21 00:51 on the 8-core
machine, one thread for each ngspice process:

| what | cost | run |
|---|---|---|
| characterisation, one corner (inv_1 and c2_1: 150 transient points and 8 operating points in one ngspice process) | 52 to 83 s; tt_025C_0v50 52 s, ss_n40C_0v50 53 s, tt_025C_1v80 54 s, fs_125C_0v50 66 s, sf_n40C_0v50 83 s; 308 s of CPU for the five | `make -j8 lib verilog` (the `char` stage) |
| the `char` stage, five corners side by side and the Verilog models | 87 s | the same |
| signoff liberty | 2.5 s | the same CI run |
| signoff arcs, 142 items at five corners | 13.2 s | the same |
| signoff logic, each corner's step from Liberty, inv_1 and c2_1 at five corners | 9.0 s (2 s with `--only logic`); 8.1 s in step 3 with a stated step of 100 and 500 us | the same |
| intents bench, inv_1 at tt_025C_1v80 | 1.9 s | `signoff sim signoff/egmull.toml intents --corner tt_025C_1v80` |
| kit comparison, two corners, four cells | 37 s | `python3 -m egmull.kitcmp` |
| second simulations of its figures | 18 s for five ngspice processes, two at a time | `python3 -m egmull.charcheck -j 2` |
| pytest | 79 s, 246 tests | the same CI run |

Model loading is 7 s of each corner.  On 2 cores the five corners run two
at a time, so the stage takes about 2.5 to 3 minutes.

## Shared transition index (step 5)

One transition index for both edges at ss, sf and fs, with seven points
(`reports/liberty.md`).  Measured on 2026-12-21 on the 8-core machine while
the keeper study's runs shared it, one thread for each ngspice process:

| what | cost | run |
|---|---|---|
| characterisation, five corners, four at a time | 2 min 0 s wall, 5 min 10 s of CPU; tt_025C_0v50 37.0 s, ss_n40C_0v50 55.6 s, tt_025C_1v80 41.0 s, sf_n40C_0v50 99.6 s, fs_125C_0v50 79.8 s | `make -j4 lib` |
| the last commit's characteriser (two scales, five points) at ss, sf and fs | 53.8, 85.3 and 63.2 s (202 s), against 235 s now | its `egmull/` in a scratch folder, `egmull char -j 3`, just after the run above |
| the shared index with five points at ss, sf and fs | 57.9, 79.3 and 62.0 s (199 s) | `egmull char -j 3` into a scratch build folder |
| fastest edges for the index bottoms, five corners | 3 min 28 s wall, 8 min of CPU | `python3 -m egmull.edges -j 4` |
| signoff liberty, arcs (148 items), logic | 1 s, 10 s, 6 s | `signoff run --only liberty,arcs,logic -j 4` on a copy of the committed `signoff/egmull.toml` |

Seven points cost about 33 s of CPU over the five corners, about 12 % of
the stage on the shared 8-core machine.  Held to two cores in the clean-clone
run below, the stage took 185 s against 131 s in step 4, 41 % more.  The
cause was not measured (the two runs shared the machine with different
loads).  Scaled by that 41 %, the release 2 line below
becomes about 17 minutes at the 5 x 5 grid and about 12 minutes at the
4 x 4 grid, past the architecture's 10 minutes in both, so release 2 must
weigh the points of the shared index together with its grid.

## Projection to release 2 (13 cells), 2 cores

| line | count | projection |
|---|---|---|
| install (pip, first run on a fresh machine) | once | 1 to 2 min |
| place and route | 13 cells | 2 to 10 min (a C-element-shaped case: 60 s; see above) |
| GDS, Magic, LEF | 13 cells | under 1 min |
| drc | 13 cells in one batch | under 1 min |
| abutment | 26 cell edges, 351 junctions (under the 500 cap) | 2 to 3 min at 0.45 s a junction |
| lvs, pex, lef, original, rebuilt | 13 cells | under 1 min |
| logic | 13 cells x 5 corners | 1 to 2 min (inv_1 and c2_1 with steps from Liberty: 9 s) |
| characterisation | 45 processes, one a cell and corner (since step 6) | 12.5 to 17 min at the 5 x 5 grid (design review DR33: 36 arcs against the 10 of release 1, each new cell costing 1 to 1.5 times c2_1 a point); a 4 x 4 grid (0.64 of the points) brings it to 8.8 to 11.6 min, inside the architecture's 10 only while the new cells cost at most 1.24 times c2_1 a point |
| intents | 1 run (inv_1 at tt_025C_1v80; signoff runs the bench only at the row's corner) | under 10 s |
| margin and hold | 4 cells x 8 plain runs + 60 samples | 8 min (samples run side by side) |
| mutex rows | 5 plain + 30 samples | 4 min |
| block place and route, routed drc and lvs, tokens at tt and ss | one block of about 40 cells | 1 to 2 min (4-stage pipeline of 8 logic cells: 3 s to build, 7 s routed check, 21 s tokens on 8 cores; the 4-phase pipeline of release 2 has about five times the cells and longer transistor-level runs) |
| faults | 5, one cell and one item each | 3 to 8 min at 30 to 90 s each |
| pytest | | 2 to 3 min (246 tests in 79 s now, with the characteriser's and the kit checks' ngspice runs) |
| **all of `.ci/run`** | | **36 to 48 min** (35 to 47 before characterisation was measured): inside 60, but the top end passes the 45-minute line, so release 2 takes the 4 x 4 grid first (32 to 44 min). The clean-clone CI run of step 4 took 302 s on 8 cores and 437 s held to 2 cores. |

## CI runs

Step 3, the clean-clone run of commit c80ddc0 (`git clone` and
`HOME=$(mktemp -d) CI=true bash .ci/run`), 2026-12-21 00:00, 8 cores:

- deps: 1 s
- make: 40 s
- block: 3 s
- signoff: 92 s (drc 7.4 s, abutment 13.4 s, lvs 1.4 s, pex 1.5 s, lef 2.5 s,
  original 1.3 s, routed 7.0 s, logic 8.1 s, spec 47.8 s, rebuilt 1.6 s,
  faults 43.4 s)
- tokens: 21 s
- test: 76 s

Step 4, the clean-clone run of commit 53e7cdb on 8 cores, 2026-12-21 00:51:
deps 0 s, make 44 s, char 87 s, block 2 s, signoff 77 s, tokens 13 s, test
79 s (246 tests).

Step 4, the clean-clone run of commit 02d8f14 with the process held to two
cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, so `make`
ran with `-j2`), 2026-12-21 01:09, on the 8-core machine:

- deps: 0 s
- make: 37 s
- char: 131 s
- block: 2 s
- signoff: 165 s (drc 11.4 s, abutment 14.2 s, lvs 3.4 s, pex 3.2 s, lef
  3.5 s, original 2.1 s, routed 15.7 s, logic 20.3 s, liberty 2.6 s, arcs
  31.8 s, spec 129.3 s, rebuilt 1.7 s, faults 34.2 s)
- tokens: 15 s
- test: 87 s (271 tests)

All of `.ci/run` took about 7.3 minutes; signoff ended SIGNOFF OPEN with
only listed rows open.

Step 5, the clean-clone run of commit 303c3f9, 2026-12-21 03:48, 8 cores:
deps 1 s, make 42 s, char 95 s, block 3 s, signoff 85 s (spec 42.4 s, arcs 14.5 s, logic
11.2 s, abutment 18.5 s, faults 41.2 s), tokens 15 s, test 114 s (344
tests).  c2_1's own rows now read the margin search's runs, so the spec
check makes the same 64 margin runs and 4 hold runs as the locked rows
alone.  The rows at `at = {vdd = ...}` that they replace made 16 runs of
their own (margin and hold at 0.40 and 0.39 V, four corners each).

Step 5, the clean-clone run of commit 7f6cdff held to two cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 2026-12-21
04:13, on the 8-core machine while scratch builds of the keeper study ran on
the other six cores:

- deps: 0 s
- make: 44 s
- char: 185 s (131 s in step 4)
- block: 3 s
- signoff: 169 s (drc 8.7 s, abutment 17.2 s, lvs 4.5 s, pex 4.5 s, lef
  4.9 s, original 2.9 s, routed 14.9 s, logic 25.8 s, liberty 3.8 s, arcs
  38.4 s, spec 128.8 s, rebuilt 1.9 s, faults 38.9 s)
- tokens: 20 s
- test: 110 s (344 tests)

All of `.ci/run` took about 8.9 minutes; signoff ended SIGNOFF OPEN with
only listed rows open.


Step 6, the clean-clone run of commit c922b83 held to two cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 2026-12-21
06:05, on the 8-core machine while a review's ngspice runs used two of the
other cores.  Release 1 is complete: eight cells, five with logic.

- deps: 0 s
- make: 67 s (44 s in step 5)
- char: 221 s (185 s in step 5), one ngspice process a cell since this
  step; the shared deck of every cell took 115.6 s against 68.5 s at
  tt_025C_0v50 on an idle machine
- block: 4 s
- signoff: 196 s (lef 5 s, pex 6 s, lvs 6 s, routed 10 s, drc 15 s,
  abutment 19 s, logic 40 s, arcs 66 s, spec 155 s, faults 39 s)
- tokens: 17 s
- test: 118 s (515 tests), near the 2-minute budget

All of `.ci/run` took 10.4 minutes; signoff ended SIGNOFF OPEN with only
listed rows open.

Step 7, the clean-clone run of commit 6aa5742 held to two cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 2026-12-21
08:42 to 09:08, on the 8-core machine while a helper's kit comparison ran
on two of the other cores.  c2r_1 joins the library with its reset
constraints, and `make sta` joins the run.

- deps: 0 s
- make: 133 s (67 s in step 6); c2r_1's route alone takes 82 s on one core
- char: 822 s (221 s in step 6), past the 10-minute budget; c2r_1's delay
  tables and its 18 reset searches a corner are about half of it (design
  review DR38)
- block: 6 s
- signoff: 422 s (drc 11 s, abutment 17 s, lvs 8 s, pex 8 s, lef 6 s,
  original 5 s, routed 21 s, logic 60 s, liberty 5 s, arcs 115 s, spec
  370 s, rebuilt 4 s, faults 50 s); the spec check runs c2r_1's margin
  search over 60 samples as well as c2_1's
- tokens: 22 s
- sta: 1 s
- test: 150 s (579 tests, 146 s of them in pytest), past the 2-minute budget

All of `.ci/run` took 26 minutes; signoff ended SIGNOFF OPEN with only
listed rows open.

Step 8, the clean-clone run of commit 8a1a969 held to two cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 2026-12-21
12:36 to 13:06, on the 8-core machine while a second clean-clone run of the
same commit used the other six cores.  c3_1 joins the library and the
block, and every logic cell is routed again with the router's cuts.

- deps: 0 s
- make: 120 s (133 s in step 7); c2r_1's route now takes 33 s on one core
  and c3_1's placement and route about 73 s
- char: 967 s (822 s in step 7), past the 10-minute budget
- block: 5 s
- signoff: 494 s (drc 8 s, abutment 14 s, lvs 6 s, pex 6 s, lef 4 s,
  original 2 s, routed 17 s, logic 54 s, liberty 4 s, arcs 96 s, spec
  447 s, rebuilt 2 s, faults 45 s); the spec check runs c3_1's margin
  search over 60 samples as well as c2_1's and c2r_1's
- tokens: 29 s
- sta: 0 s
- test: 177 s (858 tests, 173 s of them in pytest), past the 2-minute
  budget; the charcheck fixture (about 90 s) and the c3-shaped router case
  (about 45 s) are the largest

All of `.ci/run` took 30 minutes; signoff ended SIGNOFF OPEN with only
listed rows open.  The run on six cores took 19 minutes (char 610 s,
signoff 222 s, test 213 s).

After step 8, the clean-clone run of commit 1890c94 held to two cores
(`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`), 2026-12-21
22:30 to 23:09, on the 8-core machine while a second clean-clone run of the
same commit used the other six cores.  c2r_1's reset constraints are
searched at max_capacitance as well as 1 fF, and signoff runs the bench
`reset_limits_c2r_1` at every corner.

- deps: 0 s
- make: 169 s (120 s in step 8)
- char: 1174 s (967 s in step 8), past the 10-minute budget; the sf corner
  alone takes about 875 s, 396 s of it in c2r_1's reset searches
- block: 9 s
- signoff: 710 s (drc 15 s, abutment 29 s, lvs 12 s, pex 12 s, lef 9 s,
  original 6 s, routed 18 s, logic 64 s, liberty 9 s, arcs 124 s, spec
  667 s, rebuilt 8 s, faults 42 s)
- tokens: 30 s
- sta: 1 s
- test: 216 s (906 tests, 212 s of them in pytest), past the 2-minute
  budget

All of `.ci/run` took 38.5 minutes, under the 45 minutes at which a landing
cuts work first; signoff ended SIGNOFF OPEN with only listed rows open.
The run on six cores took 25 minutes (make 85 s, char 816 s, signoff
326 s, test 230 s).

With c2r_1's reset constraints over the transitions up to max_transition
(3 by 3 recovery and removal tables and a pulse width table of three
points, 48 searches a corner) and the bench `reset_limits_c2r_1` at every
falling transition of the delay tables, the clean-clone run of commit
6b19d3b held to two cores, 2026-12-22 02:34 to 03:06, on the 8-core machine
while a second clean-clone run of the same commit used the other six cores
for its first 20 minutes.

- deps: 1 s
- make: 89 s
- char: 967 s, past the 10-minute budget
- block: 4 s
- signoff: 648 s (drc 10 s, abutment 18 s, lvs 7 s, pex 7 s, lef 4 s,
  original 2 s, routed 18 s, logic 52 s, liberty 4 s, arcs 91 s, spec
  617 s, rebuilt 2 s, faults 30 s)
- tokens: 24 s
- sta: 0 s
- test: 145 s (932 tests, 140 s of them in pytest), past the 2-minute
  budget

All of `.ci/run` took 31 minutes; signoff ended SIGNOFF OPEN with only
listed rows open.  The run on six cores took 20 minutes (make 58 s, char
605 s, signoff 337 s, test 161 s).  The runs of the earlier commit 1890c94
shared the machine for their whole length, so the two sets of figures are
not a measure of the change.  On the 8-core machine alone, `make -j5 lib`
took 1910 s of CPU with the new searches and 1310 s with the old
(`reports/liberty.md`, section "The reset of c2r_1").

With c2r_1's recovery and removal at fs_125C_0v50 at every point of the
falling index (7 by 7 tables there, 208 searches, and 48 at each other
corner), and `make lib` taking fs_125C_0v50 first, the clean-clone run
of commit ca1e359 held to two cores, 2026-12-22 06:12 to 06:54, on the
8-core machine while a second clean-clone run of the same commit used
the other six cores for its first 34 minutes.

- deps: 0 s
- make: 97 s
- char: 1559 s, past the 10-minute budget
- block: 4 s
- signoff: 664 s (drc 7 s, abutment 12 s, lvs 5 s, pex 5 s, lef 3 s,
  original 1 s, routed 15 s, logic 39 s, liberty 3 s, arcs 68 s, spec
  636 s, rebuilt 2 s, faults 27 s)
- tokens: 22 s
- sta: 0 s
- test: 148 s (943 tests, 145 s of them in pytest), past the 2-minute
  budget

All of `.ci/run` took 42 minutes; signoff ended SIGNOFF OPEN with only
listed rows open.  The run on six cores took 34 minutes (make 60 s, char
1456 s, signoff 323 s, test 151 s), where fs_125C_0v50's characterisation
alone sets the length of the char stage.
