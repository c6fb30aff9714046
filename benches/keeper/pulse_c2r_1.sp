* egmull__c2r_1 shortest reset pulse: from Y high with A and B apart, the narrowest R pulse after which Y stays low

.options gmin=1e-15

* TIMING
* A rises, B rises (Y rises), B falls (the cell holds 1 with A high), and
* after a tenth of a phase R rises for w, measured at half the supply: PWL
* corners (t_r, 0) (t_r + tedge, vdd) (t_r + w, vdd) (t_r + w + tedge, 0).
* The pulse clears the cell if Y stays within 10 % of the supply of ground
* (the hold rows' bound) from the moment R falls through half the supply to
* tphase later.  A pulse after which the state node has not yet flipped lets
* the NOR pull Y up again when R falls, and one shorter than the reset delay
* leaves Y above 10 % when R falls; both fail.  Each step also prints Y's
* level at the end (final_pct), which tells a pulse that flipped the state
* node but let Y bump above 10 % from one that did not flip it at all.
.param tphase=1m
.param tedge=100p
.param tmax=1u
.param w=1m
.param t_a1={100n}
.param t_b1={1u}
.param t_b0={t_b1 + tphase}
.param t_r={t_b0 + tphase/10}

.csparam tphase={tphase}
.csparam tedge={tedge}
.csparam tmax={tmax}
.csparam t_r={t_r}

* BENCH
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0 {t_a1} 0 {t_a1 + tedge} {vdd})
VB b 0 PWL(0 0 {t_b1} 0 {t_b1 + tedge} {vdd} {t_b0} {vdd} {t_b0 + tedge} 0)
VR r 0 PWL(0 0 {t_r} 0 {t_r + tedge} {vdd} {t_r + w} {vdd} {t_r + w + tedge} 0)
XDUT a b r y vpwr 0 vpwr 0 egmull__c2r_1
CL y 0 20f

.save v(r) v(y) v(vpwr)

.control
set num_threads=1

* SEARCH
* Step 0 tries the widest pulse (1 ms) and step 1 the narrowest (2 tedge);
* then each step halves the bracket [lo, hi] in log w, so 16 bisections take
* a bracket of 6.7 decades to a ratio of 1.0002.  hi always clears the cell
* and lo never does.  The loop's own vectors live in the const plot, which
* destroy keeps.
let lo = 2*tedge
let hi = tphase
let steps = 18
let index = 0
* verdict: 0 bracketed, 1 the widest pulse fails, 2 the narrowest clears
set verdict = 0
echo "pulse_search lo_s=$&lo hi_s=$&hi steps=$&steps"
while index lt steps
  if index eq 0
    let w = hi
  else
    if index eq 1
      let w = lo
    else
      let w = sqrt(lo*hi)
    end
  end
  let t_stop = t_r + w + tedge + tphase
  let t_fall = t_r + w + tedge/2
  alterparam w = $&w
  reset
  tran 10p $&t_stop 0 $&tmax

  let vsupply = v(vpwr)[0]
  let window = (time ge t_r - tphase/20) and (time le t_r)
  let held1_droop_pct = 100*vecmax(abs(vsupply - v(y))*window)/vsupply
  let window = (time ge t_fall) and (time le t_stop)
  let worst_pct = 100*vecmax(abs(v(y))*window)/vsupply
  let final_pct = 100*v(y)[length(time) - 1]/vsupply
  let w_ns = w*1e9
  echo "pulse_step w_ns=$&w_ns held1_droop_pct=$&held1_droop_pct worst_pct=$&worst_pct final_pct=$&final_pct"
  if worst_pct le 10
    set clears = 1
  else
    set clears = 0
  end

  setplot const
  destroy all
  if index eq 0
    if $clears eq 0
      set verdict = 1
      break
    end
  else
    if index eq 1
      if $clears eq 1
        set verdict = 2
        break
      end
    else
      if $clears eq 1
        let hi = w
      else
        let lo = w
      end
    end
  end
  let index = index + 1
end

let lo_ns = lo*1e9
let hi_ns = hi*1e9
if $verdict eq 1
  echo "pulse_min_ns none: a pulse of $&hi_ns ns does not clear the cell"
else
  if $verdict eq 2
    echo "note: the narrowest pulse tried ($&lo_ns ns) clears the cell, so pulse_min_ns is an upper bound"
    echo "pulse_min_ns = $&lo_ns"
  else
    echo "pulse_min_ns = $&hi_ns"
    echo "pulse_fail_ns = $&lo_ns"
  end
end
.endc
