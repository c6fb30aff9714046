# egmull

A SKY130 library of asynchronous handshake cells (C-elements, a mutex,
inverters, a buffer, tie, tap and fill cells) that work at a 0.5 V supply.
Each cell comes from a hand-written CDL schematic; a Python generator places
its transistors and routes it with OR-Tools CP-SAT on a 12-track template
(`egmull/tech.py`), writes GDS with klayout.db, and one Magic batch saves the
`.mag` and writes the LEF abstract.  The cell is then signed off by
`signoff`, characterised from its extracted netlist, and used in a routed
block.

Release 1 is built: the template and site, the CDL reader, the placer and
router, the emitters, and the cells below.  Release 2 has begun with
c2r_1 and c3_1.

| cell | what | sites |
|---|---|---|
| `egmull__inv_1` | inverter | 4 |
| `egmull__inv_2` | inverter, twice inv_1's devices | 8 |
| `egmull__buf_2` | buffer, inv_1's devices into inv_2's | 10 |
| `egmull__tie_1` | constant outputs HI and LO | 4 |
| `egmull__c2_1` | two-input C-element | 9 |
| `egmull__c2r_1` | two-input C-element with an active-high reset R | 11 |
| `egmull__c3_1` | three-input C-element | 11 |
| `egmull__tap_1` | well tap | 1 |
| `egmull__fill_1`, `egmull__fill_2` | fillers | 1, 2 |

inv_2 and buf_2 keep inv_1's finger widths, because at 0.5 V the current
per width depends on the finger; the sizing runs are in `reports/sizing.md`.
tie_1 is a cross-coupled pair with a diode-connected nfet on LO, so no gate
sits on a rail and the pair has one DC solution.

c2_1 is the symmetric static form, chosen by the keeper study in
`reports/keeper-c2_1.md`.  Its weak feedback is a conditional keeper: each
keeper leg is cut by the input devices, so no edge of the output ever fights
a keeper.  The ratioed form, in which the output switches against an
always-on weak keeper, is not shipped, because in the study it never
switched at ss or sf, -40 C at 0.5 V (a keeper weak enough for a pfet_01v8
stack at -40 C cannot hold the state at fs, 125 C), and it needed 460 mV at
fs.

c2_1's stated minimum supply is **0.44 V, over mismatch**.  On the extracted
netlist it switches both ways within 1 ms and holds both levels within 10 %
of the rail for 1 ms at every step from 0.5 V down to 0.44 V, at the four
0.5 V corners and in each of 30 mismatch samples at sf, -40 C and at fs,
125 C.  One sample at sf fails at 0.43 V (its output rises too slowly).
Without mismatch the cell works down to 0.40 V.  signoff's rows
`c2_1_own_vmin` and `c2_1_own_vmin_mismatch` hold the supply in every
`.ci/run`, and `c2_1_own_vmin_mismatch_below`, 10 mV lower, fails and is
listed.

c2r_1 is c2_1 with its output inverter made a NOR of the state node and R,
so Y is low while R is high (`reports/keeper-c2r_1.md`).  The keeper legs
take their gates from Y, so under the reset the state node follows A and
B: when R falls, Y rises if both are high and stays low otherwise.  A
pipeline is released with each stage's inputs apart, which is why the reset
must set the state node and not only hold Y low.  The NOR's two series
pfets are each drawn in two fingers, so Y rises about as fast as c2_1's.
c2r_1's stated minimum supply is **0.44 V, over mismatch**, as c2_1's, with
R held low (rows `c2r_1_own_vmin` and `c2r_1_own_vmin_mismatch`; the row
10 mV below fails and is listed).  Its Liberty carries the R to Y arcs, R's
recovery and removal against the fall of A and of B, tables over both
pins' transitions, and R's minimum pulse width, a table over R's
transition, which the reset must meet: a shorter pulse pulls Y low and
lets it rise again.  Each table runs to the pins' max_transition.  The
constraints have no load index and are meant to hold at every load on Y
from 1 fF to the output's max_capacitance: recovery is taken at
max_capacitance, removal at 1 fF and the pulse width at both.  The bench
`reset_limits_c2r_1` simulates them at the tables' points at 1 fF, 20 fF
and max_capacitance, and at every falling transition of the delay tables
up to max_transition at the loads they are taken at.  Recovery and
removal are tables at the bottom, the middle and the top of the falling
index, and at fs_125C_0v50 at every point of it, since there a line
between the middle and the top asks too little.  They hold at every
corner (`reports/liberty.md`, section "The reset of c2r_1").

