# The routed block: a four-stage Muller pipeline

The block proves release 1's cells in a placed and routed design. It is a
four-stage four-phase Muller pipeline (`block/pipeline.v`), in which stage
i is an egmull__c2_1 of the previous stage's output and the next stage's
output inverted by an egmull__inv_1. The ports are the two handshakes, and the two
outputs are driven off the block by cells of drive 2.

| port | direction | meaning |
|---|---|---|
| in_req | in | request from the sender |
| in_ack | out | acknowledge to the sender, stage 1's output through buf_2 |
| out_req | out | request to the receiver, stage 4's output through ack3 and inv_2 |
| out_ack | in | acknowledge from the receiver |

Every release 1 cell is used, each for its own reason:

| cell | instances | use |
|---|---|---|
| c2_1 | 4 | the stages |
| inv_1 | 5 | the four acknowledge inverters, and a spare |
| buf_2 | 1 | drives in_ack from stage 1 |
| inv_2 | 1 | drives out_req from a3, the acknowledge of stage 3 |
| tie_1 | 1 | LO holds the spare inverter's input, and HI is left open |
| tap_1 | 6 | well taps, placed by tapcell |
| fill_2, fill_1 | 27, 6 | fillers, placed by filler_placement, the wider first |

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

## Spare inverter and tie

No input of the pipeline itself is constant. A stage with one C-element
input held would latch its first edge for good, so tie_1 has no place in the
handshake. It holds the input of a spare inv_1, placed so that a metal-only
change can fix an acknowledge of the wrong sense or add an inversion. The
input goes to tie_1's LO rather than to VGND, to keep the gate off the rail.
A spare c2_1 was tried first. With its 13 transistors the ngspice run at
ss_n40C_0v50 took about 8 % more CPU time than the bench before this change,
even with the shorter run described below, so the spare is an inverter.

## Place and route

`make block` runs `block/flow.tcl` in OpenROAD from LEF alone (no Liberty,
so ORD-2011 is expected) and streams the GDS with `block/stream.py`
(klayout.db), putting the cells' own GDS in place of their abstracts.

- Die 20.24 x 24.48 um (495.5 um2), core 16.56 x 16.32 um (36 sites by 4
  rows). The logic cells take 78 of the 144 sites.
- Tracks from the kit's tech LEF, as the template states them.
- Six egmull__tap_1. tapcell runs at 7 um so that every row has a tap (at
  14 um, row 1 of a 15.64 um core had none), and no cell is more than
  13.8 um from its row's tap.
- `filler_placement {egmull__fill_2 egmull__fill_1}` fills the rest, so a
  fill_1 stands only where one site is left.
- 51 instances. met1 followpins, 1.6 um straps on met4 and met5, signal
  routing on met1 to met3, pins on met3. Detailed routing ends with 0
  violations, and the flow fails on any. The flow and the stream take
  about 4 s, and Magic's extraction 2 s.
- signoff's routed check passes: all eight row cells as now drawn, DRC with
  KLayout and Magic, LVS with 86 devices
  (`signoff run signoff/egmull.toml --only routed`, 7 s).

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
printed as an `HS` line, and `python3 -m egmull.handshake check` fails the
trace on a lost, duplicated, reordered or unexpected token, on a protocol
error seen by the environment, and on a hang. A hang is either more than 40
transitions a token on the four handshake wires (the run stops with an
`HS hang` line) or a run that ends without its end line (a deadlock stops
every event).

The bench starts by holding every acknowledge low for 0.5 ns with in_req
low, which clears each stage. out_req, being a3 inverted, is high while a3
is held, and the environment starts only once it has fallen. Icarus ignores
the models' `specify` delays, so the cells switch in zero time here.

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
30 % and 70 % of the supply with hysteresis. `python3 -m egmull.tokens`
finds the stage nodes by following the C-element chain in the extracted
netlist, and fails unless in_ack and out_req are driven as the table above
says. `.ic` starts the four stage outputs at 0.

The environment answers each edge after 1/100 of a stage delay and holds
token 4 for 30 stage delays (3 ns and 9 us at tt, 300 ns and 0.9 ms at ss).
The run stops at 120 stage delays, and the last handshake ends near 90. The
cycle time is taken at half the supply over output requests 6 to 12, when
the pipeline runs at its own pace after the stall. The port drivers delay
every output request by the same time, so their lag drops out of the cycle.

| corner | handshakes | cycle time | ngspice |
|---|---|---|---|
| tt_025C_0v50 | 12 of 12, trace passes | 1.454 us | 14.5 s |
| ss_n40C_0v50 | 12 of 12, trace passes | 142.8 us | 14.4 s |

(`make tokens`, 2026-12-21, on the shared 8-core machine. The whole of
`make tokens` took 26 s.)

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
T = 2 (t_rise + t_fall) of c2_1 + t_fall + t_rise of inv_1.
`benches/tokens_estimate.sp` measures those delays on signoff's extracted
cells at tt_025C_0v50, in a chain with the block's fan-out (each C-element
drives the next one's A and an inverter, each inverter a C-element's B) and
no routing. The measured inverter also drives an inv_2, as ack3 does.

| delay | tt_025C_0v50 |
|---|---|
| c2_1 rise | 295.7 ns |
| c2_1 fall | 295.1 ns |
| inv_1 rise | 78.5 ns |
| inv_1 fall | 166.3 ns |
| T = 2 x (295.7 + 295.1) + 78.5 + 166.3 | 1426 ns |

The routed block's 1454 ns is 1.019 times the estimate. The routing's
capacitance, which the chain lacks, accounts for a few percent. `make tokens`
fails when the ratio leaves 0.75 to 1.33, which catches a factor of 2 or a
missing pair of edges. A probe with the same chain at ss_n40C_0v50 (the
deck's times scaled by 100) gave 2 x (27.1 + 29.9) + 7.6 + 15.9 = 138 us
against the block's 142.8 us, but the ss estimate is not part of the bench.

## Limits of these runs

- Only tt and ss at 0.5 V are run at transistor level. The skews and the
  supply below 0.5 V are not.
- The pipeline has no reset. Both benches start it empty (Verilog forces
  the acknowledges, ngspice sets `.ic`), which a user's block would need a
  c2r_1 for.
- The spare inverter and tie_1 only hold still in these runs. tie_1's LO is
  checked by LVS, and ngspice holds it at its DC level. Nothing loads HI.
- The block is timed only by these runs. signoff's routed check does not
  judge timing, antennas or density.
