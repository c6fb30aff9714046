# egmull__c2r_1 keeper study

egmull__c2r_1 is c2_1 (reports/keeper-c2_1.md) with an active-high reset R:
Y is low while R is high. This study compares where the reset acts, on the
output or on the state node, at schematic level, with c2_1's devices and
approach. Every form keeps c2_1's stacks and conditional keeper, so the
keeper never fights a stack edge. The question is what the reset costs the
C-element and how the reset itself behaves.

The output form (`output`) puts the reset on the output. c2_1's output
inverter becomes a NOR of the state node and R, and while R holds Y low the
Y-gated keeper legs set the state node from A and B. With one finger in
each series pfet it meets both locked rows at the four 0.5 V corners:
`c2r_1_keeper_vmin` at 430 mV (sf, -40 C; the row allows 450) and
`c2r_1_hold` at 1.79 %. It has two costs, and both come from the NOR's
series pull-up. Y rises 2.8 times slower than c2_1's output at sf, -40 C
(123 us against 44.3 us into 20 fF). The sf margin therefore sits 40 mV
above c2_1's (430 against 390 mV). Over 30 mismatch samples at sf it
reaches 460 mV in one sample and averages 435 mV.

**The cell ships the output form with the NOR's series pull-up in two
fingers (`output_rtop_p2`).** Its extracted figures are in section "The
cell as shipped". XMPR and XMPY each become two 0.84 um fingers, which makes 17
devices. The order should be the one this study started from, with the R
pfets at VPWR (`output_rtop_p2`). It places in 11 sites, and its first route
took 20.8 of the router's 60 units. The 07:47 order (`output_p2`) needs
13 sites and took 51.1 units. Both orders bring the sf margin to 400 mV and
the worst of 60 mismatch samples to 430 mV (c2_1: 390 and 430), and both
halve Y's rise at sf (62 us instead of 123 us). They cost leakage and a
longer shortest reset pulse (table "Which form should ship"). The other
order leaks 20 % less at tt and holds a little better at fs, but takes two
more sites.

The reset on the state node (`state`) gives the C-element c2_1's own
delays. It is rejected: it needs 17 devices in 14 sites, its fs margin is
430 mV (460 mV over mismatch), and its reset takes 70 us at sf instead of
44 ns.

The cell's CDL changed twice while this study ran (section "The series
order"). `output` below has the state pfet at VPWR and the R pfet next to
Y. The study first ran the other order, which is kept as `output_rtop`.

## Forms

Every form uses pfet_01v8 and nfet_01v8_lvt only, in single fingers of
W = 0.84 (p) and 0.87 (n). The gate length is L = 0.15, except the keeper
legs (L = 0.18) and XMPS (L = 0.18). The CDLs are in
`benches/keeper/c2r_1/FORM/egmull__c2r_1.cdl`.

| form | what changes from c2_1's 13 devices | devices | sites (placer units of 60) | first route (units of 60) |
|---|---|---|---|---|
| `output` (drawn at 07:47) | output pfet XMPY (state, at VPWR) in series with XMPR (R, next to Y); XMNR (R) beside the two output nfets | 15 | 10 (0.5) | found (6.1) |
| `output_p2` | `output` with XMPY and XMPR each in two fingers | 17 | 13 (40.4) | found (51.1) |
| `output_rtop` | `output` with the series order swapped: XMPR at VPWR, XMPY next to Y (the drawing when the study began) | 15 | 10 (0.7) | found (1.9) |
| `output_rtop_p2` (shipped) | `output_rtop` with XMPR and XMPY each in two fingers | 17 | 11 (5.5) | found (20.8) |
| `output_rtop_pr2` | `output_rtop` with XMPR alone in two fingers | 16 | 12 (6.6) | none: UNKNOWN at 60 of 60 |
| `state` | c2_1's inverter kept; an inverter XMPRN/XMNRN makes RN; XMPS (RN, L = 0.18) pulls the state node high; one footer XMNF (RN) under both the n stack and the n keeper leg | 17 | 14 (27.9) | found (9.9) |
| `state_f2` | `state` with the footer in two fingers | 18 | not placed (FEASIBLE at 60 of 60) | |

The state form needs four devices because of what the issue found. A reset
cannot cut the state node's pull-up pfets, since those are the path it
needs. An nfet cannot pull the state node high, since it stops a threshold
below the rail. A pfet gated by RN must pull the node high, and anything
that could fight that pfet must be cut by RN. The n stack fights it when
A = B = 1. The n keeper leg fights it when Y is high at the moment R rises,
and at sf, -40 C (n/p current ratio near 870) an unfooted n leg would
win. That is the c2_1 study's ratioed finding; it was not simulated again
here.
One footer cuts both paths, because both already end at VGND. XMPS takes
L = 0.18, like the keeper legs, because when off it leaks into the state
node's held low, the fs limit of c2_1. The inverter that makes RN costs two
more devices, so the form has 17.

