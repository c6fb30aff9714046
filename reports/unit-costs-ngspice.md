# ngspice unit costs (sky130A, one inverter)

Run: `python3 benches/unit_costs.py`, 2026-12-20 18:32 UTC, ngspice 45, 8-core machine (Intel(R) Xeon(R) Processor @ 2.00GHz), one ngspice thread per process (`set num_threads=1`, OMP_NUM_THREADS=1). Load average (1 min) at start 2.67, at end 2.24; the machine is shared, so single figures carry noise. Whole script: 102 s.

Circuit: one inverter (nfet_01v8_lvt W 0.6, pfet_01v8 W 1.24, L 0.15 um), 20 fF load, models from the sky130A combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`), with the kit's ngspice init (`ngbehavior=hsa`, `ng_nomodcheck`) as `.spiceinit` in the run folder.

## Model load: `.op` of one inverter, one process

Wall time of the whole `ngspice -b` process, and its CPU time (user + system, from `wait4`) in brackets; the `.op` itself is well under a millisecond, so this is the cost of reading and setting up the models.

| Corner | Model section | Temp | VDD | run 1 | run 2 |
|---|---|---|---|---|---|
| tt_25c_0v5 | tt | 25 C | 0.5 V | 6.39 s (6.39 s) | 8.06 s (8.05 s) |
| ss_m40c_0v5 | ss | -40 C | 0.5 V | 8.97 s (8.96 s) | 6.57 s (6.57 s) |
| tt_25c_1v8 | tt | 25 C | 1.8 V | 9.34 s (9.34 s) | 8.68 s (8.67 s) |
| sf_m40c_0v5 | sf | -40 C | 0.5 V | 7.14 s (7.14 s) | 6.44 s (6.44 s) |
| fs_125c_0v5 | fs | 125 C | 0.5 V | 9.17 s (9.17 s) | 6.93 s (6.93 s) |

Median over all 10 loads: 7.60 s wall (range 6.39 s to 9.34 s), 7.59 s CPU. CPU time tracks wall time, so the spread comes from the speed of the host at the time, not from waiting for a free core.

## Two processes at once (tt, 25 C, 0.5 V)

| Process 1 | Process 2 | Both done after |
|---|---|---|
| 9.93 s (9.92 s) | 7.79 s (7.78 s) | 9.93 s |

Against 7.22 s for one process alone (median of the tt_25c_0v5 runs above), the slower of the two takes 1.37 times the single wall time.

## One transient inside a loaded process (tt, 25 C)

Time between `shell date` marks in `.control` around each `tran` (each interval also holds one `date` fork, about a millisecond). The first `tran` after a load or `reset` also sets the circuit up; the repeats are the steady cost.

| Supply, command | Time points | First | Median of 5 repeats |
|---|---|---|---|
| 1.8 V, `tran 20p 45n 0 20p` | 2270 | 62 ms | 61 ms |
| 0.5 V, `tran 20p 4u 0 5n` | 842 | 26 ms | 26 ms |
| 0.5 V, `tran 20p 4u 0 20p` (TMAX not scaled) | 200020 | 4989 ms | (not repeated) |

`alterparam` (supply and pulse timing) plus `reset`: 38 ms. Model load in this process: 9.26 s (start to first mark); whole process 14.82 s.

With TMAX scaled to the supply the 0.5 V transient (4 us, edges of tens of ns) costs 26 ms, against 61 ms for the 1.8 V one; left at the 1.8 V step of 20 ps it costs 192 times more.

## Reading

A bench process pays the model load once; each further point inside it (`alterparam` + `reset` + `tran`) costs tens of milliseconds. Sweeps therefore belong in one process per corner, not one process per point.

## Not measured

Loads with `ng_nomodcheck` off, more than two processes at once, extracted netlists, and transients at corners other than tt.
