* egmull_pipeline stage delays for the hand estimate of its cycle, on the extracted cells at tt_025C_0v50

* Four C-elements in a chain with the pipeline's fan-out (each stage output
* drives the next stage's A and an acknowledge inverter, each inverter a
* C-element's B).  The chain's third stage and its inverter are measured, so
* their input edges come from cells, not from the source.  The measured
* inverter also drives an inv_2, as ack3 drives out_req's inv_2 in the block,
* the most heavily loaded acknowledge there.  B is held high for the rising
* wave and low for the falling one, so each output switches on A, the last
* input to arrive.  The chain starts empty from its reset, as the block does.
.options gmin=1e-15
.param vdd=0.5 tedge=100n treset=1u t0=1.5u t1=6u tstop=11u
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

VPWR vpwr 0 {vdd}
VIN r0 0 PWL(0 0 {t0} 0 {t0 + tedge} {vdd} {t1} {vdd} {t1 + tedge} 0)
VB enable 0 PWL(0 {vdd} {(t0 + t1)/2} {vdd} {(t0 + t1)/2 + tedge} 0)
VR reset 0 PWL(0 {vdd} {treset} {vdd} {treset + tedge} 0)

* CHAIN
X1 r0 enable reset r1 vpwr 0 vpwr 0 egmull__c2r_1
X2 r1 enable reset r2 vpwr 0 vpwr 0 egmull__c2r_1
X3 r2 enable reset r3 vpwr 0 vpwr 0 egmull__c2r_1
X4 r3 enable reset r4 vpwr 0 vpwr 0 egmull__c2r_1
XI2 r2 n2 vpwr 0 vpwr 0 egmull__inv_1
XI3 r3 n3 vpwr 0 vpwr 0 egmull__inv_1
XI4 r4 n4 vpwr 0 vpwr 0 egmull__inv_1
XL n3 enable reset dummy vpwr 0 vpwr 0 egmull__c2r_1
XO n3 out vpwr 0 vpwr 0 egmull__inv_2

.control
set num_threads=1
tran 1n $&tstop 0 5n
meas tran c_rise trig v(r2) val=$&vhalf rise=1 targ v(r3) val=$&vhalf rise=1
meas tran c_fall trig v(r2) val=$&vhalf fall=1 targ v(r3) val=$&vhalf fall=1
meas tran i_fall trig v(r3) val=$&vhalf rise=1 targ v(n3) val=$&vhalf fall=1
meas tran i_rise trig v(r3) val=$&vhalf fall=1 targ v(n3) val=$&vhalf rise=1
quit
.endc