The first route is the router's first stage that succeeds (each form's
first stage, li1 alone, was INFEASIBLE, and the second, li1 and met1 with
each net within its terminals' columns, succeeded, except for
`output_rtop_pr2`, whose second stage ended UNKNOWN at its limit and which
therefore has no route), with the reroute
rounds skipped (`benches/keeper/study_c2r_1.py place ... --route`, in memory;
nothing was written to `cells/` or `build/place`). It shows only that the
form routes at all, not that it passes DRC or LVS. Sites come from
`egmull.place.place` at its 60-unit limit, as in the c2_1 study. For
`output` the placer gives 10 sites.

## Results at the four 0.5 V corners

All figures are at schematic level, with gmin = 1e-15 S, 20 fF on Y and
100 ps input edges, R low except in the reset columns. Delays are at half
the supply and are the slower of the two arcs (A last, B last). They come
from `benches/keeper/delay_c2r_1.sp`, which is c2_1's delay deck with R
tied low. "held 1" and "held 0" are the worst distances of Y from its rail
over the hold bench's 1 ms windows, in % of the supply. "reset" is R rising
to Y falling, from `benches/reset_c2r_1.sp` (case a). "pulse" is the
shortest R pulse that clears the cell, from `benches/keeper/pulse_c2r_1.sp`
(section "Shortest reset pulse"). The c2_1 rows are quoted from its study.

| form | corner | rise | fall | vmin_mv | held 1 % | held 0 % | reset | pulse |
|---|---|---|---|---|---|---|---|---|
| c2_1 | tt 25 C | 228 ns | 192 ns | 200 (floor) | 0.92 | 0.95 | | |
| c2_1 | ss -40 C | 21.5 us | 18.0 us | 350 | 0.70 | 0.44 | | |
| c2_1 | sf -40 C | 44.3 us | 38.1 us | 390 | 0.85 | 0.80 | | |
| c2_1 | fs 125 C | 38.8 ns | 23.0 ns | 400 | 1.03 | 1.98 | | |
| `output` | tt 25 C | 452 ns | 193 ns | 200 (floor) | 0.80 | 0.91 | 58.8 ns | 166 ns |
| `output` | ss -40 C | 46.4 us | 18.0 us | 380 | 0.66 | 0.42 | 3.05 us | 10.8 us |
| `output` | sf -40 C | 123 us | 38.0 us | 430 | 0.81 | 0.77 | 43.7 ns | 14.1 us |
| `output` | fs 125 C | 41.5 ns | 24.2 ns | 400 | 0.92 | 1.79 | 39.4 ns | 66.6 ns |
| `output_p2` | tt 25 C | 266 ns | 214 ns | 200 (floor) | 0.71 | 0.83 | 59.8 ns | 212 ns |
| `output_p2` | ss -40 C | 25.7 us | 20.1 us | 360 | 0.60 | 0.36 | 3.10 us | 14.8 us |
| `output_p2` | sf -40 C | 62.6 us | 41.8 us | 400 | 0.72 | 0.70 | 44.5 ns | 25.3 us |
| `output_p2` | fs 125 C | 39.4 ns | 26.4 ns | 400 | 0.81 | 2.18 | 41.8 ns | 69.4 ns |
| `output_rtop` | tt 25 C | 439 ns | 192 ns | 200 (floor) | 0.92 | 0.93 | 59.9 ns | 171 ns |
| `output_rtop` | ss -40 C | 45.5 us | 18.0 us | 380 | 0.70 | 0.44 | 3.09 us | 11.6 us |
| `output_rtop` | sf -40 C | 122 us | 38.1 us | 430 | 0.85 | 0.79 | 43.6 ns | 17.6 us |
| `output_rtop` | fs 125 C | 40.7 ns | 23.3 ns | 400 | 1.15 | 1.94 | 40.6 ns | 67.4 ns |
| `output_rtop_p2` | tt 25 C | 252 ns | 214 ns | 200 (floor) | 0.90 | 0.87 | 62.1 ns | 221 ns |
| `output_rtop_p2` | ss -40 C | 24.7 us | 20.2 us | 360 | 0.67 | 0.40 | 3.17 us | 16.6 us |
| `output_rtop_p2` | sf -40 C | 61.6 us | 42.0 us | 400 | 0.79 | 0.74 | 44.3 ns | 33.1 us |
| `output_rtop_p2` | fs 125 C | 38.1 ns | 24.7 ns | 410 | 1.18 | 2.49 | 44.2 ns | 71.5 ns |
| `output_rtop_pr2` | tt 25 C | 327 ns | 192 ns | 200 (floor) | 0.92 | 0.93 | 60.7 ns | 178 ns |
| `output_rtop_pr2` | ss -40 C | 32.6 us | 18.0 us | 370 | 0.70 | 0.44 | 3.11 us | 12.7 us |
| `output_rtop_pr2` | sf -40 C | 80.5 us | 38.1 us | 420 | 0.84 | 0.79 | 43.7 ns | 21.6 us |
| `output_rtop_pr2` | fs 125 C | 39.8 ns | 23.3 ns | 400 | 1.11 | 1.95 | 42.3 ns | 68.8 ns |
| `state` | tt 25 C | 273 ns | 200 ns | 200 (floor) | 0.95 | 0.91 | 355 ns | 415 ns |
| `state` | ss -40 C | 24.0 us | 18.9 us | 360 | 0.71 | 0.42 | 33.5 us | 37.4 us |
| `state` | sf -40 C | 44.1 us | 39.6 us | 390 | 0.91 | 0.77 | 70.2 us | 78.8 us |
| `state` | fs 125 C | 65.3 ns | 23.0 ns | 430 | 1.04 | 1.94 | 33.1 ns | 54.9 ns |
| `state_f2` | tt 25 C | 251 ns | 200 ns | 200 (floor) | 0.92 | 0.91 | 372 ns | 438 ns |
| `state_f2` | ss -40 C | 22.8 us | 18.9 us | 360 | 0.67 | 0.42 | 35.2 us | 39.1 us |
| `state_f2` | sf -40 C | 44.1 us | 39.6 us | 390 | 0.87 | 0.77 | 74.9 us | 83.2 us |
| `state_f2` | fs 125 C | 52.6 ns | 23.0 ns | 420 | 1.02 | 1.94 | 36.2 ns | 56.6 ns |

