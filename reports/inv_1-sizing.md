# egmull__inv_1 sizing: nfet_01v8_lvt and pfet_01v8 widths

Run: `python3 benches/run_sizing_inv_1.py`, 2026-12-20 19:27 UTC, ngspice 45, one thread per process. Models: sky130A combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), corner tt, 25 C.

**This is a schematic-level run without parasitics.** The devices carry W and L only: no extracted wiring capacitance or resistance, and no AD/AS/PD/PS, so drain junction capacitance is not modelled. Extracted delays will be slower.

Bench: `benches/sizing_inv_1.sp`, one ngspice process, `alterparam` + `reset` over the widths. Input pulse 0 to VDD with 100 ps edges; load 20 fF; L = 0.15 um for both devices. Delays are 50 % to 50 %: tphl from input rise to output fall, tplh from input fall to output rise. Transient: `tran 20p 45n 0 20p` at 1.8 V; `tran 20p 4u 0 5n` at 0.5 V (4 us period).

## Sweep (tt, 25 C, 20 fF)

| VDD | nfet W (um) | pfet W (um) | tphl | tplh | tplh/tphl |
|---|---|---|---|---|---|
| 1.8 V | 0.42 | 1.00 | 113.6 ps | 139.7 ps | 1.23 |
| 1.8 V | 0.50 | 1.00 | 97.4 ps | 140.1 ps | 1.44 |
| 1.8 V | 0.55 | 1.00 | 90.0 ps | 140.4 ps | 1.56 |
| 1.8 V | 0.60 | 1.00 | 83.8 ps | 140.7 ps | 1.68 |
| 1.8 V | 0.65 | 1.00 | 78.6 ps | 141.0 ps | 1.79 |
| 1.8 V | 0.42 | 1.24 | 114.5 ps | 117.5 ps | 1.03 |
| 1.8 V | 0.50 | 1.24 | 98.1 ps | 117.8 ps | 1.20 |
| 1.8 V | 0.55 | 1.24 | 90.7 ps | 118.0 ps | 1.30 |
| 1.8 V | 0.60 | 1.24 | 84.5 ps | 118.2 ps | 1.40 |
| 1.8 V | 0.65 | 1.24 | 79.2 ps | 118.4 ps | 1.50 |
| 1.8 V | 0.42 | 1.60 | 116.0 ps | 96.3 ps | 0.83 |
| 1.8 V | 0.50 | 1.60 | 99.3 ps | 96.6 ps | 0.97 |
| 1.8 V | 0.55 | 1.60 | 91.8 ps | 96.8 ps | 1.05 |
| 1.8 V | 0.60 | 1.60 | 85.5 ps | 96.9 ps | 1.13 **(chosen)** |
| 1.8 V | 0.65 | 1.60 | 80.1 ps | 97.1 ps | 1.21 |
| 1.8 V | 0.42 | 2.00 | 117.4 ps | 83.8 ps | 0.71 |
| 1.8 V | 0.50 | 2.00 | 100.5 ps | 84.0 ps | 0.84 |
| 1.8 V | 0.55 | 2.00 | 92.8 ps | 84.1 ps | 0.91 |
| 1.8 V | 0.60 | 2.00 | 86.5 ps | 84.2 ps | 0.97 |
| 1.8 V | 0.65 | 2.00 | 81.0 ps | 84.4 ps | 1.04 |
| 1.8 V | 0.42 | 2.48 | 118.9 ps | 72.7 ps | 0.61 |
| 1.8 V | 0.50 | 2.48 | 101.8 ps | 72.9 ps | 0.72 |
| 1.8 V | 0.55 | 2.48 | 94.0 ps | 73.0 ps | 0.78 |
| 1.8 V | 0.60 | 2.48 | 87.5 ps | 73.1 ps | 0.83 |
| 1.8 V | 0.65 | 2.48 | 82.0 ps | 73.2 ps | 0.89 |
| 0.5 V | 0.42 | 1.00 | 127.9 ns | 141.1 ns | 1.10 |
| 0.5 V | 0.50 | 1.00 | 101.7 ns | 141.6 ns | 1.39 |
| 0.5 V | 0.55 | 1.00 | 90.3 ns | 141.9 ns | 1.57 |
| 0.5 V | 0.60 | 1.00 | 81.4 ns | 142.2 ns | 1.75 |
| 0.5 V | 0.65 | 1.00 | 74.0 ns | 142.6 ns | 1.93 |
| 0.5 V | 0.42 | 1.24 | 128.6 ns | 131.0 ns | 1.02 |
| 0.5 V | 0.50 | 1.24 | 102.2 ns | 131.5 ns | 1.29 |
| 0.5 V | 0.55 | 1.24 | 90.8 ns | 131.8 ns | 1.45 |
| 0.5 V | 0.60 | 1.24 | 81.8 ns | 132.1 ns | 1.61 |
| 0.5 V | 0.65 | 1.24 | 74.4 ns | 132.4 ns | 1.78 |
| 0.5 V | 0.42 | 1.60 | 129.9 ns | 78.0 ns | 0.60 |
| 0.5 V | 0.50 | 1.60 | 103.2 ns | 78.2 ns | 0.76 |
| 0.5 V | 0.55 | 1.60 | 91.7 ns | 78.4 ns | 0.86 |
| 0.5 V | 0.60 | 1.60 | 82.6 ns | 78.6 ns | 0.95 **(chosen)** |
| 0.5 V | 0.65 | 1.60 | 75.2 ns | 78.8 ns | 1.05 |
| 0.5 V | 0.42 | 2.00 | 131.1 ns | 72.0 ns | 0.55 |
| 0.5 V | 0.50 | 2.00 | 104.2 ns | 72.3 ns | 0.69 |
| 0.5 V | 0.55 | 2.00 | 92.5 ns | 72.4 ns | 0.78 |
| 0.5 V | 0.60 | 2.00 | 83.3 ns | 72.6 ns | 0.87 |
| 0.5 V | 0.65 | 2.00 | 75.8 ns | 72.7 ns | 0.96 |
| 0.5 V | 0.42 | 2.48 | 132.4 ns | 67.2 ns | 0.51 |
| 0.5 V | 0.50 | 2.48 | 105.3 ns | 67.4 ns | 0.64 |
| 0.5 V | 0.55 | 2.48 | 93.5 ns | 67.5 ns | 0.72 |
| 0.5 V | 0.60 | 2.48 | 84.2 ns | 67.7 ns | 0.80 |
| 0.5 V | 0.65 | 2.48 | 76.6 ns | 67.8 ns | 0.89 |

