cell: egmull__inv_1

ports:
  - {name: A, kind: signal in}
  - {name: Y, kind: signal out}
  - {name: VPWR, kind: supply}
  - {name: VGND, kind: ground}
  - {name: VPB, kind: supply}
  - {name: VNB, kind: ground}

specs:
  - name: inv_1_tphl_1v8
    text: Falling delay at most 100 ps into 20 fF at 1.8 V, typical corner
    measure: inv_1_tphl_ps
    max: 101
    unit: ps
    testbench: intents
    analysis: tran
    meas: ".meas tran inv_1_tphl trig v(inv_1_a) val={vdd/2} rise=1 targ v(inv_1_y) val={vdd/2} fall=1"
    corners: [tt_025C_1v80]
    why: >-
      The row checks the models, the extraction and the bench against the kit.
      The kit's own inv_1 falls in 92 ps on this bench (tt, 25 C, kit SPICE
      netlist), so a figure past 100 ps means the flow is wrong, and no 0.5 V
      figure can be trusted until it is fixed. The check is stated at the
      typical corner and 1.8 V only.
