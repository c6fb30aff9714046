# The routed block: a four-stage Muller pipeline

The block proves the library's cells in a placed and routed design. It is a
four-stage four-phase Muller pipeline (`block/pipeline.v`), in which stage
i is an egmull__c2r_1 of the previous stage's output and the next stage's
output inverted by an egmull__inv_1. The pipeline's output goes to three
receivers. out_req is the request to all three (the fork is the wire
outside the block), and an egmull__c3_1 joins their three acknowledges in
place of the single out_ack of earlier steps, so stage 4 sees its
acknowledge only once every receiver has answered and sees it withdrawn
only once every receiver has withdrawn it. The two handshake outputs are
driven off the block by cells of drive 2.

| port | direction | meaning |
|---|---|---|
| reset | in | clears every stage while high |
| in_req | in | request from the sender |
| in_ack | out | acknowledge to the sender, stage 1's output through buf_2 |
| out_req | out | request to the three receivers, stage 4's output through ack3 and inv_2 |
| out_ack_a | in | acknowledge from receiver a |
| out_ack_b | in | acknowledge from receiver b |
| out_ack_c | in | acknowledge from receiver c |

Every cell of the library is used, each for its own reason:

| cell | instances | use |
|---|---|---|
| c2r_1 | 4 | the stages, each cleared by the reset port |
| c3_1 | 1 | ack_join, the join of out_ack_a, out_ack_b and out_ack_c into ack4 |
| c2_1 | 1 | a spare C-element |
| inv_1 | 5 | the four acknowledge inverters, and a spare |
| buf_2 | 1 | drives in_ack from stage 1 |
| inv_2 | 1 | drives out_req from a3, the acknowledge of stage 3 |
| tie_1 | 1 | LO holds the spares' inputs, and HI is left open |
| tap_1 | 6 | well taps, placed by tapcell |
| fill_2, fill_1 | 12, 8 | fillers, placed by filler_placement, the wider first |

## Reset

Every stage takes the reset. While it is high the sender holds in_req low
and every receiver its acknowledge low, so stage i sees A low from the
stage before and B high from the empty stage after. Its inputs differ, so a
C-element without a reset would keep whatever level it powered up with, and
a stage cleared by its neighbours alone is not possible in this pipeline.
With c2r_1 each Y is low under the reset and each state node is set high by
the keeper, so the release leaves every stage empty. The environment holds
the reset for four stage delays (1.4 us at tt, 140 us at ss), 3.3 and 4.0
times c2r_1's minimum pulse width on R (421 ns at tt and 34.8 us at ss in
the committed Liberty, each the width that clears every load on Y up to
max_capacitance with R at the bottom of its transition index, which the
testbench's ideal edges meet), and then waits for in_ack and out_req to be
low before it sends.  A slower R edge needs a wider pulse, up to 1.19 us
at tt and 144 us at ss at R's max_transition, past the 140 us of the
tokens run at ss.

## Acknowledge join

ack_join is a C-element of the three acknowledges, and its output takes the
place of out_ack at ack4's input. Stage 4 falls only after ack4 has fallen,
that is after all three receivers have raised their acknowledges, and it
can rise for the next token only after all three have lowered them. No
receiver therefore sees out_req move before its own acknowledge has
answered the last edge. Data follows the same rule, because stage 4's latch
loads the next token only as out_req rises again, and that waits until
every receiver has answered and withdrawn the current one.

c3_1 has no reset. Under the reset all three receivers hold their
acknowledges low, so every input of the join is low and it clears itself
through its pull-down stack. It needs about one fall delay for that, which
the table gives at the fastest point of its Liberty (the shortest input
transition and 1 fF), against the stages' own minimum reset pulse. The
range is over the three inputs, C being the fastest.

