* egmull__tie_1 output levels, and HI's rise at power-up

.options gmin=1e-15
.param tedge=100p
.csparam supply={vdd}

* BENCH
VPWR vpwr 0 DC {vdd} PWL(0 0 {tedge} {vdd})
Xtie_1 tie_1_hi tie_1_lo vpwr 0 vpwr 0 egmull__tie_1
Ctie_1_hi tie_1_hi 0 20f
Ctie_1_lo tie_1_lo 0 20f

.control
set num_threads=1

* LEVELS
op
let hi_off = abs(supply - v(tie_1_hi))
let lo_off = abs(v(tie_1_lo))
let tie_1_level_pct = max(hi_off, lo_off)/supply*100
echo "tie_1_level_pct = $&tie_1_level_pct"
destroy all

* POWER-UP
* Every node starts at 0 V and the supply rises in 100 ps.  A coarse run
* finds HI's rise to 90 % of the supply, and a second run takes a fiftieth
* of that time as its step.
let high = 0.9*supply
tran 1n 100m 0 100u uic
meas tran hi_up when v(tie_1_hi)=$&high rise=1 >> powerup.txt
let stop = 4*hi_up
let tmax = hi_up/50
set stop = "$&stop"
set tmax = "$&tmax"
setplot const
destroy all
tran 1p $stop 0 $tmax uic
meas tran hi_up when v(tie_1_hi)=$&high rise=1 >> powerup.txt
meas tran lo_peak max v(tie_1_lo) >> powerup.txt
let tie_1_powerup_ns = hi_up*1e9
let tie_1_powerup_ps = hi_up*1e12
let tie_1_lo_peak_pct = lo_peak/supply*100
echo "tie_1_powerup_ns = $&tie_1_powerup_ns"
echo "tie_1_powerup_ps = $&tie_1_powerup_ps"
echo "tie_1_lo_peak_pct = $&tie_1_lo_peak_pct"
.endc
