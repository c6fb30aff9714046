===========================
egmull: design review table
===========================

This is the project's one design-review table. It holds the findings DR1 to
DR14 of "egmull: design review of the architecture" (DR1 to DR11 from its
first table, DR12 to DR14 from its section "Review of steps 2 to 4"), the
findings of its section "Review of steps 2 to 4 as built, and of steps 5 to
8" as the step that builds each part answers them (DR21, DR25 and DR27 to
DR29 in step 5, DR23 and DR26 in step 7, DR22 in step 8), the case H1 from
"Cases from a second review of the plan", and findings of our own (DR15 to
DR20, DR30 to DR34 from step 6 and DR35 to DR38 from step 7, DR44 and DR45
from step 8, DR46 to DR48 after it). Each row gives the failing case, how much it
matters, what we do about it and the test or run that covers it, as the
tree stands after step 8 of "egmull: architecture", section 11. Where a finding is not
answered yet, the last column names the row of ``signoff/pending`` that
carries it. A finding of our own takes the next free number and a row at the
end of the table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR1
     - c2_1 with a keeper made weak only by length and stacking stalls or
       loses its state. At sf, -40 C, 0.5 V a two-pfet_01v8 stack (W = 1)
       gives 0.058 nA, while an nfet_01v8_lvt keeper of W = 0.42 gives
       151 nA at L = 0.15, 53 nA at L = 4 and 12.8 nA at L = 20. At fs,
       125 C the keeper must beat 14.9 nA through one off pfet (the review's
       ngspice operating points).
     - High. A state-holding cell would stall at sf or lose its state at fs.
     - Each state-holding cell gets a keeper study at schematic level before
       its layout, over the ratioed, conditional and tracking forms, and
       ships the form that meets the locked rows. For c2_1 the ratioed form
       never switches at ss and sf and needs 460 mV at fs, so the
       conditional form ships. Hold rows stand in the lock beside the
       margin rows.
     - ``reports/keeper-c2_1.md``, and signoff's spec check on the extracted
       c2_1 (``signoff run signoff/egmull.toml``): ``c2_1_keeper_vmin``
       400 mV, ``c2_1_keeper_vmin_mismatch`` 440 mV, ``c2_1_hold`` 2.3 %.
       The later cells are carried by ``unbuilt:study:keeper_c2r_1``,
       ``unbuilt:study:keeper_c3_1`` and ``unbuilt:study:keeper_c2p_1``,
       with their rows ``egmull:spec:c2r_1_keeper_vmin``,
       ``egmull:spec:c2r_1_hold`` and the same two of c3_1 and c2p_1.
   * - DR2
     - Without Liberty the logic check waits 6 ns a vector, while at
       sf_n40C_0v50 and fs_125C_0v50 a cell takes 10 to 35 us, so every
       cell fails there.
     - High. The logic check would fail every cell at the two skews.
     - Liberty at all five corners gives each corner its own step
       (``lib/egmull__CORNER.lib``, written by ``egmull char``). The stated
       steps of step 3 (100 us for inv_1, 500 us for c2_1, from a hand
       calculation of the rise at sf, -40 C) are dropped.
     - ``signoff run signoff/egmull.toml``: the logic check passes inv_1
       and c2_1 at all five corners with the steps from Liberty, in 9 s on
       8 cores and 20 s held to 2 cores (``reports/ci-times.md``).
   * - DR3
     - A .mag written straight from the geometry loses the fixed implant
       bands (Magic regrows them round each device), has no FIXED_BBOX
       (Magic's LEF gave SIZE 1.760 BY 3.200, no whole number of sites) and
       takes its PIN order from the labels instead of the subcircuit. VPB
       and VNB had no label.
     - High. Cells would not abut or sit on the site grid, and the LEF and
       LVS would not match the CDL's ports.
     - klayout.db writes the GDS (``egmull/gds.py``, ``egmull/geometry.py``)
       with whole implant and lvtn bands, areaid.standardc, and VPB and VNB
       labelled on the n-well and p-well pin layers. One Magic batch
       (``egmull/magic_cell.tcl``) reads it with ``gds maskhints yes``,
       reads the CDL with ``readspice``, sets FIXED_BBOX and
       ``LEFsite egmull_site``, saves build/mag and writes build/lef.
     - ``tests/test_lef.py`` (SIZE in whole sites, PIN order equal to the
       subcircuit's, site LEF equal to ``egmull/tech.py``). signoff's lef
       and lvs checks, port order included, pass for inv_1, c2_1, tap_1 and
       fill_1.
   * - DR4
     - The planted spacing fault catches nothing. A self-check in the
       generator stops the patched build ("a crash is no catch"), and a
       dropped rule that the track grid already enforces changes nothing.
     - Medium. The faults check would not show that drc sees a spacing
       error.
     - The generator has no design-rule check of its own. The fault
       ``li1_neighbour_spacing`` drops the router's li.3 rule between li1 on
       neighbouring columns, which the grid puts 0.06 um apart, so a breach
       leaves a gap and not a merge. The rule binds in inv_1, so the fault
       came with step 1 and rebuilds inv_1 only. The met1 variant (mcon pads
       on adjacent tracks) is not built.
     - signoff's faults check with ``tests/faults/li1_neighbour_spacing.patch``:
       caught by ``drc:egmull__inv_1/li.3`` in both KLayout and Magic.
       ``tests/test_fault_spacing.py``: inv_1's joint route changes under
       the patch.
   * - DR5
     - signoff fills ``layout = "build/gds/{cell}.gds"`` with the full name
       (egmull__inv_1) while the plan named files by the short one. tie_1
       was given a stated bench although it has logic, and only cells with
       no logic may take one.
     - Medium. signoff would find no view, and tie_1's outputs would escape
       the logic check.
     - Every file, top cell, subcircuit, MACRO, Liberty cell and Verilog
       module is named egmull__NAME. tie_1 gets a Verilog model and Liberty
       functions.
     - ``signoff run signoff/egmull.toml`` finds every view of the four
       cells built. tie_1 and its logic item are carried by
       ``unbuilt:cell:tie_1``.
   * - DR6
     - A locked row "every offset grants exactly one" fails a correct mutex.
       Near the balance point a metastable latch can take longer than any
       window (an estimate of 150 us at ss, -40 C), and mismatch moves the
       balance point by more than a step.
     - Medium. A correct mutex2_1 could never be signed off.
     - The row is not in the lock. The double-grant rows stay, resolution
       time is a recorded stretch row, and a lone request's grant is left to
       the logic check.
     - ``signoff/egmull.limits.toml`` carries no such row. The sweep, its
       rows and the filter fault are carried by
       ``unbuilt:study:mutex_sweep``,
       ``unbuilt:spec:mutex2_1_no_double_grant``,
       ``unbuilt:spec:mutex2_1_no_double_grant_mismatch``,
       ``unbuilt:spec:mutex2_1_resolve_time`` and
       ``unbuilt:fault:mutex2_1_filter_removed``.
   * - DR7
     - The solver wrote into its committed files, so a clean clone's
       ``make`` might never solve and ``[[rebuilt]]`` compared the text with
       itself. An unpinned OR-Tools can return another solution of equal
       cost.
     - Medium. The committed placement, route and LEF would never be
       checked against a fresh build.
     - The build always solves into build/ and the emitters read build/.
       ``[[rebuilt]]`` compares the committed ``cells/*/*.place``,
       ``cells/*/*.route`` and ``lef/*.lef`` with build/. ortools is pinned
       to 9.15.6755 in pyproject.toml.
     - signoff's rebuilt check passes for the four cells.
       ``tests/test_place_route.py`` solves inv_1 twice and compares the
       bytes, and compares the solve with the committed text.
   * - DR8
     - The spec benches cost about 30 CPU-minutes nobody planned. An intents
       bench a cell at five corners is 60 runs, the keeper row at 4 corners
       x 30 samples is 120 runs, and each run loads models for 5 to 11 s.
     - Medium. CI would overrun its budget at release 2.
     - One intents deck for all cells (5 runs). c2_1's samples run only at
       the two skews (60 runs), with plain runs elsewhere. Each supply search
       runs in one ngspice process with ``alterparam``
       (``benches/margin_c2_1.sp``).
     - ``reports/ci-times.md``: the margin and hold benches on the extracted
       c2_1 (16 plain runs and 60 samples) took 34 s wall and 3 min 52 s of
       CPU in ``signoff run signoff/egmull.toml --only spec``, about
       2 minutes on 2 cores against the 8-minute line. The intents deck is
       carried by ``unbuilt:spec:inv_1_tphl_1v8`` and
       ``egmull:spec:inv_1_tphl_1v8``.
   * - DR9
     - Faults with ``build = "make"`` re-solve, re-characterise and re-route
       everything, about 50 CPU-minutes.
     - Medium. CI would overrun its budget.
     - A Make target per cell and stage. Each fault rebuilds one cell and
       names one item. ``li1_neighbour_spacing`` builds
       ``make CELL=egmull__inv_1 gds`` and ``c2_1_keeper_cut`` builds
       ``make CELL=egmull__c2_1 lef``.
     - ``reports/ci-times.md``: signoff's faults check takes 36 to 40 s for
       both faults (``signoff run signoff/egmull.toml`` and the clean-clone
       CI run of 2026-12-20 23:25). Later faults come with their cells,
       carried by ``unbuilt:fault:c2p_1_plus_swapped`` and
       ``unbuilt:fault:mutex2_1_filter_removed``.
   * - DR10
     - "signoff run: the rest" is no budget. Abutment grows with the square
       of the cell count and reaches the 500-junction cap near 12 cells.
     - Medium. CI time would grow unseen, and abutment could reach its cap.
     - A budget line for every check (count x unit cost, projected to
       release 2), unit costs measured in step 1, characterisation one
       process a corner. A landing projected past 45 minutes cuts work
       first.
     - ``reports/ci-times.md``: unit costs and the projection to release 2's
       13 cells (351 abutment junctions, all of ``.ci/run`` in 38 to
       50 minutes). ``.ci/run`` appends each run's stage and check times to
       it. Not measured yet: characterisation (``unbuilt:study:liberty``),
       the intents deck (``unbuilt:spec:inv_1_tphl_1v8``), the mutex rows
       (``unbuilt:study:mutex_sweep``). The block's flow, stream, routed
       check and transistor-level runs are measured in step 3 (section
       "The block" of ``reports/ci-times.md``).
   * - DR11
     - The first step (template, generator, four cells with c2_1's stacks
       and keeper) does not fit in three hours of flow runs.
     - Low. Step 1 would not land in one issue.
     - Step 1 was the template, site, generator, inv_1, tap_1 and fill_1
       with the layout checks in CI, and c2_1 followed in step 2 after its
       keeper study. The router (``egmull/route.py``) first finds a route of
       all nets at once as trees, a satisfaction model. It then routes each
       net of at most five terminals again at its least weighted wiring,
       proved OPTIMAL, and a net of more terminals keeps its first route.
       Only decided statuses are accepted, and a proved INFEASIBLE only
       moves on to the next stage (li1 alone, then met1, then the whole
       cell).
     - The solver times in ``reports/ci-times.md``
       (``python3 -m egmull.solvetimes``): every cell and case of
       ``tests/cases`` ends OPTIMAL, with its largest solve at 15 % of the
       limit (c2_1, 8.8 of 60 units). ``tests/test_solvetimes.py`` holds the
       mutex-shaped case within half its limits. The C-element-shaped case
       (``tests/cases/egmull__celcase_1.cdl``) passed signoff's drc, lvs,
       lef and abutment in a scratch configuration.
   * - DR12
     - A minimum supply found by switching alone is no working supply. The
       review's static C-element switched down to 0.36 V but lost its held 1
       at fs, 125 C below 0.42 V, and a plain trig/targ pair read -0.999 ms
       where Y fell before its input moved.
     - High. The stated supply would be about 60 mV too low.
     - The margin bench runs the hold at every supply step. A step works
       only if both edges of Y come after their triggers within 1 ms and
       both held levels stay within 10 % of the rail for 1 ms
       (``egmull/benchpost.py``). The stated supply is the largest
       ``vmin_mv`` of these searches over the four 0.5 V corners and, since
       step 5 (DR21), over 30 mismatch samples at each skew: 440 mV for
       c2_1, held by the rows ``c2_1_own_vmin`` and
       ``c2_1_own_vmin_mismatch``.
     - ``tests/test_benchpost.py`` (an output that collapses before its
       trigger, a step that switches but droops past 10 %). signoff's spec
       check on the extracted c2_1: the rows at 440 mV pass, and
       ``c2_1_own_vmin_mismatch_below`` at 430 mV fails with 440 mV (sf,
       sample 8), a listed miss. In step 2 the nominal rows at 0.40 V
       passed and at 0.39 V fs, 125 C lost the held 1 and sf, -40 C was
       13.9 % short of the rail.
   * - DR13
     - One TMAX for a whole slow corner puts sf, -40 C delays 8 to 22 % off,
       past the arcs check's 5 %.
     - High for Liberty delays, none for the margin rows.
     - Characterisation sets STOP and TMAX per table point ("egmull:
       architecture", section 5). The margin bench uses TMAX = 10 us only to
       decide whether an edge comes within 1 ms, and its comment says that
       its delays decide nothing else (c2_1's 38 us fall at sf reads 22 us
       there). The keeper study takes its delays from
       ``benches/keeper/delay_c2_1.sp``, with TMAX at a 25th of the fastest
       edge.
     - For the margin rows, the keeper study ran the sf and fs searches
       again at TMAX = 1 us and got the same ``vmin_mv``
       (``reports/keeper-c2_1.md``). For Liberty,
       ``tests/test_char.py::test_slow_point_agrees_at_a_tenth_of_its_tmax``
       runs inv_1's fall at sf, -40 C with a 200 us input into 20 fF again
       at a tenth of its TMAX (34.12 us against 34.11 us), and signoff's arcs
       check passes every table at all five corners.
   * - DR14
     - ngspice's default gmin of 1e-12 S puts 0.5 pA on every
       reverse-biased junction, 50 times inv_1's leakage at ss, -40 C,
       0.5 V, so every droop and leakage figure would read the simulator.
     - High for the hold rows and for Liberty leakage.
     - gmin = 1e-15 S in ``[spice] options`` of ``signoff/egmull.toml`` and
       of the keeper study's configuration, and ``.options gmin=1e-15`` in
       every deck of ours, in the netlist so that the operating point and
       every analysis use it. (``option gmin`` inside ``.control`` does take
       effect in ngspice 45, for the analyses after it: a reverse-biased
       diode at 0.5 V read 0.56 fA, then 500 fA after ``option
       gmin=1e-12``.)
     - ``tests/test_gmin.py``: both signoff configurations state it, and
       every deck under ``benches/`` and every deck our scripts write carries
       it outside ``.control``. ``tests/test_charcheck.py`` holds inv_1's
       Liberty leakage at tt_025C_0v50 to the devices' off current, and
       signoff's arcs check compares three leakage states of each cell at
       every corner with its own operating point.
   * - H1
     - The mutex rows never test the handover. At fs, 125 C, 0.5 V, with
       both requests high and G1 granted, request 1 falls, and both grants
       stand above half the supply for about 11 ns (hand arithmetic below).
       The locked rows sweep only the offset between two arriving requests,
       so they report 0 double grants for this mutex.
     - High. A mutex that gives two grants would pass sign-off.
     - The mutex sweep also drops the winner's request while the other
       request waits, with the heavier load on the falling grant, and counts
       the overlaps. The circuit raises each grant only after the other has
       fallen. The locked rows stay as they are, and the handover row is the
       project's own (rule below).
     - Not built, as mutex2_1 is step 10. Carried by
       ``unbuilt:spec:mutex2_1_handover``.

   * - DR15
     - ``tapcell -distance 14`` on the block's 15.64 um rows gave rows 0, 2
       and 3 one tap each and row 1 none, because tapcell puts a tap in a
       row only every second distance, offset from row to row. Row 1's
       wells were tapped only through the rows it shares them with, at most
       13.8 um away.
     - Low. Latch-up distance was still met, but a larger block built the
       same way could leave a row untapped beyond 15 um.
     - ``block/flow.tcl`` runs tapcell at a distance of 7 um, so that every
       row gets a tap (six taps in four rows), with no cell more than
       13.8 um from a tap in its own row.
     - ``make block``: the DEF has a tap in each row, and signoff's routed
       check passes (``signoff run signoff/egmull.toml``, 92 instances,
       64 devices in LVS).
   * - DR16
     - In the first transistor-level run the environment read each node at
       a single level, half the supply. Its request switches in 100 ps, and
       the kick through the cell's coupling capacitance pulled the slow
       acknowledge back under the level, so the environment saw in_ack rise
       twice, printed "in_ack rose while in_req is low" three times and
       received the wrong data.
     - Medium for the bench. Tokens would be reported lost or garbled that
       the block carries correctly.
     - The co-simulated environment reads every node at 30 % and at 70 % of
       the supply and sees a change only once the far level is crossed
       (``benches/tokens_cosim.v``). With it no protocol error is seen at
       tt or ss.
     - ``make tokens``: both corners pass with 12 of 12 handshakes and no
       error line (section "Tokens at transistor level" of
       ``reports/block.md``).
   * - DR17
     - The handshake testbench passes two miswired pipelines, with ack1
       taking r3 in place of r2 or ack2 taking r4 in place of r3. Each
       still carries every token in order and holds two during the stall.
     - Low. Each is still a working four-phase FIFO, so no user would see a
       lost token.
     - None in the bench, which judges the token flow and not the wiring.
       The netlist that the block is built from is held to the routed
       layout by the routed check's LVS. A miswiring that loses tokens
       (ack3 taking its own stage r3) fails the checker.
     - ``tests/test_handshake.py`` (the ack3 patch). The two passing
       wirings were probed on copies of ``block/pipeline.v`` and are not
       kept as tests.
   * - DR18
     - The characteriser's energy disagreed with signoff's arcs check at
       fs, 125 C: inv_1's rise plus fall energy at a 28 ns input and 1 fF
       read 0.619 fJ in Liberty against 0.0697 fJ in signoff's ngspice run.
       The leakage of each state was taken to switch when the output
       crossed half the supply. With 13.4 nW through the off pfets at that
       corner and delays of tens of nanoseconds, the difference of the two
       conventions (0.55 fJ) outweighs the edge's own energy.
     - Medium. Energy tables at the hot corner were wrong by a factor of 9,
       and timing was not affected.
     - The leakage of the state before the edge counts until the input is
       half way, and that of the state after from then on
       (``egmull/char.py``, ``energy``).
     - signoff's arcs check (energy of each pin at every corner, within a
       factor of 1.35) passes in ``signoff run signoff/egmull.toml``.
       ``tests/test_char.py::test_energy_switches_leakage_at_the_input_half_way``.
   * - DR19
     - With a falling-input scale of 70 ns at sf, -40 C (inv_1's own fall
       from an ideal edge), the TMAX rule gave inv_1's rise arcs, whose
       output takes up to 50 us, about 0.8 million steps a point, and the
       corner ran past 5 minutes, past the characterisation budget.
     - Medium. The CI budget, and no table would have been wrong.
     - Falling inputs at sf are scaled to 2 us, because every falling edge
       in a circuit there follows a pfet's rise of tens of microseconds
       (c2_1 falls in about 10 us). The corner now takes about 70 s.
     - ``reports/liberty.md`` (run times), and signoff's arcs check at
       sf_n40C_0v50.
   * - DR20
     - With the junction areas of the extracted cells, gmin = 1e-15 S still
       carries most of the leakage at ss, -40 C, 0.5 V. inv_1 with its
       input low leaks 0.296 fW at 1e-15 against 0.046 fW at 1e-18 (6.4
       times), and 0.970 against 0.470 fW with it high (2.1 times); the
       kit's inv_1 reads 50 to 70 times its own. At tt, 25 C our 1e-15 adds
       under 0.2 % to inv_1. DR14's "50 times at ss" holds only for bare
       devices without junction geometry; with it the default gmin reads
       1,000 to 5,500 times.
     - Low. The Liberty leakage at ss_n40C_0v50 (femtowatts) and the ss
       hold droop are pessimistic, never optimistic, and signoff's arcs
       check compares leakage at this same gmin.
     - None in this step. A lower gmin for every run is a change of the
       architecture (section 4) and needs its own review, because the
       margin and hold searches and the characteriser must still converge
       at 1e-18 S at all five corners.
     - ``python3 -m egmull.charcheck`` prints the figures at 1e-18, 1e-15
       and 1e-12 S (``tests/test_charcheck.py``). Carried by the row
       ``liberty:gmin_at_ss`` of ``signoff/pending``.

   * - DR21
     - c2_1's stated 0.40 V held only at nominal models. With the kit's
       mismatch sections 8 of 20 samples failed at sf, -40 C (Y 71 to 85 %
       up when the hold starts) and 10 of 20 at fs, 125 C (the held 1
       lost), and our own 30-sample run read 440 mV at sf.
     - High. It is the figure users quote, and a block built for 0.40 V
       would stall or lose state in some instances.
     - The supply is stated over mismatch, as the lowest step at which the
       extracted cell works at the four 0.5 V corners and in 30 samples at
       each skew: 440 mV, set by one sample at sf. Before stating it the
       keeper study ran 28 sized forms with the template's own devices at
       schematic level, 30 samples at each skew. Seven forms that place
       give 420 mV against 430 mV for the shipped sizes. Four of them do
       not route (DR22), and the other three give 440 and 450 mV on their
       extracted netlists, against 440 mV for the shipped cell, so c2_1
       keeps its sizes.
     - ``signoff run signoff/egmull.toml``: ``c2_1_own_vmin`` and
       ``c2_1_own_vmin_mismatch`` pass at 440 mV, and
       ``c2_1_own_vmin_mismatch_below`` (430 mV) fails with 440 mV at sf,
       sample 8, listed in ``signoff/pending``. Section "Supply over
       mismatch" of ``reports/keeper-c2_1.md``.
       ``tests/test_benchpost.py::test_a_sample_with_no_working_supply_decides_its_row``.
   * - DR22
     - The router did not reach a 17-transistor cell. c3_1 in c2_1's form
       placed in 11 sites at 7.85 of 60 units, and its joint route at
       zero-column windows ended UNKNOWN at 60 of 60 units, failing the
       build, though a route exists (84.2 units at a limit of 400, and
       34.8 and 23.2 units with seeds 2 and 3).
     - High. The first cell of release 2 past c2r_1 could not be built, and
       whether a cell built at all depended on the seed.
     - The joint route now carries the cuts that a net's tree implies: a
       horizontal wire of the net across every column boundary between its
       leftmost and rightmost stripe or gate column, and a vertical wire
       across every track boundary between its lowest and highest stripe
       track. Each tree also takes one root, the first node of its first
       stripe (or the chosen pad or pin place of a net with no stripe),
       where any node of the terminal could serve before. In a scratch
       comparison of the first stage alone (seeds 1 to 4,
       ``build/run/router-exp``, not committed) c3_1's largest first stage
       fell from 60 (UNKNOWN), 34.8, 23.2 and 42.6 units to 16.0, 5.5, 18.6
       and 17.9, and c2r_1's from 20.8, 2.4, 23.9 and 13.3 to 8.6, 3.6,
       7.2 and 8.2. The cuts alone gave c3_1 3.8 to 10.7 units but c2_1
       15.4 with seed 4 and, with the track cuts, c2r_1 28.4 with seed 3,
       so both cuts and the single root ship together. Every stage still
       hands on only when it is proved INFEASIBLE, and an undecided stage
       still fails the build. Every logic cell was routed again; drc, lvs,
       pex, lef and abutment pass on all of them.
     - The solve-time table and the seed score (seeds 2 to 4) in
       ``reports/ci-times.md`` (``python3 -m egmull.solvetimes``);
       ``tests/test_solvetimes.py::test_case_routes_within_half_its_limits``
       on the c3-shaped case ``tests/cases/egmull__c3case_1.cdl``;
       ``tests/test_place_route.py::test_cuts_hold_on_a_route_found_without_them``.
   * - DR23
     - OpenSTA reads all five libraries without a warning, but on the block
       it reported c2_1's internal node IQ as a pin of unknown direction on
       every instance, broke the three handshake loops at stages 2 to 4's A
       to Y arcs, and never timed in_req to out_req; ``set_disable_timing``
       on the acknowledges did not move the breaks.
     - Medium. A user's flow would time a pipeline with three stages
       missing and no warning.
     - Each statetable's internal node is a pin of direction ``internal``
       in the Liberty (OpenSTA now lists IQ as internal on c2_1 and
       c2r_1), and the flow check accepts only such a pin beside inputs and
       outputs. ``block/sta.tcl`` times a loop-free view of the block
       written from ``block/pipeline.v`` (DR26) at each corner and reports
       the forward latency and one stage's loop delay.
     - ``make sta`` in CI; ``tests/test_sta.py``;
       ``tests/test_liberty_read.py`` for the internal pin.
   * - DR25
     - Rows of their own at the stated supply and 10 mV below, each with
       30 samples at sf and fs, would add about 248 runs a cell and put
       release 2's CI near 60 minutes. The old rows at ``at = {vdd =
       ...}`` also ended as errors with no value, because the search from
       0.39 V found no working step.
     - Medium. The CI budget, and two rows that reported nothing.
     - Our rows read ``margin_c2_1.vmin_mv`` on the runs that the locked
       margin rows already make, with ``max`` at 440 and 430 mV, and the
       rows at ``at = {vdd = ...}`` are gone. A run with no working step
       gives one step above the top (510 mV) with a note, so its row fails
       with a figure.
     - The spec check's runs and time in ``reports/ci-times.md`` (the
       step 5 run under "CI runs"): the margin bench runs the same 64 times
       as before, and the 16 runs of the old rows are gone.
       ``tests/test_benchpost.py::test_no_working_step_gives_one_step_above_the_top_with_a_note``.
   * - DR26
     - OpenSTA cannot be told where to break the block's loops:
       ``set_disable_timing`` on the B pins or the acknowledge cells and
       ``set_case_analysis`` left the breaks at stages 2 to 4's A to Y
       arcs, and with ``sta_dynamic_loop_breaking`` in_req to out_req read
       377.8 ps with stages 2 to 4 at zero delay, against 1431.3 ps with
       each B input on a port (tt, 1.8 V).
     - Medium. Timing figures of the block would be wrong by a factor of
       about 4 without a sign.
     - ``python3 -m egmull.block.sta view`` writes the view: each stage's B
       on an input port of its own, each acknowledge net an output port
       carrying the B pin's capacitance, each B port's transition taken
       from its acknowledge net's own (four passes). The reader fails on a
       listed loop edge, a zero-delay arc, a missing path or field, and an
       unparsed line. At tt, 0.5 V the forward latency and the loop's two
       senses (one cycle) are held to the tokens run within 0.67 to 1.5
       (0.831 and 0.851). The view gives 0.902 ns for in_req rising at tt,
       1.8 V with c2r_1 stages; the two figures of the finding were not
       reproduced, because their runs' environment is not recorded.
     - ``make sta`` and ``tests/test_sta.py``; the figures in
       ``reports/block.md``, section "Static timing".
   * - DR27
     - At sf one ``max_transition`` could not fit both indices (falling
       0.4 to 10 us, rising 8 to 200 us), while the block's stage inputs
       see falling slews of about 11 us. A 10 us limit flags every input
       of the block, and a 200 us limit leaves every falling arc
       extrapolated.
     - Medium. A flow could not use the library at sf without false
       violations or silent extrapolation.
     - At ss, sf and fs one seven-point index serves both edges, from the
       fastest edge a library cell drives there from a library cell's own
       edge into 1 fF (with the release 1 cells sf 0.52 us, fs 2.7 ns,
       ss 1.1 us, set by inv_2; inv_1 and c2_1 alone gave 0.76 us, 2.9 ns
       and 1.3 us; measured by ``python3 -m egmull.edges``) to the top of
       both former ranges, and
       ``max_transition`` is its top. Each output's ``max_capacitance`` is
       the top of the load index, or lower where a slew there would pass
       the index (c2_1 at tt, 1.8 V: 47.3 fF). ``egmull char`` refuses a
       library that fails this check.
     - ``tests/test_liberty_read.py`` (an input without
       ``max_transition``, an output slew past the index at
       ``max_capacitance``, each failing with corner, cell and pin), and
       signoff's arcs check on the new tables (148 of 148).
       ``reports/liberty.md``, section "Transition indices".
   * - DR28
     - A pfet_01v8_lvt pull-up in c2_1 alone cannot be drawn. The template
       has no such device, and Magic's full rules want 0.36 um between an
       lvt and a non-lvt device (lvtn.3a) and 0.415 um along source and
       drain (lvtn.3b), while neighbouring gates on the 0.46 um grid are
       0.31 um apart.
     - Medium. A study form that could not be built would have set the
       stated supply.
     - The keeper study of step 5 keeps to pfet_01v8 and nfet_01v8_lvt. An
       lvt p-side is a whole-library change with its own review.
     - The list of forms in ``reports/keeper-c2_1.md`` (section "Sizes
       tried against mismatch") and ``benches/keeper/forms.py``.
   * - DR29
     - The specification asks for c2_1 with weak feedback that switches
       against its keeper, while the shipped conditional keeper is cut by
       the inputs, so no edge fights it, and nothing in the README said so.
     - Low. Users would read the supply as that of a ratioed cell.
     - The README and the keeper study say plainly that c2_1's weak
       feedback is the conditional keeper, and that the ratioed form is not
       shipped because it never switched at ss or sf, -40 C at 0.5 V and
       needed 460 mV at fs.
     - ``README.md`` and the opening of ``reports/keeper-c2_1.md``.
   * - DR30
     - inv_2 doubles inv_1's devices (two nfet_01v8_lvt of 0.6 um, four
       pfet_01v8 fingers of 0.8 um) and takes 8 sites (15.0 um2), four
       times the kit's inv_2. The generator pads a p-only gate column on
       the p row, and two such neighbours would put their pads 0.19 um
       apart (poly.2 asks 0.21), so four pfet columns over two nfets need a
       diffusion break.
     - Low. The drive is right at every corner; only area is lost.
     - Kept. Fewer, wider fingers do not give twice inv_1's current at
       0.5 V (three of 1.24 um give 152 nA against 168 nA for four of
       0.8 um, tt, 25 C), and three nfets of 0.42 um swing from 0.68 to
       1.52 times two of 0.6 um between ss and sf. Letting a p-only gate
       pad on the n row is a template change with its own review.
     - The placement text ``cells/egmull__inv_2/egmull__inv_2.place``;
       section "inv_2 drive" of the sizing report.
   * - DR31
     - buf_2's first stage chosen at schematic level for the least delay
       into 20 fF at tt, 0.5 V (one nfet of 0.70 um, three pfet fingers of
       0.50 um, 75.97 ns mean against 80.36 ns for inv_1's devices) is
       slower once laid out: 13 sites and 127.4 / 115.1 ns (fall / rise)
       against 10 sites and 118.7 / 113.0 ns with inv_1's devices
       (extracted, intents bench).
     - Medium. The schematic choice would have shipped a larger, slower
       cell.
     - buf_2 keeps inv_1's devices as its first stage. Its fingers match
       the output stage's, so they share diffusion, and the narrower
       fingers of the schematic choice need breaks and wiring.
     - Section "buf_2 as laid out" of the sizing report; the rows
       ``buf_2_tphl_0v5`` to ``buf_2_tplh_1v8``.
   * - DR32
     - tie_1 with a diode-connected nfet holding the gate of HI's pfet is
       slow at power-up: HI's rise couples into the gate node, which the
       diode pulls down by subthreshold current only. HI reaches 90 % in
       5.45 us at tt and 2.43 ms at ss, 0.5 V (schematic, 20 fF).
     - Low. A tie's outputs drive only gates, but tied inputs must be valid
       before the first handshake.
     - tie_1 is a cross-coupled pair with a diode-connected nfet on LO: one
       DC solution, and HI reaches 90 % in 0.64 us at tt and 78 us at ss.
       From both outputs on the wrong rails it is the slower form (17.6 us
       against 5.5 us at tt), which only an upset can cause.
     - ``python3 benches/run_tie_1_forms.py``; the rows ``tie_1_level``,
       ``tie_1_lo_peak``, ``tie_1_powerup_0v5`` and ``tie_1_powerup_1v8``.
   * - DR33
     - The plan batches every cell of a corner into one ngspice process,
       but every transient then carries every cell. With the five release 1
       cells the shared deck took 1,036 s of CPU over the five corners
       against 394 s for one process a cell (each paying about 6 s of model
       loading), and a deck of the four small cells took 359 s against
       215 s for the same cells apart. A review with no part in the change
       projects release 2 (36 arcs against 10) at 12.5 to 17 minutes on two
       cores at the 5 x 5 grid, past the 10-minute budget, and 8.8 to 11.6
       minutes at 4 x 4.
     - High against the budget at release 2; none at release 1 (char took
       221 s on two cores).
     - ``egmull char`` runs one process a cell, one after another in each
       corner's job. Tables agree with the shared deck within 0.091 % in
       delay and slew, 3.7 % in energy (1 % of the load's CV2) and 0.9 % in
       leakage. A log read again with ``--reread`` must sit beside the deck
       this run would write, with each netlist's hash, or the run fails.
       The grid for release 2 is chosen in step 7 from the cost a point of
       its first extracted C-element; until then the projection stands.
     - The review's runs (build/run/review-char, not committed); the CI
       times in ``reports/ci-times.md``;
       ``tests/test_char.py::test_reread_of_a_log_from_another_deck_fails``.
   * - DR34
     - Two near-zero delays at fs_125C_0v50 differ from signoff's own
       simulation by far more than 2 ps: inv_1, A falling, 109.8 ns, 50 fF
       (table 257.4 ps, settled at a hundredth of its TMAX, against 6.9 ps)
       and buf_2, A falling, 8 fF (table 1.49 ps, -13.6 ps at a hundredth
       of its TMAX, against 63.3 ps). Both pass signoff's arcs check only
       through its allowance at a sharp bend, 1 % of the slew.
     - Low. A delay that passes through zero with a slow input is within
       the slew's own uncertainty; a flow reads a few ps either way.
     - None yet. Both are points where the output moves before the input
       reaches half the supply; a finer TMAX does not settle buf_2's.
     - The review's runs at a tenth and a hundredth of the TMAX
       (build/run/review-char/fixed, not committed); signoff's arcs check.
   * - DR35
     - c2r_1 drawn with its R-gated pfet next to VPWR (15 devices, 10
       sites): its R pin is one li1 column closed in by Y's met1 above,
       below and to one side, and OpenROAD's detailed router found no
       access point for stages 1 and 2 of the block (DRT-0073), though the
       cell passed drc, lvs, lef and abutment. The generator keeps only
       met1 of other nets off the pin's own two tracks and its neighbour
       columns.
     - Medium. A cell that passes every cell check can still fail a
       user's route, depending on where it lands.
     - The shipped form (two fingers in each of the NOR's series pfets, R
       at VPWR, 11 sites) routes in the block, as the form with the
       series order swapped did. The generator's pin window is not changed
       in this step; a cell check of OpenROAD's pin access is open work
       for the router (step 8).
     - ``make block`` (the flow fails on any DRT error); signoff's routed
       check.
   * - DR36
     - Under the 1 % push-out definition that signoff's arcs check uses,
       c2r_1's recovery of R against the fall of A or B is not monotonic in
       the offset. At ss, -40 C (1.1 us edges, A falling) the release
       raises Y within 1 % of its own delay when A falls up to 6 us before
       it and again from 2.9 us after it, but 1.0 to 1.6 % late when A
       falls 2.2 to 2.9 us after it (A's fall turns on a keeper leg while
       Y is half way). At fs, 125 C (B falling) the late band is 0.9 to
       4.3 ns after the release, at 1.0 to 1.3 %. A table at the outermost
       boundary was judged "too much" by signoff, whose lower test point
       fell in the working window below the band.
     - Low. Y always rises; only its delay moves, by at most 1.6 % late
       and 14 % early.
     - The characteriser scans recovery upwards from its failing end (24
       points, then halves eight times), so the table carries the lowest
       boundary, where the release stops raising Y in time. A release in
       the late band is up to 1.6 % slower than Liberty's R to Y arc, which
       we state here and in the Liberty report rather than in the table.
       Removal and the pulse width scan down from the working end, and a
       removal run waits 30 of its steps, because near the boundary Y
       creeps up for hundreds of microseconds at ss.
     - signoff's arcs check (recovery and removal at one grid point each
       corner); ``tests/test_reset_constraints.py``; the sweeps in
       build/run/c2r-cons (not committed).
   * - DR37
     - c2r_1 with one finger in each of its NOR's series pfets (15 devices,
       10 sites) rises 2.8 times slower than c2_1 at sf, -40 C (123 us
       against 44.3 us into 20 fF), works only down to 430 mV there
       (450 mV allowed) and needs 460 mV in one of 30 mismatch samples. In
       the block the stages made the cycle 56 % longer at tt (2.27 us
       against 1.45 us).
     - High. The cell would meet its locked rows by 10 to 20 mV, and its
       stated supply would lie above the library's.
     - Two fingers each (17 devices, 11 sites), as the keeper study
       proposes: 400 mV at sf plain and 420 mV worst over mismatch there
       (schematic). The reset pulse grows from 14 to 33 us at sf.
     - ``reports/keeper-c2r_1.md``; the rows ``c2r_1_keeper_vmin`` and
       ``c2r_1_own_vmin_mismatch``; the tokens run in ``reports/block.md``.
   * - DR38
     - Characterisation with c2r_1 takes 822 s on two cores (clean clone
       of step 7, held to two cores with taskset), against the 10-minute
       budget of "egmull: architecture", section 10, and 221 s in step 6.
       c2r_1 alone is about half of it: its delay tables cost 60 to 240 s
       of CPU a corner (eight arcs against c2_1's four), and the searches
       of R's recovery, removal and pulse width 130 to 190 s a corner
       (18 searches of 20 to 40 transients each). Its route takes 82 s on
       one core, against the 60 s budget.
     - Medium against the budget; none against the CI's 60 minutes, which
       the run keeps to at about half.
     - None in step 7. The ways open are a 4 x 4 grid (DR33), fewer
       scan points and a shorter removal wait once the sweeps show where
       the boundaries lie, and the router's reach. In step 8 the router's
       cuts (DR22) brought c2r_1's route to 33 s on one core, and its row
       left ``signoff/pending``; c3_1's placement and route take about
       73 s, a row of its own.
     - The CI times in ``reports/ci-times.md``; the rows
       ``budget:characterisation`` and ``budget:place_route_c3_1``.

   * - DR44
     - Magic's LEF gives a pin's li1 and met1 but not the mcon between
       them. In a trial placement of the block with c3_1 the router reached
       ack4's Y (inv_1) on li1 and put its own mcon 0.06 um from the
       cell's, with 0 violations in OpenROAD; signoff's routed DRC caught it
       (mcon.2).
     - High for users. Any flow that reads the LEF can put a via too near
       a hidden contact, and the cell checks cannot see it.
     - ``egmull mag`` now adds every mcon of the cell's route to the LEF as
       an obstruction on layer mcon, so a block router keeps ct.2 to it.
       The block routes with 0 violations on the new LEF alone.
     - ``tests/test_lef.py::test_every_route_contact_is_an_obstruction``
       and the ``with_contacts`` cases; ``make block`` and signoff's routed
       and lef checks.
   * - DR45
     - A join of two senders in front of stage 1 with c3_1's third input on
       the reset inverted deadlocks after one token. Once the reset is
       released C stays high, so the join never falls. In Icarus (two
       senders, 2026-12-21) token 1 arrived and tokens 2 to 12 were never
       sent, and on the extracted c3_1 at tt, 0.5 V with C high Y was still
       at 0.49999 V 11 us after A and B fell.
     - High for the block's design. A C3 with one input held at a constant
       level can never both rise and fall, and without a reset it can stand
       only where all three inputs agree under reset.
     - c3_1 joins the acknowledges of three receivers of the pipeline's
       output (``reports/block.md``). Under reset every receiver holds its
       acknowledge low, so the join clears itself. The input side is left
       for step 10's mutex.
     - The Icarus handshake testbench in ``make test``, ``make tokens`` and
       ``make sta`` on the block with the three receivers.
   * - DR46
     - c2r_1's reset constraints were taken with 1 fF on Y. At fs, 125 C a
       pulse of the Liberty's width left 20 fF set.
     - High.
     - Recovery at max_capacitance, removal at 1 fF, pulse at both.
     - The ``reset_limits_c2r_1`` rows.
   * - DR47
     - c2r_1's R constraints were searched at its fastest edge. At ss a
       pulse of the Liberty's width with an 18.1 us R edge left Y set.
     - High.
     - Tables up to max_transition.
     - The ``*_any_edge`` rows.
   * - DR48
     - At fs c2r_1's recovery and removal, read linearly between their
       index's middle and top, accepted releases that left Y low or let it
       rise.
     - High.
     - At fs the tables take every point of the falling index.
     - The ``*_any_edge`` rows at fs_125C_0v50.

H1: the mutex rows never test the handover
==========================================

This is case 1 of "Cases from a second review of the plan". It concerns
mutex2_1, the cross-coupled latch and metastability filter of "egmull:
architecture", section 1, and its offset sweep with the locked row
``mutex2_1_no_double_grant`` (section 6). None of the locked rows releases
the winner's request while the other request waits, which is where a plain
latch and filter can raise both grants at once.

We take fs, 125 C, 0.5 V, with W = 1 um and 20 fF on each grant. Both
requests are high and G1 is high when request 1 falls:

- Latch node 1 rises quickly. G1 falls through the slow nfet_01v8_lvt
  (220 nA, "egmull: architecture", section 2), taking
  20 fF x 0.25 V / 220 nA = 22.7 ns to half the supply.
- Latch node 2 (about 4 fF) falls through two series nfets in about 9 ns,
  taking the pair as half of one device's current
  (4 fF x 0.25 V / 110 nA = 9.1 ns).
- The fast pfet_01v8 then lifts G2 in about 3 ns more. At full gate drive
  (3590 nA) it would take 20 fF x 0.25 V / 3590 nA = 1.4 ns, and the case
  allows for its gate still moving.

G2 therefore passes half the supply at about 12 ns while G1 stays above it
until about 23 ns, so both grants are high for about 11 ns. These figures
are hand arithmetic from the operating-point currents of section 2 of the
plan. No transient of a mutex was run.

mutex2_1: handover rule
-----------------------

- The mutex2_1 bench includes a handover case. It releases the winner's
  request while the other request waits, with a heavier load on the falling
  grant, and counts the times both grants stand above half the supply. The
  row passes only at a count of 0.
- The circuit gates each grant on the other grant having fallen.