| corner | c3_1 fall | c2r_1 min pulse width on R, 1 fF to max_capacitance, at R's bottom / middle / top transition | reset in the tokens run |
|---|---|---|---|
| tt_025C_0v50 | 413 to 439 ns | 421 ns / 523 ns / 1.19 us (24, 120, 600 ns) | 1.4 us |
| ss_n40C_0v50 | 43.7 to 46.3 us | 34.8 us / 34.7 us / 144 us (1.05, 8.87, 75 us) | 140 us |
| sf_n40C_0v50 | 87.9 to 95.6 us | 102 us / 84.3 us / 385 us (0.56, 10.6, 200 us) | not run |
| fs_125C_0v50 | 16.0 to 16.6 ns | 129 ns / 179 ns / 1.35 us (2.7, 43.5, 700 ns) | not run |
| tt_025C_1v80 | 0.292 to 0.315 ns | 0.210 ns / 0.259 ns / 0.963 ns (20, 100, 500 ps) | not run |

(Read from the committed Liberty on 2026-12-22; the c3_1 column on
2026-12-21, and its tables have not changed since.)

The tokens run holds the reset for 3.2 times the join's slowest clearing at
tt and 3.0 times at ss. At tt, ss and 1.8 V the join's slowest input
needs longer than the stages' minimum pulse, so a reset that meets only c2r_1's pulse width
can release the block with the join still high. That is harmless. Stage 3
is empty after the release, so stage 4 has A low, and a join that is still
high only holds a4 low, which stage 4 reads as the last acknowledge not yet
withdrawn. Stage 4 and out_req stay low until the join falls, which it will
because all three of its inputs are low. The first token is delayed and
nothing else changes. The Icarus testbench checks this by holding the
join's output high until 20 ns after the release and after the first send,
and the trace passes with the first receive after the join falls.

The join stands on the output side because step 10 puts a mutex on the
input to merge two senders. A C-element without a reset cannot join
requests in front of stage 1 with C taken from the reset port through an
inv_1. After the release C stays high and the join can fall only when all
three inputs are low, so it rises with the first token and stays high.
Stage 1 then never returns to zero and the pipeline stops after one token.
A trial of that join in the Icarus testbench stopped there, and so did the
extracted c3_1 alone at tt_025C_0v50 with C held high: Y rose 305 ns after
the last of A and B and was still at the rail 11 us after both had fallen
(ngspice, 2026-12-21, neither trial is kept).

## Port drivers

Without drivers, stage 1's and stage 4's outputs would carry whatever the
sender and the receivers hang on in_ack and out_req, and every edge of
those stages would slow with it. buf_2 keeps the sense of in_ack. For
out_req we take a3, which ack3 already makes as stage 4's output inverted,
so one inv_2 restores the sense. Neither port changes sense, but each now
lags its stage: in_ack by a buf_2 delay, out_req by an inv_1 and an inv_2
delay.

The lag is harmless to the handshake, which waits for every edge. The data
latches of the benches load stage 1 as in_ack rises and stage 4 as out_req
rises, later than the stage outputs. The data they copy still holds,
because the sender keeps its data until in_ack falls, and stage 3 cannot
take the next token before the join has answered out_req.

The drivers add load inside the pipeline. a3 drives inv_2 as well as stage
3's B, which makes it the most loaded acknowledge, and the hand estimate
below loads its inverter the same way.

## Spares and tie

No input of the pipeline itself is constant. A C-element with one input
held would latch its first edge for good, and a c3_1 with one input held
can never both rise and fall, so tie_1 has no place in the handshake. It
holds the inputs of a spare inv_1 and a spare c2_1, placed so that a
metal-only change can fix an acknowledge of the wrong sense, add an
inversion or join a second acknowledge. The inputs go to tie_1's LO rather
than to VGND, to keep the gates off the rail. The spare c2_1 is the
block's only c2_1 now that the stages need a reset. In step 6 a spare c2_1
cost about 8 % more CPU time in the ngspice run at ss_n40C_0v50, which we
accept here. The tie-held spare c3_1 of the previous trial has been taken
out, since ack_join now uses the cell.

## Place and route