Every form meets both locked rows at the four corners. Its worst `vmin_mv`
(sf or fs) is at most 430 mV against 450, and its worst held level at most
2.5 % against 10 %.

Leakage is the mean supply power over the six stable states with R low
(`benches/keeper/leakage_c2r_1.sp`, c2_1's deck with R tied low):

| form | tt 25 C, 0.5 V | fs 125 C, 0.5 V |
|---|---|---|
| c2_1 (its study) | 3.88 pW | 6.68 nW |
| `output` | 3.38 pW | 6.11 nW |
| `output_p2` | 4.82 pW | 9.03 nW |
| `output_rtop` | 4.00 pW | 6.65 nW |
| `output_rtop_p2` | 6.07 pW | 10.08 nW |
| `output_rtop_pr2` | 4.00 pW | 6.67 nW |
| `state` | 4.24 pW | 7.30 nW |
| `state_f2` | 4.24 pW | 7.32 nW |

## Over mismatch

The locked rows for c2r_1 take no samples, so `keeper_c2r_1.toml` adds two
study rows of its own. They take 30 samples at sf, -40 C and at fs, 125 C,
for the margin and for the hold, as c2_1's locked mismatch row does.
"Below" counts what breaks first, in the bench's order of time, at the step
under each sample's `vmin_mv`. "rise (slow)" means that Y crossed half the
supply within 1 ms but was still more than 10 % short of the rail when the
hold began.

| form | sf: mean / sd / worst | below at sf | fs: mean / sd / worst | below at fs | worst | held, worst sample (sf / fs) |
|---|---|---|---|---|---|---|
| c2_1 `base` (its study) | 395 / 15.6 / 420 | rise 28, fall 2 | 406 / 10.9 / 430 | held 1 28, held 0 2 | 430 | |
| `output` | 435 / 14.1 / 460 | rise (slow) 30 | 405 / 10.4 / 430 | held 1 29, held 0 1 | **460** | 0.89 / 2.04 % |
| `output_p2` | 403 / 9.6 / 420 | rise (slow) 29, fall (slow) 1 | 409 / 10.8 / 430 | held 1 19, held 0 11 | 430 | 0.79 / 2.67 % |
| `output_rtop` | 435 / 14.1 / 460 | rise (slow) 30 | 406 / 11.4 / 430 | held 1 28, held 0 2 | **460** | 0.94 / 2.58 % |
| `output_rtop_p2` | 402 / 9.0 / 420 | rise (slow) 29, fall (slow) 1 | 413 / 9.9 / 430 | held 0 17, held 1 13 | 430 | 0.87 / 3.10 % |
| `output_rtop_pr2` | 419 / 12.0 / 450 | rise (slow) 30 | 404 / 11.7 / 430 | held 1 30 | 450 | 0.93 / 2.17 % |
| `state` | 396 / 11.7 / 420 | rise (slow) 28, fall 1, fall (slow) 1 | 438 / 11.4 / 460 | held 1 29, rise 1 | **460** | 0.99 / 2.20 % |
| `state_f2` | 398 / 13.0 / 430 | rise (slow) 30 | 430 / 14.0 / 470 | held 1 29, rise 1 | **470** | 0.91 / 2.25 % |

The single-finger form's worst sample, sf sample 29, works at 460 mV. At 450 mV
its Y crosses half the supply 0.48 ms after B rises, but it is still 11.0 %
short of the rail when the hold starts. No locked row asks for mismatch on
c2r_1. If its supply is stated over mismatch as c2_1's is (440 mV), the
single-finger form misses that supply and both two-finger forms meet it.

## Where each form fails

One step below its plain `vmin_mv`, from the margin logs:

- **`output`, sf, 420 mV.** Y rises too slowly. It crosses half the supply
  0.61 ms after B but is 22.8 % short of the rail when the hold starts. ss
  fails the same way at 370 mV (17.9 % short). Two pfets in series charge
  the 20 fF where c2_1 has one (section "Hand checks").
- **`output`, fs, 390 mV.** The held 1 is lost, as in c2_1. The state node,
  held low by the n keeper leg, is pulled up by the off stack and keeper
  pfets, and Y falls (97.7 % from the rail), so the fall edge that follows
  never comes. The held 0 is at 5.0 % there.
- **`output_p2`, sf, 390 mV.** The same slow rise: 0.63 ms to half the
  supply and 24.8 % short of the rail at the hold. At fs, 390 mV the held
  1 is lost first (93.5 %), and the held 0 is out too (11.6 to 12.1 %).
  Four output pfets now leak against the three output nfets. Over mismatch
  at fs, 11 of the 30 samples fail first on the held 0. This is c2_1's
  `out2` trade again.
- **`output_rtop_p2`, sf, 390 mV.** The same slow rise (24.3 % short). At
  fs it fails one step earlier, at 400 mV, on the held 0 alone (10.1 and
  10.7 %), and 17 of its 30 fs samples fail first there.
- **`state`, fs, 420 mV.** The held 1 is lost (99.7 %). Two things
  together weaken the state node's held low: the footer puts a third
  device into the n keeper leg, and the off XMPS leaks into the node. In
  one fs sample the footed n stack (three nfets in series) cannot pull the
  state node down through the trip point against the hot pfet leakage, and
  Y never rises (sample 22, at 420 mV). At sf, 380 mV the rise is slow, as
  in c2_1 (21.3 % short).
- **`state_f2`** fails the same way at fs, 410 mV. A second footer finger
  wins 10 mV plain (420 against 430) and nothing over mismatch (mean 430,
  worst 470), and 18 devices do not place within the limit.

## The reset

`benches/reset_c2r_1.sp` is one transient with 1 ms phases, driven by
{vdd}, with 20 fF on Y and 100 ps edges. It prints:

- `reset_fall_ns`: R rising to Y falling, at half the supply. Before R
  rises, A and B have both been high (Y rose) and then B fell, so the cell
  holds 1.
- `held1_droop_pct`: Y's distance from the rail in the tenth of a phase
  before R rises. It shows that (a) starts from a held 1.
- `apart_a_high_pct` and `apart_b_high_pct`: the worst level of Y over the
  1 ms after R falls, once with A high and B low and once the other way
  round. The inputs are set while R is high, so each release starts from the
  state the reset itself made. `apart_worst_pct` is the larger of the two.
- `release_rise_ns`: R falling to Y rising at half the supply, with A and B
  both high. `release_level_pct` is Y at the end of that 1 ms phase.

Each delay that may not come is printed as `NAME none: why` and listed in
the bench's `may_fail`, so signoff reports `reset_fall_s=none` and not a
void run. A run at 80 mV showed this path works.

| form | corner | reset_fall | apart_worst % | release_rise | release_level % |
|---|---|---|---|---|---|
| `output` | tt 25 C, 0.5 V | 58.8 ns | 1.62 | 377 ns | 99.999 |
| `output` | ss -40 C | 3.05 us | 1.35 | 41.4 us | 99.998 |
| `output` | sf -40 C | 43.7 ns | 1.55 | 116 us | 99.985 |
| `output` | fs 125 C | 39.4 ns | 1.64 | 5.36 ns | 99.999 |
| `output` | tt 25 C, 1.8 V | 67.5 ps | 0.25 | 347 ps | 100.0 |
| `output_p2` | tt 25 C, 0.5 V | 59.8 ns | 1.93 | 194 ns | 100.0 |
| `output_p2` | ss -40 C | 3.10 us | 1.60 | 21.1 us | 99.999 |
| `output_p2` | sf -40 C | 44.5 ns | 1.80 | 59.0 us | 99.993 |
| `output_p2` | fs 125 C | 41.8 ns | 1.87 | 2.64 ns | 99.999 |
| `output_p2` | tt 25 C, 1.8 V | 69.5 ps | 0.28 | 185 ps | 100.0 |
| `state` | tt 25 C, 0.5 V | 355 ns | 0.07 | 331 ns | 100.0 |
| `state` | ss -40 C | 33.5 us | 0.06 | 28.3 us | 99.999 |
| `state` | sf -40 C | 70.2 us | 0.02 | 51.8 us | 99.995 |
| `state` | fs 125 C | 33.1 ns | 0.84 | 67.4 ns | 100.0 |
| `state` | tt 25 C, 1.8 V | 162 ps | 0.15 | 283 ps | 100.0 |

In every form and at every corner, Y stays low when R falls with the inputs
apart (at most 1.9 % of the supply; the figure is the coupling of R's edge
into Y) and rises when R falls with both inputs high. The `output_rtop`
forms give the same picture. Their worst level after release is within
0.4 points of the 07:47 order's, and their release rise within 2 %,
except at fs, where it is 6.19 against 5.36 ns (logs in
`build/keeper_c2r_1/output_rtop*_reset`).

The output form resets through one nfet, XMNR, and is 44 ns at sf. The
state form resets through the RN inverter, then XMPS charging the state
node, then the output inverter, and is 70 us at sf. The slow step is the
pfet XMPS at -40 C. A shorter or wider XMPS would speed that step, but it
would add leakage to the state node's held low, where the state form
already fails first at fs.

At ss, -40 C the output form's reset takes 3.05 us, 70 times its sf figure,
because there XMNR is a slow lvt nfet at -40 C near threshold. That is the
hand check below.

**At 440 mV**, c2_1's stated supply, the same deck at the four corners
(`--at vdd=0.44`) gives for `output` a reset of 227 ns (tt), 20.1 us (ss),
241 ns (sf) and 98.9 ns (fs). Y stays within 1.6 % after release with the
inputs apart, and the release rise at sf is 376 us with Y at 99.44 % after
the 1 ms phase. For `output_p2` the figures are 231 ns, 20.5 us, 245 ns and
115 ns, at most 3.3 %, and 191 us with Y at 99.97 %. For `state` the reset
takes 257 us at sf and 116 us at ss. The reset has no supply search of its
own (see "Not run").

## Shortest reset pulse

`benches/keeper/pulse_c2r_1.sp` starts from Y high with A high and B low,
the held 1 of case (a). It applies one R pulse of width w, measured at half
the supply. The pulse clears the cell if Y stays within 10 % of ground from
the moment R falls through half the supply until 1 ms later. The search is
one ngspice process of at most 18 transients. It tries w = 1 ms first (which
must clear), then w = 0.2 ns (two edges), then halves the bracket in log w
16 times, down to a ratio of 1.0002. The figures in the tables above are
the narrowest w that cleared (`pulse_min_ns`). The widest that failed
(`pulse_fail_ns`) lies within 0.03 % of it everywhere.

In the output forms the pulse is set by the state node, not by Y. XMNR pulls
Y low within 44 ns at sf, but the state node is still low, held there until
Y fell. Once Y is low, only the pfet keeper leg (XMPKB and XMPKY, both
L = 0.18) can lift it. If R falls before the node has passed the NOR's trip
point, the NOR pulls Y up again. Each search step also prints Y's level at
the end, and the steps show the two stages. For `output` at sf, pulses up
to 3.1 us leave the cell at 1 (Y returns to 99.98 %). From 8.1 us on, the
state has flipped and Y ends at ground, but Y bumps to 20.8 % after the
8.1 us pulse, and only a pulse of 14.1 us keeps it within 10 %. So a pulse
shorter than the state node's flip is not a failed reset but a glitch on
Y, which is worse.

A stronger NOR pull-up (`output_p2`) raises the NOR's trip point, so the
state node must climb further through the same keeper leg before R may fall:
25.3 us at sf instead of 14.1 us. In the state form the reset delay itself
sets the pulse (78.8 us against 70.2 us at sf).

At 440 mV the shortest pulse at sf is 57.1 us for `output` and 101 us for
`output_p2` (72.6 and 131 us in the `output_rtop` order, and 289 us for
`state`). At tt the figures are 588 and 683 ns, and at fs 153 and 175 ns.
The reset's Liberty arc should therefore carry a minimum pulse width on R,
and a reset generator at 0.5 V must hold R for tens of microseconds at the
cold skew whatever form ships.

## Hand checks

**The reset delay at tt, 25 C, 0.5 V.** Only XMNR discharges Y, because the
state node is low and the output nfets are off. The hand figure is
t = C (vdd/2) / I_avg, with I_avg the mean of XMNR's drain current at
Vds = vdd and vdd/2, at full gate drive. The currents come from a DC sweep
of one nfet_01v8_lvt W = 0.87 L = 0.15 alone (`benches/keeper/hand_c2r_1.sp`).

| | tt 25 C | ss -40 C | sf -40 C | fs 125 C |
|---|---|---|---|---|
| XMNR at Vds = 0.5 V | 118.8 nA | 2.32 nA | 166.1 nA | 178.4 nA |
| XMNR at Vds = 0.25 V | 83.6 nA | 1.54 nA | 109.5 nA | 134.7 nA |
| hand, 20 fF | 49.4 ns | 2.59 us | 36.3 ns | 31.9 ns |
| same, exact integral of C dV / I | 50.2 ns | 2.65 us | 37.1 ns | 32.2 ns |
| simulated (`output`, reset bench) | 58.8 ns | 3.05 us | 43.7 ns | 39.4 ns |
| simulated / hand | 1.19 | 1.18 | 1.20 | 1.23 |

The simulation is 18 to 23 % slower than the hand figure at every corner.
The ratio barely moves while the current changes by a factor of 77, so the
model of the edge holds and what the hand figure leaves out is a
capacitance. At tt, 58.8 / 50.2 × 20 fF = 23.4 fF, so Y carries about
3.4 fF besides the load. The gates of XMPKY and XMNKY on Y are 0.84 × 0.18
and 0.87 × 0.18 um2, about 2.6 fF at 8.4 fF/um2 for the kit's 4.1 nm
oxide. The gate-drain overlaps of the five devices whose drains are on Y
make up the rest.

**The NOR's series pull-up against c2_1's inverter.** The same deck sweeps
one pfet_01v8 W = 0.84 L = 0.15 (c2_1's XMPY) and two in series (XMPY and
XMPR), with gates at 0 and Y from 0 to vdd/2:

| | tt 25 C | sf -40 C |
|---|---|---|
| one pfet, Y = 0 / Y = vdd/2 | 43.1 / 28.0 nA | 0.180 / 0.102 nA |
| two in series | 16.8 / 14.3 nA | 0.054 / 0.045 nA |
| hand rise, one pfet | 141 ns | 35.5 us |
| hand rise, two in series | 321 ns | 100 us |
| hand ratio, series / one | 2.28 | 2.83 |
| simulated C-element rise, `output` / c2_1 | 452 / 228 ns = 1.98 | 123 / 44.3 us = 2.77 |
| simulated release rise (state node already low), `output` | 377 ns | 116 us |
| simulated release / hand series | 1.17 | 1.16 |

At sf the hand ratio, 2.83, matches the simulated one, 2.77, to 2 %. The
series pair gives less than half of one pfet's current, because the upper
pfet's drop takes source voltage from the lower one and adds body effect,
and near threshold the current is exponential in that voltage. At tt the
C-element's rise also holds the state node's fall through the n stack,
which both cells share, so the simulated ratio (1.98) is below the hand
ratio (2.28). The release rise is the NOR alone, and it is 1.16 to 1.17
times the hand figure, the same factor as the reset delay, and for the same
extra capacitance on Y.

## The series order

At the start (07:36 UTC) the cell's CDL had XMPR (R) at VPWR and XMPY
(state) next to Y. At 07:47 it was redrawn with XMPY at VPWR and XMPR next
to Y, because in the first drawing R's pin had no access point for
OpenROAD's detailed router in two stages of the block (design review
DR35). The two-finger form this study proposes returns to XMPR at VPWR, and
it routes in the block. The study's runs of the earlier drawing
were made under the names `output`, `output_p2` and `output_pr2`. After the
change their folders, and the run folders under `build/keeper_c2r_1/`, were
renamed `output_rtop`, `output_rtop_p2` and `output_rtop_pr2`, and the
07:47 CDL was run again as `output`, together with its own `output_p2`.
The hand-check deck does not depend on the form. The order changes little:

