# egmull__inv_1 sizing: nfet_01v8_lvt and pfet_01v8 widths

Run: `python3 benches/run_sizing_inv_1.py`, 2026-12-20 18:36 UTC, ngspice 45, one thread per process. Models: sky130A combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), corner tt, 25 C.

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
| 1.8 V | 0.42 | 1.80 | 116.5 ps | 89.5 ps | 0.77 |
| 1.8 V | 0.50 | 1.80 | 99.7 ps | 89.8 ps | 0.90 |
| 1.8 V | 0.55 | 1.80 | 92.1 ps | 89.9 ps | 0.98 |
| 1.8 V | 0.60 | 1.80 | 85.8 ps | 90.0 ps | 1.05 |
| 1.8 V | 0.65 | 1.80 | 80.4 ps | 90.2 ps | 1.12 |
| 1.8 V | 0.42 | 2.48 | 118.7 ps | 72.7 ps | 0.61 |
| 1.8 V | 0.50 | 2.48 | 101.6 ps | 72.8 ps | 0.72 |
| 1.8 V | 0.55 | 2.48 | 93.8 ps | 72.9 ps | 0.78 |
| 1.8 V | 0.60 | 2.48 | 87.4 ps | 73.0 ps | 0.84 **(chosen)** |
| 1.8 V | 0.65 | 2.48 | 81.9 ps | 73.1 ps | 0.89 |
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
| 0.5 V | 0.42 | 1.80 | 130.2 ns | 111.1 ns | 0.85 |
| 0.5 V | 0.50 | 1.80 | 103.5 ns | 111.5 ns | 1.08 |
| 0.5 V | 0.55 | 1.80 | 92.0 ns | 111.7 ns | 1.21 |
| 0.5 V | 0.60 | 1.80 | 82.8 ns | 111.9 ns | 1.35 |
| 0.5 V | 0.65 | 1.80 | 75.4 ns | 112.2 ns | 1.49 |
| 0.5 V | 0.42 | 2.48 | 132.2 ns | 92.4 ns | 0.70 |
| 0.5 V | 0.50 | 2.48 | 105.1 ns | 92.7 ns | 0.88 |
| 0.5 V | 0.55 | 2.48 | 93.4 ns | 92.9 ns | 1.00 |
| 0.5 V | 0.60 | 2.48 | 84.1 ns | 93.1 ns | 1.11 **(chosen)** |
| 0.5 V | 0.65 | 2.48 | 76.5 ns | 93.3 ns | 1.22 |

## Choice

nfet_01v8_lvt W = 0.60 um, pfet_01v8 W = 2.48 um, L = 0.15 um both.

- Margin to the specification's sanity row (falling delay at most 100 ps into 20 fF at 1.8 V, typical): tphl = 87.4 ps, so 12.6 ps (13%) of the row is left for extraction parasitics. Narrower nfets leave less: W = 0.42 um gives 118.7 ps (fails the row), W = 0.50 um gives 101.6 ps (fails the row), W = 0.55 um gives 93.8 ps.
- Balance at 0.5 V, typical: tphl = 84.1 ns, tplh = 93.1 ns, tplh/tphl = 1.11. The cell is near balanced at this size.
- Layout: the template's p row holds fingers up to 1.24 um, so a 2.48 um pfet folds into two fingers and the cell is four sites (1.84 um) wide; a 1.24 um pfet fits one finger and three sites but leaves the 0.5 V rise about 1.6 times the fall.

## Cross-check: plain decks

Separate ngspice processes, no `alterparam`, netlist `.meas tran` at fixed levels, and a finer TMAX than the sweep (5 ps at 1.8 V, 1 ns at 0.5 V). The decks are written by the runner into its run folder.

| Deck | Temp | tphl sweep | tphl plain | diff | tplh sweep | tplh plain | diff |
|---|---|---|---|---|---|---|---|
| 1.8 V, 0.60/2.48 | 25 C | 87.4 ps | 87.7 ps | +0.35% | 73.0 ps | 73.2 ps | +0.27% |
| 0.5 V, 0.60/2.48 | 25 C | 84.1 ns | 84.0 ns | -0.02% | 93.1 ns | 93.1 ns | +0.01% |
| 0.5 V, 0.55/1.24 | 27 C | (not swept) | 86.5 ns | | (not swept) | 120.5 ns | |

The sweep and the plain decks agree within 0.35% for the chosen size (inside the 1 % check).

Temperature note: an earlier quick run gave 86.5 ns / 120.5 ns at 0.5 V for nfet 0.55 um / pfet 1.24 um. At 25 C this sweep gives 90.8 ns / 131.8 ns; the plain deck at 27 C (ngspice's default temperature) gives 86.5 ns / 120.5 ns, so the earlier 0.5 V figures were taken at 27 C, not 25 C. Near threshold 2 C moves tphl by 5.0% and tplh by 9.4%, so every 0.5 V figure must state its temperature. At 1.8 V the earlier figures (nfet 0.55 and 0.65 um, pfet 1.24 um) and this run agree within 0.3%.

## Not run

Corners other than tt, temperatures other than 25 C (27 C only for the note above), other loads and input slews, and any extracted netlist. These figures size the schematic only; the sanity row must be re-checked on the extracted cell.
