# egmull__c2_1 keeper study

egmull__c2_1 ships as the symmetric static C-element. The state node is
pulled up by a series pair of pfets (A, B) and down by a series pair of
nfets (B, A), and an inverter drives Y from it. Each keeper leg is a Y-gated
device in series with a parallel pair of input devices, so a leg is cut
whenever both inputs agree and no edge has to fight a keeper. At 0.5 V the
n/p current ratio runs from about 0.06 (fs, 125 C) to about 870 (sf, -40 C).
No fight can be sized for both ends of that range, and in this form nothing
fights. What is left is leakage against the legs that hold each state, and
the speed of the weak pfets at the cold corners.

c2_1's weak feedback is therefore this conditional keeper, and not the
ratioed keeper that the output must overpower on every edge. The ratioed
form was built and run (section "Rejected forms"): it never switched at ss
or sf, -40 C at 0.5 V, because no keeper weak enough for a pfet_01v8 stack
at -40 C is strong enough to hold the state at fs, 125 C, and it needed
460 mV at fs. Users should read c2_1's minimum supply as that of a
C-element whose keeper never fights its stack.

c2_1's stated supply is **440 mV**: the extracted cell switches both ways
within 1 ms and holds both levels within 10 % of the rail for 1 ms at every
step from 0.5 V down to 440 mV at the four 0.5 V corners and in each of 30
mismatch samples at sf, -40 C and at fs, 125 C (section "Supply over
mismatch"). Without mismatch it works down to 400 mV.

| device | type | D G S | W um | L um |
|---|---|---|---|---|
| XMPA | pfet_01v8 | pstack A VPWR | 0.84 | 0.15 |
| XMPB | pfet_01v8 | state B pstack | 0.84 | 0.15 |
| XMNB | nfet_01v8_lvt | state B nstack | 0.87 | 0.15 |
| XMNA | nfet_01v8_lvt | nstack A VGND | 0.87 | 0.15 |
| XMPKA, XMPKB | pfet_01v8 | pkeep A/B VPWR | 0.84 | 0.18 |
| XMPKY | pfet_01v8 | state Y pkeep | 0.84 | 0.18 |
| XMNKY | nfet_01v8_lvt | state Y nkeep | 0.87 | 0.18 |
| XMNKA, XMNKB | nfet_01v8_lvt | nkeep A/B VGND | 0.87 | 0.18 |
| XMPY | pfet_01v8 | Y state VPWR | 0.84 | 0.15 |
| XMNY0, XMNY1 | nfet_01v8_lvt | Y state VGND | 0.87 | 0.15 |

Every nfet is one 0.87 um finger and every pfet one 0.84 um finger, so each
row has a single width. The keeper legs use L = 0.18, the longest gate that
still fits one column. The study was first run with L = 0.19, which the kit's
licon.11a (0.050 um from a contact to a gate inside areaid.sc) allows, but
Magic's full rules apply licon.11 (0.055 um) to every device and sign-off
runs them, so the template now puts a gate longer than 0.18 um into two
columns. The conditional rows below were run again at L = 0.18. Each keeper
n/p pair shares a gate signal and so a column. The cell has
13 transistors, and the sizing notes below give the reason for the 13th.

## Results

All figures are at schematic level, with gmin = 1e-15 S, 20 fF on Y and
100 ps input edges. Delays are taken at half the supply at 0.5 V and are the
slower of the two arcs (A arriving last, B arriving last). "Switches" means
both edges of Y cross half the supply within the margin bench's 1 ms at
0.5 V. Held-level droops are the worst distance of Y from its rail over
1 ms with the inputs apart at 0.5 V, as a share of the supply, including the
glitch where the inputs swap.

| form | corner | rise | fall | switches | vmin_mv | held 1 % | held 0 % |
|---|---|---|---|---|---|---|---|
| conditional | tt 25 C | 228 ns | 192 ns | yes | 200 (floor) | 0.92 | 0.95 |
| conditional | ss -40 C | 21.5 us | 18.0 us | yes | 350 | 0.70 | 0.44 |
| conditional | sf -40 C | 44.3 us | 38.1 us | yes | 390 | 0.85 | 0.80 |
| conditional | fs 125 C | 38.8 ns | 23.0 ns | yes | 400 | 1.03 | 1.98 |
| ratioed | tt 25 C | 330 ns | 3.44 us | yes | 200 (floor) | 0.81 | 0.37 |
| ratioed | ss -40 C | none | none | no | none | 0.64 | 100 (never stored) |
| ratioed | sf -40 C | none | none | no | none | 0.76 | 101 (never stored) |
| ratioed | fs 125 C | 35.1 ns | 41.3 ns | yes | 460 | 0.85 | 1.30 |
| tracking | tt 25 C | 208 ns | 224 ns | yes | 210 | 0.34 | 0.38 |
| tracking | ss -40 C | 20.1 us | 23.7 us | yes | 350 | 0.23 | 0.27 |
| tracking | sf -40 C | 42.1 us | 69.9 us | yes | 390 | 0.28 | 0.34 |
| tracking | fs 125 C | 28.2 ns | 23.2 ns | yes | 420 | 0.47 | 1.10 |

Over 30 mismatch samples (the locked row's corners):

| form | sf -40 C vmin_mv | fs 125 C vmin_mv |
|---|---|---|
| conditional | 360 to 420 (sigma 15.9) | 390 to 430 (sigma 11.0) |
| tracking | 360 to 450 (sigma 18.4) | 11 of 30 samples have no working supply, not even 500 mV |
| ratioed | not run (fails at nominal) | not run |

The conditional form meets c2_1_keeper_vmin (worst 400 mV), its mismatch row
(worst 430 mV) and c2_1_hold (worst 2.0 %), so it is the one the cell ships.
At L = 0.19 the fs figures were 390 mV and 380 to 420 mV over mismatch; the
other delays moved by less than 2 % and the hold figures by at most 0.03
points.

Below its minimum supply the conditional form fails as follows:

- At ss and sf, -40 C, Y rises too slowly. At sf, 380 mV the rise crosses half
  the supply after 0.53 ms but is still 21 % short of the rail when the hold
  starts at 1 ms. The output pfet alone charges the 20 fF load.
- At fs, 125 C, the held 1 is lost. At 380 mV the keeper leg (XMNKY with
  XMNKA or XMNKB) can no longer sink the leakage of one off stack pfet and
  XMPKY, and Y falls to 5 % of the supply. The held 0 is still within 7.1 %
  there.

At the cold corners the hold figure is the glitch at the input swap, not
leakage. A copy of the sf hold deck that also reads Y at the end of each
hold gave 499.974 mV for the held 1, against a worst point of 0.86 %.

## The cell after extraction

The same benches, run by `signoff run signoff/egmull.toml` on the netlist
that `signoff extract` gives for the generated layout (9 sites, 16.9 um2,
7.2 fF of wiring), on the 8-core machine at commit "Router: each net first
within its terminals' own columns":

| corner | vmin_mv | worst droop at 0.5 V | vmin_mv over 30 samples |
|---|---|---|---|
| tt 25 C | 200 (floor) | 1.41 % | not run |
| ss -40 C | 360 | 1.21 % | not run |
| sf -40 C | 400 | 1.39 % | 380 to 440 |
| fs 125 C | 400 | 2.31 % | 390 to 430 |

Step 2 stated c2_1's minimum supply as 0.40 V, the largest nominal
`vmin_mv` over the four corners. Design review DR21 showed that this holds
only at nominal models (8 of 20 samples failed at sf and 10 of 20 at fs at
0.40 V), so the supply is now stated over mismatch (next section).

## Supply over mismatch

The supply search of `benches/margin_c2_1.sp` runs from 0.5 V down in
10 mV steps and checks both edges and all four holds at every step.
signoff runs it plainly at the four 0.5 V corners and in 30 mismatch samples
at sf and at fs, which the locked rows `c2_1_keeper_vmin` and
`c2_1_keeper_vmin_mismatch` already ask for. Our own rows sit on the same
runs. On the extracted cell, `signoff run signoff/egmull.toml` (commit
"c2_1's stated supply over mismatch", 2026-12-21, 8-core machine) gives
the worst samples and the rows below, and `signoff sim` of the same bench
on the same netlist gives the same runs, from which the means are taken:

| corner | plain vmin_mv | 30 samples: mean | sd | worst | what fails one step below |
|---|---|---|---|---|---|
| tt 25 C | 200 (floor) | not run | | | |
| ss -40 C | 360 | not run | | | |
| sf -40 C | 400 | 400 | 13.0 | 440 (sample 8) | the rise in 26 samples, the fall in 4 |
| fs 125 C | 400 | 406 | 9.5 | 430 (sample 22) | the held 1 in all 30 |

| row | max | figure | result |
|---|---|---|---|
| `c2_1_own_vmin` | 440 mV | 400 mV (sf and fs) | passes |
| `c2_1_own_vmin_mismatch` | 440 mV | 440 mV (sf, sample 8) | passes |
| `c2_1_own_vmin_mismatch_below` | 430 mV | 440 mV (sf, sample 8) | fails, listed in `signoff/pending` |

So the stated supply is set by one sample at sf, -40 C. At 430 mV its Y
crosses half the supply 0.44 ms after B rises but is still 13.4 % short of
the rail when the hold starts 1 ms after B. The plain runs work down to
400 mV, so a plain row at 430 mV would pass and prove nothing, and only the
mismatch row is written 10 mV below. A sample with no
working step at all would report one step above 0.5 V (510 mV) with a note
and fail every row, rather than void it (`egmull/benchpost.py`).

### Sizes tried against mismatch

Before stating the supply we tried to bring it down with the template's own
devices (pfet_01v8 and nfet_01v8_lvt; pfet_01v8_lvt is a whole-library
choice, and lvtn.3a and lvtn.3b forbid it beside pfet_01v8 on the 0.46 um
gate grid, design review DR28). The margin search names what fails at the
first step below each run's `vmin_mv`:

- At sf, -40 C the limit is speed. Either Y rises too slowly (the output
  pfet charging 20 fF and the keeper gates) or it falls too slowly (the
  pfet stack charging the state node to the output inverter's trip point).
- At fs, 125 C the limit is leakage. Either the held 1 is lost (the state
  node, held low by the nfet keeper leg, is pulled up by one off stack pfet
  and the off keeper pfet) or the held 0 drifts up (the output nfets
  against the off output pfet).

Each form below changes the shipped sizes as its name says: `out2` puts the
output pfet in two fingers, `out2l16` in two fingers of L = 0.16, `nout3`
puts the output nfet in three fingers, `stack16` gives the pfet stack
L = 0.16 (and `nstack16` the nfet stack), `nkeep2` doubles the nfet keeper
leg, and `nkeep15` gives it L = 0.15. All ran at schematic level, 30
samples at each skew. "Plain" is the run without mismatch. Sites are
those of `egmull place` (solver limit 60 units). Leakage is the mean supply
power over the six stable states at 0.5 V, at tt, 25 C and at fs, 125 C.

| form | devices | sites | plain sf | plain fs | sf samples: mean / sd / worst | fs samples: mean / sd / worst | worst | fails below at sf | fails below at fs | leakage tt pW | leakage fs nW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `base` | 13 | 9 | 390 | 400 | 395 / 15.6 / 420 | 406 / 10.9 / 430 | 430 | rise 28, fall 2 | held 1 28, held 0 2 | 3.88 | 6.68 |
| `out2` | 14 | 9 | 370 | 410 | 375 / 10.6 / 390 | 414 / 12.0 / 440 | 440 | fall 18, rise 12 | held 0 18, held 1 12 | 5.95 | 10.15 |
| `out2_nout3` | 15 | 10 | 370 | 400 | 377 / 11.3 / 400 | 405 / 10.6 / 430 | 430 | fall 19, rise 11 | held 1 27, held 0 3 | 6.07 | 10.18 |
| `out2l16` | 14 | 13 | 390 | 400 | 391 / 10.6 / 410 | 404 / 10.9 / 430 | 430 | rise 28, fall 2 | held 1 27, held 0 3 | 3.23 | 7.01 |
| `out2l16_nout3` | 15 | 14 | 390 | 400 | 392 / 10.2 / 410 | 405 / 11.2 / 430 | 430 | rise 27, fall 3 | held 1 30 | 3.35 | 7.02 |
| `out2l18` | 14 | 13 | 430 | 400 | 430 / 12.5 / 450 | 406 / 10.5 / 430 | 450 | rise 30 | held 1 30 | 2.07 | 4.49 |
| `out2l18_nout2l18` | 14 | 9 | 430 | 400 | 430 / 12.6 / 450 | 406 / 10.5 / 430 | 450 | rise 30 | held 1 30 | 2.00 | 4.49 |
| `nkeep2` | 16 | not placed | 400 | 370 | 400 / 14.9 / 440 | 378 / 12.3 / 410 | 440 | rise 26, fall 4 | held 0 16, held 1 14 | 3.96 | 6.70 |
| `nkeep15` | 13 | not placed | 390 | 400 | 394 / 15.2 / 420 | 410 / 11.3 / 440 | 440 | rise 28, fall 2 | held 1 28, held 0 2 | 3.91 | 6.68 |
| `stack16` | 13 | 13 | 390 | 380 | 400 / 13.5 / 420 | 385 / 11.5 / 410 | 420 | rise 21, fall 9 | held 1 24, held 0 6 | 3.04 | 5.54 |
| `stack17` | 13 | 13 | 400 | 370 | 411 / 13.4 / 430 | 375 / 13.1 / 410 | 430 | fall 20, rise 10 | held 0 16, held 1 14 | 2.76 | 4.93 |
| `stack18` | 13 | 13 | 420 | 370 | 425 / 11.8 / 450 | 373 / 14.2 / 410 | 450 | fall 29, rise 1 | held 0 28, held 1 2 | 2.66 | 4.59 |
| `stack16_nstack16` | 13 | 9 | 390 | 380 | 399 / 13.4 / 420 | 385 / 11.5 / 410 | 420 | rise 21, fall 9 | held 1 24, held 0 6 | 3.03 | 5.54 |
| `stack18_nstack18` | 13 | 9 | 420 | 370 | 426 / 12.3 / 450 | 373 / 14.2 / 410 | 450 | fall 29, rise 1 | held 0 28, held 1 2 | 2.63 | 4.59 |
| `out2_stack16` | 14 | 13 | 390 | 410 | 394 / 12.5 / 420 | 410 / 13.5 / 440 | 440 | fall 29, rise 1 | held 0 27, held 1 3 | 5.11 | 9.01 |
| `out2_stack17` | 14 | 13 | 410 | 410 | 413 / 13.2 / 440 | 409 / 13.9 / 440 | 440 | fall 30 | held 0 29, held 1 1 | 4.83 | 8.40 |
| `out2_stack18` | 14 | 13 | 420 | 410 | 429 / 13.9 / 450 | 409 / 13.9 / 440 | 450 | fall 30 | held 0 30 | 4.72 | 8.06 |
| `out2_nout3_stack16` | 15 | 14 | 390 | 390 | 396 / 13.1 / 420 | 390 / 8.7 / 410 | 420 | fall 28, rise 2 | held 0 17, held 1 13 | 5.22 | 9.03 |
| `out2_nout3_stack17` | 15 | 14 | 410 | 390 | 416 / 13.1 / 440 | 387 / 9.8 / 410 | 440 | fall 30 | held 0 26, held 1 4 | 4.95 | 8.42 |
| `out2_nout3_stack18` | 15 | not placed | 430 | 390 | 433 / 12.9 / 460 | 386 / 10.2 / 410 | 460 | fall 30 | held 0 29, held 1 1 | 4.84 | 8.09 |
| `out2_nout3_nkeep2` | 18 | not placed | 380 | 390 | 385 / 10.9 / 410 | 389 / 11.2 / 410 | 410 | fall 21, rise 9 | held 0 29, held 1 1 | 6.14 | 10.19 |
| `out2l16_stack16` | 14 | not placed | 390 | 380 | 398 / 10.7 / 420 | 386 / 10.8 / 410 | 420 | rise 16, fall 14 | held 1 19, held 0 11 | 2.39 | 5.86 |
| `out2l16_nout3_stack16` | 15 | 18 | 390 | 380 | 400 / 9.7 / 420 | 383 / 11.5 / 410 | 420 | fall 16, rise 14 | held 1 29, held 0 1 | 2.50 | 5.87 |
| `out2l18_stack16` | 14 | not placed | 430 | 380 | 430 / 10.8 / 450 | 384 / 11.4 / 410 | 450 | rise 29, fall 1 | held 1 30 | 1.22 | 3.35 |
| `out2l18_stack17` | 14 | not placed | 430 | 360 | 432 / 9.3 / 450 | 364 / 11.5 / 390 | 450 | rise 28, fall 2 | held 1 30 | 0.94 | 2.74 |
| `out2l16_stack16_nstack16` | 14 | 13 | 390 | 380 | 398 / 10.1 / 420 | 386 / 10.8 / 410 | 420 | rise 16, fall 14 | held 1 19, held 0 11 | 2.37 | 5.86 |
| `out2_nout3_stack17_nkeep15` | 15 | not placed | 410 | 390 | 416 / 13.1 / 440 | 388 / 9.6 / 410 | 440 | fall 30 | held 0 24, held 1 6 | 4.97 | 8.42 |
| `out2_nout3_stack16_nstack16` | 15 | 10 | 390 | 390 | 396 / 13.1 / 420 | 390 / 8.7 / 410 | 420 | fall 28, rise 2 | held 0 17, held 1 13 | 5.21 | 9.03 |
| `out2l16_nout2l16_stack16_nstack16` | 14 | 9 | 390 | 380 | 399 / 10.6 / 420 | 385 / 11.2 / 410 | 420 | fall 15, rise 15 | held 1 20, held 0 10 | 2.33 | 5.86 |

What the table shows:

- Every change moves the limit from one side of a trade to the other. A
  second output pfet finger (`out2`) takes the sf mean from 395 to 375 mV,
  but its leakage makes the held 0 the fs limit (414 mV). A longer pfet
  stack cuts the fs leakage (`stack18`: 373 mV) and slows the sf fall by
  as much (425 mV). L = 0.18 on the output pfet costs the sf rise 35 mV,
  because at -40 C a short pfet_01v8's lower threshold is worth more than
  its length costs.
- The lowest worst sample is 410 mV, for `out2_nout3_nkeep2`. Its 18
  devices are past the placer's reach (FEASIBLE at 60 of 60 units), as are
  the 16 of `nkeep2`. A length that differs between the n and p gates of
  one input takes each its own column, so `stack16` needs 13 sites where
  `stack16_nstack16` needs 9. Of the forms that place, seven reach 420 mV,
  against 430 mV for the shipped sizes. The difference is one 10 mV step,
  about one standard deviation of the samples.
- `nkeep15`, with its n and p keeper gates of two lengths, does not place
  within the limit either, and its figures lie within 4 mV of the shipped
  sizes' means.

Each form below was laid out by the generator in a scratch copy of the
tree (`make CELL=egmull__c2_1 lef`) and, where it routed, extracted and run
by `signoff sim signoff/egmull.toml margin_c2_1` with 30 samples at each
skew from signoff's fixed seeds:

| form | devices | sites | largest route solve, of 60 units | sf mean / sd / worst | fs mean / sd / worst | worst |
|---|---|---|---|---|---|---|
| `base` (shipped) | 13 | 9 | 8.8 | 400 / 13.0 / 440 | 406 / 9.5 / 430 | 440 |
| `stack16_nstack16` | 13 | 9 | 8.8 | 410 / 13.5 / 440 | 387 / 11.2 / 430 | 440 |
| `out2_nout3_stack16_nstack16` | 15 | 10 | 1.3 | 406 / 14.0 / 440 | 393 / 10.0 / 410 | 440 |
| `out2l16_nout2l16_stack16_nstack16` | 14 | 9 | 3.3 | 413 / 12.9 / 450 | 386 / 9.9 / 420 | 450 |
| `stack16` | 13 | 13 | UNKNOWN at 60 (no route) | not run | not run | |
| `out2_nout3_stack16` | 15 | 14 | UNKNOWN at 60 (no route) | not run | not run | |
| `out2l16_stack16_nstack16` | 14 | 13 | UNKNOWN at 60 (no route) | not run | not run | |
| `out2l16_nout3_stack16` | 15 | 18 | UNKNOWN at 60 (no route) | not run | not run | |

These are all seven forms that reached 420 mV at schematic level and
placed. Four of them do not route: the joint route at zero-column windows
ends UNKNOWN at its limit, the router's reach problem of design review
DR22. Extraction adds 5 mV to the shipped cell's sf mean and 10 to 14 mV to
each extracted form with the longer pfet stack (L = 0.16), so what that
length wins at fs is given back at sf, and none of the three extracted
forms beats 440 mV.

The output inverter's trip point is where the two sides meet. A DC sweep
of the inverter alone at 0.44 V (a scratch ngspice deck with the kit's
corner libraries, gmin 1e-15 S) puts it at 131 mV at sf, -40 C and 352 mV
at fs, 125 C for the shipped one pfet and two nfet fingers. Two pfet
fingers raise it to 141 and 371 mV, and two pfets with three nfets give
135 and 360 mV. A higher trip point lets the held 1 at fs drift further
before Y moves, but at sf it makes the state node climb further through the
slow pfet stack before Y falls, which is why `out2` fails on its sf fall.

c2_1 therefore keeps its sizes, and its stated supply is 440 mV. The only
schematic figure under 420 mV came from 18 devices, past the present
placer's reach, and a faster pfet (pfet_01v8_lvt) is a whole-library change.
Both are changes of the architecture with their own review.

## How the sizes were reached

We started from the review's 12-transistor form with all W = 1.0 and
explored with our own multi-variant decks (below), then confirmed each step
with the shared margin and hold benches.

- **Widths.** Wide nfets and narrower pfets help the fs hold of the state
  node, but narrower pfets slow the sf edges. We settled on the widest
  single n finger (0.87) and a p row of 0.84.
- **Keeper length.** At fs the state-low keeper fights hot pfet leakage. With
  L = 0.19 on the keeper legs the off XMPKY leaks 1.43 nA against 11.7 nA
  through the L = 0.15 stack pfet (fs, 0.5 V operating point). Against the
  same cell with L = 0.15 throughout, the fs minimum drops from 430 mV to
  390 mV, ss from 360 mV to 350 mV, and sf stays at 390 mV. The same length
  on the cold corners' critical path costs more than it gains. On the main
  stack it gives sf 440 mV and ss 400 mV (fs 370 mV), and on the output pfet
  sf 480 mV and ss 430 mV. So it is used on the keeper legs only. These
  steps were taken at L = 0.19; the shipped L = 0.18 gives fs 400 mV.
- **Output stage.** With one output nfet finger the held 0 at fs limits the
  cell. The output nfet must sink the hot leakage of the output pfet, while
  the output pfet must charge 20 fF within 1 ms at sf. The best 12-transistor
  balance (output pfet 0.6, p row 0.6) gave 400 mV at both skews, but one fs
  mismatch sample reached 460 mV, which misses the locked row. A second
  0.87 um output nfet finger lowers the fs held-0 limit below the state-node
  collapse at 380 mV and lets the output pfet grow to 0.84 for sf. The worst
  sample then moved to 420 mV (430 mV at L = 0.18). That is why the cell
  has 13 transistors.

## Rejected forms

**Ratioed** (`benches/keeper/ratioed/`, 11 transistors). A stacked weak
inverter from Y keeps the state node, with keeper nfets W = 0.42, L = 8 and
keeper pfets W = 0.42, L = 1, and a stack pfet of 1.24 um. L = 8 is the
shortest keeper nfet at which the stack wins at tt (L = 7 and L = 6 do not
switch at tt, 0.5 V), and at that length the state-low keeper is already too
weak for fs. Fs needs 460 mV, and 440 mV with L = 6. At ss and sf the pfet
stack never wins. The cell does not switch at 0.5 V, so its hold figures
there measure a level that was never stored. This is DR1 seen in a single
cell, and no length serves both tt and fs.

**Tracking** (`benches/keeper/tracking/`, 13 transistors). Each keeper is a
current mirror fed by the off current of a replica of the devices it fights.
A pfet (XMRP) with its gate at VPWR and its source on Y leaks into a
diode-connected nfet (XMDN) while Y is high, and XMKN copies that current
to hold the state node low. XMRN, XMDP and XMKP do the same with an nfet's
leakage for the high state. Each keeper therefore follows its opponent
across the corners, and the form has no fight in the ratioed sense. It meets
the nominal rows (worst 420 mV at fs), but the mirror is only as good as the
match between a few small devices in weak inversion. At fs, 11 of 30
mismatch samples lose the held 1 even at 0.5 V. It also needs five widths
(0.42, 0.84 and 1.24 in the p row, 0.42 and 0.87 in the n row). Lengthening
the diodes lowers the gain instead of raising it, because the kit's long
nfets are not proportionally weaker at low gate drive. With L = 1 on the
diodes our exploration deck lost the held 1 at 0.5 V at all four corners.

## Hand checks

**The ratioed fight at sf, -40 C, 0.5 V.** We forced the state node to
250 mV and Y to 500 mV with A = B = 0 in an ngspice operating point of the
ratioed form, and read the drain current of each leg:

| | hand | operating point |
|---|---|---|
| keeper (two nfets W = 0.42, L = 8 in series) | 14.9 nA | 14.5 nA |
| stack (two pfets W = 1.24, L = 0.15 in series) | 0.072 nA | 0.055 nA |
| keeper / stack | 207 | 264 |

By hand, the keeper is half of one lone nfet of W = 0.42, L = 8
(29.8 nA at Vgs = Vds = 0.5 V, its own operating point), since two long
devices in series act as one of twice the length. Interpolating the design
review's 53.1 nA at L = 4 and 12.8 nA at L = 20 as a power of L gives 28.7
nA for the lone device instead. The stack is the review's 0.0577 nA for a
W = 1 two-pfet stack, scaled to 1.24 um. With the state node forced to 0 V
instead, the stack carries 0.067 nA, 7 % under the hand figure, so most of
the 24 % is the lower drain bias at 250 mV.
The same operating point at tt gives 15.7 nA against 16.0 nA, a ratio of
0.99, which is why L = 8 is just long enough at tt.

**Leakage that the cell holds at fs, 125 C, 0.5 V** (run with the keeper
legs at L = 0.19, the study's first length). In the held 1
(A = 1, B = 0, Y = 1) the state node sits at 8.8 mV, and XMNKY carries
13.1 nA, the sum of 11.7 nA through XMPA and 1.43 nA through XMPKY. By hand,
a lone off pfet of 0.84 um at Vsd = 0.5 V leaks 14.0 nA at L = 0.15 and 1.44
nA at L = 0.19. The sum, 15.5 nA, is 18 % above the circuit. XMPA sees only
370 mV in the cell, because the on XMPB ties pstack to 130 mV.

**The leakage deck against Liberty.** The study's leakage figures come from
`benches/keeper/leakage_c2_1.sp`, a transient that averages the supply
current over the last tenth of each 2 ms input pattern. The shipped cell's
Liberty takes its leakage from operating points of the extracted netlist
(`lib/egmull__tt_025C_0v50.lib`, `egmull char`), a second simulation by
another method on another netlist. At tt, 25 C, 0.5 V:

| state | leakage deck, schematic | Liberty, extracted | deck over Liberty |
|---|---|---|---|
| A = B = 0, Y = 0 | 4.306 pW | 4.285 pW | 1.005 |
| A = 1, B = 0, Y = 0 | 4.530 pW | 4.516 pW | 1.003 |
| A = B = 1, Y = 1 | 1.491 pW | 1.461 pW | 1.021 |
| A = 0, B = 1, Y = 1 | 4.869 pW | 4.822 pW | 1.010 |
| A = 1, B = 0, Y = 1 | 3.602 pW | 3.564 pW | 1.011 |
| A = 0, B = 1, Y = 0 | 4.511 pW | 4.487 pW | 1.005 |
| mean | 3.885 pW | 3.856 pW | 1.008 |

The states differ by up to a factor of 3.3, so a state read in the wrong
phase or a doubled current would show.

## How the figures were made

The shared benches are `benches/margin_c2_1.sp` and `benches/hold_c2_1.sp`
with `python3 -m egmull.benchpost`. Our own deck is
`benches/keeper/delay_c2_1.sp`. It runs once with 1 ms phases to estimate
the delays, then again with phases of 20 times the slowest edge and TMAX at a
25th of the fastest (from 0.92 ns at fs to 874 ns at sf). A run with TMAX
at a twentieth gave the same delays within 0.3 %.

    signoff sim benches/keeper/keeper.toml margin_c2_1 hold_c2_1 --schematic -D form=conditional -j 3
    signoff sim benches/keeper/keeper.toml margin_c2_1 hold_c2_1 --schematic -D form=ratioed --samples 0 -j 3
    signoff sim benches/keeper/keeper.toml margin_c2_1 hold_c2_1 --schematic -D form=tracking --samples 0 -j 3
    signoff sim benches/keeper/keeper.toml margin_c2_1 --schematic -D form=tracking -j 3
    signoff sim benches/keeper/keeper.toml delay_c2_1 --schematic -D form=FORM -j 3 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50

The first command gives the conditional table rows and its mismatch, and the
fourth gives the tracking mismatch. The sizing steps above came from the same
benches, run by signoff on variant schematics through a copy of
`keeper.toml` in the ignored run folder. The multi-variant exploration and
the hand-check operating points were one-off ngspice decks there. Neither is
kept in the repository.

The sized forms of step 5 are written by `benches/keeper/forms.py` into
`build/keeper/FORM/` and run through the same configuration, on the 8-core
machine on 2026-12-21, four runs at a time:

    python3 benches/keeper/forms.py
    signoff sim benches/keeper/keeper.toml margin_c2_1 --schematic -D dir=build/keeper -D form=FORM -j 4
    signoff sim benches/keeper/keeper.toml leakage_c2_1 --schematic -D dir=build/keeper -D form=FORM --samples 0 -j 2 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50

A margin run of one form (4 plain runs and 60 samples) takes about 65 s on
four cores. The failure of each run one step below its `vmin_mv` was read
from its log with `egmull.benchpost`, and the sites from `egmull.place.place`
on each form's CDL. These two readings were scratch scripts in the ignored
build folder.

## Caveats

- Schematic level only. The CDL devices carry no AD/AS, so drain junction
  capacitance and leakage are not modelled, and there is no wiring. Both
  must be checked again on the extracted netlist.
- At tt the margin search reaches its 200 mV floor, so 200 mV is an upper
  bound there.
- The margin bench's TMAX of 10 us misreads the slow sf edges. For the
  shipped cell at sf, 0.5 V it reports a fall of 21.9 us, where TMAX = 1 us
  and our delay deck both give 38.3 us. Rerunning the sf and fs searches with
  TMAX = 1 us left vmin_mv at 390 and 390, so the margin figures stand.
- Delays and holds were taken at 0.5 V only, and mismatch ran only at sf and
  fs, the corners of the locked row.
- The worst of 30 samples moves by 10 to 20 mV when a form adds a device,
  because the samples are drawn afresh for the new device list. The means
  of the sized forms are a steadier guide than their worst samples.
- Only the forms in the extracted table were laid out and extracted. The
  extracted margin of the others was not run.
- A form that the placer does not place within its limit has no area here.
  Its devices are listed by `benches/keeper/forms.py`.