- Margins agree within 10 mV, and delays within 3 % with one finger and
  within 7 % with two.
- The 07:47 order holds a little better: the held 0 at fs is 1.79 %
  against 1.94 %, and 2.18 % against 2.49 % in the two-finger forms. This
  study did not look into why.
- It releases faster at fs: 5.4 against 6.2 ns, because yr is already
  charged under the reset.
- Its shortest reset pulse is shorter: 14.1 against 17.6 us at sf.
- Its leakage at tt is 3.38 against 4.00 pW, and 4.82 against 6.07 pW in
  the two-finger forms.
- In the two-finger forms it costs area: `output_p2` places in 13 sites at
  40.4 of the placer's 60 units, and its first route takes 51.1 of 60,
  near the router's reach (design review DR22). `output_rtop_p2` places in
  11 sites at 5.5 units and routes at 20.8.

With one finger each, the 07:47 order is the better one at the same 10
sites. With two fingers, the 07:47 order gives up two sites for its
leakage and hold.

## Faults and notes on the shared benches

- `benches/margin_c2r_1.sp` and `benches/hold_c2r_1.sp` are c2_1's with R
  tied to ground. They were read, run unchanged, and gave no wrong figure
  found here. At the time of these runs (tree at commit 6b2b9e1) neither
  they nor `cells/egmull__c2r_1/` were tracked by git, so a fresh checkout
  would not have them.