c3_1 is c2_1's symmetric form carried to three inputs: three-device
stacks, keeper legs of three parallel input devices in series with a
Y-gated device, and c2_1's output stage (`reports/keeper-c3_1.md`).  Its
stated minimum supply is **0.46 V, over mismatch**, 20 mV above its
siblings.  On the extracted netlist one sample at sf, -40 C rises too
slowly at 0.45 V, because Y's rise through the single output pfet sets the
limit there.  Without mismatch the cell works down to 0.40 V.  A form with
wider stack pfets and a second output pfet needed 20 mV less at schematic
level, at two more sites and 40 % more leakage, and the study keeps its
figures.  Rows `c3_1_own_vmin` and `c3_1_own_vmin_mismatch` hold the stated
supply, and the row 10 mV below fails and is listed.

The stated supplies are each C-element's own, with ideal 100 ps input
edges.  inv_1, inv_2 and buf_2 are held at 0.5 V only.  Under it, at fs,
125 C over mismatch, their low output fails, and a block built from them
can stall.

Each logic cell is characterised from its extracted netlist at the five
corners of the specification into `lib/egmull__CORNER.lib` (c2_1 as a
`statetable` with a `when` on each arc), and its Verilog model in `verilog/`
takes its `specify` delays from the typical 0.5 V tables
(`reports/liberty.md`).  Each input has a `max_transition` and each
output a `max_capacitance` within the range its tables cover; at ss, sf and
fs one transition index serves both edges.  Besides the locked rows, each
logic cell states its own rows in `cells/CELL/CELL.intent.yaml` (delays into
20 fF at tt, 0.5 V and 1.8 V; tie_1's levels and power-up), which `egmull
intent` writes into `signoff/egmull.intents.toml` for signoff to judge.
`reports/kit-comparison.md` sets inv_1, inv_2, buf_2, c2_1, c2r_1, c3_1
and tie_1 beside the kit's inv_1, inv_2, buf_2, maj3_1 (with its output fed
back, a C-element), maj3_1 feeding and2b_1 (its output fed back, reset on
A_N), o31a_1 feeding a31o_1 (its output fed back, a three-input
C-element) and conb_1 at 1.8 V and at the four 0.5 V corners.

The cells are proved in a routed block, a four-stage Muller pipeline of
c2r_1 and inv_1 that starts from its reset port (`block/pipeline.v`).  Its
output goes to three receivers, and c3_1 joins their acknowledges, so the
last stage sees its acknowledge only when all three have answered.  buf_2
and inv_2 drive the output ports, tie_1 holds the inputs of a spare
inverter and a spare c2_1, and taps and both fillers fill the rows.
OpenROAD places and routes it from LEF alone, and signoff's routed check
holds it to DRC and LVS.  A handshake testbench runs tokens through it on
the cells' Verilog models in Icarus, and the same environment, co-simulated
in ngspice, runs them through the routed block as Magic extracts it at tt
and ss, 0.5 V (`reports/block.md`).  OpenSTA times a loop-free view of the
block at every corner (`make sta`, `block/sta.tcl`), because it cannot be
told where to break the handshake loops of the block itself.
Everything not built or not met yet is a row of `signoff/pending`.

## Set up and run, on a fresh machine

    make        # installs the Python packages pyproject.toml names, if missing; builds every cell's views, Liberty, Verilog models and the block into build/
    make lib    # characterises the extracted cells at the five corners (one ngspice process a corner; make -j runs them side by side)
    make intent # writes benches/intents.sp and signoff/egmull.intents.toml from the cells' intent files
    make kit    # extracts the kit's inv_1, inv_2, buf_2, maj3_1, and2b_1, conb_1, o31a_1 and a31o_1 and writes reports/kit-comparison.md
    make tokens # extracts the routed block and runs tokens through it in ngspice at tt and ss, 0.5 V
    make sta    # times a loop-free view of the block in OpenSTA at every corner, against the tokens run
    make test   # the project's tests (pytest), the handshake testbench among them

`make CELL=egmull__inv_1 gds` builds one cell up to one stage (`place`,
`route`, `gds`, `lef`), and `make block` places and routes the block
(build/block/pipeline.odb and .gds).  `.ci/run` does all of the above, runs
`signoff` whole, and prints `signoff/pending`.

## Sign-off

`signoff` is a tool the project needs (it must be on PATH); it judges what
the project built and builds nothing.  Run it as `make signoff` or
`signoff run signoff/egmull.toml`.  Only a last line of `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that fails stands in
`signoff/pending` with its reason.  The specification's part,
`signoff/egmull.limits.toml`, is a locked copy and is never edited here.

## What it installs and what it needs

- From PyPI (by `make`, as pyproject.toml pins them): `ortools==9.15.6755`,
  `PyYAML`, `klayout` (the Python module) and, for the tests, `pytest`.
- Expected on the machine: Magic, Netgen, ngspice (with its d_cosim library
  for Icarus, ivlng), KLayout, OpenROAD, OpenSTA (`sta`) and Icarus Verilog on PATH, the
  sky130A kit under `$PDK_ROOT`, GNU Make, Python 3.11 or newer, and
  `signoff`.  `.ci/run` checks for each and stops if one is missing.

## Where things are

| path | what |
|---|---|
| `egmull/tech.py` | the template: every geometry constant, with the design rule each comes from |
| `egmull/cdl.py` | the strict CDL reader |
| `egmull/place.py`, `egmull/route.py` | CP-SAT placement and routing |
| `egmull/textfmt.py` | the `.place` and `.route` text formats |
| `egmull/geometry.py`, `egmull/gds.py` | shapes and GDS |
| `egmull/magic_cell.tcl`, `egmull/magic.py` | the Magic batch: `.mag` and LEF |
| `cells/CELL/` | the CDL, and the committed placement and route text |
| `lef/`, `tech/egmull_site.lef` | committed LEF (equal to build/ by signoff's `[[rebuilt]]`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `egmull/char.py`, `egmull/liberty.py`, `egmull/logic.py` | the characteriser, the Liberty writer and reader (with the check that a flow can use the library), and each cell's logic and arcs |
| `egmull/edges.py` | `python3 -m egmull.edges`: the fastest in-circuit edges that set the bottom of the shared transition index |
| `egmull/verilog.py`, `egmull/intent.py` | `egmull verilog` (models with `specify` from Liberty) and `egmull intent` (`benches/intents.sp` and the own rows `signoff/egmull.intents.toml` from `cells/CELL/CELL.intent.yaml`) |
| `egmull/kitcmp.py`, `egmull/charcheck.py` | the kit comparison, and the second simulations and hand checks of its figures |
| `lib/`, `verilog/` | committed Liberty and models (generated; equal to build/ by signoff's `[[rebuilt]]`) |
| `benches/` | SPICE benches and their runners; `margin_c2_1.sp` and `hold_c2_1.sp` serve the keeper rows, with `egmull/benchpost.py` deciding each step; `tie_1.sp` serves tie_1's rows; the sizing runners write `reports/sizing.md` |
| `benches/keeper/` | the keeper study's three forms of c2_1, the generator of its sized forms (`forms.py`), its delay and leakage decks and its signoff configuration |
| `reports/` | sizing, the keeper studies, the block, unit costs, CI times, solver times and the seed score (`python3 -m egmull.solvetimes`, and `--seeds 3`) |
| `block/` | the block's netlist, OpenROAD flow, GDS stream, Magic extraction, and the handshake testbench with its environment and data latches |
| `benches/tokens_*` | tokens through the extracted block in ngspice (`python3 -m egmull.block.tokens`, run by `make tokens`), and the stage delays of its hand estimate |
| `egmull/block/handshake.py` | the checker of the handshake traces |
| `block/sta.tcl`, `egmull/block/sta.py` | OpenSTA of the block's loop-free view (`python3 -m egmull.block.sta view` and `read`, run by `make sta`), its report reader and the comparison with the tokens run |
| `doc/design_review.rst` | the design review table |
| `tests/` | pytest; inputs in `tests/cases/`, planted faults in `tests/faults/` |
