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
