# The routed block: a four-stage Muller pipeline

The block proves the library's cells in a placed and routed design. It is a
four-stage four-phase Muller pipeline (`block/pipeline.v`), in which stage
i is an egmull__c2r_1 of the previous stage's output and the next stage's
output inverted by an egmull__inv_1. The ports are the two handshakes and a
reset, and the two handshake outputs are driven off the block by cells of
drive 2.

| port | direction | meaning |
|---|---|---|
| reset | in | clears every stage while high |
| in_req | in | request from the sender |
| in_ack | out | acknowledge to the sender, stage 1's output through buf_2 |
| out_req | out | request to the receiver, stage 4's output through ack3 and inv_2 |
| out_ack | in | acknowledge from the receiver |

Every cell of the library is used, each for its own reason:

| cell | instances | use |
|---|---|---|
| c2r_1 | 4 | the stages, each cleared by the reset port |
| c2_1 | 1 | a spare C-element |
| inv_1 | 5 | the four acknowledge inverters, and a spare |
| buf_2 | 1 | drives in_ack from stage 1 |
| inv_2 | 1 | drives out_req from a3, the acknowledge of stage 3 |
| tie_1 | 1 | LO holds the spares' inputs, and HI is left open |
| tap_1 | 6 | well taps, placed by tapcell |
| fill_2, fill_1 | 19, 9 | fillers, placed by filler_placement, the wider first |

## Reset

Every stage takes the reset. While it is high the sender holds in_req low
and the receiver out_ack low, so stage i sees A low from the stage before
and B high from the empty stage after. Its inputs differ, so a C-element
without a reset would keep whatever level it powered up with, and a stage
cleared by its neighbours alone is not possible in this pipeline. With
c2r_1 each Y is low under the reset and each state node is set high by the
keeper, so the release leaves every stage empty. The environment holds the
reset for four stage delays (1.4 us at tt, 140 us at ss), about three times
c2r_1's shortest clearing pulse (0.44 us at tt and 41.3 us at ss in its
Liberty), and then waits for in_ack and out_req to be low before it sends.

## Port drivers

Without drivers, stage 1's and stage 4's outputs would carry whatever the
sender and receiver hang on in_ack and out_req, and every edge of those
stages would slow with it. buf_2 keeps the sense of in_ack. For out_req we
take a3, which ack3 already makes as stage 4's output inverted, so one inv_2
restores the sense. Neither port changes sense, so the environment and the
benches are unchanged in logic, but each port now lags its stage: in_ack by
a buf_2 delay, out_req by an inv_1 and an inv_2 delay.

The lag is harmless to the handshake, which waits for every edge. The data
latches of the benches load stage 1 as in_ack rises and stage 4 as out_req
rises, later than the stage outputs. The data they copy still holds, because
the sender keeps its data until in_ack falls, and stage 3 cannot take the
next token before out_ack has answered out_req.

The drivers add load inside the pipeline. a3 now drives inv_2 as well as
stage 3's B, which makes it the most loaded acknowledge, and the hand
estimate below loads its inverter the same way.

## Spares and tie

No input of the pipeline itself is constant. A stage with one C-element
input held would latch its first edge for good, so tie_1 has no place in the
handshake. It holds the inputs of a spare inv_1 and a spare c2_1, placed so
that a metal-only change can fix an acknowledge of the wrong sense, add an
inversion or join a second acknowledge. The inputs go to tie_1's LO rather
than to VGND, to keep the gates off the rail. The spare C-element is the
block's only c2_1 now that the stages need a reset. In step 6 a spare c2_1
cost about 8 % more CPU time in the ngspice run at ss_n40C_0v50, which we
accept here.

## Place and route

`make block` runs `block/flow.tcl` in OpenROAD from LEF alone (no Liberty,
so ORD-2011 is expected) and streams the GDS with `block/stream.py`
(klayout.db), putting the cells' own GDS in place of their abstracts.

- Die 20.24 x 24.48 um (495.5 um2), core 16.56 x 16.32 um (36 sites by 4
  rows). The logic cells take 91 of the 144 sites.
- Tracks from the kit's tech LEF, as the template states them.
- Six egmull__tap_1. tapcell runs at 7 um so that every row has a tap (at
  14 um, row 1 of a 15.64 um core had none), and no cell is more than
  13.8 um from its row's tap.
- `filler_placement {egmull__fill_2 egmull__fill_1}` fills the rest, so a
  fill_1 stands only where one site is left.
- 47 instances. met1 followpins, 1.6 um straps on met4 and met5, signal
  routing on met1 to met3, pins on met3. Detailed routing ends with 0
  violations, and the flow fails on any. The flow and the stream take
  about 4 s, and Magic's extraction 2 s.