- The margin bench's TMAX of 10 us misreads the slow sf fall, as the c2_1
  study noted. For `output_rtop` at sf, 0.5 V it prints a fall of 21.8 us,
  where the delay deck gives 38.1 us. The rise, the slow edge here, reads
  121.8 us against the delay deck's 121.5 us, so the slow-rise failures
  above are read right.
- Neither bench exercises R. The locked rows therefore say nothing about
  the reset, which is why the reset bench's figures are to become our own
  rows. `cells/egmull__c2r_1/egmull__c2r_1.intent.yaml` names
  `apart_worst_pct` and `release_level_pct` from `benches/reset_c2r_1.sp`
  as the rows `c2r_1_reset_clears` and `c2r_1_release_rises`.

## How the figures were made

Every run below was made on 2026-12-21 between 07:36 and 08:15 UTC, on host
`vm` (AMD EPYC, 8 cores, of which these runs used at most 2: `-j 2`, or
`-j 1` beside a one-core placement), with ngspice-45 through `signoff
sim`. The tree was at commit 6b2b9e1 with other uncommitted work in it,
the c2r_1 cell folder and benches among them. The run folders are under
`build/keeper_c2r_1/` (ignored by git),
one per form and bench group, as named below.

    # margin and hold: 4 plain runs and 30 samples at sf and fs each (FORM_mh), 2.5 min a form
    signoff sim benches/keeper/keeper_c2r_1.toml margin_c2r_1 hold_c2r_1 --schematic -D form=FORM -j 2 --out build/keeper_c2r_1/FORM_mh
    # delays and the shortest pulse (FORM_dp)
    signoff sim benches/keeper/keeper_c2r_1.toml delay_c2r_1 pulse_c2r_1 --schematic -D form=FORM -j 2 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50 --out build/keeper_c2r_1/FORM_dp
    # the reset bench (FORM_reset), with tt at 1.8 V
    signoff sim benches/keeper/keeper_c2r_1.toml reset_c2r_1 --schematic -D form=FORM -j 2 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50,tt_025C_1v80 --out build/keeper_c2r_1/FORM_reset
    # at 440 mV (FORM_reset440)
    signoff sim benches/keeper/keeper_c2r_1.toml reset_c2r_1 pulse_c2r_1 --schematic -D form=FORM -j 2 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50 --at vdd=0.44 --out build/keeper_c2r_1/FORM_reset440
    # leakage (FORM_leak) and the hand checks (hand)
    signoff sim benches/keeper/keeper_c2r_1.toml leakage_c2r_1 --schematic -D form=FORM -j 2 --corner tt_025C_0v50,fs_125C_0v50 --out build/keeper_c2r_1/FORM_leak
    signoff sim benches/keeper/keeper_c2r_1.toml hand_c2r_1 --schematic -j 1 --corner tt_025C_0v50,ss_n40C_0v50,sf_n40C_0v50,fs_125C_0v50 --out build/keeper_c2r_1/hand
    # readings: vmin and what fails one step below, sample statistics, held 1 / held 0, sites and first routes
    python3 benches/keeper/study_c2r_1.py margin build/keeper_c2r_1/FORM_mh
    python3 benches/keeper/study_c2r_1.py hold build/keeper_c2r_1/FORM_mh
    python3 benches/keeper/study_c2r_1.py place output output_p2 output_rtop output_rtop_p2 output_rtop_pr2 state state_f2 [--route]

