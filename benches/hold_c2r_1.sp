* egmull__c2r_1 hold: each stored level of Y through 1 ms with the inputs apart
* R is held low throughout: the reset is judged by its own benches and arcs.

.options gmin=1e-15

* TIMING
* Each level is stored by a switch of the cell, given thold to settle, and
* then held for thold with A high and again with B high.  Each swap of the
* inputs passes through the state that drives the held level.
.param thold=1m
.param tedge=100p
.param tgap=100n
.param t_a={100n}
.param t_rise={1u}
.param t_hold1a={t_rise + thold}
.param t_hold1b={t_hold1a + thold}
.param t_fall={t_hold1b + tgap + thold}
.param t_hold0a={t_fall + thold}
.param t_hold0b={t_hold0a + thold}
.param t_stop={t_hold0b + tgap + thold}

.csparam tedge={tedge}
.csparam tgap={tgap}
.csparam t_hold1a={t_hold1a}
.csparam t_hold1b={t_hold1b}
.csparam t_fall={t_fall}
.csparam t_hold0a={t_hold0a}
.csparam t_hold0b={t_hold0b}
.csparam t_stop={t_stop}

* BENCH
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 {t_a} 0 {t_a + tedge} {vdd}
+ {t_hold1b + tgap} {vdd} {t_hold1b + tgap + tedge} 0
+ {t_hold0a} 0 {t_hold0a + tedge} {vdd}
+ {t_hold0b} {vdd} {t_hold0b + tedge} 0)
VB b 0 PWL(0 0 {t_rise} 0 {t_rise + tedge} {vdd}
+ {t_hold1a} {vdd} {t_hold1a + tedge} 0
+ {t_hold1b} 0 {t_hold1b + tedge} {vdd}
+ {t_fall} {vdd} {t_fall + tedge} 0
+ {t_hold0b + tgap} 0 {t_hold0b + tgap + tedge} {vdd})
XDUT a b 0 y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save v(y) v(vpwr)

.control
set num_threads=1

* TMAX of 1 us, finer than the margin search needs, so that the glitch at
* each swap of the inputs is resolved in the figure.
tran 10n $&t_stop 0 1u

let vsupply = v(vpwr)[0]
let vsupply_mv = vsupply*1000

* HELD LEVELS
* The worst distance from the rail over each hold, in percent of the supply,
* including the glitch where the inputs swap.
let window = (time ge t_hold1a + tedge) and (time le t_hold1b)
let droop = 100*vecmax(abs(vsupply - v(y))*window)/vsupply
echo "hold_case vdd_mv=$&vsupply_mv level=1 high=a droop_pct=$&droop"
let window = (time ge t_hold1b + tgap + tedge) and (time le t_fall)
let droop = 100*vecmax(abs(vsupply - v(y))*window)/vsupply
echo "hold_case vdd_mv=$&vsupply_mv level=1 high=b droop_pct=$&droop"
let window = (time ge t_hold0a + tedge) and (time le t_hold0b)
let droop = 100*vecmax(abs(v(y))*window)/vsupply
echo "hold_case vdd_mv=$&vsupply_mv level=0 high=a droop_pct=$&droop"
let window = (time ge t_hold0b + tgap + tedge) and (time le t_stop)
let droop = 100*vecmax(abs(v(y))*window)/vsupply
echo "hold_case vdd_mv=$&vsupply_mv level=0 high=b droop_pct=$&droop"
echo "hold_end cases=4"
.endc