`make block` runs `block/flow.tcl` in OpenROAD from LEF alone (no Liberty,
so ORD-2011 is expected) and streams the GDS with `block/stream.py`
(klayout.db), putting the cells' own GDS in place of their abstracts.

- Die 20.24 x 24.48 um (495.5 um2), core 16.56 x 16.32 um (36 sites by 4
  rows). The logic cells take 106 of the 144 sites.
- Tracks from the kit's tech LEF, as the template states them.
- Six egmull__tap_1. tapcell runs at 7 um so that every row has a tap (at
  14 um, row 1 of a 15.64 um core had none), and no cell is more than
  13.8 um from its row's tap.
- `filler_placement {egmull__fill_2 egmull__fill_1}` fills the rest, so a
  fill_1 stands only where one site is left.
- 40 instances. place_pins puts the seven signal ports on met3, out of
  58 slots. met1 followpins, 1.6 um straps on met4 and met5, signal
  routing on met1 to met3. Detailed routing ends with 0 violations, and
  the flow fails on any. The flow and the stream take about 5 s. Three
  runs of the flow on this netlist wrote the same DEF byte for byte.
- signoff's routed check passes: all ten row cells as now drawn, DRC with
  KLayout and Magic, LVS with 131 devices
  (`signoff run signoff/egmull.toml --only routed`, 2026-12-21, 6 s).
- Magic's LEF carries a pin's li1 and met1 but not the mcon between them.
  In a trial with c3_1 and a second inv_1 placed, the router reached
  ack4's Y on li1 and put its own mcon 0.06 um from the cell's, which
  signoff's DRC caught (mcon.2 asks 0.19 um) while the router reported no
  violation. `egmull mag` now writes every mcon of a cell's route into its
  LEF as an obstruction (design review DR44), and the block routes clean on
  that LEF (`make block` and the routed check above, 2026-12-21).
- With c2r_1's pull-up drawn R-gated pfet next to VPWR, its R pin (li1
  only) was closed in by Y's met1 and OpenROAD's detailed router found no
  access point for stages 1 and 2 (DRT-0073). The cell's pull-up now has
  the state-gated pfet next to VPWR and the R-gated pfet next to Y, which
  places R elsewhere, and the block routes (design review DR35).

A 34-site core, the block's size before step 7, also routed clean in a
trial. We kept two more sites so that the router has room.

The routed wires, coupling included, add 1.1 to 2.5 fF to each stage output
and 0.7 to 3.0 fF to each acknowledge. a3, which also runs to inv_2, has
the most. The join's output carries 0.5 fF and each acknowledge port 1.3 to
1.8 fF. These are the sums of the capacitances that Magic's extraction puts
on each net at the top level (the netlist of `make tokens`, 2026-12-21).

## Handshake testbench

`block/tb_pipeline.v` runs the pipeline on the cells' Verilog models in
Icarus Verilog between `block/handshake_env.v`, a four-phase sender and
three receivers, and `block/bundled_data.v`, a behavioural data latch for
each stage that loads as the stage's request rises (in_ack and out_req at
the ends). The sender sends 12 tokens, each with its own value. Each
receiver reads the data as out_req rises and answers and withdraws after
its own delay.

| receiver | answers and withdraws after | last to answer | last to withdraw |
|---|---|---|---|
| a | 1 step | tokens 3, 6, 9, 12 | tokens 2, 5, 8, 11 |
| b | 2 steps | tokens 1, 4, 7, 10 | tokens 3, 6, 9, 12 |
| c | 3 steps | tokens 2, 5, 8, 11 | tokens 1, 4, 7, 10 |

The receiver whose turn it is takes three steps more, so each is the last
to answer and the last to withdraw in turn. Receiver b holds back its
answer to token 4 for the 200 ns stall instead. The step is 1 ns here.

Every send, every receive and every edge of each acknowledge is printed as
an `HS` line, and `python3 -m egmull.block.handshake check` fails the trace
on any of these:

- a token lost, duplicated, reordered or unexpected at any one receiver
- a receiver's acknowledges other than one rise and one fall for each of
  its receives, in order and after the receive
