* egmull__c2r_1 leakage: supply power in each of the six stable states, R low

.options gmin=1e-15

* PHASES
* Each input pattern stands for tphase, long enough for the slowest edge at
* 0.5 V (tens of microseconds at sf, -40 C) to settle, and the supply
* current is averaged over the last tenth of it.  Inputs AB by phase:
* 00, 10, 11, 01, 11, 10, 00, 01, so Y is low in phases 0, 1, 6 and 7 and
* high in 2 to 5.
.param tphase=2m
.param tedge=100p
.csparam tphase={tphase}

VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 {1*tphase} 0 {1*tphase + tedge} {vdd}
+ {3*tphase} {vdd} {3*tphase + tedge} 0
+ {4*tphase} 0 {4*tphase + tedge} {vdd}
+ {6*tphase} {vdd} {6*tphase + tedge} 0)
VB b 0 PWL(0 0 {2*tphase} 0 {2*tphase + tedge} {vdd}
+ {5*tphase} {vdd} {5*tphase + tedge} 0
+ {7*tphase} 0 {7*tphase + tedge} {vdd})
XDUT a b 0 y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save i(vpwr) v(vpwr) v(y)

.control
set num_threads=1
let t_stop = 8*tphase
tran 10n $&t_stop 0 10u

* Phases 4 and 6 repeat states 2 and 0.
let vsup = v(vpwr)[0]
let total = 0
let worst = 0
let count = 0
foreach phase 0 1 2 3 5 7
  let t_from = ($phase + 0.9)*tphase
  let t_to = ($phase + 1)*tphase
  meas tran iavg avg i(vpwr) from=$&t_from to=$&t_to >> leak.txt
  meas tran yend find v(y) at=$&t_to >> leak.txt
  let power_pw = -iavg*vsup*1e12
  let total = total + power_pw
  let worst = max(worst, power_pw)
  let count = count + 1
  echo "leakage_state phase=$phase y_v=$&yend power_pw=$&power_pw"
end
let mean = total/count
echo "leak_mean_pw = $&mean"
echo "leak_worst_pw = $&worst"
.endc