- signoff's routed check passes: all nine row cells as now drawn, DRC with
  KLayout and Magic, LVS with 92 devices
  (`signoff run signoff/egmull.toml --only routed`, 8 s).
- With c2r_1's pull-up drawn R-gated pfet next to VPWR, its R pin (li1
  only) was closed in by Y's met1 and OpenROAD's detailed router found no
  access point for stages 1 and 2 (DRT-0073). The cell's pull-up now has
  the state-gated pfet next to VPWR and the R-gated pfet next to Y, which
  places R elsewhere, and the block routes (design review DR35).

A 34-site core, the block's size before this change, also routed clean in a
trial. We kept two more sites so that the router has room.

The routed wires, coupling included, add 1.5 to 2.7 fF to each stage output
and 1.0 to 3.0 fF to each acknowledge. a3, which also runs to inv_2, has the
most. These are the sums of the capacitances that Magic's extraction puts on
each net at the top level.

## Handshake testbench

`block/tb_pipeline.v` runs the pipeline on the cells' Verilog models in
Icarus Verilog between `block/handshake_env.v`, a four-phase sender and
receiver, and `block/bundled_data.v`, a behavioural data latch for each
stage that loads as the stage's request rises (in_ack and out_req at the
ends). The sender sends 12 tokens, each with its own value, and the receiver
holds back the acknowledge of token 4 for 200 ns. Every send and receive is
printed as an `HS` line, and `python3 -m egmull.block.handshake check` fails the
trace on a lost, duplicated, reordered or unexpected token, on a protocol
error seen by the environment, and on a hang. A hang is either more than 40
transitions a token on the four handshake wires (the run stops with an
`HS hang` line) or a run that ends without its end line (a deadlock stops
every event).

The environment holds the reset for 10 ns with in_req and out_ack low, which
clears each stage, and starts once in_ack and out_req are low. Nothing is
forced. Icarus ignores the models' `specify` delays, so the cells switch in
zero time here.

While token 4 waits at the output, token 5 sits in stage 2 and token 6 is
requested but not acknowledged. A four-phase Muller pipeline holds one token
for every two stages, and `tests/test_handshake.py` asserts exactly that.

## Tokens at transistor level

`make tokens` extracts the routed GDS with Magic (`block/extract.tcl`,
cells kept as subcircuits, every coupling capacitance kept) and runs
`benches/tokens_pipeline.sp` at tt_025C_0v50 and ss_n40C_0v50, one ngspice
process on one thread each, two at a time. The same environment and data
latches run inside ngspice through d_cosim (`benches/tokens_cosim.v`). They
read in_ack, out_req and the inner stage nodes, and every node is read at
30 % and 70 % of the supply with hysteresis. `python3 -m egmull.block.tokens`
finds the stage nodes by following the chain of c2r_1 in the extracted
netlist, and fails unless every stage's R is on the reset port and in_ack and
out_req are driven as the table above says. The run starts from the reset
that the environment drives through d_cosim, with no `.ic`.

The environment answers each edge after 1/100 of a stage delay and holds
token 4 for 30 stage delays (3.5 ns and 10.5 us at tt, 350 ns and 1.05 ms at ss).
The run stops at 120 stage delays, and the last handshake ends near 90. The
cycle time is taken at half the supply over output requests 6 to 12, when
the pipeline runs at its own pace after the stall. The port drivers delay
every output request by the same time, so their lag drops out of the cycle.
The forward latency is the first token's, from in_req rising to out_req
rising through the empty pipeline.

| corner | handshakes | cycle time | forward latency | ngspice |
|---|---|---|---|---|
| tt_025C_0v50 | 12 of 12, trace passes | 1.642 us | 1.549 us | 28.1 s |
| ss_n40C_0v50 | 12 of 12, trace passes | 162.2 us | 146.4 us | 30.2 s |

(`make tokens`, 2026-12-21, on the shared 8-core machine while signoff ran
beside it. The whole of `make tokens` took about 40 s.)

With c2_1 stages and no reset the cycle was 1.454 us at tt and 142.8 us at
ss. c2r_1's Y rises through two pfets in series, each in two fingers, which
puts its rise at 330 ns against c2_1's 296 ns in the estimate's chain, so
the reset costs the pipeline 13 % of its cycle at tt and 14 % at ss. With
one finger each (the cell's first drawing) the cost was 56 and 60 %
(design review DR37).

The run used to stop at 200 stage delays, more than half of it idle after
the last handshake. Every time step is held to tmax (1/30 of a stage delay),
so the idle part cost as much as the handshakes. With the stop at 120 the ss
run makes 12,711 Newton iterations against 17,162 for the block before this
change, and its analysis time is the same within the machine's noise (3.5 s
against 3.5 to 4.5 s in `rusage`, with about 7 s of model loading on top).

