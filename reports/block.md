# The routed block: a four-stage Muller pipeline

The block proves release 1's cells in a placed and routed design. It is a
four-stage four-phase Muller pipeline (`block/pipeline.v`): stage i is an
egmull__c2_1 of the previous stage's output and the next stage's output
inverted by an egmull__inv_1. The ports are the two handshakes.

| port | direction | meaning |
|---|---|---|
| in_req | in | request from the sender |
| in_ack | out | acknowledge to the sender (stage 1's output) |
| out_req | out | request to the receiver (stage 4's output) |
| out_ack | in | acknowledge from the receiver |

c2_1 has no reset, so every bench starts the pipeline empty by its own
means (see below). A C-element with reset, c2r_1, is a release 2 cell.

## Place and route

`make block` runs `block/flow.tcl` in OpenROAD from LEF alone (no Liberty
yet, so ORD-2011 is expected) and streams the GDS with `block/stream.py`
(klayout.db), putting the cells' own GDS in place of their abstracts.

- Die 19.32 x 24.48 um, core 15.64 x 16.32 um (34 sites by 4 rows), 38 %
  of the core in logic cells.
- Tracks from the kit's tech LEF, as the template states them.
- Six egmull__tap_1 (tapcell at 7 um, so that every row has a tap; at
  14 um row 1 had none), 78 egmull__fill_1, 8 logic cells: 92 instances.
- met1 followpins, 1.6 um straps on met4 and met5, signal routing on met1
  to met3, pins on met3. Detailed routing ends with 0 violations, and the
  flow fails on any.
- signoff's routed check passes: every row cell as now drawn, DRC with
  KLayout and Magic, LVS with 64 devices
  (`signoff run signoff/egmull.toml --only routed`, 2026-12-20, 8-core
  machine).

The routed wires add 0.5 to 3.6 fF to each stage net (Magic's extraction,
coupling included), and out_req has the most.

## Handshake testbench

`block/tb_pipeline.v` runs the pipeline on the cells' Verilog models in
Icarus Verilog between `block/handshake_env.v`, a four-phase sender and
receiver, and `block/bundled_data.v`, a behavioural data latch for each
stage that loads as the stage's output rises. The sender sends 12 tokens,
each with its own value, and the receiver holds back the acknowledge of
token 4 for 200 ns. Every send and receive is printed as an `HS` line, and
`python3 -m egmull.handshake check` fails the trace on a lost, duplicated,
reordered or unexpected token, on a protocol error seen by the environment,
and on a hang. A hang is either more than 40 transitions a token on the
four handshake wires (the run stops with an `HS hang` line) or a run that
ends without its end line (a deadlock stops every event). The bench starts
by holding every acknowledge low for 0.5 ns with in_req low, which clears
each stage.

While token 4 waits at the output, token 5 sits in stage 2 and token 6 is
requested but not acknowledged. A four-phase Muller pipeline holds one token
for every two stages, and `tests/test_handshake.py` asserts exactly that.

## Tokens at transistor level

`make tokens` extracts the routed GDS with Magic (`block/extract.tcl`,
cells kept as subcircuits, every coupling capacitance kept) and runs
`benches/tokens_pipeline.sp` at tt_025C_0v50 and ss_n40C_0v50, one ngspice
process on one thread each. The same environment and data latches run
inside ngspice through d_cosim (`benches/tokens_cosim.v`). They read the
inner stage nodes, found by following the C-element chain in the extracted
netlist, and every node is read at 30 % and 70 % of the supply with
hysteresis. `.ic` starts the four stage outputs at 0. The environment
answers each edge after 1/100 of a stage delay and holds token 4 for 30
stage delays (3 ns and 9 us at tt, 300 ns and 0.9 ms at ss). The cycle
time is taken at half the supply over output requests 6 to 12, when the
pipeline runs at its own pace after the stall.

| corner | handshakes | cycle time | ngspice |
|---|---|---|---|
| tt_025C_0v50 | 12 of 12, trace passes | 1.416 us | 17 s |
| ss_n40C_0v50 | 12 of 12, trace passes | 138.1 us | 17 s |

(`make tokens`, 2026-12-20, 8-core machine, three processes at once.)

### Hand estimate of the cycle

In the middle of a Muller pipeline with an eager sender and receiver, the
cycle is set by two neighbouring stages: both rise, the acknowledge of the
first falls, both fall, the acknowledge rises. That is
T = 2 (t_rise + t_fall) of c2_1 + t_fall + t_rise of inv_1.
`benches/tokens_estimate.sp` measures those delays on signoff's extracted
cells at tt_025C_0v50, in a chain with the block's fan-out (each C-element
drives the next one's A and an inverter, each inverter a C-element's B) and
no routing.

| delay | tt_025C_0v50 |
|---|---|
| c2_1 rise | 295.6 ns |
| c2_1 fall | 295.0 ns |
| inv_1 rise | 59.9 ns |
| inv_1 fall | 141.9 ns |
| T = 2 x (295.6 + 295.0) + 59.9 + 141.9 | 1383 ns |

The routed block's 1416 ns is 1.024 times the estimate. The routing's
capacitance, which the chain lacks, accounts for a few percent. `make
tokens` fails when the ratio leaves 0.75 to 1.33, which catches a factor
of 2 or a missing pair of edges. A probe with the same chain at
ss_n40C_0v50 gave 2 x (27.1 + 29.9) + 5.8 + 14.1 = 134 us against the
block's 138 us, but the ss estimate is not part of the bench.

## Limits of these runs

- Only tt and ss at 0.5 V are run at transistor level. The skews and the
  supply below 0.5 V are not.
- The pipeline has no reset. Both benches start it empty (Verilog forces
  the acknowledges, ngspice sets `.ic`), which a user's block would need a
  c2r_1 for.
- The block is timed only by these runs. signoff's routed check does not
  judge timing, antennas or density.