The reset deck first ran with TMAX = 1 us. A run with TMAX = 50 ns
(`--at tmax=50n`, `output_rtop`) moved its fastest non-sharp edge, the
release rise at tt, 0.5 V, from 386 to 382 ns (1.1 %), and every other
figure by under 0.1 %. The deck now uses TMAX = 100 ns, and all the reset
figures above come from that version. The delay deck takes TMAX from its
own estimate, as c2_1's does.

## Not run

- Layout and extraction of any form. Everything here is schematic level,
  with no AD/AS and no wiring. The c2_1 study found that extraction adds
  5 to 14 mV to the sf margin, which would take `output` to about 440 mV
  plain. For `output_p2`, `output_rtop_p2` and `state` only a first route
  was found in memory. DRC, LVS, LEF and abutment were not run on them.
- Mismatch on the delays, the reset bench and the pulse search. Only the
  margin and the hold took samples.
- Any supply search on the reset, so there is no reset `vmin`. The reset
  bench and the pulse search ran at 0.5 V, and at 440 mV for five forms
  (`output`, `output_p2`, `state`, `output_rtop`, `output_rtop_p2`; not
  `output_rtop_pr2` or `state_f2`). The pulse search did not run at 1.8 V:
  an early trial of the `output_rtop` drawing gave at most 0.2 ns there,
  the search's floor.