### Hand estimate of the cycle

In the middle of a Muller pipeline with an eager sender and receiver, the
cycle is set by two neighbouring stages: both rise, the acknowledge of the
first falls, both fall, the acknowledge rises. That is
T = 2 (t_rise + t_fall) of c2r_1 + t_fall + t_rise of inv_1.
`benches/tokens_estimate.sp` measures those delays on signoff's extracted
cells at tt_025C_0v50, in a chain with the block's fan-out (each C-element
drives the next one's A and an inverter, each inverter a C-element's B) and
no routing. The measured inverter also drives an inv_2, as ack3 does.

| delay | tt_025C_0v50 |
|---|---|
| c2r_1 rise | 330.0 ns |
| c2r_1 fall | 340.4 ns |
| inv_1 rise | 86.0 ns |
| inv_1 fall | 170.8 ns |
| T = 2 x (330.0 + 340.4) + 86.0 + 170.8 | 1598 ns |

The routed block's 1642 ns is 1.028 times the estimate. The routing's
capacitance, which the chain lacks, accounts for a few percent. `make tokens`
fails when the ratio leaves 0.75 to 1.33, which catches a factor of 2 or a
missing pair of edges. With c2_1 stages the ratio was 1.019 (1454 against
1426 ns), and the ss estimate (a probe of step 6 with the deck's times
scaled by 100) is not part of the bench.

## Static timing

OpenSTA cannot time the block itself. It breaks each handshake loop at a
stage's A to Y arc whatever it is told, and with dynamic loop breaking it
reads the stages behind a break at zero delay (design review DR23 and
DR26). `make sta` therefore times a loop-free view that `python3 -m
egmull.block.sta view` writes from `block/pipeline.v`. Each stage's B is an
input port of its own, and each acknowledge net stays on its inverter as an
output port that carries the B pin's capacitance. Each B port takes the
transition that STA finds on its acknowledge net (four passes). in_req and
out_ack have the bench's 100 ps edge and reset is held at 0.
`block/sta.tcl` reports the forward latency (in_req to out_req through the
four stages' A to Y arcs, ack3 and inv_2) and one stage's loop (stage 2's B
through stage 2, stage 3's A to Y and ack2), and the reader fails on a
disabled loop edge, a zero-delay arc, or a missing or unparsed report.

| corner | latency, in_req rising | latency, in_req falling | loop, B rising | loop, B falling |
|---|---|---|---|---|
| tt_025C_1v80 | 0.902 ns | 1.062 ns | 0.465 ns | 0.537 ns |
| tt_025C_0v50 | 1287 ns | 1456 ns | 672.2 ns | 725.1 ns |
| ss_n40C_0v50 | 118.8 us | 149.4 us | 63.2 us | 73.8 us |
| sf_n40C_0v50 | 188.7 us | 288.0 us | 97.2 us | 146.2 us |
| fs_125C_0v50 | 241.4 ns | 107.0 ns | 151.9 ns | 36.5 ns |

(`make sta`, 2026-12-21, on the committed Liberty; the run takes under a
second.)

The path sums were checked once against the tables: with the c2_1 stages
of step 6 at tt_025C_1v80, the six arcs of the rising latency read from
the Liberty at the slews and loads that OpenSTA printed add up to
0.79247 ns, against its 0.7925 ns.

At tt, 0.5 V the rising latency is 0.831 times the tokens run's 1549 ns,
and the two loop delays, one cycle of a four-phase stage, are 0.851 times
its 1642 ns cycle. `make sta` fails outside 0.67 to 1.5, which catches a
lost or doubled stage or loop pass. The view has no wiring capacitance and
in_req's 100 ps edge lies below every 0.5 V table, so OpenSTA extrapolates
stage 1's A arc. At fs the tables hold negative delays where the output
moves before a slow input reaches half the supply (design review DR34), and
the reader fails only on a zero delay.

## Limits of these runs

- Only tt and ss at 0.5 V are run at transistor level. The skews and the
  supply below 0.5 V are not.
- The reset is released with in_req and out_ack low and held for several
  clearing pulses. A release racing an input edge is judged only by the
  cell's own recovery and removal tables, not by these runs.
- The spares and tie_1 only hold still in these runs. tie_1's LO is
  checked by LVS, and ngspice holds it at its DC level. Nothing loads HI.
- The block is timed by these runs and by OpenSTA on its loop-free view.
  signoff's routed check does not judge timing, antennas or density.