- a token that reaches a receiver before every receiver has withdrawn its
  acknowledge of the token before
- a protocol error seen by the environment (out_req rising before every
  acknowledge has fallen or falling before every one has risen, in_ack
  against in_req)
- an end line that does not count every token at every receiver
- a hang, which is either more than 40 transitions a token on the six
  handshake wires (a clean token makes 12, and the run stops with an
  `HS hang` line) or a run that ends without its end line

A garbled line, including the receive line of the one-receiver bench,
fails the trace before it is judged.

The environment holds the reset for 10 ns with in_req and every
acknowledge low, which clears each stage and the join, and starts once
in_ack and out_req are low. Nothing is forced. Icarus ignores the models'
`specify` delays, so the cells switch in zero time here.

While token 4 waits at the output, token 5 sits in stage 2 and token 6 is
requested but not acknowledged. A four-phase Muller pipeline holds one
token for every two stages, so token 6 is the last one sent before token 5
is received, and `tests/test_handshake.py` asserts exactly that. The same
tests run the bench with the join's B and C moved to out_ack_a, which
fails with protocol errors on receivers b and c, and with ack3 on its own
stage, which loses tokens at every receiver.

## Tokens at transistor level

`make tokens` extracts the routed GDS with Magic (`block/extract.tcl`,
cells kept as subcircuits, every coupling capacitance kept) and runs
`benches/tokens_pipeline.sp` at tt_025C_0v50 and ss_n40C_0v50, one ngspice
process on one thread each, two at a time. The same environment and data
latches run inside ngspice through d_cosim (`benches/tokens_cosim.v`), and
drive the three acknowledge ports with 100 ps edges. They read in_ack,
out_req and the inner stage nodes, and every node is read at 30 % and 70 %
of the supply with hysteresis. `python3 -m egmull.block.tokens` finds the
stage nodes by following the chain of c2r_1 in the extracted netlist, and
fails unless every stage's R is on the reset port, in_ack and out_req are
driven as the port table says, and stage 4's B is the c3_1 join of the
three acknowledge ports through an inv_1. The run starts from the reset
that the environment drives through d_cosim, with no `.ic`.

The environment's step is 1/100 of a stage delay (3.5 ns at tt, 350 ns at
ss), and the receivers' delays are the steps of the table above. Token 4
is held for 30 stage delays (10.5 us at tt, 1.05 ms at ss). The run stops
at 120 stage delays, and the last handshake ends near 100. The cycle time
is taken at half the supply over output requests 6 to 12, when the
pipeline runs at its own pace after the stall. That span holds two whole
turns of the receivers. The port drivers delay every output request by the
same time, so their lag drops out of the cycle. The forward latency is the
first token's, from in_req rising to out_req rising through the empty
pipeline.

| corner | handshakes | cycle time | forward latency | ngspice |
|---|---|---|---|---|
| tt_025C_0v50 | 12 of 12 at each receiver, trace passes | 1.944 us | 1.446 us | 18.6 s |
| ss_n40C_0v50 | 12 of 12 at each receiver, trace passes | 186.1 us | 136.1 us | 20.3 s |

