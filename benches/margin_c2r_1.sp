* egmull__c2r_1 keeper margin: switching and hold at each supply from {vdd} down
* R is held low throughout: the reset is judged by its own benches and arcs.

.options gmin=1e-15

* SUPPLY SEARCH
* The supply is {vdd} less drop_mv.  The control loop lowers it by
* alterparam and reset, so a mismatch sample stays the same over the search.
.param drop_mv=0
.param vsup={vdd - drop_mv*1e-3}

* TIMING
* Each edge of Y must cross half the supply within tswitch = 1 ms, the length
* of each hold, because a change of Y slower than that cannot be told apart
* from the leakage drift that the hold part bounds.  At 0.5 V the slowest edge
* (sf, -40 C) takes tens of microseconds, so the limit bites only where the
* supply or the keeper stalls the cell.  The inputs go apart tswitch after
* each trigger, so an edge that has not come within 10 % of its rail by then
* fails the hold that follows.
.param tswitch=1m
.param thold=1m
.param tedge=100p
.param tgap=100n

* Rise (B rising while A is high), hold 1 with A high, hold 1 with B high,
* fall (B falling while A is low), hold 0 with A high, hold 0 with B high.
* Each swap of the inputs passes through the state that drives the held level.
.param t_a={100n}
.param t_rise={1u}
.param t_hold1a={t_rise + tswitch}
.param t_hold1b={t_hold1a + thold}
.param t_fall={t_hold1b + tgap + thold}
.param t_hold0a={t_fall + tswitch}
.param t_hold0b={t_hold0a + thold}
.param t_stop={t_hold0b + tgap + thold}

.csparam tswitch={tswitch}
.csparam thold={thold}
.csparam tedge={tedge}
.csparam tgap={tgap}
.csparam t_rise={t_rise}
.csparam t_hold1a={t_hold1a}
.csparam t_hold1b={t_hold1b}
.csparam t_fall={t_fall}
.csparam t_hold0a={t_hold0a}
.csparam t_hold0b={t_hold0b}
.csparam t_stop={t_stop}
.csparam vtop={vdd}

* BENCH
VPWR vpwr 0 {vsup}
VA a 0 PWL(0 0 {t_a} 0 {t_a + tedge} {vsup}
+ {t_hold1b + tgap} {vsup} {t_hold1b + tgap + tedge} 0
+ {t_hold0a} 0 {t_hold0a + tedge} {vsup}
+ {t_hold0b} {vsup} {t_hold0b + tedge} 0)
VB b 0 PWL(0 0 {t_rise} 0 {t_rise + tedge} {vsup}
+ {t_hold1a} {vsup} {t_hold1a + tedge} 0
+ {t_hold1b} 0 {t_hold1b + tedge} {vsup}
+ {t_fall} {vsup} {t_fall + tedge} 0
+ {t_hold0b + tgap} 0 {t_hold0b + tgap + tedge} {vsup})
XDUT a b 0 y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save v(b) v(y) v(vpwr)

.control
set num_threads=1

* Every step from {vdd} down to the floor is run, whatever it gives, and the
* post-script decides which steps work.  The floor of 200 mV bounds the search
* at 31 steps from 0.5 V, and a cell that still works there is given the floor
* as an upper bound.
let step_mv = 10
let floor_mv = 200
let steps = floor((vtop*1000 - floor_mv)/step_mv + 1e-6) + 1
let index = 0
echo "margin_search tswitch_s=$&tswitch step_mv=$&step_mv floor_mv=$&floor_mv steps=$&steps"

while index lt steps
  let drop = index*step_mv
  alterparam drop_mv = $&drop
  reset

* TMAX is a hundredth of tswitch.  A crossing is interpolated between points
* at most 10 us apart, so only an edge within 1 % of the limit can be
* misjudged, and 6 ms of run take under a thousand points.  An edge of a few
* TMAX reads well off (c2_1's 38 us fall at sf, 0.5 V reads 22 us), so the
* delays printed here decide the switch and nothing else.
  tran 10n $&t_stop 0 10u

  let vstep = v(vpwr)[0]
  let half = vstep/2
  let vstep_mv = vstep*1000

* EDGES
* meas prints name = value, which signoff would take for a figure, so its
* results go to edges.txt.  A failed measure still shows in the log, and
* leaves the -1 set here, printed as none.
  let rise_s = -1
  let fall_s = -1
  let rise_targ = t_rise + tedge
  let fall_targ = t_fall + tedge
  meas tran rise_s trig v(b) val=$&half rise=1 td=$&t_rise targ v(y) val=$&half rise=1 td=$&rise_targ >> edges.txt
  meas tran fall_s trig v(b) val=$&half fall=1 td=$&t_fall targ v(y) val=$&half fall=1 td=$&fall_targ >> edges.txt

* HOLDS
  let window = (time ge t_hold1a + tedge) and (time le t_hold1b)
  let droop1a = 100*vecmax(abs(vstep - v(y))*window)/vstep
  let window = (time ge t_hold1b + tgap + tedge) and (time le t_fall)
  let droop1b = 100*vecmax(abs(vstep - v(y))*window)/vstep
  let window = (time ge t_hold0a + tedge) and (time le t_hold0b)
  let droop0a = 100*vecmax(abs(v(y))*window)/vstep
  let window = (time ge t_hold0b + tgap + tedge) and (time le t_stop)
  let droop0b = 100*vecmax(abs(v(y))*window)/vstep

  if rise_s lt 0
    set rise = none
  else
    set rise = "$&rise_s"
  end
  if fall_s lt 0
    set fall = none
  else
    set fall = "$&fall_s"
  end
  echo "margin_step vdd_mv=$&vstep_mv rise_s=$rise fall_s=$fall droop1a_pct=$&droop1a droop1b_pct=$&droop1b droop0a_pct=$&droop0a droop0b_pct=$&droop0b"

* The loop's own vectors live in the const plot, which destroy keeps.
  setplot const
  let index = index + 1
  destroy all
end
.endc
