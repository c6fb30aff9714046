* egmull__c2r_1 hand checks: device currents for the reset delay and for the NOR's series pull-up

.options gmin=1e-15

* The hand figure for an edge of Y into the 20 fF load alone is
*     t = C * (vdd/2) / I_avg,  I_avg = (I(Y at the start) + I(Y at half)) / 2
* with I the drain current of the device that moves Y, at full gate drive,
* read here from a DC sweep of that device alone.  The same sweep also gives
* the exact integral t = C * integral of dV / I(V) over the half swing, so the
* two-point average can be judged on its own.
*   - reset delay: XMNR, one nfet_01v8_lvt W = 0.87 L = 0.15, gate at vdd,
*     drain (Y) from vdd down to vdd/2;
*   - rise of Y: one pfet_01v8 W = 0.84 L = 0.15 (c2_1's output pfet) and two
*     in series (c2r_1's XMPR and XMPY), gates at 0, drain (Y) from 0 up to
*     vdd/2.
.param cload=20f

* The cell itself, idle, only because signoff runs a deck that instantiates
* the cell under study; it takes no part in the figures.
VPWR vpwr 0 {vdd}
XDUT 0 0 0 yidle vpwr 0 vpwr 0 egmull__c2r_1

VDN dn 0 {vdd}
VGN gn 0 {vdd}
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.87 L=0.15

VS1 s1 0 {vdd}
VD1 d1 0 0
XMP1 d1 0 s1 s1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

VS2 s2 0 {vdd}
VD2 d2 0 0
XMP2A mid 0 s2 s2 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMP2B d2 0 mid s2 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

.csparam cload={cload}
.csparam vtop={vdd}

.control
set num_threads=1
let vhalf = vtop/2
let dv = vtop/200

* RESET DELAY, XMNR ALONE
dc VDN $&vhalf $&vtop $&dv
let i = abs(i(vdn))
let n = length(i)
let i_start = i[n - 1]
let i_half = i[0]
let i_avg = (i_start + i_half)/2
let t_hand = cload*vhalf/i_avg
let t_int = cload*vhalf*mean(1/i)
let i_start_ua = i_start*1e6
let i_half_ua = i_half*1e6
let hand_reset_fall_ns = t_hand*1e9
let int_reset_fall_ns = t_int*1e9
echo "xmnr_i_start_ua = $&i_start_ua"
echo "xmnr_i_half_ua = $&i_half_ua"
echo "hand_reset_fall_ns = $&hand_reset_fall_ns"
echo "int_reset_fall_ns = $&int_reset_fall_ns"
destroy all

* RISE OF Y: ONE PFET, AND TWO IN SERIES
dc VD1 0 $&vhalf $&dv
let i = abs(i(vd1))
let n = length(i)
let i_avg = (i[0] + i[n - 1])/2
let p1_i_start_na = i[0]*1e9
let p1_i_half_na = i[n - 1]*1e9
let hand_inv_rise_ns = 1e9*cload*vhalf/i_avg
let int_inv_rise_ns = 1e9*cload*vhalf*mean(1/i)
echo "p1_i_start_na = $&p1_i_start_na"
echo "p1_i_half_na = $&p1_i_half_na"
echo "hand_inv_rise_ns = $&hand_inv_rise_ns"
echo "int_inv_rise_ns = $&int_inv_rise_ns"
set inv_rise_ns = "$&hand_inv_rise_ns"
destroy all

dc VD2 0 $&vhalf $&dv
let i = abs(i(vd2))
let n = length(i)
let i_avg = (i[0] + i[n - 1])/2
let p2_i_start_na = i[0]*1e9
let p2_i_half_na = i[n - 1]*1e9
let hand_nor_rise_ns = 1e9*cload*vhalf/i_avg
let int_nor_rise_ns = 1e9*cload*vhalf*mean(1/i)
let nor_over_inv = hand_nor_rise_ns/$inv_rise_ns
echo "p2_i_start_na = $&p2_i_start_na"
echo "p2_i_half_na = $&p2_i_half_na"
echo "hand_nor_rise_ns = $&hand_nor_rise_ns"
echo "int_nor_rise_ns = $&int_nor_rise_ns"
echo "hand_nor_over_inv = $&nor_over_inv"
.endc