(`make tokens`, 2026-12-21, on the shared 8-core machine while the keeper
study, the kit comparison and the router's work ran beside it. The whole of
`make tokens` took 39 s, the block's extraction included.)

With a single receiver and the out_ack port the cycle was 1.632 us at tt
and 161.0 us at ss, so the join costs 19 % of the cycle at tt and 16 % at
ss. Stage 4's loop now runs through ack3, inv_2, the receivers, the join
and ack4, and it has become the slowest loop of the pipeline. The forward
latency does not pass the join and fell from 1.506 to 1.446 us at tt with
the new placement's lighter stage outputs. With c2_1 stages and no reset
the cycle was 1.454 us at tt and 142.8 us at ss. c2r_1's Y rises through
two pfets in series, each in two fingers, which put its rise at 330 ns
against c2_1's 296 ns in the estimate's chain of step 7, so the reset cost
the pipeline 13 % of its cycle at tt and 14 % at ss. With one finger each
(the cell's first drawing) the cost was 56 and 60 % (design review DR37).

The run used to stop at 200 stage delays, more than half of it idle after
the last handshake. Every time step is held to tmax (1/30 of a stage delay),
so the idle part cost as much as the handshakes. In step 7, with the stop at
120, the ss run made 12,711 Newton iterations against 17,162 with the stop
at 200, and its analysis time was the same within the machine's noise (3.5 s
against 3.5 to 4.5 s in `rusage`, with about 7 s of model loading on top).

### Hand estimate of the cycle

The cycle is set by the slower of two loops. In the middle of a Muller
pipeline two neighbouring stages both rise, the acknowledge of the first
falls, both fall and the acknowledge rises, so
T_inner = 2 (t_rise + t_fall) of c2r_1 + t_fall + t_rise of inv_1. Stage 4's
loop leaves the block: stage 4 rises on B, ack3 falls, inv_2 raises
out_req, the last receiver answers, the join rises and ack4 falls, and the
same again with every edge turned. Its T_output is the rise and fall of
stage 4, ack3, inv_2, the join and ack4, and the receivers' own time (10
steps a cycle, 35 ns at tt).

`benches/tokens_estimate.sp` measures these delays on signoff's extracted
cells at tt_025C_0v50, with no routing. The inner chain has the block's
fan-out (each C-element drives the next one's A and an inverter, each
inverter a C-element's B, and the measured inverter also an inv_2, as ack3
does). The output chain is the join, ack4, stage 4 on B, ack3 with stage
3's B and inv_2 as its load, and inv_2 into no load. The three
acknowledges switch with 100 ps edges, and each is the last input once in
each direction. The join's rise and fall are the means of the three.

| delay | tt_025C_0v50 |
|---|---|
| c2r_1 rise, on A | 315.5 ns |
| c2r_1 fall, on A | 323.6 ns |
| inv_1 rise, inner | 81.9 ns |
| inv_1 fall, inner | 164.5 ns |
| T_inner = 2 x (315.5 + 323.6) + 81.9 + 164.5 | 1525 ns |
| stage 4 rise and fall, on B | 192.2 and 297.0 ns |
| ack3 rise and fall | 77.0 and 124.5 ns |
| inv_2 rise and fall | 55.7 and 65.5 ns |
| join rise and fall | 252.2 and 423.6 ns |
| ack4 rise and fall | 77.3 and 125.2 ns |
| receivers | 35.0 ns |
| T_output | 1725 ns |

(The estimate deck in the same `make tokens` run, on the cells as
`make lib` extracted them.)

