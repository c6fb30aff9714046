===================================================
egmull: cases from a second review of the plan
===================================================

A second review of the plan ("Cases from a second review of the plan") gave
one case. This page states it, checks its hand arithmetic and records what
the project does about it. Nothing was simulated for this case.

Case 1: the mutex rows never test the handover
==============================================

**Where.** "egmull: architecture", section 1 (mutex2_1: cross-coupled latch
and metastability filter) and section 6 (the mutex offset sweep; locked row
``mutex2_1_no_double_grant``).

**Gap.** The locked rows sweep only the offset between two arriving
requests. None of them releases the winner's request while the other
request waits, which is where a plain latch and filter can raise both
grants at once. A bench without that handover reports 0 double grants for a
mutex that gives them.

**Failing case.** fs, 125 C, 0.5 V; W = 1 um and 20 fF on each grant. Both
requests are high and G1 is high. Request 1 falls:

- latch node 1 rises quickly; G1 falls through the slow nfet_01v8_lvt
  (220 nA, "egmull: architecture", section 2):
  20 fF x 0.25 V / 220 nA = 22.7 ns to half the supply;
- latch node 2 (about 4 fF) falls through two series nfets in about 9 ns
  (taking the pair as half of one device's current:
  4 fF x 0.25 V / 110 nA = 9.1 ns);
- the fast pfet_01v8 then lifts G2 in about 3 ns more (at full gate drive,
  3590 nA, it would take 20 fF x 0.25 V / 3590 nA = 1.4 ns; the case allows
  for its gate still moving).

So G2 passes half the supply at about 12 ns while G1 stays above it until
about 23 ns: both grants are high for about 11 ns.

The figures are hand arithmetic from the operating-point currents of
section 2 of the plan; no transient of a mutex was run.

**Fix.** In the mutex sweep, also drop the winner's request while the other
request waits, with the heavier load on the falling grant, and count the
overlaps. In the circuit, let each grant rise only after the other grant
has fallen.

**State.** mutex2_1 is not built yet (release 2, step 6 of "egmull:
architecture", section 11). Until it is, the rule stands in the mutex's
description below, and ``signoff/pending`` carries the case as
``unbuilt:spec:mutex2_1_handover``. The locked rows are the specification's
and stay as they are; the handover row is the project's own.

mutex2_1: handover rule
-----------------------

- The mutex2_1 bench includes a handover case: release the winner's request
  while the other request waits, with a heavier load on the falling grant,
  and count the times both grants stand above half the supply. The row
  passes only at a count of 0.
- The circuit gates each grant on the other grant having fallen.

Findings DR12 to DR14 of the architecture review
=================================================

"egmull: design review of the architecture", section "Review of steps 2 to
4", gave three findings on the margin, characterisation and simulator
settings. Each row names the failing case, how much it matters, what the
project does and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR12
     - A minimum supply found by switching alone is no working supply. A
       static C-element switched at 0.36 V but lost its held 1 at fs, 125 C
       below 0.42 V, and a plain trig/targ pair read -0.999 ms where Y fell
       before its input moved.
     - High: the stated supply would be about 60 mV too low.
     - The margin bench runs the hold at every supply step. A step works only
       if both edges of Y come after their triggers within 1 ms and both held
       levels stay within 10 % of the rail for 1 ms (``egmull/benchpost.py``).
       The stated supply is the largest ``vmin_mv`` over the four 0.5 V
       corners, 0.40 V for c2_1, and is held by the rows ``c2_1_own_vmin``
       and ``c2_1_own_hold`` in ``signoff/egmull.toml``.
     - ``tests/test_benchpost.py`` (an output that collapses before its
       trigger, a step that switches but droops past 10 %). signoff's spec
       check on the extracted c2_1: the rows at 0.40 V pass, and at 0.39 V
       fs, 125 C loses the held 1 (98.0 % droop in the hold bench) while
       sf, -40 C is still 13.9 % short of the rail, so the rows 10 mV below
       fail and stay listed in ``signoff/pending``.
   * - DR13
     - One TMAX for a whole slow corner puts sf, -40 C delays 8 to 22 % off,
       past the arcs check's 5 %.
     - High for Liberty, none for the margin rows.
     - Characterisation sets STOP and TMAX per table point (step 4 of the
       plan). The margin bench uses TMAX = 10 us only to decide whether an
       edge comes within 1 ms, and its comment says that its delays decide
       nothing else (c2_1's 38 us fall at sf reads 22 us there). The delays
       of the keeper study come from ``benches/keeper/delay_c2_1.sp``, with
       TMAX at a 25th of the fastest edge.
     - Not covered yet: the characteriser's test at a tenth of its TMAX
       comes with Liberty (``unbuilt:study:liberty``). For the margin rows,
       the keeper study ran the sf and fs searches again at TMAX = 1 us and
       got the same ``vmin_mv`` (``reports/keeper-c2_1.md``).
   * - DR14
     - ngspice's default gmin of 1e-12 S puts 0.5 pA on every
       reverse-biased junction, 50 times inv_1's leakage at ss, -40 C,
       0.5 V, so every droop and leakage figure would read the simulator.
     - High for the hold rows and for Liberty leakage.
     - gmin = 1e-15 S in ``[spice] options`` of ``signoff/egmull.toml`` and
       of the keeper study's configuration, and ``.options gmin=1e-15`` in
       every deck of ours (``benches/``). ``option gmin`` inside
       ``.control`` has no effect, so no deck sets it there.
     - ``tests/test_gmin.py``: both signoff configurations state it, and
       every deck under ``benches/`` and every deck that our scripts write
       carries it outside ``.control``. The leakage check of Liberty at
       tt, 25 C against the devices' off current comes with step 4.