## Choice

nfet_01v8_lvt W = 0.60 um, pfet_01v8 W = 1.60 um, L = 0.15 um both.

- Margin to the specification's sanity row (falling delay at most 100 ps into 20 fF at 1.8 V, typical): tphl = 85.5 ps, so 14.5 ps (15%) of the row is left for extraction parasitics. Narrower nfets leave less: W = 0.42 um gives 116.0 ps (fails the row), W = 0.50 um gives 99.3 ps, W = 0.55 um gives 91.8 ps.
- Balance at 0.5 V, typical: tphl = 82.6 ns, tplh = 78.6 ns, tplh/tphl = 0.95. The cell is near balanced at this size.
- Layout: the template's p row holds fingers up to 1.24 um, so a pfet wider than that folds into two fingers (the bench models them so, `m=2` of W/2) and the cell is four sites (1.84 um) wide; the CDL writes the two fingers as two devices, so schematic runs see what the layout has.  A pfet of 1.24 um fits one finger and three sites but leaves the 0.5 V rise well behind the fall (see the table).

## Cross-check: plain decks

Separate ngspice processes, no `alterparam`, netlist `.meas tran` at fixed levels, and a finer TMAX than the sweep (5 ps at 1.8 V, 1 ns at 0.5 V). The decks are written by the runner into its run folder.

| Deck | Temp | tphl sweep | tphl plain | diff | tplh sweep | tplh plain | diff |
|---|---|---|---|---|---|---|---|
| 1.8 V, 0.60/1.60 | 25 C | 85.5 ps | 85.8 ps | +0.40% | 96.9 ps | 97.3 ps | +0.36% |
| 0.5 V, 0.60/1.60 | 25 C | 82.6 ns | 82.6 ns | +0.00% | 78.6 ns | 78.6 ns | +0.01% |
| 0.5 V, 0.55/1.24 | 27 C | (not swept) | 86.5 ns | | (not swept) | 120.5 ns | |

The sweep and the plain decks agree within 0.40% for the chosen size (inside the 1 % check).

Temperature note: an earlier quick run gave 86.5 ns / 120.5 ns at 0.5 V for nfet 0.55 um / pfet 1.24 um. At 25 C this sweep gives 90.8 ns / 131.8 ns; the plain deck at 27 C (ngspice's default temperature) gives 86.5 ns / 120.5 ns, so the earlier 0.5 V figures were taken at 27 C, not 25 C. Near threshold 2 C moves tphl by 5.0% and tplh by 9.4%, so every 0.5 V figure must state its temperature. At 1.8 V the earlier figures (nfet 0.55 and 0.65 um, pfet 1.24 um) and this run agree within 0.3%.

## Not run

Corners other than tt, temperatures other than 25 C (27 C only for the note above), other loads and input slews, and any extracted netlist. These figures size the schematic only; the sanity row must be re-checked on the extracted cell.