The routed block's 1944 ns is 1.127 times the estimate, which is now
stage 4's loop. The routing's capacitance, which the chains lack, accounts
for part of the gap. `make tokens` fails when the ratio leaves 0.75 to
1.33, which catches a factor of 2 or a missing pair of edges. With a single
receiver the ratio was 1.071 (1632 against 1525 ns), and the ss estimate
(a probe of step 6 with the deck's times scaled by 100) is not part of the
bench.

## Static timing

OpenSTA cannot time the block itself. It breaks each handshake loop at a
stage's A to Y arc whatever it is told, and with dynamic loop breaking it
reads the stages behind a break at zero delay (design review DR23 and
DR26). `make sta` therefore times a loop-free view that `python3 -m
egmull.block.sta view` writes from `block/pipeline.v`. Each stage's B is an
input port of its own, and each acknowledge net stays on its inverter as an
output port that carries the B pin's capacitance. Each B port takes the
transition that STA finds on its acknowledge net (four passes). in_req and
the three acknowledge ports have the bench's 100 ps edge and reset is held
at 0. The spares' arcs are disabled as constants by tie_1's LO, which the
reader accepts because no spare is on a loop. The join is left as it is,
since its inputs are ports.

`block/sta.tcl` reports the forward latency (in_req to out_req through the
four stages' A to Y arcs, ack3 and inv_2), stage 2's loop (stage 2's B
through stage 2, stage 3's A to Y and ack2) and stage 4's loop through the
join. That loop leaves the block at out_req, so it is timed in two parts:
from stage 4's B port through stage 4, ack3 and inv_2 to out_req, and from
each acknowledge port through its own arc of the join and ack4 to a4. The
output loop below adds the first part to the slowest of the three join
arcs. The reader fails on a disabled edge of a loop (the join's arcs and
inv_2 count), a zero-delay arc, a path through other pins than expected, or
a missing or unparsed report, including any one of the six join paths.

| corner | latency, in_req rising | latency, in_req falling | stage 2 loop, B rising | stage 2 loop, B falling | output loop, B rising | output loop, B falling |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.867 ns | 1.025 ns | 0.450 ns | 0.520 ns | 0.496 ns | 0.704 ns |
| tt_025C_0v50 | 1226 ns | 1383 ns | 645.1 ns | 691.2 ns | 717.1 ns | 940.8 ns |
| ss_n40C_0v50 | 112.9 us | 141.5 us | 60.6 us | 70.1 us | 60.1 us | 98.1 us |
| sf_n40C_0v50 | 179.2 us | 274.0 us | 93.2 us | 139.4 us | 69.5 us | 198.5 us |
| fs_125C_0v50 | 232.4 ns | 102.6 ns | 147.6 ns | 35.5 ns | 195.1 ns | 53.8 ns |

(`make sta`, 2026-12-21, on the committed Liberty. It takes about a
second.)

The output loop is the slower at every corner, as in the tokens run. At tt,
ss and sf its falling half is the larger, because it carries the join's
fall (out_ack_a falling to a4 takes 509.7 ns at tt, against 361.8 ns
rising).

The path sums were checked once against the tables: with the c2_1 stages
of step 6 at tt_025C_1v80, the six arcs of the rising latency read from
the Liberty at the slews and loads that OpenSTA printed add up to
0.79247 ns, against its 0.7925 ns.

At tt, 0.5 V the rising latency is 0.848 times the tokens run's 1446 ns,
and the output loop (717.1 + 940.8 ns), one cycle of stage 4, is 0.853
times its 1944 ns cycle. `make sta` compares the slower of the two loops
with the tokens cycle and fails outside 0.67 to 1.5, which catches a lost
or doubled stage or loop pass. The view has no wiring capacitance and no
receivers' time, and the ports' 100 ps edges lie below the 0.5 V tables of
stage 1's A arc and, at ss and sf, of the join's arcs, so OpenSTA
extrapolates those. At fs the tables hold negative delays where the output
moves before a slow input reaches half the supply (design review DR34),
and the reader fails only on a zero delay.

## Limits of these runs

- Only tt and ss at 0.5 V are run at transistor level. The skews and the
  supply below 0.5 V are not.
- The reset is released with in_req and every acknowledge low and held for
  several clearing pulses. A release racing an input edge is judged only by
  the cell's own recovery and removal tables, not by these runs.
- In the tokens run the acknowledges are low from the start, so the join
  is never high when the reset is released. That case is covered by the
  argument above and by the Icarus testbench at zero delay only.
- The join holds its level with its inputs apart for the whole stall (two
  acknowledges up for 10.5 us at tt and 1.05 ms at ss). It does so at tt
  and ss, but c3_1's own keeper margin and hold rows are still pending in
  signoff, and fs, where leakage fights the keeper hardest, is not run.
- The fork of out_req lies outside the block. The benches give every
  receiver the same out_req, and the join waits for each acknowledge
  whatever the skew between the receivers.
- The spares and tie_1 only hold still in these runs. tie_1's LO is
  checked by LVS, and ngspice holds it at its DC level. Nothing loads HI.
- The block is timed by these runs and by OpenSTA on its loop-free view.
  signoff's routed check does not judge timing, antennas or density.
