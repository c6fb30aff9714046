# egmull: the project's design review table

One row for each finding DR1 to DR11 of "egmull: design review of the
architecture", with the test or run that answers it and its state after
step 1 of "egmull: architecture", section 11 (Order of work). A finding not
answered yet names the step that will answer it and the rows of
`signoff/pending` that carry it until then.

| id | finding | test or run that answers it | state |
|---|---|---|---|
| DR1 | A keeper made weak only by length and stacking cannot lose every fight at sf, -40 C and win every hold at fs, 125 C. | The keeper study of c2_1 at schematic level over the four 0.5 V corners (`reports/keeper-c2_1.md`): the ratioed form never switches at ss and sf and needs 460 mV at fs; the conditional form ships. signoff's spec check on the extracted c2_1: `c2_1_keeper_vmin` 400 mV, its mismatch row 440 mV, `c2_1_hold` 2.3 %. | Answered for c2_1 in step 2. The later state-holding cells keep their rows in `signoff/pending` (`unbuilt:study:keeper_c2r_1` and the others). |
| DR2 | Without Liberty the logic check waits 6 ns a vector; at the skewed corners a cell takes microseconds. | Liberty at five corners (step 3). Meanwhile `signoff run --only logic`: inv_1 passes at all five corners with `step_ns = 100000` in `signoff/egmull.toml`, set there from a hand calculation of the slowest edge (rise at sf, -40 C: 20 fF x 0.25 V / 0.32 nA = 16 us for inv_1's 1.6 um pfet). Its time is in `reports/ci-times.md`. | inv_1 passes with the stated step; the per-corner step from Liberty is step 3. Pending: `egmull:liberty`, `egmull:arcs`, `unbuilt:study:liberty`. |
| DR3 | A .mag written straight from the geometry loses the implant bands, has no FIXED_BBOX, takes its pin order from the labels and has no VPB/VNB labels. | klayout.db writes the GDS (`egmull/gds.py`, `egmull/geometry.py`) with whole implant and lvtn bands, areaid.standardc, VPB/VNB on the n-well and p-well pin purposes; one Magic batch (`egmull/magic_cell.tcl`: `gds maskhints yes`, `gds read`, `readspice` of the CDL, FIXED_BBOX, `LEFsite egmull_site`) saves build/mag and writes build/lef. `tests/test_lef.py`: SIZE in whole sites, PIN order equal to the subcircuit's, site LEF equal to `egmull/tech.py`. signoff's lef and lvs checks pass for inv_1, tap_1 and fill_1. | Answered here. |
| DR4 | The planted spacing fault caught nothing: a self-check stopped the build, or the dropped rule was one the grid already enforces. | The generator has no design-rule check of its own. `[[fault]]` `li1_neighbour_spacing` (`tests/faults/li1_neighbour_spacing.patch`, build `make CELL=egmull__inv_1 gds`, fails `drc:egmull__inv_1`) drops the router's li.3 rule between li1 on neighbouring columns, 0.06 um apart on the grid: a gap, not a merge. signoff's faults check reports it caught by `drc:egmull__inv_1/li.3` (KLayout and Magic). `tests/test_fault_spacing.py`: inv_1's route text changes under the patch (its first, joint route, compared with the clean router's; the whole route under the patch takes about 80 s, which the faults check pays). | Answered here; the rule binds in inv_1, so the fault came with step 1, not step 2. The met1 variant (mcon pads on adjacent tracks) is not built. |
| DR5 | Files were named by the short name while signoff fills in the full one; tie_1 was given a stated bench though it has logic. | Every file, top cell, subcircuit, MACRO and Verilog module is `egmull__NAME`; `signoff run` finds every view. tie_1's logic item. | Names answered here. tie_1 is step 5; pending `unbuilt:cell:tie_1`. |
| DR6 | A locked row "every offset grants exactly one" fails a correct mutex near its balance point. | The lock carries no such row; the mutex sweep's double-grant rows and the filter fault. | The row is absent from the lock. The sweep is step 6; pending `unbuilt:study:mutex_sweep`, `unbuilt:spec:mutex2_1_no_double_grant`, `unbuilt:fault:mutex2_1_filter_removed`. |
| DR7 | The solver wrote its committed files, so `[[rebuilt]]` compared the text with itself; OR-Tools was unpinned. | The build solves into build/ every time and the emitters read build/; `[[rebuilt]]` compares the committed `cells/*/*.place`, `cells/*/*.route` and `lef/*.lef` with build/; ortools pinned to 9.15.6755 in `pyproject.toml`; `tests/test_place_route.py` solves twice and compares the bytes. | Answered here. |
| DR8 | Spec benches would cost about 30 CPU-minutes nobody planned. | One intents deck for all cells (step 3); margin and hold benches with each supply search in one process (step 2); their lines in `reports/ci-times.md`. | Nothing built yet: steps 2 and 3. Pending: `unbuilt:spec:inv_1_tphl_1v8`, `unbuilt:spec:c2_1_keeper_vmin`, `unbuilt:spec:c2_1_keeper_vmin_mismatch`, `unbuilt:spec:c2_1_hold`. |
| DR9 | Faults built with `make` rebuild everything. | A Make target per cell and stage; the one fault builds `make CELL=egmull__inv_1 gds`; the time of `signoff run --only faults` in `reports/ci-times.md`. | Answered here for the one fault; each later fault comes with its cell (`unbuilt:fault:*`). |
| DR10 | "The rest of signoff run" is no budget; abutment grows with the square of the cell count. | `reports/ci-times.md`: each stage's time, the unit costs, and the projection to release 2's 13 cells. | Answered here. |
| DR11 | Step 1 as first planned was too big. | The scope of step 1: template, generator, inv_1, tap_1, fill_1; c2_1 is step 2. The router first finds a route of all nets at once as trees (a satisfaction model: no cycle, no stub), then routes each net of at most five terminals again, the others held, at its least weighted wiring over a multi-commodity flow, proved OPTIMAL; only decided statuses are accepted (a proved INFEASIBLE only moves on to the next stage: li1 alone, then met1, then the whole cell). inv_1 routes in 4 to 10 s on one core. A C-element-shaped solver case (`tests/cases/egmull__celcase_1.cdl`, 10 sites) routes in about 60 s and passes signoff's drc, lvs, lef and abutment in a scratch configuration; see `reports/ci-times.md`. | Answered. In step 2 c2_1 (13 transistors) routes with its largest solve at 8.8 of 60 units; every solve of every cell and case of `tests/cases` is listed in `reports/ci-times.md`. A net of more than five terminals still keeps its first route. |

A case from a second review of the plan, on the mutex handover, is
described in "egmull: cases from a second review of the plan".
