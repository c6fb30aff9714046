# ngspice unit costs (sky130A, one inverter)

Run: `python3 benches/unit_costs.py`, 2026-12-20 18:27 UTC, ngspice 45, 8-core machine (Intel(R) Xeon(R) Processor @ 2.00GHz), one ngspice thread per process (`set num_threads=1`, OMP_NUM_THREADS=1). Load average at start: 0.51. Whole script: 95 s.

Circuit: one inverter (nfet_01v8_lvt W 0.6, pfet_01v8 W 1.24, L 0.15 um), 20 fF load, models from the sky130A combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), with the kit's ngspice init (`ngbehavior=hsa`, `ng_nomodcheck`) as `.spiceinit` in the run folder.

## Model load: `.op` of one inverter, one process

Wall time of the whole `ngspice -b` process; the `.op` itself is well under a millisecond, so this is the cost of reading and setting up the models.

| Corner | Model section | Temp | VDD | run 1 | run 2 |
|---|---|---|---|---|---|
| tt_25c_0v5 | tt | 25 C | 0.5 V | 6.28 s | 5.59 s |
| ss_m40c_0v5 | ss | -40 C | 0.5 V | 6.42 s | 5.96 s |
| tt_25c_1v8 | tt | 25 C | 1.8 V | 6.91 s | 5.73 s |
| sf_m40c_0v5 | sf | -40 C | 0.5 V | 6.59 s | 10.64 s |
| fs_125c_0v5 | fs | 125 C | 0.5 V | 9.69 s | 9.31 s |

Median over all 10 loads: 6.50 s (range 5.59 s to 10.64 s).

## Two processes at once (tt, 25 C, 0.5 V)

| Process 1 | Process 2 | Both done after |
|---|---|---|
| 8.76 s | 9.00 s | 9.00 s |

Against 5.94 s for one process alone: the two loads run side by side at 1.52 times the single wall time.

## One transient inside a loaded process (tt, 25 C)

Time between `shell date` marks in `.control` around each `tran` (each interval also holds one `date` fork, about a millisecond). The first `tran` after a load or `reset` also sets the circuit up; the repeats are the steady cost.

| Supply, command | Time points | First | Median of 5 repeats |
|---|---|---|---|
| 1.8 V, `tran 20p 45n 0 20p` | 2270 | 69 ms | 69 ms |
| 0.5 V, `tran 20p 4u 0 5n` | 842 | 26 ms | 24 ms |
| 0.5 V, `tran 20p 4u 0 20p` (TMAX not scaled) | 200020 | 5211 ms | (not repeated) |

`alterparam` (supply and pulse timing) plus `reset`: 40 ms. Model load in this process: 7.21 s (start to first mark); whole process 13.03 s.

TMAX scaled to the supply keeps the 0.5 V transient (4 us, edges of tens of ns) as cheap as the 1.8 V one; left at the 1.8 V step it costs about 213 times more.

## Reading

A bench process pays the model load once; each further point inside it (`alterparam` + `reset` + `tran`) costs tens of milliseconds. Sweeps therefore belong in one process per corner, not one process per point.

## Not measured

Loads with `ng_nomodcheck` off, more than two processes at once, extracted netlists, and transients at corners other than tt.
