* egmull__c2r_1 reset: R's delay to Y, and Y after R falls with the inputs apart and with both high

.options gmin=1e-15

* TIMING
* One transient of phases of tphase = 1 ms.  The slowest edge of the cell at
* 0.5 V (the NOR's series pull-up at sf, -40 C) takes tens of microseconds,
* so each phase holds its level at least ten times that long; at tt, 1.8 V
* the same run only costs more points.  The input edges are corners of the
* PWL sources, so ngspice takes small steps at each of them whatever the
* TMAX; TMAX (tmax, 100 ns) bounds the steps within a phase, so that the
* fastest edge that is not a sharp one (Y rising after R falls at tt, 0.5 V,
* about 380 ns) is read within a few tenths of a percent.  (At 1 us it read
* 1.1 % long; at 50 ns every other figure stayed within 0.1 %.)
.param tphase=1m
.param tedge=100p
.param tmax=100n
* (a) A rises, B rises (Y rises), B falls (the cell holds 1 with A high),
*     then R rises: the reset delay, R rising to Y falling.
.param t_a1={100n}
.param t_b1={1u}
.param t_b0={t_b1 + tphase}
.param t_r1={t_b0 + tphase}
* (b) R falls with A high and B low, and Y must stay low for a phase.  R rises
*     again, B rises and A falls under the reset, and R falls with A low and
*     B high: Y must stay low again.
.param t_r1f={t_r1 + tphase}
.param t_r2={t_r1f + tphase}
.param t_b1r={t_r2 + tphase/10}
.param t_a0r={t_b1r + tphase/10}
.param t_r2f={t_r2 + tphase}
* (c) R rises, A rises under the reset (both high), and R falls: Y must rise,
*     and is read at the end of the phase.
.param t_r3={t_r2f + tphase}
.param t_a1r={t_r3 + tphase/10}
.param t_r3f={t_r3 + tphase}
.param t_stop={t_r3f + tphase}

.csparam tphase={tphase}
.csparam tedge={tedge}
.csparam tmax={tmax}
.csparam t_r1={t_r1}
.csparam t_r1f={t_r1f}
.csparam t_r2={t_r2}
.csparam t_r2f={t_r2f}
.csparam t_r3={t_r3}
.csparam t_r3f={t_r3f}
.csparam t_stop={t_stop}

* BENCH
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 {t_a1} 0 {t_a1 + tedge} {vdd}
+ {t_a0r} {vdd} {t_a0r + tedge} 0
+ {t_a1r} 0 {t_a1r + tedge} {vdd})
VB b 0 PWL(0 0 {t_b1} 0 {t_b1 + tedge} {vdd}
+ {t_b0} {vdd} {t_b0 + tedge} 0
+ {t_b1r} 0 {t_b1r + tedge} {vdd})
VR r 0 PWL(0 0 {t_r1} 0 {t_r1 + tedge} {vdd}
+ {t_r1f} {vdd} {t_r1f + tedge} 0
+ {t_r2} 0 {t_r2 + tedge} {vdd}
+ {t_r2f} {vdd} {t_r2f + tedge} 0
+ {t_r3} 0 {t_r3 + tedge} {vdd}
+ {t_r3f} {vdd} {t_r3f + tedge} 0)
XDUT a b r y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save v(a) v(b) v(r) v(y) v(vpwr)

.control
set num_threads=1

tran 10p $&t_stop 0 $&tmax

let vsupply = v(vpwr)[0]
let half = vsupply/2

* Each measure that may fail (an edge of Y that never comes) writes to
* reset.txt, leaves the -1 set here, and is printed as none, so the log says
* which figure is missing and why; only a measured figure is printed as
* name = number.
let reset_fall_s = -1
let release_rise_s = -1

* (a) RESET DELAY
* Y's worst distance from the supply over the tenth of a phase before R
* rises shows that the cell held 1 there.
let window = (time ge t_r1 - tphase/10) and (time le t_r1)
let held1_droop_pct = 100*vecmax(abs(vsupply - v(y))*window)/vsupply
echo "held1_droop_pct = $&held1_droop_pct"
meas tran reset_fall_s trig v(r) val=$&half rise=1 td=$&t_r1 targ v(y) val=$&half fall=1 td=$&t_r1 >> reset.txt
if reset_fall_s lt 0
  echo "reset_fall_ns none: Y did not fall through half the supply after R rose"
else
  let reset_fall_ns = reset_fall_s*1e9
  echo "reset_fall_ns = $&reset_fall_ns"
end

* (b) R FALLS WITH THE INPUTS APART
* The worst level of Y over the phase after R starts to fall, in percent of
* the supply, with A high and then with B high.
let window = (time ge t_r1f) and (time le t_r2)
let apart_a_high_pct = 100*vecmax(abs(v(y))*window)/vsupply
echo "apart_a_high_pct = $&apart_a_high_pct"
let window = (time ge t_r2f) and (time le t_r3)
let apart_b_high_pct = 100*vecmax(abs(v(y))*window)/vsupply
echo "apart_b_high_pct = $&apart_b_high_pct"
let apart_worst_pct = max(apart_a_high_pct, apart_b_high_pct)
echo "apart_worst_pct = $&apart_worst_pct"

* (c) R FALLS WITH BOTH INPUTS HIGH
meas tran release_rise_s trig v(r) val=$&half fall=1 td=$&t_r3f targ v(y) val=$&half rise=1 td=$&t_r3f >> reset.txt
if release_rise_s lt 0
  echo "release_rise_ns none: Y did not rise through half the supply after R fell"
else
  let release_rise_ns = release_rise_s*1e9
  echo "release_rise_ns = $&release_rise_ns"
end
let release_level_pct = 100*v(y)[length(time) - 1]/vsupply
echo "release_level_pct = $&release_level_pct"
.endc
