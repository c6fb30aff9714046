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

We state c2_1's minimum supply as 0.40 V, the largest nominal `vmin_mv` over
the four corners. At 0.40 V every corner switches and the worst held level
is 5.7 % from its rail (fs, 125 C). At 0.39 V sf, -40 C is still 13.9 % short
of the rail when its hold starts and fs, 125 C loses the held 1 (98 %), as
on the schematic. The mismatch worst, 440 mV at sf, leaves 10 mV to the
locked limit, against 30 mV on the schematic.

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
