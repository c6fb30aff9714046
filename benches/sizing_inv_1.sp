* egmull__inv_1 sizing sweep: nfet_01v8_lvt W x pfet_01v8 W (folded), L = 0.15 um,
* at 1.8 V and 0.5 V, typical corner, 25 C, 20 fF load, 100 ps input edges.
* Schematic level: no extracted parasitics, and no AD/AS/PD/PS on the devices,
* so drain junction capacitance is not modelled either.
* @PDK_ROOT@ is replaced with $PDK_ROOT by run_sizing_inv_1.py.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.options gmin=1e-15

.param vsup=1.8 wn=0.60 wp=1.24
* input pulse timing; the 0.5 V runs switch to the microsecond set
.param tdel=2n tpw=20n tper=45n

* The pfet folds as the layout folds it: fingers of at most 1.24 um (the
* template's p row), so a wider pfet is two parallel fingers of wp/2.  At
* 0.5 V two fingers of 1.24 um carry about 1.4 times the current of one
* 2.48 um device, so the bench must model the fingers, not the total.
.param npf={wp > 1.24 ? 2 : 1}
.subckt inv_1_sweep A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={wp/npf} L=0.15 m={npf}
.ends

VPWR vpwr 0 {vsup}
VGND vgnd 0 0
VA a 0 PULSE(0 {vsup} {tdel} 100p 100p {tpw} {tper})
XDUT a vgnd vgnd vpwr vpwr y inv_1_sweep
CL y 0 20f

.control
set num_threads=1
foreach vdd 1.8 0.5
  if $vdd > 1
    alterparam tdel=2n
    alterparam tpw=20n
    alterparam tper=45n
    set tstop=45n
    set tmax=20p
  else
    alterparam tdel=50n
    alterparam tpw=2u
    alterparam tper=4u
    set tstop=4u
    set tmax=5n
  end
  alterparam vsup=$vdd
  foreach wp 1.0 1.24 1.6 2.0 2.48
    alterparam wp=$wp
    foreach wn 0.42 0.5 0.55 0.6 0.65
      alterparam wn=$wn
      reset
      tran 20p $tstop 0 $tmax
      let hv = $vdd/2
      meas tran tphl trig v(a) val=$&hv rise=1 targ v(y) val=$&hv fall=1
      meas tran tplh trig v(a) val=$&hv fall=1 targ v(y) val=$&hv rise=1
      echo "SIZING vdd=$vdd wn=$wn wp=$wp tphl=$&tphl tplh=$&tplh"
      destroy all
    end
  end
end
quit
.endc

.end