- Races between R and the inputs: R falling together with an input edge,
  or inputs moving during a short pulse. Leakage with R high. Loads other
  than 20 fF and input edges other than 100 ps. Delays at 1.8 V other than
  the reset bench's.
- Sizing of the state form beyond one footer finger (XMPS length or width,
  separate footers). Its fs margin and its 70 us reset point in opposite
  directions on XMPS, and its 17 devices already take 14 sites.

## Which form should ship

**`output_rtop_p2`**, which the cell ships: the output form with the NOR's series pull-up in two
fingers, XMPR0 and XMPR1 (R) at VPWR and XMPY0 and XMPY1 (state) next to Y,
and everything else as in `output`. That means undoing the 07:47 swap of the
series order and doubling both fingers. Against the 07:47 drawing and its
order in two fingers:

| | `output` (drawn at 07:47) | `output_rtop_p2` (shipped) | `output_p2` |
|---|---|---|---|
| devices / sites | 15 / 10 | 17 / 11 | 17 / 13 |
| first route, units of 60 | 6.1 | 20.8 | 51.1 |
| vmin_mv plain, worst corner | 430 (sf) | 410 (fs) | 400 (sf, fs) |
| 30 samples at sf: mean / worst | 435 / 460 | 402 / 420 | 403 / 420 |
| 30 samples at fs: mean / worst | 405 / 430 | 413 / 430 | 409 / 430 |
| rise at sf / ss | 123 / 46.4 us | 61.6 / 24.7 us | 62.6 / 25.7 us |
| fall at sf / tt | 38.0 us / 193 ns | 42.0 us / 214 ns | 41.8 us / 214 ns |
| held 0 at fs, plain / worst sample | 1.79 / 2.04 % | 2.49 / 3.10 % | 2.18 / 2.67 % |
| leakage tt / fs | 3.38 pW / 6.11 nW | 6.07 pW / 10.08 nW | 4.82 pW / 9.03 nW |
| reset at sf / ss | 43.7 ns / 3.05 us | 44.3 ns / 3.17 us | 44.5 ns / 3.10 us |
| shortest pulse at sf, 0.5 V / 0.44 V | 14.1 / 57.1 us | 33.1 / 131 us | 25.3 / 101 us |

