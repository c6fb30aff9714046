* egmull__buf_2 first stage sizing sweep
* @PDK_ROOT@ and @REPO@ are filled in by run_sizing_buf_2.py.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.options gmin=1e-15
.include @REPO@/cells/egmull__inv_1/egmull__inv_1.cdl
.include @REPO@/cells/egmull__inv_2/egmull__inv_2.cdl

.param vsup=0.5 wn=0.6 wp=0.8
.param tdel=50n tpw=1u tper=2u

* FINGERS
* Each finger is a device of its own, as the layout folds it, because at
* 0.5 V the current per width depends on the finger width.  wn and wp are
* finger widths, at most 0.87 um (nfet) and 1.24 um (pfet).
.subckt down1 y a vgnd
XM0 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
.ends
.subckt down2 y a vgnd
XM0 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
XM1 y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
.ends
.subckt up1 y a vpwr
XM0 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
.subckt up2 y a vpwr
XM0 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
.subckt up3 y a vpwr
XM0 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM2 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends
.subckt up4 y a vpwr
XM0 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM2 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
XM3 y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15
.ends

* INPUT CHARGE
* The current of the input source is integrated on 1 fF, so v(q) is the
* charge in fC.  The capacitor is integrated on the simulator's own steps,
* which keeps the trapezoidal ringing of the source current out of the sum
* (meas integ over a window picks the ringing up at its ends).
.subckt charge a q
Vsense a x 0
Fq 0 q Vsense 1
Cq q 0 1f
Rq q 0 1e30
Vin x 0 PULSE(0 {vsup} {tdel} 100p 100p {tpw} {tper})
.ends

* BUFFERS
* One copy for each arrangement of one or two nfet fingers and one to four
* pfet fingers, each with its own input, into egmull__inv_2 and 20 fF.
VPWR vpwr 0 {vsup}

XA_n1p1 a_n1p1 q_n1p1 charge
XN_n1p1 m_n1p1 a_n1p1 0 down1
XP_n1p1 m_n1p1 a_n1p1 vpwr up1
XO_n1p1 m_n1p1 y_n1p1 vpwr 0 vpwr 0 egmull__inv_2
CL_n1p1 y_n1p1 0 20f

XA_n1p2 a_n1p2 q_n1p2 charge
XN_n1p2 m_n1p2 a_n1p2 0 down1
XP_n1p2 m_n1p2 a_n1p2 vpwr up2
XO_n1p2 m_n1p2 y_n1p2 vpwr 0 vpwr 0 egmull__inv_2
CL_n1p2 y_n1p2 0 20f

XA_n1p3 a_n1p3 q_n1p3 charge
XN_n1p3 m_n1p3 a_n1p3 0 down1
XP_n1p3 m_n1p3 a_n1p3 vpwr up3
XO_n1p3 m_n1p3 y_n1p3 vpwr 0 vpwr 0 egmull__inv_2
CL_n1p3 y_n1p3 0 20f

XA_n1p4 a_n1p4 q_n1p4 charge
XN_n1p4 m_n1p4 a_n1p4 0 down1
XP_n1p4 m_n1p4 a_n1p4 vpwr up4
XO_n1p4 m_n1p4 y_n1p4 vpwr 0 vpwr 0 egmull__inv_2
CL_n1p4 y_n1p4 0 20f

XA_n2p1 a_n2p1 q_n2p1 charge
XN_n2p1 m_n2p1 a_n2p1 0 down2
XP_n2p1 m_n2p1 a_n2p1 vpwr up1
XO_n2p1 m_n2p1 y_n2p1 vpwr 0 vpwr 0 egmull__inv_2
CL_n2p1 y_n2p1 0 20f

XA_n2p2 a_n2p2 q_n2p2 charge
XN_n2p2 m_n2p2 a_n2p2 0 down2
XP_n2p2 m_n2p2 a_n2p2 vpwr up2
XO_n2p2 m_n2p2 y_n2p2 vpwr 0 vpwr 0 egmull__inv_2
CL_n2p2 y_n2p2 0 20f

XA_n2p3 a_n2p3 q_n2p3 charge
XN_n2p3 m_n2p3 a_n2p3 0 down2
XP_n2p3 m_n2p3 a_n2p3 vpwr up3
XO_n2p3 m_n2p3 y_n2p3 vpwr 0 vpwr 0 egmull__inv_2
CL_n2p3 y_n2p3 0 20f

XA_n2p4 a_n2p4 q_n2p4 charge
XN_n2p4 m_n2p4 a_n2p4 0 down2
XP_n2p4 m_n2p4 a_n2p4 vpwr up4
XO_n2p4 m_n2p4 y_n2p4 vpwr 0 vpwr 0 egmull__inv_2
CL_n2p4 y_n2p4 0 20f

* REFERENCE
* egmull__inv_1 as its schematic has it, into 20 fF, for the input charge
XA_inv_1 a_inv_1 q_inv_1 charge
XI_inv_1 a_inv_1 y_inv_1 vpwr 0 vpwr 0 egmull__inv_1
CL_inv_1 y_inv_1 0 20f

.control
set num_threads=1
foreach vdd 0.5 1.8
  if $vdd > 1
    alterparam tdel=2n
    alterparam tpw=20n
    alterparam tper=45n
    set tstop=45n
    set tmax=10p
    set before=1n
    set turn=22.1n
  else
    alterparam tdel=50n
    alterparam tpw=1u
    alterparam tper=2u
    set tstop=2u
    set tmax=1n
    set before=25n
    set turn=1.0501u
  end
  alterparam vsup=$vdd
  foreach wp 0.42 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.9 1.0 1.1 1.24
    alterparam wp=$wp
    foreach wn 0.42 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.87
      alterparam wn=$wn
      reset
      tran 20p $tstop 0 $tmax
      let hv = $vdd/2
      foreach copy n1p1 n1p2 n1p3 n1p4 n2p1 n2p2 n2p3 n2p4
        unlet tplh tphl q0 q1 q2
        meas tran tplh trig v(a_$copy) val=$&hv rise=1 targ v(y_$copy) val=$&hv rise=1
        meas tran tphl trig v(a_$copy) val=$&hv fall=1 targ v(y_$copy) val=$&hv fall=1
        meas tran q0 find v(q_$copy) at=$before
        meas tran q1 find v(q_$copy) at=$turn
        meas tran q2 find v(q_$copy) at=$tstop
        echo "SIZING vdd=$vdd copy=$copy wn=$wn wp=$wp tplh=$&tplh tphl=$&tphl q0=$&q0 q1=$&q1 q2=$&q2"
      end
      unlet tplh tphl q0 q1 q2
      meas tran tphl trig v(a_inv_1) val=$&hv rise=1 targ v(y_inv_1) val=$&hv fall=1
      meas tran tplh trig v(a_inv_1) val=$&hv fall=1 targ v(y_inv_1) val=$&hv rise=1
      meas tran q0 find v(q_inv_1) at=$before
      meas tran q1 find v(q_inv_1) at=$turn
      meas tran q2 find v(q_inv_1) at=$tstop
      echo "SIZING vdd=$vdd copy=inv_1 wn=$wn wp=$wp tplh=$&tplh tphl=$&tphl q0=$&q0 q1=$&q1 q2=$&q2"
      destroy all
    end
  end
end
echo "SIZING done"
quit
.endc

.end
