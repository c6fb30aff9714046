* egmull__c2r_1 delay: rise and fall of Y into 20 fF, each input arriving last, R low

.options gmin=1e-15

* TIMING
* Each input edge starts a phase of tphase.  The first run uses phases of
* 1 ms with a coarse TMAX to find the delays, and the second sets tphase to
* 20 times the slowest of them and TMAX to a 25th of the fastest, so the same
* deck serves every corner.  The estimate can read a few percent long, and the
* 25th keeps TMAX under a twentieth of the delay it measures.
.param tphase=1m
.param tedge=100p
.param t_b1={tphase}
.param t_rise_a={2*tphase}
.param t_b0={3*tphase}
.param t_fall_a={4*tphase}
.param t_a1={5*tphase}
.param t_rise_b={6*tphase}
.param t_a0={7*tphase}
.param t_fall_b={8*tphase}
.param t_stop={9*tphase}

.csparam t_rise_a={t_rise_a}
.csparam t_fall_a={t_fall_a}
.csparam t_rise_b={t_rise_b}
.csparam t_fall_b={t_fall_b}
.csparam t_stop={t_stop}
.csparam vhalf={vdd/2}

* BENCH
* B rises, A rises (Y rises), B falls, A falls (Y falls); then the same with
* the roles of A and B exchanged.
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 {t_rise_a} 0 {t_rise_a + tedge} {vdd}
+ {t_fall_a} {vdd} {t_fall_a + tedge} 0
+ {t_a1} 0 {t_a1 + tedge} {vdd}
+ {t_a0} {vdd} {t_a0 + tedge} 0)
VB b 0 PWL(0 0 {t_b1} 0 {t_b1 + tedge} {vdd}
+ {t_b0} {vdd} {t_b0 + tedge} 0
+ {t_rise_b} 0 {t_rise_b + tedge} {vdd}
+ {t_fall_b} {vdd} {t_fall_b + tedge} 0)
XDUT a b 0 y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save v(a) v(b) v(y)

.control
set num_threads=1

* ESTIMATE
tran 10n $&t_stop 0 10u
let rise_a = -1
let fall_a = -1
let rise_b = -1
let fall_b = -1
meas tran rise_a trig v(a) val=$&vhalf rise=1 td=$&t_rise_a targ v(y) val=$&vhalf rise=1 td=$&t_rise_a >> delays.txt
meas tran fall_a trig v(a) val=$&vhalf fall=1 td=$&t_fall_a targ v(y) val=$&vhalf fall=1 td=$&t_fall_a >> delays.txt
meas tran rise_b trig v(b) val=$&vhalf rise=1 td=$&t_rise_b targ v(y) val=$&vhalf rise=1 td=$&t_rise_b >> delays.txt
meas tran fall_b trig v(b) val=$&vhalf fall=1 td=$&t_fall_b targ v(y) val=$&vhalf fall=1 td=$&t_fall_b >> delays.txt
let slowest = max(max(rise_a, fall_a), max(rise_b, fall_b))
let fastest = min(min(rise_a, fall_a), min(rise_b, fall_b))

* A cell that misses an edge within the 1 ms phase gets no second run.  The
* timing of the second run is kept in strings, because destroy takes the
* estimate's vectors with it and the .csparam copies keep their 1 ms values.
* A string keeps six digits, so each measure starts a hundredth of a phase
* ahead of its edge rather than on it.
if fastest le 0
  echo "delay_c2r_1 no edge within 1 ms: rise_a=$&rise_a fall_a=$&fall_a rise_b=$&rise_b fall_b=$&fall_b"
  echo "switched = 0"
else
  let phase = 20*slowest
  let tmax = fastest/25
  set phase = "$&phase"
  set tmax = "$&tmax"
  let t = 9*phase
  set t_stop = "$&t"
  let t = 2*phase - phase/100
  set t_rise_a = "$&t"
  let t = 4*phase - phase/100
  set t_fall_a = "$&t"
  let t = 6*phase - phase/100
  set t_rise_b = "$&t"
  let t = 8*phase - phase/100
  set t_fall_b = "$&t"
  setplot const
  destroy all
  alterparam tphase = $phase
  reset

* MEASURE
  tran 10p $t_stop 0 $tmax
  meas tran rise_a trig v(a) val=$&vhalf rise=1 td=$t_rise_a targ v(y) val=$&vhalf rise=1 td=$t_rise_a >> delays.txt
  meas tran fall_a trig v(a) val=$&vhalf fall=1 td=$t_fall_a targ v(y) val=$&vhalf fall=1 td=$t_fall_a >> delays.txt
  meas tran rise_b trig v(b) val=$&vhalf rise=1 td=$t_rise_b targ v(y) val=$&vhalf rise=1 td=$t_rise_b >> delays.txt
  meas tran fall_b trig v(b) val=$&vhalf fall=1 td=$t_fall_b targ v(y) val=$&vhalf fall=1 td=$t_fall_b >> delays.txt
  let tmax_ns = $tmax*1e9
  let rise_ns = max(rise_a, rise_b)*1e9
  let fall_ns = max(fall_a, fall_b)*1e9
  let rise_a_ns = rise_a*1e9
  let rise_b_ns = rise_b*1e9
  let fall_a_ns = fall_a*1e9
  let fall_b_ns = fall_b*1e9
  echo "switched = 1"
  echo "tmax_ns = $&tmax_ns"
  echo "rise_a_ns = $&rise_a_ns"
  echo "rise_b_ns = $&rise_b_ns"
  echo "fall_a_ns = $&fall_a_ns"
  echo "fall_b_ns = $&fall_b_ns"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
end
.endc