- Either two-finger form keeps the reset on the output: one nfet, 44 ns at
  sf, no internal inverter, and the C-element's fall within 11 % of the
  single-finger form's.
- Either brings the worst of 60 mismatch samples from 460 to 430 mV,
  c2_1's own figure. The single-finger form passes the locked row by only 20 mV
  at schematic level, which extraction has so far eaten about half of for
  c2_1. It also fails a mismatch row at 450 mV in one sample, and cannot
  be stated at c2_1's 440 mV.
- Either halves Y's rise at the cold corners, the edge that sets the
  margin.
- `output_rtop_p2` is preferred over `output_p2` for area and routability:
  11 sites against 13, and a first route at 20.8 units against 51.1, which
  is near the router's reach. It pays with 26 % more leakage at tt than
  `output_p2`, a held 0 at fs of 2.49 % against 2.18 %, and a shortest
  reset pulse at sf of 33.1 us against 25.3 us. All of these are well
  within their rows. The swap of 07:47 was made for the block's pin
  access (section "The series order"), and `output_rtop_p2` routes in the
  block as drawn, so the order returns with the second finger.

The state form is rejected. It does give the C-element c2_1's delays, but
it takes 17 devices in 14 sites, 430 mV at fs (460 mV over mismatch,
because the footer and XMPS weaken the held state), and 70 us of reset at
sf. `state_f2` does not place. The single-finger `output` form meets both
locked rows as they stand, but its stated supply over mismatch would be
460 mV, not c2_1's 440, so it is not shipped.

## The cell as shipped

`cells/egmull__c2r_1/egmull__c2r_1.cdl` is `output_rtop_p2`: 17 devices,
11 sites (20.6 um2). It passes drc, lvs, lef and abutment, and it routes in
the block. On the netlist that `signoff extract` gives, `signoff run
signoff/egmull.toml` (2026-12-21, 8-core machine, the tree of commit
"egmull__c2r_1, the C-element with reset") reads:

| corner | vmin_mv, plain | worst held level | reset with A, B apart: Y's worst | release with A, B high: Y's end |
|---|---|---|---|---|
| tt 25 C | 200 (floor) | 1.48 % | 2.37 % | 100.0 % |
| ss -40 C | 370 | 1.26 % | 2.10 % | 100.0 % |
| sf -40 C | 410 | 1.43 % | 2.33 % | 99.99 % |
| fs 125 C | 410 | 2.91 % | 2.08 % | 100.0 % |
| tt 25 C, 1.8 V | | | 0.32 % | 100.0 % |

Over 30 mismatch samples the margin search reads 390 to 430 mV at sf and
380 to 440 mV at fs (`signoff sim signoff/egmull.toml margin_c2r_1
--samples 30` at each skew, the same runs as signoff's rows). Extraction
added 10 mV to the schematic's worst at sf and fs alike. c2r_1's stated
supply is therefore 440 mV over mismatch, as c2_1's. At 430 mV the held 0
of samples 1 and 30 at fs drifts to 11 to 12 % of the supply: the four
pull-up fingers of the NOR leak against the two output nfets, which the
single-finger form does not do (its worst fs sample held to 430 mV). The
row 10 mV below the stated supply is listed in `signoff/pending`.

In the block the two-finger stages bring the cycle within 13 % of the c2_1
pipeline's (1.642 against 1.454 us at tt), where the single-finger stages
cost 56 % (`reports/block.md`).
